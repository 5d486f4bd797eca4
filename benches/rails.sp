rail regulation loop gains, broken at each pmos gate, on the whole phase shifter in beam state 0
.include fixture.spice
.include static_bits.spice

vport_in rfin 0 0
rport_in rfin 0 50
rload rfout 0 50

* loop injection, one loop at a time
iinject_cb 0 xdut.xbias.gate_cb dc 0 ac 0
iinject_cbuf 0 xdut.xbias.gate_cbuf dc 0 ac 0
iinject_mx 0 xdut.xbias.gate_mx dc 0 ac 0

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

let phase_margin_deg = ac2.phase_margin_cb_deg
if ac4.phase_margin_cbuf_deg < phase_margin_deg
  let phase_margin_deg = ac4.phase_margin_cbuf_deg
end
if ac6.phase_margin_mx_deg < phase_margin_deg
  let phase_margin_deg = ac6.phase_margin_mx_deg
end
print phase_margin_deg
.endc
.end
