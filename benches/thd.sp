* thd: coherent 1 kHz tone at +-0.5 uA and +-1 uA, fs = 50 kHz, one tone period (50 samples) after 50 cycles
.include fixture.sp
.param fin=1k
.save v(iout) v(vmid) v(clk)

.control
set wr_singlescale
set wr_vecnames
let fsv = 50e3
let period = 1/fsv
let first = 20e-6 + 50.95*period + 5e-9
let tstop = 20e-6 + 101*period
alterparam fs = $&fsv

alterparam iin_amp = 0.5e-6
reset
tran 0.5u $&tstop
wrdata thd.txt v(iout) v(vmid) v(clk)
echo fs = $&fsv > thd.info
echo first = $&first >> thd.info
echo count = 50 >> thd.info
echo amplitude = 0.5e-6 >> thd.info
echo f = 1000 >> thd.info

alterparam iin_amp = 1e-6
reset
tran 0.5u $&tstop
wrdata thd_full.txt v(iout) v(vmid) v(clk)
echo fs = $&fsv > thd_full.info
echo first = $&first >> thd_full.info
echo count = 50 >> thd_full.info
echo amplitude = 1e-6 >> thd_full.info
echo f = 1000 >> thd_full.info
.endc
.end
