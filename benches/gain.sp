* gain: one +-0.5 uA tone a run at fs/12.5 and fs/6.25, fs = 50 kHz, 25 samples after 40 cycles
.include fixture.sp
.param iin_amp=0.5u
.save v(iout) v(vmid) v(clk)

.control
set wr_singlescale
set wr_vecnames
* The tone's onset and the kick at the end of init ring out at about 0.87 a cycle. On one fast_hot
* run of the whole macro (schematic) the fits from cycle 40 and from cycle 50 agreed within 0.005 dB.
let fsv = 50e3
let period = 1/fsv
let first = 20e-6 + 40.95*period + 5e-9
let tstop = 20e-6 + 66*period
alterparam fs = $&fsv

* fs/12.5: two periods in the record
let tone = fsv/12.5
alterparam fin = $&tone
reset
tran 0.5u $&tstop
wrdata gain_fo.txt v(iout) v(vmid) v(clk)
echo fs = $&fsv > gain_fo.info
echo first = $&first >> gain_fo.info
echo count = 25 >> gain_fo.info
echo amplitude = 0.5e-6 >> gain_fo.info
echo f = $&tone >> gain_fo.info

* fs/6.25: four periods in the record
let tone = fsv/6.25
alterparam fin = $&tone
reset
tran 0.5u $&tstop
wrdata gain_2fo.txt v(iout) v(vmid) v(clk)
echo fs = $&fsv > gain_2fo.info
echo first = $&first >> gain_2fo.info
echo count = 25 >> gain_2fo.info
echo amplitude = 0.5e-6 >> gain_2fo.info
echo f = $&tone >> gain_2fo.info
.endc
.end
