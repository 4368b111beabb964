* lq_top: the macro, filter with drive rail, shifters, clock generator, bias and trim DAC
.subckt lq_top VDDA VDDD VSS IIN IOUT IBIAS CLK EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XRAIL VDDA VSS VDDC lq_drvrail

* VDDD to VDDC shifters
XLCLK VDDD VDDC VSS CLK CLKH lq_lvlup
XLEN VDDD VDDC VSS EN ENH lq_lvlup
XLT4 VDDD VDDC VSS TRIM4 T4 lq_lvlup
XLT3 VDDD VDDC VSS TRIM3 T3 lq_lvlup
XLT2 VDDD VDDC VSS TRIM2 T2 lq_lvlup
XLT1 VDDD VDDC VSS TRIM1 T1 lq_lvlup
XLT0 VDDD VDDC VSS TRIM0 T0 lq_lvlup

XCK VDDC VSS CLKH ENH P1 P1B P1D P1DB P2 P2B P2D P2DB lq_clkgen
XBI VDDA VSS VDDC IBIAS ENH VBN VBNC VBPC VBPM lq_bias
XF VDDA VSS IIN IOUT VBN VBNC VBPC VBPM P1 P1B P1D P1DB P2 P2B P2D P2DB lq_filter
XDAC VDDA VSS VDDC ENH VBN VBNC VBPC T4 T3 T2 T1 T0 IOUT lq_trimdac
.ends lq_top
