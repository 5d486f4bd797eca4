vga matrix settling when every group moves from p to n, make before break

* ngspice knows no pi in parameter expressions, so define it ahead of the passives
.param pi = 3.141592653589793
.include ../../circuits/passives.spice
.include ../../circuits/vga.spice

* these bias values hold only at tt: 1.75 mA a side and x_a at 1.19 V, as the bias block sets them
.param vb_vga = 1.07
.param vb_mx = 2.175
.param make = 2n
.param break = 22n
.param edge = 50p

vcc vcc 0 {vdd}
vlogic vlogic 0 {vlogic}

* bias stand-ins
vbias_vga bias_vga 0 {vb_vga}
vbias_mx bias_mx 0 {vb_mx}
rbias_mx bias_mx vb_mx 200
rsource_p bias_vga in_p 50
rsource_n bias_vga in_n 50

* summing node stand-in, 40 ohm with its capacitance tuned out
* 120 pH resonates the 34 fF of one matrix output at 79 GHz, as the combiner will for both VGAs
rload_p out_p vcc 40
rload_n out_n vcc 40
xtune_p out_p vcc ind l=120p
xtune_n out_n vcc ind l=120p

* n destinations turn on at make, p destinations turn off at break
vhigh high 0 {vlogic}
vturn_on turn_on 0 pwl(0 {vlogic} {make} {vlogic} {make+edge} 0)
vturn_off turn_off 0 pwl(0 0 {break} 0 {break+edge} {vlogic})
xdriver0 off0 turn_off vlogic 0 sg13g2_buf_2
xdriver1 off1 turn_on vlogic 0 sg13g2_buf_2
xdriver2 off2 high vlogic 0 sg13g2_buf_2
xdriver3 off3 turn_off vlogic 0 sg13g2_buf_2
xdriver4 off4 turn_on vlogic 0 sg13g2_buf_2
xdriver5 off5 high vlogic 0 sg13g2_buf_2
xdriver6 off6 turn_off vlogic 0 sg13g2_buf_2
xdriver7 off7 turn_on vlogic 0 sg13g2_buf_2
xdriver8 off8 high vlogic 0 sg13g2_buf_2

xdut in_p in_n out_p out_n vb_mx off0 off1 off2 off3 off4 off5 off6 off7 off8 vcc 0 vga

.options method=gear
* the drawn matrix labels only group c's bases, so the extracted run probes the c units
.save v(out_p) v(out_n) v(vcc) v(off7) v(xdut.x_a) v(xdut.x_b) v(xdut.xgm.emitter_a) v(xdut.xgm.emitter_b)
+ v(xdut.xmatrix.base_cn) v(xdut.xmatrix.base_cp) v(xdut.xmatrix.base_cd)

.control
set num_threads=1
tran 10p 42n 0 20p

* settling of a base that turns on, before and after the break
let base = v(xdut.xmatrix.base_cn)
meas tran make_edge when v(off7)=0.6 fall=1
meas tran base_held find v(xdut.xmatrix.base_cn) at=21.9n
meas tran base_final find v(xdut.xmatrix.base_cn) at=41.9n
let band_make = 0.01 * base_held
let band_final = 0.01 * base_final
let error_make = abs(base - base_held)
let error_final = abs(base - base_final)
meas tran settled_make when error_make=band_make cross=last from=0 to=21.9n
meas tran settled_final when error_final=band_final cross=last from=22n to=41.9n
let base_settle_ns = (settled_make - make_edge) * 1e9
let break_settle_ns = (settled_final - 22e-9) * 1e9
echo "base_settle_ns = $&base_settle_ns"
echo "base_settle_after_break_ns = $&break_settle_ns"

* headroom through the whole sequence, ten units on a side between the edges
let vce_gm = v(xdut.x_a) - v(xdut.xgm.emitter_a)
let vce_signed = v(out_n) - v(xdut.x_a)
let vce_dumped = v(vcc) - v(xdut.x_a)
let veb_off = v(xdut.x_a) - v(xdut.xmatrix.base_cd)
meas tran vce_gm_min min vce_gm
meas tran vce_gm_max max vce_gm
meas tran vce_signed_min min vce_signed
meas tran vce_dumped_max max vce_dumped
meas tran veb_reverse_max_v max veb_off
meas tran x_a_min_v min v(xdut.x_a)
meas tran x_a_max_v max v(xdut.x_a)
let vce_min = min(vce_gm_min, vce_signed_min)
let vce_max = max(vce_gm_max, vce_dumped_max)
echo "vce_min_v = $&vce_min"
echo "vce_max_v = $&vce_max"
.endc

.end
