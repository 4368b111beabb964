* fixture: sensor, clock, bias, static pins and ADC load around lq_top
* Every bench includes this file and sets its own stimulus parameters after it.
.include ../cells/lq_top.spice
.include ../cells/lq_filter.spice
.include ../cells/lq_biquad1.spice
.include ../cells/lq_biquad2.spice

.param fs=50k tclk=20u tramp=20u ramp=0 ten=10u en=1 trim_code=0 clklo=0 vstep=0 tsupply=1
.param iin_dc=0 iin_amp=0 fin=1k tsig=0 istep=0 tstep=1

* supplies: on from t = 0 with EN low, so the run starts from the parked operating point, or
* ramped from zero over tramp with ramp = 1 (the start-up bench). Newton is least certain in
* the ramp, where every node passes through weak inversion at once. VDDA steps by vstep over
* 10 us at tsupply (the trim bench's held reads).
VDDA VDDA 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd} {tsupply} {vdd} {tsupply+10u} {vdd+vstep})
VDDD VDDD 0 pwl(0 {vddd*(1-ramp)} {tramp} {vddd})
VMID VMID 0 pwl(0 {vdd/2*(1-ramp)} {tramp} {vdd/2} {tsupply} {vdd/2} {tsupply+10u} {(vdd+vstep)/2})

* sensor: ideal current into IIN, 100 Mohm and 10 pF to VMID
* The 1 kohm in series with the sensor capacitance sits at 16 MHz, far above the band. With an
* ideal 10 pF on IIN, ngspice's time step collapsed there at clock edges.
IDC VMID IIN dc {iin_dc}
ISIN VMID IIN sin(0 {iin_amp} {fin} {tsig})
ISTEP VMID IIN pwl(0 0 {tstep} 0 {tstep+10n} {istep})
RSENSOR IIN VMID 100meg
CSENSOR IIN NSENSOR 10p
RSENSOR_ESR NSENSOR VMID 1k

* clock with 10 ns edges, first rising edge at tclk, every edge typed out
.include clock_pwl.inc

* bias reference: 1 uA that follows the supplies, 100 Mohm of output resistance, 2 pF of pin
IBIAS VDDA IBIAS pwl(0 {1u*(1-ramp)} {tramp} 1u)
RBIAS VDDA IBIAS 100meg
CBIAS IBIAS 0 2p

* static pins: enable, its 10 ns edge typed in 1 ns segments as the clock's are (clock_pwl.py),
* and the sign-magnitude trim code
VEN EN 0 pwl(0 0 {ten} 0 {ten+1n} {vddd*en*0.1} {ten+2n} {vddd*en*0.2} {ten+3n} {vddd*en*0.3} {ten+4n} {vddd*en*0.4} {ten+5n} {vddd*en*0.5} {ten+6n} {vddd*en*0.6} {ten+7n} {vddd*en*0.7} {ten+8n} {vddd*en*0.8} {ten+9n} {vddd*en*0.9} {ten+10n} {vddd*en*1})
VT4 TRIM4 0 {vddd*(1-sgn(trim_code))/2*abs(sgn(trim_code))}
VT3 TRIM3 0 {vddd*(floor(abs(trim_code)/8)-2*floor(abs(trim_code)/16))}
VT2 TRIM2 0 {vddd*(floor(abs(trim_code)/4)-2*floor(abs(trim_code)/8))}
VT1 TRIM1 0 {vddd*(floor(abs(trim_code)/2)-2*floor(abs(trim_code)/4))}
VT0 TRIM0 0 {vddd*(abs(trim_code)-2*floor(abs(trim_code)/2))}

* ADC load: 400 kohm to mid-supply and 2 pF of sampling capacitance
RADC IOUT VMID 400k
CADC IOUT 0 2p

XTOP VDDA VDDD 0 IIN IOUT IBIAS CLK EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lq_top
