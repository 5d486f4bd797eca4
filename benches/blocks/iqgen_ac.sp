iqgen small-signal gain, quadrature and input match

* ngspice knows no pi in parameter expressions, so define it ahead of the passives
.param pi = 3.141592653589793
.include ../../circuits/passives.spice
.include ../../circuits/iqgen.spice

vcc vcc 0 {vdd}

* bias stand-ins
* each ce node comes from a replica of its stage fed with a current proportional to absolute
* temperature, as the bias mirrors will, so that the corners see realistic stage currents.
* the references sit 3 % above the stage currents to cover the base currents and the 500 ohm drop.
* the three values suit tt, and a corner may give the bias block's own in their place.
.param ce_reference = 2.07m
.param vga_reference = 1.80m
.param cb_rail = 2.2
bref_ce 0 ref_ce i = {ce_reference}*(temper + 273.15)/300.15
xqref_ce ref_ce ref_ce eref_ce 0 npn13G2 Nx=2
xrref_ce eref_ce 0 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
rsource_ce ref_ce vb_ce 500
bref_vga 0 ref_vga i = {vga_reference}*(temper + 273.15)/300.15
xqref_vga ref_vga ref_vga eref_vga 0 npn13G2 Nx=2
xrref_vga eref_vga 0 0 rppd w=2e-6 l=0.61e-6 m=1 b=0
rsource_vga ref_vga vb_vga 500
vrail_cb rail_cb 0 {cb_rail}
rsource_cb rail_cb vb_cb 100

* source
vin source 0 dc 0 ac 1
rsource source rfin 50

xdut rfin i_p i_n q_p q_n vb_ce vb_cb vb_vga vcc 0 iqgen

* vga input stand-in: the vga's own transconductors with their collectors held at 1.3 V
* a lone bipolar with a capacitor in its emitter, the earlier stand-in, shows negative input
* resistance and made this bench oscillate near 88 GHz
vcollector collector 0 1.3
xvga_i i_p i_n collector collector 0 vga_gm
xvga_q q_p q_n collector collector 0 vga_gm

.control
set num_threads=1
op

let vce_q1 = v(xdut.c1) - v(xdut.e1)
let vce_q2 = v(xdut.c2) - v(xdut.e2)
let vce_q3 = v(xdut.c3) - v(xdut.e3)
let vce_q4 = v(xdut.c4) - v(xdut.e4)
let idd_ma = -1000*i(vcc)
let ivga_ma = -1000*i(vcollector)/4
echo "vce_q1 = $&vce_q1"
echo "vce_q2 = $&vce_q2"
echo "vce_q3 = $&vce_q3"
echo "vce_q4 = $&vce_q4"
echo "iqgen_current_ma = $&idd_ma"
echo "vga_side_current_ma = $&ivga_ma"
let cb_emitter_v = v(xdut.e3)
echo "cb_emitter_v = $&cb_emitter_v"

* the source is 1 V, so its available voltage is 0.5 V
ac lin 51 76e9 81e9
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let gain_i = db(vi/0.5)
let gain_q = db(vq/0.5)
let gain_difference = gain_i - gain_q
let phase_error = 180/pi*cph(vq/vi) - 90
let s11 = db((v(rfin) - 0.5)/0.5)
meas ac gain_i_79_db find gain_i at=79e9
meas ac gain_q_79_db find gain_q at=79e9
meas ac iq_phase_imbalance_79_deg find phase_error at=79e9
meas ac iq_gain_imbalance_79_db find gain_difference at=79e9
meas ac s11_worst_db max s11
meas ac gain_i_min_db min gain_i
meas ac gain_q_min_db min gain_q
let abs_phase = abs(phase_error)
let abs_gain = abs(gain_difference)
meas ac iq_phase_imbalance_worst_deg max abs_phase
meas ac iq_gain_imbalance_worst_db max abs_gain
.endc

.end
