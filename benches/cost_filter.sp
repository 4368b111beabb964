* cost_filter: lq_filter alone with ideal phases and bias lines, +-0.5 uA at fs/12.5, 20 cycles at 50 kHz
* Runs beside cost_top (make cost) for the cost a clock period; no row reads it.
.include ../cells/lq_filter.spice
.include ../cells/lq_biquad1.spice
.include ../cells/lq_biquad2.spice

.param fs=50k vc={vdd-0.6} tclk=0
.param T={1/fs}

VDDA VDDA 0 {vdd}
VMID VMID 0 {vdd/2}

* bias lines as the block testbench sets them
IBN VDDA VBN 4u
XNB NB VBN 0 0 sg13_hv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XKB VBN VBNC NB 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
VBNC VBNC 0 1.54
VBPC VBPC 0 {vdd-1.4}
VBPM VBPM 0 {vdd-1.4}

* drive rail at the phases' high level, and EN high on it as in the running macro
VDDC VDDC 0 {vc}

* phases as in the block testbench, 10 ns edges, from the start. Held still for the first 20 us
* (as the parked macro is), the block stopped on VBN at 4.5 us.
VP1 P1 0 pulse(0 {vc} {tclk+0.1u} 10n 10n {T/2-0.2u} {T})
VP1B P1B 0 pulse({vc} 0 {tclk+0.1u} 10n 10n {T/2-0.2u} {T})
VP1D P1D 0 pulse(0 {vc} {tclk+0.2u} 10n 10n {T/2-0.2u} {T})
VP1DB P1DB 0 pulse({vc} 0 {tclk+0.2u} 10n 10n {T/2-0.2u} {T})
VP2 P2 0 pulse(0 {vc} {tclk+T/2+0.1u} 10n 10n {T/2-0.2u} {T})
VP2B P2B 0 pulse({vc} 0 {tclk+T/2+0.1u} 10n 10n {T/2-0.2u} {T})
VP2D P2D 0 pulse(0 {vc} {tclk+T/2+0.2u} 10n 10n {T/2-0.2u} {T})
VP2DB P2DB 0 pulse({vc} 0 {tclk+T/2+0.2u} 10n 10n {T/2-0.2u} {T})

* sensor and ADC load as in the macro's fixture
ISIN VMID IIN sin(0 0.5u {fs/12.5} {tclk})
RSENSOR IIN VMID 100meg
CSENSOR IIN NSENSOR 10p
RSENSOR_ESR NSENSOR VMID 1k
RADC IOUT VMID 400k
CADC IOUT 0 2p

XF VDDA 0 VDDC IIN IOUT VBN VBNC VBPC VBPM VDDC P1 P1B P1D P1DB P2 P2B P2D P2DB lq_filter
.save v(iout)

.control
tran 0.5u 400u
rusage everything
.endc
.end
