* static beam state bits from the decode table, set by alterparam state
* the levels are the nearest integers to 3 cos and 3 sin of 22.5 degrees a state
* static_bits.control sets the same bits without a reset; keep the two equal
.param state = 0
.func level_i(k) = floor(3*cos(k*0.392699081698724) + 0.5)
.func level_q(k) = floor(3*sin(k*0.392699081698724) + 0.5)
.func off_p(level, group) = 1 - (abs(level) > group) * (level > 0)
.func off_n(level, group) = 1 - (abs(level) > group) * (level < 0)
.func off_d(level, group) = (abs(level) > group)

vbit_i0 bit_i0 0 {vlogic*off_p(level_i(state), 0)}
vbit_i1 bit_i1 0 {vlogic*off_n(level_i(state), 0)}
vbit_i2 bit_i2 0 {vlogic*off_d(level_i(state), 0)}
vbit_i3 bit_i3 0 {vlogic*off_p(level_i(state), 1)}
vbit_i4 bit_i4 0 {vlogic*off_n(level_i(state), 1)}
vbit_i5 bit_i5 0 {vlogic*off_d(level_i(state), 1)}
vbit_i6 bit_i6 0 {vlogic*off_p(level_i(state), 2)}
vbit_i7 bit_i7 0 {vlogic*off_n(level_i(state), 2)}
vbit_i8 bit_i8 0 {vlogic*off_d(level_i(state), 2)}
vbit_q0 bit_q0 0 {vlogic*off_p(level_q(state), 0)}
vbit_q1 bit_q1 0 {vlogic*off_n(level_q(state), 0)}
vbit_q2 bit_q2 0 {vlogic*off_d(level_q(state), 0)}
vbit_q3 bit_q3 0 {vlogic*off_p(level_q(state), 1)}
vbit_q4 bit_q4 0 {vlogic*off_n(level_q(state), 1)}
vbit_q5 bit_q5 0 {vlogic*off_d(level_q(state), 1)}
vbit_q6 bit_q6 0 {vlogic*off_p(level_q(state), 2)}
vbit_q7 bit_q7 0 {vlogic*off_n(level_q(state), 2)}
vbit_q8 bit_q8 0 {vlogic*off_d(level_q(state), 2)}

* awake: standby low
vbit_pd bit_pd 0 0
