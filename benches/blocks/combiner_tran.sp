combiner buffer peak signal current at the -10 dBm drive

.include ../../circuits/passives.spice
.include ../../circuits/combiner.spice

* these sources sit a base current's drop above the bias block's vb_buf and vb_cbuf at tt
.param buffer_base = 1.083
.param cascode_base = 2.369

* supply and bias stand-ins
vsupply vcc 0 {vdd}
vbuf_source buf_source 0 {buffer_base}
xrbuf buf_source vb_buf 0 rppd w=0.5e-6 l=1.7e-6 m=1 b=0
vcbuf_source cbuf_source 0 {cascode_base}
xrcbuf cbuf_source vb_cbuf 0 rppd w=0.5e-6 l=1.7e-6 m=1 b=0

* vga output stand-in
* -10 dBm at rfin and 1.9 dB to the summing node in state 2, the highest at tt, give 0.124 V peak across it,
* which 1.25 mA develops in its 100 ohm differential impedance
isum_p vcc sum_p dc 1.75m
isum_n vcc sum_n dc 1.75m
* 107 fF (8.4 um square) stands for two matrix outputs, so the summing node shows the 50 ohm, nearly real
* impedance at 79 GHz that it has in the whole circuit at tt
xcsum_p sum_p 0 cap_cmim w=8.4e-6 l=8.4e-6 m=1
xcsum_n sum_n 0 cap_cmim w=8.4e-6 l=8.4e-6 m=1
isignal sum_n sum_p dc 0 sin(0 1.25m 79e9)

* output port
rport rfout 0 50

xdut sum_p sum_n rfout vb_buf vb_cbuf vcc 0 combiner

.control
set num_threads=1
* trap at 0.1 ps: gear at 0.2 ps read the small-signal gain 0.07 dB and 1.4 degrees off the ac bench's
option method=trap
save v(sum_p) v(sum_n) v(rfout) @q.xdut.xbuffer.xq1.qnpn13g2[ic] @q.xdut.xbuffer.xq2.qnpn13g2[ic] @q.xdut.xbuffer.xq3.qnpn13g2[ic] @q.xdut.xbuffer.xq4.qnpn13g2[ic]
op
let bias_q1 = @q.xdut.xbuffer.xq1.qnpn13g2[ic]
let bias_q2 = @q.xdut.xbuffer.xq2.qnpn13g2[ic]
let bias_q3 = @q.xdut.xbuffer.xq3.qnpn13g2[ic]
let bias_q4 = @q.xdut.xbuffer.xq4.qnpn13g2[ic]

tran 0.1p 320p 0 0.1p
let vsum = v(sum_p) - v(sum_n)
meas tran vsum_max max vsum from=160p to=320p
meas tran vsum_min min vsum from=160p to=320p
meas tran vout_max max v(rfout) from=160p to=320p
meas tran vout_min min v(rfout) from=160p to=320p
meas tran q1_max max @q.xdut.xbuffer.xq1.qnpn13g2[ic] from=160p to=320p
meas tran q1_min min @q.xdut.xbuffer.xq1.qnpn13g2[ic] from=160p to=320p
meas tran q2_max max @q.xdut.xbuffer.xq2.qnpn13g2[ic] from=160p to=320p
meas tran q2_min min @q.xdut.xbuffer.xq2.qnpn13g2[ic] from=160p to=320p
meas tran q3_max max @q.xdut.xbuffer.xq3.qnpn13g2[ic] from=160p to=320p
meas tran q3_min min @q.xdut.xbuffer.xq3.qnpn13g2[ic] from=160p to=320p
meas tran q4_max max @q.xdut.xbuffer.xq4.qnpn13g2[ic] from=160p to=320p
meas tran q4_min min @q.xdut.xbuffer.xq4.qnpn13g2[ic] from=160p to=320p

* peak excursion from the operating point, the larger of the two sides
let ratio_q1 = max(q1_max - op1.bias_q1, op1.bias_q1 - q1_min)/op1.bias_q1
let ratio_q2 = max(q2_max - op1.bias_q2, op1.bias_q2 - q2_min)/op1.bias_q2
let ratio_q3 = max(q3_max - op1.bias_q3, op1.bias_q3 - q3_min)/op1.bias_q3
let ratio_q4 = max(q4_max - op1.bias_q4, op1.bias_q4 - q4_min)/op1.bias_q4
let peak_ratio_input = max(ratio_q1, ratio_q2)
let peak_ratio_cascode = max(ratio_q3, ratio_q4)
let vsum_peak_v = (vsum_max - vsum_min)/2
let vout_peak_v = (vout_max - vout_min)/2
print vsum_peak_v vout_peak_v peak_ratio_input peak_ratio_cascode
.endc
.end
