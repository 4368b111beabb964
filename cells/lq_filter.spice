* lq_filter: input buffer, S/H, sec1, sec2 and output buffer
* Signs: the buffers' mirrors and each section's reader invert, so IOUT = +H * IIN at DC.
.subckt lq_filter VDDA VSS VDDC IIN IOUT VBN VBNC VBPC VBPM EN P1 P1B P1D P1DB P2 P2B P2D P2DB
XIB VDDA VSS VDDC IIN X VBN VBNC VBPC EN lq_inbuf
XSH VDDA VSS X Y1 S11 S21 VBN VBNC VBPC P1 P1B P1D P1DB P2 P2B P2D P2DB lq_sh
XB1 VDDA VSS Y1 S11 S21 Y2 S12 S22 VBN VBNC VBPC VBPM P1 P1B P1D P1DB P2 P2B lq_biquad1
XB2 VDDA VSS Y2 S12 S22 O VBN VBNC VBPC VBPM P1 P1B P1D P1DB P2 P2B lq_biquad2
XOB VDDA VSS O IOUT VBN VBNC VBPC P1 P1B P1D lq_outbuf
.ends lq_filter
