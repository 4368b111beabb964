* filter_step: lq_filter alone, +1 uA step a quarter period into phase 1, fs = 50 kHz and 25 kHz
* Block testbench. The clock phases and bias lines at the block's pins come from ideal sources,
* so the filter's own response is judged apart from the clock generator and the bias cell.
.include ../cells/lq_filter.spice
.include ../cells/lq_biquad1.spice
.include ../cells/lq_biquad2.spice

.param fs=50k tstep=1 vc={vdd-0.6}
.param T={1/fs}

VDDA VDDA 0 {vdd}
VMID VMID 0 {vdd/2}

* bias lines: a cascoded replica of four J units at 4 uA, cascode gates as lq_bias sets them
IBN VDDA VBN 4u
XNB NB VBN 0 0 sg13_hv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XKB VBN VBNC NB 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
VBNC VBNC 0 1.54
VBPC VBPC 0 {vdd-1.4}
VBPM VBPM 0 {vdd-1.4}

* drive rail at the phases' high level, and EN high on it as in the running macro
VDDC VDDC 0 {vc}

* phases: 100 ns apart, 10 ns edges; every PMOS switch is on while its line is low
VP1 P1 0 pulse(0 {vc} 0.1u 10n 10n {T/2-0.2u} {T})
VP1B P1B 0 pulse({vc} 0 0.1u 10n 10n {T/2-0.2u} {T})
VP1D P1D 0 pulse(0 {vc} 0.2u 10n 10n {T/2-0.2u} {T})
VP1DB P1DB 0 pulse({vc} 0 0.2u 10n 10n {T/2-0.2u} {T})
VP2 P2 0 pulse(0 {vc} {T/2+0.1u} 10n 10n {T/2-0.2u} {T})
VP2B P2B 0 pulse({vc} 0 {T/2+0.1u} 10n 10n {T/2-0.2u} {T})
VP2D P2D 0 pulse(0 {vc} {T/2+0.2u} 10n 10n {T/2-0.2u} {T})
VP2DB P2DB 0 pulse({vc} 0 {T/2+0.2u} 10n 10n {T/2-0.2u} {T})
* a clock copy for the measurement, high in phase 1
VCLK CLK 0 pulse(0 1 0 1n 1n {T/2-1n} {T})

* sensor and ADC load as in the macro's fixture
ISTEP VMID IIN pwl(0 0 {tstep} 0 {tstep+10n} 1u)
RSENSOR IIN VMID 100meg
CSENSOR IIN NSENSOR 10p
RSENSOR_ESR NSENSOR VMID 1k
RADC IOUT VMID 400k
CADC IOUT 0 2p

XF VDDA 0 VDDC IIN IOUT VBN VBNC VBPC VBPM VDDC P1 P1B P1D P1DB P2 P2B P2D P2DB lq_filter
.save v(iout) v(vmid) v(clk)

.control
set wr_singlescale
set wr_vecnames

* 60 cycles to settle from the operating point, the step in cycle 60, 80 cycles after it
let fsv = 50e3
let period = 1/fsv
let tstepv = 60.25*period
let tstop = 141*period
let first = 55.95*period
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
let tstepv = 60.25*period
let tstop = 141*period
let first = 55.95*period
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
