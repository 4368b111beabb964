* cost_top: the whole macro, +-0.5 uA at fs/12.5, parked until EN at 10 us, then 20 cycles at 50 kHz from 20 us
* Runs beside cost_filter (make cost) for the cost a clock period; no row reads it.
.include fixture.sp
.param iin_amp=0.5u fin={fs/12.5} tsig=20u
.save v(iout)

.control
tran 0.5u 420u
rusage everything
.endc
.end
