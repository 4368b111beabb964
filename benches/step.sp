* step: +1 uA input step at a fixed clock phase (a quarter period into phase 1), fs = 50 kHz and 25 kHz
.include fixture.sp
.param istep=1u
.save v(iout) v(vmid) v(clk)

.control
set wr_singlescale
set wr_vecnames

* 30 cycles to settle from the enable edge, the step in cycle 30, 80 cycles after it. The filter
* rings out from the kick that init leaves (doc/notes/trim-first-read.md); with the step in cycle 15
* the ring was still in the baseline and the impulse response, and fs/fo read 12.56 to 12.60.
let fsv = 50e3
let period = 1/fsv
let tstepv = 20e-6 + 30.25*period
let tstop = 20e-6 + 111*period
let first = 20e-6 + 25.95*period + 5e-9
alterparam fs = $&fsv
alterparam tstep = $&tstepv
reset
tran 0.5u $&tstop
wrdata step50.txt v(iout) v(vmid) v(clk)
echo fs = $&fsv > step50.info
echo first = $&first >> step50.info
echo count = 86 >> step50.info
echo before = 6 >> step50.info
echo amplitude = 1e-6 >> step50.info

let fsv = 25e3
let period = 1/fsv
let tstepv = 20e-6 + 30.25*period
let tstop = 20e-6 + 111*period
let first = 20e-6 + 25.95*period + 5e-9
alterparam fs = $&fsv
alterparam tstep = $&tstepv
reset
tran 0.5u $&tstop
wrdata step25.txt v(iout) v(vmid) v(clk)
echo fs = $&fsv > step25.info
echo first = $&first >> step25.info
echo count = 86 >> step25.info
echo before = 6 >> step25.info
echo amplitude = 1e-6 >> step25.info
.endc
.end
