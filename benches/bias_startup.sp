* bias_startup: the bias lines' start-up from the supply ramp and from the EN edge, with lq_bias,
* lq_drvrail and the EN shifter driving lq_filter. Block testbench: the filter's clock phases come
* from ideal sources that follow the drive rail, in place of the clock generator, so the row runs
* while the whole-macro deck does not. Records and post-processing are those of benches/startup.sp.
.include ../cells/lq_filter.spice
.include ../cells/lq_biquad1.spice
.include ../cells/lq_biquad2.spice

* Backward Euler: with second order this deck stopped with "timestep too small" during the
* supply ramp at tt (doc/notes/transient-convergence.md).
.option method=gear maxord=1
* KLU, the project's solver, took over 20 minutes on this deck where Sparse 1.3 takes under 3
.option sparse

.param fs=50k tramp=5u ten=1n
.param T={1/fs}

* the macro's bias, rail and EN path around the filter; phase line k is VDDC times the
* unit pulse U<k>, so the lines follow the rail as the clock generator's outputs would
.subckt bias_block VDDA VDDD VSS IIN IOUT IBIAS EN U1 U1B U1D U1DB U2 U2B U2D U2DB
XRAIL VDDA VSS VDDC ENH lq_drvrail
XLEN VDDD VDDC VSS EN ENH lq_lvlup
XBI VDDA VSS VDDC IBIAS ENH VBN VBNC VBPC VBPM lq_bias
BP1 P1 VSS V = V(VDDC) * V(U1)
BP1B P1B VSS V = V(VDDC) * V(U1B)
BP1D P1D VSS V = V(VDDC) * V(U1D)
BP1DB P1DB VSS V = V(VDDC) * V(U1DB)
BP2 P2 VSS V = V(VDDC) * V(U2)
BP2B P2B VSS V = V(VDDC) * V(U2B)
BP2D P2D VSS V = V(VDDC) * V(U2D)
BP2DB P2DB VSS V = V(VDDC) * V(U2DB)
XF VDDA VSS VDDC IIN IOUT VBN VBNC VBPC VBPM ENH P1 P1B P1D P1DB P2 P2B P2D P2DB lq_filter
.ends bias_block

VDDA VDDA 0 pwl(0 0 {tramp} {vdd})
VDDD VDDD 0 pwl(0 0 {tramp} {vddd})
VMID VMID 0 pwl(0 0 {tramp} {vdd/2})
VEN EN 0 pwl(0 0 {ten} 0 {ten+10n} {vddd})
IBIAS VDDA IBIAS 1u

* unit phase pulses, timed as in filter_step
VU1 U1 0 pulse(0 1 0.1u 10n 10n {T/2-0.2u} {T})
VU1B U1B 0 pulse(1 0 0.1u 10n 10n {T/2-0.2u} {T})
VU1D U1D 0 pulse(0 1 0.2u 10n 10n {T/2-0.2u} {T})
VU1DB U1DB 0 pulse(1 0 0.2u 10n 10n {T/2-0.2u} {T})
VU2 U2 0 pulse(0 1 {T/2+0.1u} 10n 10n {T/2-0.2u} {T})
VU2B U2B 0 pulse(1 0 {T/2+0.1u} 10n 10n {T/2-0.2u} {T})
VU2D U2D 0 pulse(0 1 {T/2+0.2u} 10n 10n {T/2-0.2u} {T})
VU2DB U2DB 0 pulse(1 0 {T/2+0.2u} 10n 10n {T/2-0.2u} {T})

* sensor at zero input and ADC load, as in the fixture
RSENSOR IIN VMID 100meg
CSENSOR IIN NSENSOR 10p
RSENSOR_ESR NSENSOR VMID 1k
RADC IOUT VMID 400k
CADC IOUT 0 2p

XTOP VDDA VDDD 0 IIN IOUT IBIAS EN U1 U1B U1D U1DB U2 U2B U2D U2DB bias_block
.save v(xtop.vbn) v(xtop.vbnc) v(xtop.vbpc) v(xtop.vbpm) v(vdda)

.control
set wr_singlescale
set wr_vecnames

* supply ramp from 0 at t = 0, EN high throughout
alterparam ten = 1e-9
reset
tran 0.1u 200u
wrdata startup_supply.txt v(xtop.vbn) v(xtop.vbnc) v(xtop.vbpc) v(xtop.vbpm)
echo start = 0 > startup_supply.info

* supply up, EN rises at 60 us, at 25 kHz
alterparam fs = 25e3
alterparam ten = 60e-6
reset
tran 0.1u 260u
wrdata startup_enable.txt v(xtop.vbn) v(xtop.vbnc) v(xtop.vbpc) v(xtop.vbpm)
echo start = 60e-6 > startup_enable.info
.endc
.end
