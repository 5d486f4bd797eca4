iqgen i/q balance through the whole chain, states 0 and 4

.include ../fixture.spice
.include ../static_bits.spice
.include ../held_bits.spice

vport_in rfin 0 dc 0 ac 1 portnum 1 z0 50
vport_out rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* stack currents
op
let bias_q1_ma = 1000*@q.xdut.xiq.xcore.xq1.qnpn13g2[ic]
let bias_q2_ma = 1000*@q.xdut.xiq.xcore.xq2.qnpn13g2[ic]
let bias_q3_ma = 1000*@q.xdut.xiq.xcore.xq3.qnpn13g2[ic]
let bias_q4_ma = 1000*@q.xdut.xiq.xcore.xq4.qnpn13g2[ic]
echo "bias_q1_ma = $&bias_q1_ma"
echo "bias_q2_ma = $&bias_q2_ma"
echo "bias_q3_ma = $&bias_q3_ma"
echo "bias_q4_ma = $&bias_q4_ma"

* i alone, then q alone
alterparam state = 0
reset
ac lin 11 76e9 81e9
let through_i = v(rfout)/v(rfin)
let input_ratio = (v(xdut.q_p) - v(xdut.q_n))/(v(xdut.i_p) - v(xdut.i_n))
alterparam state = 4
reset
ac lin 11 76e9 81e9
let through_q = v(rfout)/v(rfin)

* q over i, with the vga inputs in state 0 as a check of the iqgen alone
let ratio = through_q/ac1.through_i
let phase_error = 180/pi*cph(ratio) - 90
let gain_difference = db(ratio)
let input_phase_error = 180/pi*cph(ac1.input_ratio) - 90
let input_gain_difference = db(ac1.input_ratio)
let iq_phase_imbalance_76_deg = phase_error[0]
let iq_phase_imbalance_79_deg = phase_error[6]
let iq_phase_imbalance_81_deg = phase_error[10]
let iq_gain_imbalance_76_db = gain_difference[0]
let iq_gain_imbalance_79_db = gain_difference[6]
let iq_gain_imbalance_81_db = gain_difference[10]
let input_phase_imbalance_79_deg = input_phase_error[6]
let input_gain_imbalance_79_db = input_gain_difference[6]
let gain_i_79_db = db(ac1.through_i[6])
let gain_q_79_db = db(through_q[6])
echo "iq_phase_imbalance_76_deg = $&iq_phase_imbalance_76_deg"
echo "iq_phase_imbalance_79_deg = $&iq_phase_imbalance_79_deg"
echo "iq_phase_imbalance_81_deg = $&iq_phase_imbalance_81_deg"
echo "iq_gain_imbalance_76_db = $&iq_gain_imbalance_76_db"
echo "iq_gain_imbalance_79_db = $&iq_gain_imbalance_79_db"
echo "iq_gain_imbalance_81_db = $&iq_gain_imbalance_81_db"
echo "input_phase_imbalance_79_deg = $&input_phase_imbalance_79_deg"
echo "input_gain_imbalance_79_db = $&input_gain_imbalance_79_db"
echo "gain_i_79_db = $&gain_i_79_db"
echo "gain_q_79_db = $&gain_q_79_db"
.endc

.end
