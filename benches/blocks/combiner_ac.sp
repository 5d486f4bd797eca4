combiner small-signal gain, output match and summing-node impedance at 79 GHz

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
isum_p vcc sum_p dc 1.75m
isum_n vcc sum_n dc 1.75m
* 107 fF (8.4 um square) stands for two matrix outputs, so the summing node shows the 50 ohm, nearly real
* impedance at 79 GHz that it has in the whole circuit at tt
xcsum_p sum_p 0 cap_cmim w=8.4e-6 l=8.4e-6 m=1
xcsum_n sum_n 0 cap_cmim w=8.4e-6 l=8.4e-6 m=1
isignal sum_n sum_p dc 0 ac 1

* output port
vport port 0 dc 0 ac 0
rport port rfout 50

xdut sum_p sum_n rfout vb_buf vb_cbuf vcc 0 combiner

.control
set num_threads=1
op
let supply_ma = -i(vsupply)*1e3
let ic_input_ma = @q.xdut.xbuffer.xq1.qnpn13g2[ic]*1e3
let mid_v = v(xdut.xbuffer.mid_p)
let vb_buf_v = v(vb_buf)
let vb_cbuf_v = v(vb_cbuf)
print supply_ma ic_input_ma mid_v vb_buf_v vb_cbuf_v

ac lin 11 76e9 81e9
let vsum = v(sum_p) - v(sum_n)
let gain = v(rfout)/vsum
let zsum = vsum/2
meas ac gain_79_db find vdb(gain) at=79e9
let gain_phase = 180/pi*cph(gain)
meas ac gain_phase_79_deg find gain_phase at=79e9
meas ac z_sum_79_ohm find vm(zsum) at=79e9
meas ac r_sum_79_ohm find vr(zsum) at=79e9
meas ac x_sum_79_ohm find vi(zsum) at=79e9
meas ac gain_min_db min vdb(gain)
meas ac gain_max_db max vdb(gain)

alter isignal acmag=0
alter vport acmag=1
ac lin 11 76e9 81e9
let s22 = 2*v(rfout) - 1
meas ac s22_79_db find vdb(s22) at=79e9
meas ac s22_worst_db max vdb(s22)
.endc
.end
