* clock: non-overlap of the gate-switch phases, CLK at 50 kHz through the shifter, 1 pF-class loads
.param fs=50k vth={(vdd-0.6)/2}
* Backward Euler (first-order gear). With the second-order default this deck stops with
* "timestep too small" at a clock edge or during the supply ramp; with first order it runs at
* every corner tried (doc/notes/transient-convergence.md).
.option method=gear maxord=1
VDDA VDDA 0 pwl(0 0 5u {vdd})
VDDD VDDD 0 pwl(0 0 5u {vddd})
VCLK CLK 0 pulse(0 {vddd} 20u 10n 10n {0.5/fs-10n} {1/fs})
VEN EN 0 pwl(0 0 10u 0 10.01u {vddd})
XRAIL VDDA 0 VDDC lq_drvrail
XLCLK VDDD VDDC 0 CLK CLKH lq_lvlup
XLEN VDDD VDDC 0 EN ENH lq_lvlup
XCK VDDC 0 CLKH ENH P1 P1B P1D P1DB P2 P2B P2D P2DB lq_clkgen

* switch gates and wiring of the filter on each phase line
CL1 P1 0 0.1p
CL2 P1B 0 0.1p
CL3 P1D 0 0.1p
CL4 P1DB 0 0.1p
CL5 P2 0 0.1p
CL6 P2B 0 0.1p
CL7 P2D 0 0.1p
CL8 P2DB 0 0.1p

.tran 0.2u 230u
* cycle 9: phase 1 ends at the falling edge at 210 us, phase 2 ends at 220 us
.meas tran p1_off when v(p1b)=vth rise=1 from=209.9u
.meas tran p2_on when v(p2b)=vth fall=1 from=209.9u
.meas tran p2_off when v(p2b)=vth rise=1 from=219.9u
.meas tran p1_on when v(p1b)=vth fall=1 from=219.9u
.meas tran gap12_ns param='(p2_on-p1_off)*1e9'
.meas tran gap21_ns param='(p1_on-p2_off)*1e9'
.meas tran nonoverlap_ns param='min(gap12_ns, gap21_ns)'
.end
