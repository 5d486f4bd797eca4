* each off line held from its static bit through a driver's output resistance, for benches whose bits never move
* 680 ohm lies between the buf_2's 485 ohm low and 860 ohm high at tt; the 79 GHz .sp of states 3 and 6 agreed
* with the buf_2 drivers to six digits at tt, and their 72 transistors took a third of the kick bench's time
rhold_i0 off_i0 bit_i0 680
rhold_i1 off_i1 bit_i1 680
rhold_i2 off_i2 bit_i2 680
rhold_i3 off_i3 bit_i3 680
rhold_i4 off_i4 bit_i4 680
rhold_i5 off_i5 bit_i5 680
rhold_i6 off_i6 bit_i6 680
rhold_i7 off_i7 bit_i7 680
rhold_i8 off_i8 bit_i8 680
rhold_q0 off_q0 bit_q0 680
rhold_q1 off_q1 bit_q1 680
rhold_q2 off_q2 bit_q2 680
rhold_q3 off_q3 bit_q3 680
rhold_q4 off_q4 bit_q4 680
rhold_q5 off_q5 bit_q5 680
rhold_q6 off_q6 bit_q6 680
rhold_q7 off_q7 bit_q7 680
rhold_q8 off_q8 bit_q8 680
rhold_pd pd bit_pd 680
