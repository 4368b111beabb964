* static: lq_top at its operating point with the clock stopped, for the gate ratings of every MOS
* with EN low (parked) and EN high, CLK held low or high. The command bench lq.static_bench loads
* this deck, sets en and clk_high with alterparam and runs an operating point for each state.
.include ../cells/lq_top.spice
.include ../cells/lq_filter.spice
.include ../cells/lq_biquad1.spice
.include ../cells/lq_biquad2.spice

.param en=0 clk_high=0

* supplies at their final levels, so the operating point is that of the running macro
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VMID VMID 0 {vdd/2}

* sensor at zero input, the 1 uA reference, the ADC load, as in the fixture
RSENSOR IIN VMID 100meg
CSENSOR IIN VMID 10p
IBIAS VDDA IBIAS 1u
RADC IOUT VMID 400k
CADC IOUT 0 2p

* static pins: CLK held, EN, trim code 0
VCLK CLK 0 {vddd*clk_high}
VEN EN 0 {vddd*en}
VT4 TRIM4 0 0
VT3 TRIM3 0 0
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0

XTOP VDDA VDDD 0 IIN IOUT IBIAS CLK EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lq_top
