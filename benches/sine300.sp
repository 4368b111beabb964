* sine300: the whole macro for 300 clock cycles with a +-1 uA, 1 kHz sine, fs = 50 kHz; a robustness run, no row
.include fixture.sp
.param iin_amp=1u fin=1k tsig=20u
.save v(iout) v(vmid)

.control
let cycles = 300
let tstop = 20e-6 + cycles/50e3
tran 0.5u $&tstop
let done = floor((time[length(time)-1] - 20e-6)*50e3 + 1e-6)
echo "cycles_completed = $&done"
.endc
.end
