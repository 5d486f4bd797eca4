rail regulation loop gains, broken at each pmos gate and each replica's sense line, on the whole phase shifter in beam state 0
.include fixture.spice
.include static_bits.spice
.include held_bits.spice

vport_in rfin 0 0
rport_in rfin 0 50
rload rfout 0 50

* loop injection, one loop at a time
iinject_cb 0 xdut.xbias.gate_cb dc 0 ac 0
iinject_cbuf 0 xdut.xbias.gate_cbuf dc 0 ac 0
iinject_mx 0 xdut.xbias.gate_mx dc 0 ac 0
iinject_ce 0 xdut.xbias.sense_ce dc 0 ac 0
iinject_vga 0 xdut.xbias.sense_vga dc 0 ac 0
iinject_buf 0 xdut.xbias.sense_buf dc 0 ac 0

.control
set num_threads=1
op

* cb loop
alter @v.xdut.xbias.vbreak_cb[acmag] = 1
ac dec 20 1 20e9
let gain_voltage = -v(xdut.xbias.drive_cb)/v(xdut.xbias.gate_cb)
alter @v.xdut.xbias.vbreak_cb[acmag] = 0
alter @iinject_cb[acmag] = 1
ac dec 20 1 20e9
alter @iinject_cb[acmag] = 0
let gain_current = -i(v.xdut.xbias.vbreak_cb)/(1 + i(v.xdut.xbias.vbreak_cb))
let loop_gain = (ac1.gain_voltage*gain_current - 1)/(ac1.gain_voltage + gain_current + 2)
let loop_gain_db = db(loop_gain)
let loop_phase_deg = cph(loop_gain)*180/pi
let ugf_hz_cb = -1
meas ac ugf_hz_cb when loop_gain_db=0 fall=1
let unity_cb = ugf_hz_cb
if unity_cb <= 0
  echo "error: the cb loop gain never falls through 0 dB"
  quit 1
end
if real(loop_gain[0]) <= 0
  echo "error: the cb loop feeds back positively at low frequency"
  quit 1
end
meas ac phase_at_unity_cb find loop_phase_deg at=ugf_hz_cb
let phase_margin_cb_deg = 180 + phase_at_unity_cb
let dc_gain_cb_db = loop_gain_db[0]
let ugf_cb_mhz = ugf_hz_cb/1e6
print phase_margin_cb_deg ugf_cb_mhz dc_gain_cb_db

* cbuf loop
alter @v.xdut.xbias.vbreak_cbuf[acmag] = 1
ac dec 20 1 20e9
let gain_voltage = -v(xdut.xbias.drive_cbuf)/v(xdut.xbias.gate_cbuf)
alter @v.xdut.xbias.vbreak_cbuf[acmag] = 0
alter @iinject_cbuf[acmag] = 1
ac dec 20 1 20e9
alter @iinject_cbuf[acmag] = 0
let gain_current = -i(v.xdut.xbias.vbreak_cbuf)/(1 + i(v.xdut.xbias.vbreak_cbuf))
let loop_gain = (ac3.gain_voltage*gain_current - 1)/(ac3.gain_voltage + gain_current + 2)
let loop_gain_db = db(loop_gain)
let loop_phase_deg = cph(loop_gain)*180/pi
let ugf_hz_cbuf = -1
meas ac ugf_hz_cbuf when loop_gain_db=0 fall=1
let unity_cbuf = ugf_hz_cbuf
if unity_cbuf <= 0
  echo "error: the cbuf loop gain never falls through 0 dB"
  quit 1
end
if real(loop_gain[0]) <= 0
  echo "error: the cbuf loop feeds back positively at low frequency"
  quit 1
end
meas ac phase_at_unity_cbuf find loop_phase_deg at=ugf_hz_cbuf
let phase_margin_cbuf_deg = 180 + phase_at_unity_cbuf
let dc_gain_cbuf_db = loop_gain_db[0]
let ugf_cbuf_mhz = ugf_hz_cbuf/1e6
print phase_margin_cbuf_deg ugf_cbuf_mhz dc_gain_cbuf_db

* mx loop
alter @v.xdut.xbias.vbreak_mx[acmag] = 1
ac dec 20 1 20e9
let gain_voltage = -v(xdut.xbias.drive_mx)/v(xdut.xbias.gate_mx)
alter @v.xdut.xbias.vbreak_mx[acmag] = 0
alter @iinject_mx[acmag] = 1
ac dec 20 1 20e9
alter @iinject_mx[acmag] = 0
let gain_current = -i(v.xdut.xbias.vbreak_mx)/(1 + i(v.xdut.xbias.vbreak_mx))
let loop_gain = (ac5.gain_voltage*gain_current - 1)/(ac5.gain_voltage + gain_current + 2)
let loop_gain_db = db(loop_gain)
let loop_phase_deg = cph(loop_gain)*180/pi
let ugf_hz_mx = -1
meas ac ugf_hz_mx when loop_gain_db=0 fall=1
let unity_mx = ugf_hz_mx
if unity_mx <= 0
  echo "error: the mx loop gain never falls through 0 dB"
  quit 1
end
if real(loop_gain[0]) <= 0
  echo "error: the mx loop feeds back positively at low frequency"
  quit 1
end
meas ac phase_at_unity_mx find loop_phase_deg at=ugf_hz_mx
let phase_margin_mx_deg = 180 + phase_at_unity_mx
let dc_gain_mx_db = loop_gain_db[0]
let ugf_mx_mhz = ugf_hz_mx/1e6
print phase_margin_mx_deg ugf_mx_mhz dc_gain_mx_db

* ce replica loop
alter @v.xdut.xbias.vbreak_ce[acmag] = 1
ac dec 20 1 20e9
let gain_voltage = -v(xdut.vb_ce)/v(xdut.xbias.sense_ce)
alter @v.xdut.xbias.vbreak_ce[acmag] = 0
alter @iinject_ce[acmag] = 1
ac dec 20 1 20e9
alter @iinject_ce[acmag] = 0
let gain_current = -i(v.xdut.xbias.vbreak_ce)/(1 + i(v.xdut.xbias.vbreak_ce))
let loop_gain = (ac7.gain_voltage*gain_current - 1)/(ac7.gain_voltage + gain_current + 2)
let loop_gain_db = db(loop_gain)
let loop_phase_deg = cph(loop_gain)*180/pi
let ugf_hz_ce = -1
meas ac ugf_hz_ce when loop_gain_db=0 fall=1
let unity_ce = ugf_hz_ce
if unity_ce <= 0
  echo "error: the ce loop gain never falls through 0 dB"
  quit 1
end
if real(loop_gain[0]) <= 0
  echo "error: the ce loop feeds back positively at low frequency"
  quit 1
end
meas ac phase_at_unity_ce find loop_phase_deg at=ugf_hz_ce
let phase_margin_ce_deg = 180 + phase_at_unity_ce
let dc_gain_ce_db = loop_gain_db[0]
let ugf_ce_mhz = ugf_hz_ce/1e6
print phase_margin_ce_deg ugf_ce_mhz dc_gain_ce_db

* vga replica loop
alter @v.xdut.xbias.vbreak_vga[acmag] = 1
ac dec 20 1 20e9
let gain_voltage = -v(xdut.vb_vga)/v(xdut.xbias.sense_vga)
alter @v.xdut.xbias.vbreak_vga[acmag] = 0
alter @iinject_vga[acmag] = 1
ac dec 20 1 20e9
alter @iinject_vga[acmag] = 0
let gain_current = -i(v.xdut.xbias.vbreak_vga)/(1 + i(v.xdut.xbias.vbreak_vga))
let loop_gain = (ac9.gain_voltage*gain_current - 1)/(ac9.gain_voltage + gain_current + 2)
let loop_gain_db = db(loop_gain)
let loop_phase_deg = cph(loop_gain)*180/pi
let ugf_hz_vga = -1
meas ac ugf_hz_vga when loop_gain_db=0 fall=1
let unity_vga = ugf_hz_vga
if unity_vga <= 0
  echo "error: the vga loop gain never falls through 0 dB"
  quit 1
end
if real(loop_gain[0]) <= 0
  echo "error: the vga loop feeds back positively at low frequency"
  quit 1
end
meas ac phase_at_unity_vga find loop_phase_deg at=ugf_hz_vga
let phase_margin_vga_deg = 180 + phase_at_unity_vga
let dc_gain_vga_db = loop_gain_db[0]
let ugf_vga_mhz = ugf_hz_vga/1e6
print phase_margin_vga_deg ugf_vga_mhz dc_gain_vga_db

* buf replica loop
alter @v.xdut.xbias.vbreak_buf[acmag] = 1
ac dec 20 1 20e9
let gain_voltage = -v(xdut.vb_buf)/v(xdut.xbias.sense_buf)
alter @v.xdut.xbias.vbreak_buf[acmag] = 0
alter @iinject_buf[acmag] = 1
ac dec 20 1 20e9
alter @iinject_buf[acmag] = 0
let gain_current = -i(v.xdut.xbias.vbreak_buf)/(1 + i(v.xdut.xbias.vbreak_buf))
let loop_gain = (ac11.gain_voltage*gain_current - 1)/(ac11.gain_voltage + gain_current + 2)
let loop_gain_db = db(loop_gain)
let loop_phase_deg = cph(loop_gain)*180/pi
let ugf_hz_buf = -1
meas ac ugf_hz_buf when loop_gain_db=0 fall=1
let unity_buf = ugf_hz_buf
if unity_buf <= 0
  echo "error: the buf loop gain never falls through 0 dB"
  quit 1
end
if real(loop_gain[0]) <= 0
  echo "error: the buf loop feeds back positively at low frequency"
  quit 1
end
meas ac phase_at_unity_buf find loop_phase_deg at=ugf_hz_buf
let phase_margin_buf_deg = 180 + phase_at_unity_buf
let dc_gain_buf_db = loop_gain_db[0]
let ugf_buf_mhz = ugf_hz_buf/1e6
print phase_margin_buf_deg ugf_buf_mhz dc_gain_buf_db

let phase_margin_deg = ac2.phase_margin_cb_deg
if ac4.phase_margin_cbuf_deg < phase_margin_deg
  let phase_margin_deg = ac4.phase_margin_cbuf_deg
end
if ac6.phase_margin_mx_deg < phase_margin_deg
  let phase_margin_deg = ac6.phase_margin_mx_deg
end
if ac8.phase_margin_ce_deg < phase_margin_deg
  let phase_margin_deg = ac8.phase_margin_ce_deg
end
if ac10.phase_margin_vga_deg < phase_margin_deg
  let phase_margin_deg = ac10.phase_margin_vga_deg
end
if ac12.phase_margin_buf_deg < phase_margin_deg
  let phase_margin_deg = ac12.phase_margin_buf_deg
end
print phase_margin_deg
.endc
.end
