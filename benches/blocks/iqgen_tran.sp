iqgen compression budget, a 79 GHz tone through 50 ohm

* ngspice knows no pi in parameter expressions, so define it ahead of the passives
.param pi = 3.141592653589793
.include ../../circuits/passives.spice
.include ../../circuits/iqgen.spice

vcc vcc 0 {vdd}

* bias stand-ins
* each ce node comes from a replica of its stage fed with a current proportional to absolute
* temperature, as the bias mirrors will, so that the corners see realistic stage currents.
* the references sit 3 % above the stage currents to cover the base currents and the 500 ohm drop.
bref_ce 0 ref_ce i = 2.07m*(temper + 273.15)/300.15
xqref_ce ref_ce ref_ce eref_ce 0 npn13G2 Nx=2
xrref_ce eref_ce 0 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
rsource_ce ref_ce vb_ce 500
bref_vga 0 ref_vga i = 1.80m*(temper + 273.15)/300.15
xqref_vga ref_vga ref_vga eref_vga 0 npn13G2 Nx=2
xrref_vga eref_vga 0 0 rppd w=2e-6 l=0.61e-6 m=1 b=0
rsource_vga ref_vga vb_vga 500
vrail_cb rail_cb 0 2.2
rsource_cb rail_cb vb_cb 100

* source
* the emf peak is twice the matched peak, 2 sqrt(2 50 ohm p); set pin_dbm to -12 for the cold corners
.param pin_dbm = -10
.param input_dbm = {pin_dbm}
.param emf_peak = {2*sqrt(0.1*pow(10, input_dbm/10))}
vin source 0 dc 0 sin(0 {emf_peak} 79e9)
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
* trap: gear at this step read the small-signal Q gain 0.17 dB above the ac bench's
option method=trap
op
let bias_q1 = @q.xdut.xcore.xq1.qnpn13g2[ic]
let bias_q2 = @q.xdut.xcore.xq2.qnpn13g2[ic]
let bias_q3 = @q.xdut.xcore.xq3.qnpn13g2[ic]
let bias_q4 = @q.xdut.xcore.xq4.qnpn13g2[ic]
let bias_vga = @q.xvga_i.xqa1.qnpn13g2[ic]

save @q.xdut.xcore.xq1.qnpn13g2[ic] @q.xdut.xcore.xq2.qnpn13g2[ic] @q.xdut.xcore.xq3.qnpn13g2[ic] @q.xdut.xcore.xq4.qnpn13g2[ic] @q.xvga_i.xqa1.qnpn13g2[ic] i_p i_n q_p q_n
tran 0.2p 500p 0 0.2p

* the last 12 cycles, after the bias nodes settle from the rectified drive
let signal_q1 = abs(@q.xdut.xcore.xq1.qnpn13g2[ic] - op1.bias_q1)
let signal_q2 = abs(@q.xdut.xcore.xq2.qnpn13g2[ic] - op1.bias_q2)
let signal_q3 = abs(@q.xdut.xcore.xq3.qnpn13g2[ic] - op1.bias_q3)
let signal_q4 = abs(@q.xdut.xcore.xq4.qnpn13g2[ic] - op1.bias_q4)
let signal_vga = abs(@q.xvga_i.xqa1.qnpn13g2[ic] - op1.bias_vga)
meas tran peak_q1 max signal_q1 from=348p to=500p
meas tran peak_q2 max signal_q2 from=348p to=500p
meas tran peak_q3 max signal_q3 from=348p to=500p
meas tran peak_q4 max signal_q4 from=348p to=500p
meas tran peak_vga max signal_vga from=348p to=500p
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
meas tran swing_i_v max vi from=348p to=500p
meas tran swing_q_v max vq from=348p to=500p

let ratio_q1 = peak_q1/op1.bias_q1
let ratio_q2 = peak_q2/op1.bias_q2
let ratio_q3 = peak_q3/op1.bias_q3
let ratio_q4 = peak_q4/op1.bias_q4
let ratio_vga = peak_vga/op1.bias_vga
let bias_q1_ma = 1000*op1.bias_q1
let bias_q2_ma = 1000*op1.bias_q2
let bias_q3_ma = 1000*op1.bias_q3
let bias_q4_ma = 1000*op1.bias_q4
let peak_q1_ma = 1000*peak_q1
let peak_q2_ma = 1000*peak_q2
let peak_q3_ma = 1000*peak_q3
let peak_q4_ma = 1000*peak_q4
echo "bias_q1_ma = $&bias_q1_ma"
echo "bias_q2_ma = $&bias_q2_ma"
echo "bias_q3_ma = $&bias_q3_ma"
echo "bias_q4_ma = $&bias_q4_ma"
echo "peak_q1_ma = $&peak_q1_ma"
echo "peak_q2_ma = $&peak_q2_ma"
echo "peak_q3_ma = $&peak_q3_ma"
echo "peak_q4_ma = $&peak_q4_ma"
echo "peak_ratio_q1 = $&ratio_q1"
echo "peak_ratio_q2 = $&ratio_q2"
echo "peak_ratio_q3 = $&ratio_q3"
echo "peak_ratio_q4 = $&ratio_q4"
echo "peak_ratio_vga_stand_in = $&ratio_vga"
.endc

.end
