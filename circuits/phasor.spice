.subckt phasor rfin rfout iref pd
+ off_i0 off_i1 off_i2 off_i3 off_i4 off_i5 off_i6 off_i7 off_i8
+ off_q0 off_q1 off_q2 off_q3 off_q4 off_q5 off_q6 off_q7 off_q8
+ vcc gnd

xiq rfin i_p i_n q_p q_n vb_ce vb_cb vb_vga vcc gnd iqgen

xvga_i i_p i_n sum_p sum_n vb_mx
+ off_i0 off_i1 off_i2 off_i3 off_i4 off_i5 off_i6 off_i7 off_i8 vcc gnd vga
xvga_q q_p q_n sum_p sum_n vb_mx
+ off_q0 off_q1 off_q2 off_q3 off_q4 off_q5 off_q6 off_q7 off_q8 vcc gnd vga

xcombiner sum_p sum_n rfout vb_buf vb_cbuf vcc gnd combiner

xbias iref pd vb_ce vb_cb vb_vga vb_mx vb_buf vb_cbuf vcc gnd bias
.ends phasor
