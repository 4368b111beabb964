* stab: loop gain of every feedback loop with phase 1 frozen, at x = +1 uA and -1 uA DC
.include stab_sections.sp

.param fs=50k tclk=20u tramp=5u ten=10u
.param iin_dc=1u frozen=0 rhold=1e20 rhold_ac=1e12 rinit=1e20
.param hold_sh=0 hold_11=0 hold_12=0 hold_21=0 hold_22=0

* supplies, enable and clock
* Supplies are on from t = 0. frozen = 0 starts the transient parked (EN low) and ramps the sensor
* from zero. frozen = 1 holds every pin at its running level and the clock high, which is the
* operating point of the AC sweeps.
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VMID VMID 0 {vdd/2}
VEN EN 0 pwl(0 {vddd*frozen} {ten} {vddd*frozen} {ten+1n} {vddd*(frozen+(1-frozen)*0.1)} {ten+2n} {vddd*(frozen+(1-frozen)*0.2)} {ten+3n} {vddd*(frozen+(1-frozen)*0.3)} {ten+4n} {vddd*(frozen+(1-frozen)*0.4)} {ten+5n} {vddd*(frozen+(1-frozen)*0.5)} {ten+6n} {vddd*(frozen+(1-frozen)*0.6)} {ten+7n} {vddd*(frozen+(1-frozen)*0.7)} {ten+8n} {vddd*(frozen+(1-frozen)*0.8)} {ten+9n} {vddd*(frozen+(1-frozen)*0.9)} {ten+10n} {vddd*(frozen+(1-frozen)*1)})
* the fixture's clock; its low level is VDDD when frozen, so the clock is held high
.param clklo={vddd*frozen}
.include clock_pwl.inc
IBIAS VDDA IBIAS 1u
RBIAS VDDA IBIAS 100meg
CBIAS IBIAS 0 2p

* The init phase ends on a CLK falling edge, which a held clock never gives. In the frozen
* state a resistor lifts the init node so the clock generator runs and holds phase 1.
RINIT xtop.xck.tc xtop.vddc {rinit}

* sensor and ADC load
IDC VMID IIN pwl(0 {iin_dc*frozen} {tramp} {iin_dc})
RSENSOR IIN VMID 100meg
CSENSOR IIN VMID 10p
RADC IOUT VMID 400k
CADC IOUT 0 2p

* loop k is broken between A(k), the side its signal returns to, and B(k), the side that reads it
* (1: sec1 y, 2: sec2 y, 3: the VBN replica in the bias)
XTOP VDDA VDDD 0 IIN IOUT IBIAS CLK EN 0 0 0 0 0 A1 B1 A2 B2 B3 A3 stab_top

* loop-gain probes, voltage in series and current into A
VP1 B1 A1 dc 0 ac 0
IP1 0 A1 dc 0 ac 0
VP2 B2 A2 dc 0 ac 0
IP2 0 A2 dc 0 ac 0
VP3 B3 A3 dc 0 ac 0
IP3 0 A3 dc 0 ac 0

* held gates
* Each memory gate floats in phase 1. In the frozen state a resistor ties it to its held voltage
* at DC and is 1e12 ohm in the AC sweep, so the gate floats there as it does on the chip.
* It is 1e20 ohm while the transient finds the held voltages.
RH0 xtop.xf.xsh.g1 H0 {rhold} ac={rhold_ac}
VH0 H0 0 {hold_sh}
RH11 xtop.xf.xb1.xd1.g1 H11 {rhold} ac={rhold_ac}
VH11 H11 0 {hold_11}
RH12 xtop.xf.xb1.xd2.g1 H12 {rhold} ac={rhold_ac}
VH12 H12 0 {hold_12}
RH21 xtop.xf.xb2.xd1.g1 H21 {rhold} ac={rhold_ac}
VH21 H21 0 {hold_21}
RH22 xtop.xf.xb2.xd2.g1 H22 {rhold} ac={rhold_ac}
VH22 H22 0 {hold_22}

.save v(xtop.xf.xsh.g1) v(xtop.xf.xb1.xd1.g1) v(xtop.xf.xb1.xd2.g1) v(xtop.xf.xb2.xd1.g1)
.save v(xtop.xf.xb2.xd2.g1) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) vp1#branch vp2#branch vp3#branch

.control
set num_threads=1
set names = ( sec1 sec2 bias )

* 16 clock cycles, held voltages read late in the last phase 1
let period = 1/50e3
let tstop = 20e-6 + 15.5*period
let tread = 20e-6 + 15.45*period

foreach input 1e-6 -1e-6
  alterparam iin_dc = $input
  alterparam frozen = 0
  alterparam rhold = 1e20
  alterparam rinit = 1e20
  reset
  tran 0.5u $&tstop
  let tend = time[length(time)-1]
  if tend < tstop - 1e-9
    echo "Error: the transient stopped at $&tend s, short of $&tstop s"
    quit 1
  end
  unlet held_sh held_11 held_12 held_21 held_22
  meas tran held_sh find v(xtop.xf.xsh.g1) at=$&tread
  meas tran held_11 find v(xtop.xf.xb1.xd1.g1) at=$&tread
  meas tran held_12 find v(xtop.xf.xb1.xd2.g1) at=$&tread
  meas tran held_21 find v(xtop.xf.xb2.xd1.g1) at=$&tread
  meas tran held_22 find v(xtop.xf.xb2.xd2.g1) at=$&tread

  alterparam hold_sh = $&held_sh
  alterparam hold_11 = $&held_11
  alterparam hold_12 = $&held_12
  alterparam hold_21 = $&held_21
  alterparam hold_22 = $&held_22
  alterparam frozen = 1
  alterparam rhold = 1e6
  alterparam rinit = 1e3
  reset

  foreach k 1 2 3
    * voltage injection
    alter vp$k acmag=1
    ac dec 20 100 1g
    let tv = -v(a$k)/v(b$k)
    set voltage_run = $curplot
    alter vp$k acmag=0

    * current injection
    alter ip$k acmag=1
    ac dec 20 100 1g
    let ti = (1 + i(vp$k))/(-i(vp$k))
    alter ip$k acmag=0

    * Middlebrook's combination of the two injections
    let tv = {$voltage_run}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_real = real(loop)
    let margin = 180 + cph(loop)*180/pi

    echo "loop $names[$k] at $input A"
    unlet dc_loop_gain ugf_hz pm_deg
    meas ac dc_loop_gain find loop_real at=100
    meas ac ugf_hz when loop_mag=1 fall=1
    meas ac pm_deg find margin at=$&ugf_hz
  end
end
.endc
.end
