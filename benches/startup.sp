* startup: bias lines from the supply ramp (EN high), then from the EN edge with the supply up
.include fixture.sp
.save v(xtop.vbn) v(xtop.vbnc) v(xtop.vbpc) v(xtop.vbpm) v(vdda)

.control
set wr_singlescale
set wr_vecnames

* supply ramp from 0 at t = 0, EN high throughout
alterparam ramp = 1
alterparam ten = 1e-9
reset
tran 0.1u 200u
wrdata startup_supply.txt v(xtop.vbn) v(xtop.vbnc) v(xtop.vbpc) v(xtop.vbpm)
echo start = 0 > startup_supply.info

* supply up from the parked operating point, EN rises at 60 us, at 25 kHz
alterparam ramp = 0
alterparam fs = 25e3
alterparam ten = 60e-6
reset
tran 0.1u 260u
wrdata startup_enable.txt v(xtop.vbn) v(xtop.vbnc) v(xtop.vbpc) v(xtop.vbpm)
echo start = 60e-6 > startup_enable.info
.endc
.end
