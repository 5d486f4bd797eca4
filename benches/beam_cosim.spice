* beam register under co-simulation; the deck gives the model beam its compiled driver
* clock and reset with real edges
.param clock_period = 10n
vclock clock_source 0 pulse(0 {vlogic} 5n 50p 50p {clock_period/2 - 50p} {clock_period})
rclock clock_source clock 50
cclock clock 0 10f
vreset reset_source 0 pwl(0 {vlogic} 1n {vlogic} 1.05n 0 12n 0 12.05n {vlogic})
rreset reset_source reset 50
creset reset 0 10f
abridge_in [clock reset] [clock_logic reset_logic] logic_in
* one threshold with no unknown band between, because a clock edge through an unknown level is a second posedge
.model logic_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p

* the outputs of a d_cosim vector come most significant bit first
abeam [clock_logic reset_logic]
+ [logic_i8 logic_i7 logic_i6 logic_i5 logic_i4 logic_i3 logic_i2 logic_i1 logic_i0 logic_q8 logic_q7 logic_q6 logic_q5 logic_q4 logic_q3 logic_q2 logic_q1 logic_q0 logic_pd] beam
abridge_out [logic_i0 logic_i1 logic_i2 logic_i3 logic_i4 logic_i5 logic_i6 logic_i7 logic_i8 logic_q0 logic_q1 logic_q2 logic_q3 logic_q4 logic_q5 logic_q6 logic_q7 logic_q8 logic_pd]
+ [bit_i0 bit_i1 bit_i2 bit_i3 bit_i4 bit_i5 bit_i6 bit_i7 bit_i8 bit_q0 bit_q1 bit_q2 bit_q3 bit_q4 bit_q5 bit_q6 bit_q7 bit_q8 bit_pd] logic_out
.model logic_out dac_bridge out_low=0 out_high={vlogic} out_undef=0 t_rise=50p t_fall=50p
