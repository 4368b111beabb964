* offset_spread: lq_filter alone at zero input, output offset after 40 cycles
* Block testbench with the ideal phases and bias lines of filter_step. One run is one mismatch sample.
.include ../cells/lq_filter.spice
.include ../cells/lq_biquad1.spice
.include ../cells/lq_biquad2.spice

.param fs=50k vc={vdd-0.6}
.param T={1/fs}

VDDA VDDA 0 {vdd}
VMID VMID 0 {vdd/2}

* bias lines as in filter_step
IBN VDDA VBN 4u
XNB NB VBN 0 0 sg13_hv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XKB VBN VBNC NB 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
VBNC VBNC 0 1.54
VBPC VBPC 0 {vdd-1.4}
VBPM VBPM 0 {vdd-1.4}

* drive rail at the phases' high level, and EN high on it as in the running macro
VDDC VDDC 0 {vc}

* phases as in filter_step
VP1 P1 0 pulse(0 {vc} 0.1u 10n 10n {T/2-0.2u} {T})
VP1B P1B 0 pulse({vc} 0 0.1u 10n 10n {T/2-0.2u} {T})
VP1D P1D 0 pulse(0 {vc} 0.2u 10n 10n {T/2-0.2u} {T})
VP1DB P1DB 0 pulse({vc} 0 0.2u 10n 10n {T/2-0.2u} {T})
VP2 P2 0 pulse(0 {vc} {T/2+0.1u} 10n 10n {T/2-0.2u} {T})
VP2B P2B 0 pulse({vc} 0 {T/2+0.1u} 10n 10n {T/2-0.2u} {T})
VP2D P2D 0 pulse(0 {vc} {T/2+0.2u} 10n 10n {T/2-0.2u} {T})
VP2DB P2DB 0 pulse({vc} 0 {T/2+0.2u} 10n 10n {T/2-0.2u} {T})

* sensor with no signal, ADC load
RSENSOR IIN VMID 100meg
CSENSOR IIN NSENSOR 10p
RSENSOR_ESR NSENSOR VMID 1k
RADC IOUT VMID 400k
CADC IOUT 0 2p

XF VDDA 0 VDDC IIN IOUT VBN VBNC VBPC VBPM VDDC P1 P1B P1D P1DB P2 P2B P2D P2DB lq_filter
.save v(iout) v(vmid)

.control
set num_threads=1

* reads 0.45 T after the CLK falling edge of cycles 31 to 40; the offset is the last one
let period = 1/50e3
let tstop = 40*period
tran 0.5u $&tstop
let tend = time[length(time)-1]
if tend < tstop - 1e-9
  echo "Error: the transient stopped at $&tend s, short of $&tstop s"
  quit 1
end

let out = (v(iout) - v(vmid))/400e3
let reads = vector(10)
let index = 0
while index < 10
  let tread = (30.95 + index)*period
  meas tran read find out at=$&tread
  let reads[index] = read
  let index = index + 1
end
let offset_na = reads[9]*1e9
let drift_na = (reads[9] - reads[0])*1e9
echo "offset_na = $&offset_na"
echo "drift_na = $&drift_na"
rusage everything
.endc
.end
