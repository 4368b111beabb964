* lq_top: the macro, filter with drive rail, shifters, clock generator, bias and trim DAC
.subckt lq_top VDDA VDDD VSS IIN IOUT IBIAS CLK EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XRAIL VDDA VSS VDDC ENH lq_drvrail

* VDDD to VDDC shifters
XLCLK VDDD VDDC VSS CLK CLKH lq_lvlup
XLEN VDDD VDDC VSS EN ENH lq_lvlup
XLT4 VDDD VDDC VSS TRIM4 T4 lq_lvlup

XCK VDDC VSS CLKH ENH P1 P1B P1D P1DB P2 P2B P2D P2DB lq_clkgen
XBI VDDA VSS VDDC IBIAS ENH VBN VBNC VBPC VBPM lq_bias
XF VDDA VSS VDDC IIN IOUT VBN VBNC VBPC VBPM ENH P1 P1B P1D P1DB P2 P2B P2D P2DB lq_filter
* the magnitude bits drive the DAC's switches at VDDD levels
XDAC VDDA VSS VDDC ENH VBN VBNC VBPC T4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT lq_trimdac
.ends lq_top
