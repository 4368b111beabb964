* lq_biquad1: sec1, H1 = (1 - D + 0.25 D^2) / (1 + 2.50 D + 2.25 D^2)
* Transposed graph: y = x + D1[s1], s1 = x + 2.50 y + D2[s2], s2 = 0.25 x - 2.25 y.
* x arrives as three currents on Y, S1 and S2; sec2's x leaves on NY, NS1 and NS2 as -y.
.subckt lq_biquad1 VDDA VSS Y S1 S2 NY NS1 NS2 VBN VBNC VBPC VBPM P1 P1B P1D P1DB P2 P2B
XD1 VDDA VSS S1 Y VBN VBNC VBPC P1 P1B P1D P1DB P2 P2B lq_diff bias_ua=3.5 copier_l=18 sink_l=100 memory_l=18
XD2 VDDA VSS S2 S1 VBN VBNC VBPC P1 P1B P1D P1DB P2 P2B lq_diff bias_ua=2
XC VDDA VSS Y S1 S2 NY NS1 NS2 VBN VBNC VBPM lq_coef1
.ends lq_biquad1
