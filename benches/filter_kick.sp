* filter_kick: lq_filter alone from its init phase at zero input, 60 cycles after init ends, fs = 50 kHz
* Design aid, no row reads it. Ideal phases and bias lines as in filter_step. Init holds from t = 0
* and ends on the CLK falling edge at 1.5 T, the second after the clock starts.
.include ../cells/lq_filter.spice
.include ../cells/lq_biquad1.spice
.include ../cells/lq_biquad2.spice

.param fs=50k vc={vdd-0.6}
.param T={1/fs}

* edges, and the gap from each line to the next, as in filter_step
.param edge=10n
.param gap=0.1u

* running phases start from the CLK rising edge at t0; init ends on the falling edge at trel
.param t0={T}
.param trel={t0+T/2}

* end of the init level of each line, taken back over one edge: gate switch 1, pair 1's node leg,
* gate switch 2, pair 2's node leg. A line whose end falls on its first running edge goes on
* seamlessly. By default gate switch 2 and pair 2 let go as gate switch 1 opens, and both come
* back at the start of phase 2.
.param end1={t0+gap}
.param end1d={t0+2*gap}
.param end2={trel-gap+10n}
.param end2d={trel-gap+10n}

VDDA VDDA 0 {vdd}
VMID VMID 0 {vdd/2}

* bias lines as in filter_step
IBN VDDA VBN 4u
XNB NB VBN 0 0 sg13_hv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XKB VBN VBNC NB 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
VBNC VBNC 0 1.54
VBPC VBPC 0 {vdd-1.4}
VBPM VBPM 0 {vdd-1.4}
VDDC VDDC 0 {vc}

* running phases as in filter_step, one period later
.param width={T/2-2*gap-edge+10n}
VR1 R1 0 pulse(0 {vc} {t0+gap} {edge} {edge} {width} {T})
VR1D R1D 0 pulse(0 {vc} {t0+2*gap} {edge} {edge} {width} {T})
VR2 R2 0 pulse(0 {vc} {t0+T/2+gap} {edge} {edge} {width} {T})
VR2D R2D 0 pulse(0 {vc} {t0+T/2+2*gap} {edge} {edge} {width} {T})

* init: every gate switch closed and every pair on its node leg
VI1 P1 R1 pwl(0 {vc} {end1} {vc} {end1+edge} 0)
VI1D P1D R1D pwl(0 {vc} {end1d} {vc} {end1d+edge} 0)
VI2 P2 R2 pwl(0 {vc} {end2} {vc} {end2+edge} 0)
VI2D P2D R2D pwl(0 {vc} {end2d} {vc} {end2d+edge} 0)

* complements
EP1B P1B 0 VDDC P1 1
EP1DB P1DB 0 VDDC P1D 1
EP2B P2B 0 VDDC P2 1
EP2DB P2DB 0 VDDC P2D 1

* sensor with no signal, ADC load
RSENSOR IIN VMID 100meg
CSENSOR IIN NSENSOR 10p
RSENSOR_ESR NSENSOR VMID 1k
RADC IOUT VMID 400k
CADC IOUT 0 2p

XF VDDA 0 VDDC IIN IOUT VBN VBNC VBPC VBPM VDDC P1 P1B P1D P1DB P2 P2B P2D P2DB lq_filter
.save v(iout) v(vmid) v(p1) v(p1d) v(p2) v(p2d)
+ v(xf.xsh.g1) v(xf.xsh.g5) v(xf.xob.g)
+ v(xf.xb1.xd1.g1) v(xf.xb1.xd1.g5) v(xf.xb1.xd2.g1) v(xf.xb1.xd2.g5)
+ v(xf.xb2.xd1.g1) v(xf.xb2.xd1.g5) v(xf.xb2.xd2.g1) v(xf.xb2.xd2.g5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let period = 1/50e3
let release = 1.5*period
let tstop = release + 61*period
tran 0.5u $&tstop
let tend = time[length(time)-1]
if tend < tstop - 1e-9
  echo "Error: the transient stopped at $&tend s, short of $&tstop s"
  quit 1
end
wrdata kick.txt v(iout) v(vmid) v(xf.xsh.g1) v(xf.xsh.g5) v(xf.xob.g) v(xf.xb1.xd1.g1) v(xf.xb1.xd1.g5) v(xf.xb1.xd2.g1) v(xf.xb1.xd2.g5) v(xf.xb2.xd1.g1) v(xf.xb2.xd1.g5) v(xf.xb2.xd2.g1) v(xf.xb2.xd2.g5)

* output read 0.45 T after each CLK falling edge from 1.5 T on
let reads = vector(61)
let index = 0
while index < 61
  let at = release + (index + 0.45)*period
  meas tran vread find v(iout) at=$&at
  let reads[index] = (vread - v(vmid)[0])/400e3*1e9
  let value = reads[index]
  echo "read $&index $&value nA"
  let index = index + 1
end
let final = mean(reads[53,60])
let deviation = abs(reads - final)
let kick_na = vecmax(deviation)
* read 28 is the trim bench's first read, 30 cycles after the clock starts
let early = mean(reads[17,20])
let late = mean(reads[25,28])
let window_spread_na = late - early
echo "final_na = $&final"
echo "kick_na = $&kick_na"
echo "window_spread_na = $&window_spread_na"
rusage everything
.endc
.end
