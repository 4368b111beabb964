* lq_biquad2: sec2, H2 = (1 - D + 0.25 D^2) / (1 + 0.50 D + 3.25 D^2)
* Same graph as sec1 with b1 = 0.50 and b2 = 3.25; -y leaves on OUT for the output buffer.
.subckt lq_biquad2 VDDA VSS Y S1 S2 OUT VBN VBNC VBPC VBPM P1 P1B P1D P1DB P2 P2B
XD1 VDDA VSS S1 Y VBN VBNC VBPC P1 P1B P1D P1DB P2 P2B lq_diff bias_ua=2 copier_l=18 sink_l=100 memory_l=18
XD2 VDDA VSS S2 S1 VBN VBNC VBPC P1 P1B P1D P1DB P2 P2B lq_diff bias_ua=3.4
XC VDDA VSS Y S1 S2 OUT VBN VBNC VBPM lq_coef2
.ends lq_biquad2
