* stab: loop gain of every feedback loop with phase 1 frozen, at x = +1 uA and -1 uA DC
* lq.stab_bench runs the transient into phase 1 on lq_top, then the AC sweeps from its last node
* voltages on stab_top, the copy with every loop break (stab_sections.sp). The bench adds XTOP.
.include ../cells/lq_top.spice
.include ../cells/lq_filter.spice
.include ../cells/lq_biquad1.spice
.include ../cells/lq_biquad2.spice
.include stab_sections.sp

.param fs=50k tclk=20u tramp=5u ten=10u
.param iin_dc=1u rhold_ac=1e12

* supplies, enable and clock
* Supplies are on from t = 0, and the transient starts parked (EN low) with the sensor ramped from
* zero. The bench sets the DC values of EN, CLK and the sensor for the AC sweeps with alter.
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VMID VMID 0 {vdd/2}
VEN EN 0 pwl(0 0 {ten} 0 {ten+1n} {vddd*0.1} {ten+2n} {vddd*0.2} {ten+3n} {vddd*0.3} {ten+4n} {vddd*0.4} {ten+5n} {vddd*0.5} {ten+6n} {vddd*0.6} {ten+7n} {vddd*0.7} {ten+8n} {vddd*0.8} {ten+9n} {vddd*0.9} {ten+10n} {vddd})
.param clklo=0
.include clock_pwl.inc
IBIAS VDDA IBIAS 1u
RBIAS VDDA IBIAS 100meg
CBIAS IBIAS 0 2p

* The init phase ends on a CLK falling edge, which a held clock never gives. In the frozen
* state this resistor is 1 kohm and keeps the init node lifted, so the clock generator holds phase 1.
RINIT xtop.xck.tc xtop.vddc 1e20

* sensor and ADC load
IDC VMID IIN pwl(0 0 {tramp} {iin_dc})
RSENSOR IIN VMID 100meg
CSENSOR IIN VMID 10p
RADC IOUT VMID 400k
CADC IOUT 0 2p

* held gates
* Each memory gate floats in phase 1. In the frozen state a resistor ties it to its held voltage
* at DC and is 1e12 ohm in the AC sweep, so the gate floats there as it does on the chip.
* It is 1e20 ohm while the transient finds the held voltages.
RH0 xtop.xf.xsh.g1 H0 1e20 ac={rhold_ac}
VH0 H0 0 0
RH11 xtop.xf.xb1.xd1.g1 H11 1e20 ac={rhold_ac}
VH11 H11 0 0
RH12 xtop.xf.xb1.xd2.g1 H12 1e20 ac={rhold_ac}
VH12 H12 0 0
RH21 xtop.xf.xb2.xd1.g1 H21 1e20 ac={rhold_ac}
VH21 H21 0 0
RH22 xtop.xf.xb2.xd2.g1 H22 1e20 ac={rhold_ac}
VH22 H22 0 0

.save v(xtop.xf.xsh.g1) v(xtop.xf.xb1.xd1.g1) v(xtop.xf.xb1.xd2.g1) v(xtop.xf.xb2.xd1.g1)
.save v(vddd) v(xtop.xf.xb2.xd2.g1)

.end
