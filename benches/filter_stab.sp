* filter_stab: loop gain of each section's feedback loop, lq_filter alone with phase 1 frozen, at x = +1 uA and -1 uA
* Block testbench, as filter_step: the clock phases and bias lines at the block's pins come from
* ideal sources. Each section's loop is broken once, between y and its reader, so b1 and b2
* stay closed behind the break and the DC loop gain is that of both (4.75 in sec1, 3.75 in sec2).
.include stab_sections.sp

.param fs=50k vc={vdd-0.6} iin_dc=1u frozen=0 rhold=1e20 rhold_ac=1e12
.param T={1/fs}
.param hold_sh=0 hold_11=0 hold_12=0 hold_21=0 hold_22=0

VDDA VDDA 0 {vdd}
VMID VMID 0 {vdd/2}

* bias lines as in filter_step
IBN VDDA VBN 4u
XNB NB VBN 0 0 sg13_hv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XKB VBN VBNC NB 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
VBNC VBNC 0 1.54
VBPC VBPC 0 {vdd-1.4}
VBPM VBPM 0 {vdd-1.4}

* drive rail and EN as in filter_step
VDDC VDDC 0 {vc}

* phases as in filter_step. frozen = 1 starts the phase-1 lines at their phase-1 levels, so the
* operating point at t = 0 is phase 1 with phase 2 off.
VP1 P1 0 pulse({vc*frozen} {vc} 0.1u 10n 10n {T/2-0.2u} {T})
VP1B P1B 0 pulse({vc*(1-frozen)} 0 0.1u 10n 10n {T/2-0.2u} {T})
VP1D P1D 0 pulse({vc*frozen} {vc} 0.2u 10n 10n {T/2-0.2u} {T})
VP1DB P1DB 0 pulse({vc*(1-frozen)} 0 0.2u 10n 10n {T/2-0.2u} {T})
VP2 P2 0 pulse(0 {vc} {T/2+0.1u} 10n 10n {T/2-0.2u} {T})
VP2B P2B 0 pulse({vc} 0 {T/2+0.1u} 10n 10n {T/2-0.2u} {T})
VP2D P2D 0 pulse(0 {vc} {T/2+0.2u} 10n 10n {T/2-0.2u} {T})
VP2DB P2DB 0 pulse({vc} 0 {T/2+0.2u} 10n 10n {T/2-0.2u} {T})

* sensor at its DC input, ADC load
IDC VMID IIN {iin_dc}
RSENSOR IIN VMID 100meg
CSENSOR IIN VMID 10p
RADC IOUT VMID 400k
CADC IOUT 0 2p

* section k's loop is broken in xf.xb<k> between y and its reader (probes in stab_sections.sp)
XF VDDA 0 VDDC IIN IOUT VBN VBNC VBPC VBPM VDDC P1 P1B P1D P1DB P2 P2B P2D P2DB stab_filter

* held gates, as in benches/stab.sp: 1e20 ohm while the transient finds the held voltages, then
* 1 Mohm to the held voltage at DC and 1e12 ohm in the AC sweep, so the gate floats there
RH0 xf.xsh.g1 H0 {rhold} ac={rhold_ac}
VH0 H0 0 {hold_sh}
RH11 xf.xb1.xd1.g1 H11 {rhold} ac={rhold_ac}
VH11 H11 0 {hold_11}
RH12 xf.xb1.xd2.g1 H12 {rhold} ac={rhold_ac}
VH12 H12 0 {hold_12}
RH21 xf.xb2.xd1.g1 H21 {rhold} ac={rhold_ac}
VH21 H21 0 {hold_21}
RH22 xf.xb2.xd2.g1 H22 {rhold} ac={rhold_ac}
VH22 H22 0 {hold_22}

.save v(xf.xsh.g1) v(xf.xb1.xd1.g1) v(xf.xb1.xd2.g1) v(xf.xb2.xd1.g1) v(xf.xb2.xd2.g1)
.save v(xf.xb1.by) v(xf.xb2.by) v.xf.xb1.vpy#branch v.xf.xb2.vpy#branch

.control
set num_threads=1
set names = ( sec1 sec2 )

* 16 clock cycles from the operating point, held voltages read late in the last phase 1
let period = 1/50e3
let tstop = 15.5*period
let tread = 15.45*period

foreach input 1e-6 -1e-6
  alterparam iin_dc = $input
  alterparam frozen = 0
  alterparam rhold = 1e20
  reset
  tran 0.5u $&tstop
  let tend = time[length(time)-1]
  if tend < tstop - 1e-9
    echo "Error: the transient stopped at $&tend s, short of $&tstop s"
    quit 1
  end
  unlet held_sh held_11 held_12 held_21 held_22
  meas tran held_sh find v(xf.xsh.g1) at=$&tread
  meas tran held_11 find v(xf.xb1.xd1.g1) at=$&tread
  meas tran held_12 find v(xf.xb1.xd2.g1) at=$&tread
  meas tran held_21 find v(xf.xb2.xd1.g1) at=$&tread
  meas tran held_22 find v(xf.xb2.xd2.g1) at=$&tread

  alterparam hold_sh = $&held_sh
  alterparam hold_11 = $&held_11
  alterparam hold_12 = $&held_12
  alterparam hold_21 = $&held_21
  alterparam hold_22 = $&held_22
  alterparam frozen = 1
  alterparam rhold = 1e6
  reset
  op

  foreach k 1 2
    * voltage injection: VPY runs from the reader's input BY to y, so v(y) = v(BY) - 1
    alter v.xf.xb{$k}.vpy acmag=1
    ac dec 20 100 1g
    let tv = (1 - v(xf.xb{$k}.by))/v(xf.xb{$k}.by)
    set voltage_run = $curplot
    alter v.xf.xb{$k}.vpy acmag=0

    * current injection
    alter i.xf.xb{$k}.ipy acmag=1
    ac dec 20 100 1g
    let ti = (1 + i(v.xf.xb{$k}.vpy))/(-i(v.xf.xb{$k}.vpy))
    alter i.xf.xb{$k}.ipy acmag=0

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
    echo "$names[$k]_dc_loop_gain = $&dc_loop_gain"
  end
end
.endc
.end
