* clock: non-overlap of the gate-switch phases and make-before-break of the steering pairs,
* CLK at 50 kHz from the fixture's PWL through the shifter, 0.1 pF on each phase line
.param fs=50k tclk=20u clklo=0 vth={(vdd-0.6)/2}
* supplies on from t = 0, EN low: the run starts from the parked operating point
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
.include clock_pwl.inc
* EN's edge in 1 ns segments, as the clock's
VEN EN 0 pwl(0 0 10u 0 {10u+1n} {vddd*0.1} {10u+2n} {vddd*0.2} {10u+3n} {vddd*0.3} {10u+4n} {vddd*0.4} {10u+5n} {vddd*0.5} {10u+6n} {vddd*0.6} {10u+7n} {vddd*0.7} {10u+8n} {vddd*0.8} {10u+9n} {vddd*0.9} {10u+10n} {vddd*1})
XRAIL VDDA 0 VDDC ENH lq_drvrail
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
* init ends on the second CLK falling edge after EN (10 us), at 50 us: gate switch 1 opens, then
* the dump leg of pair 1 closes
.meas tran init_end when v(p1b)=vth rise=1
.meas tran init_us param='(init_end-10u)*1e6'
.meas tran init_dump when v(p1d)=vth fall=1
.meas tran init_advance_ns param='(init_dump-init_end)*1e9'
* cycle 9: CLK falls at 210 us (phase 1 ends) and rises at 220 us (phase 2 ends)
.meas tran p1_off when v(p1b)=vth rise=1 from=209.9u
.meas tran p2_on when v(p2b)=vth fall=1 from=209.9u
.meas tran p2_off when v(p2b)=vth rise=1 from=219.9u
.meas tran p1_on when v(p1b)=vth fall=1 from=219.9u
.meas tran gap12_ns param='(p2_on-p1_off)*1e9'
.meas tran gap21_ns param='(p1_on-p2_off)*1e9'
.meas tran nonoverlap_ns param='min(gap12_ns, gap21_ns)'
* steering, pair 1 leaves its phase-1 position after 210 us: the dump leg closes (P1D falls)
* before the node leg opens (P1DB rises); pair 2 takes its phase-2 position: P2DB falls, then P2D rises
.meas tran s1d_on when v(p1d)=vth fall=1 from=209.9u
.meas tran s1b_off when v(p1db)=vth rise=1 from=209.9u
.meas tran s2b_on when v(p2db)=vth fall=1 from=209.9u
.meas tran s2d_off when v(p2d)=vth rise=1 from=209.9u
* and back after 220 us
.meas tran s2d_on when v(p2d)=vth fall=1 from=219.9u
.meas tran s2b_off when v(p2db)=vth rise=1 from=219.9u
.meas tran s1b_on when v(p1db)=vth fall=1 from=219.9u
.meas tran s1d_off when v(p1d)=vth rise=1 from=219.9u
.meas tran overlap_ns param='min(min(s1b_off-s1d_on, s2d_off-s2b_on), min(s2b_off-s2d_on, s1d_off-s1b_on))*1e9'
* a gate switch opens before its drain leaves the node: P1B rises before P1DB rises
.meas tran advance_ns param='min(s1b_off-p1_off, s2b_off-p2_off)*1e9'
.end
