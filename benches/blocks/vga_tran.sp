vga peak signal current of each stage at a 79 ghz tone

* ngspice knows no pi in parameter expressions, so define it ahead of the passives
.param pi = 3.141592653589793
.include ../../circuits/passives.spice
.include ../../circuits/vga.spice

* these bias values hold only at tt: 1.75 mA a side and x_a at 1.19 V, as the bias block sets them
.param vb_vga = 1.07
.param vb_mx = 2.175
.param tone = 79e9
.param amplitude = 0.085

vcc vcc 0 {vdd}
vlogic vlogic 0 {vlogic}

* bias stand-ins
vbias_vga bias_vga 0 {vb_vga}
vbias_mx bias_mx 0 {vb_mx}
rbias_mx bias_mx vb_mx 200

* tone through 50 ohm a side, about 0.158 v peak differential at the pins
vin_p drive_p bias_vga dc 0 sin(0 {amplitude} {tone})
vin_n drive_n bias_vga dc 0 sin(0 {-amplitude} {tone})
rsource_p drive_p in_p 50
rsource_n drive_n in_n 50

* summing node stand-in, 40 ohm with its capacitance tuned out
* 120 pH resonates the 34 fF of one matrix output at 79 GHz, as the combiner will for both VGAs
vsense_p out_p load_p 0
vsense_n out_n load_n 0
rload_p load_p vcc 40
rload_n load_n vcc 40
xtune_p load_p vcc ind l=120p
xtune_n load_n vcc ind l=120p

* full weight, every group on p
vhigh high 0 {vlogic}
xdriver0 off0 0 vlogic 0 sg13g2_buf_2
xdriver1 off1 high vlogic 0 sg13g2_buf_2
xdriver2 off2 high vlogic 0 sg13g2_buf_2
xdriver3 off3 0 vlogic 0 sg13g2_buf_2
xdriver4 off4 high vlogic 0 sg13g2_buf_2
xdriver5 off5 high vlogic 0 sg13g2_buf_2
xdriver6 off6 0 vlogic 0 sg13g2_buf_2
xdriver7 off7 high vlogic 0 sg13g2_buf_2
xdriver8 off8 high vlogic 0 sg13g2_buf_2

xdut in_p in_n out_p out_n vb_mx off0 off1 off2 off3 off4 off5 off6 off7 off8 vcc 0 vga

.save v(in_p) v(in_n) v(out_p) v(out_n) v(vcc) i(vsense_p) v(xdut.x_a) v(xdut.xgm.emitter_a) v(xdut.xgm.tail_a)

.control
set num_threads=1
* trap, as in the other benches that read an RF amplitude; gear at this step agrees as well
option method=trap
tran 0.1p 300p 200p

* the emitter current is read across the 27 ohm degeneration, so keep this value with the resistor
let ie_a = v(xdut.xgm.emitter_a, xdut.xgm.tail_a) / 27

* the summing-node current holds the tuning inductor's share too, so it reads a unit slightly high
let iout = i(vsense_p)
let vin = v(in_p) - v(in_n)
meas tran ie_a_mean avg ie_a
meas tran ie_a_max max ie_a
meas tran ie_a_min min ie_a
meas tran iout_mean avg iout
meas tran iout_max max iout
meas tran iout_min min iout
meas tran vin_max max vin
meas tran vin_min min vin
meas tran x_a_min_v min v(xdut.x_a)
let swing_gm = max(ie_a_max - ie_a_mean, ie_a_mean - ie_a_min)
let peak_ratio_gm = swing_gm / ie_a_mean
let swing_unit = max(iout_max - iout_mean, iout_mean - iout_min) / 5
let peak_ratio_unit = 5 * swing_unit / abs(iout_mean)
let vin_peak = (vin_max - vin_min) / 2
echo "vin_peak_v = $&vin_peak"
echo "peak_ratio_gm = $&peak_ratio_gm"
echo "peak_ratio_unit = $&peak_ratio_unit"
.endc

.end
