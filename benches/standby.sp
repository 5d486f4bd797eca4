drift-phasor standby: supply current in standby, the HBT limits while pd moves, and the wake-up at 79 GHz in beam state 2
.include fixture.spice
.include static_bits.spice
.include drivers.spice
.include standby_driver.spice

* state 2 signs both VGA sides at level 2, so a late start of either side or of the I/Q generator
* shows in the output's gain and phase
.param state = 2

* schedule: awake from the operating point, standby from 100 ns, awake again from 700 ns; the tone is on
* in a window 0.1, 0.2, 0.3, 0.5, 0.7, 1.0 and 1.4 us after pd falls, each settling for 0.14 ns and
* read over the two whole periods after that
.param standby_start = 100n
.param standby_stop = 700n
.param logic_edge = 100p
.param window_edge = 20p
.param window_length = 0.167n
.param tone_amplitude = 0.02
.csparam logic_level = {vlogic}
.csparam standby_start = {standby_start}
.csparam standby_end = {standby_start + logic_edge}
.csparam wake_start = {standby_stop}
.csparam wake_end = {standby_stop + logic_edge}

* windows after pd falls
.param w1 = {standby_stop + 0.1u}
.param w2 = {standby_stop + 0.2u}
.param w3 = {standby_stop + 0.3u}
.param w4 = {standby_stop + 0.5u}
.param w5 = {standby_stop + 0.7u}
.param w6 = {standby_stop + 1.0u}
.param w7 = {standby_stop + 1.4u}
.param stop_time = {w7 + window_length + 2 * window_edge}
.csparam stop_time = {stop_time}

* gated tone behind the input port's 50 ohm; the port's own source is an AC short in the .sp run
vwindow window 0 pwl(0 0
+ {w1} 0 {w1 + window_edge} 1 {w1 + window_edge + window_length} 1 {w1 + 2 * window_edge + window_length} 0
+ {w2} 0 {w2 + window_edge} 1 {w2 + window_edge + window_length} 1 {w2 + 2 * window_edge + window_length} 0
+ {w3} 0 {w3 + window_edge} 1 {w3 + window_edge + window_length} 1 {w3 + 2 * window_edge + window_length} 0
+ {w4} 0 {w4 + window_edge} 1 {w4 + window_edge + window_length} 1 {w4 + 2 * window_edge + window_length} 0
+ {w5} 0 {w5 + window_edge} 1 {w5 + window_edge + window_length} 1 {w5 + 2 * window_edge + window_length} 0
+ {w6} 0 {w6 + window_edge} 1 {w6 + window_edge + window_length} 1 {w6 + 2 * window_edge + window_length} 0
+ {w7} 0 {w7 + window_edge} 1 {w7 + window_edge + window_length} 1 {w7 + 2 * window_edge + window_length} 0)
btone tone 0 v = {tone_amplitude} * v(window) * sin(2 * 3.14159265358979 * 79e9 * time)
vport_in rfin tone dc 0 ac 1 portnum 1 z0 50
vport_out rfout 0 dc 0 ac 0 portnum 2 z0 50

* step pacer, as in the function bench but at 1.7 THz: the truncation error of these two capacitors
* holds the step near 128 points a period of the tone through each window and leaves it free
* elsewhere; at 850 GHz (64 points) a steady awake run read the phase 0.94 degrees off .sp, and at
* 1.7 THz 0.25 degrees
vpace pace 0 pwl(0 0
+ {w1} 0 {w1 + window_edge} 1 {w1 + window_edge + window_length} 1 {w1 + window_edge + window_length + 1p} 0
+ {w2} 0 {w2 + window_edge} 1 {w2 + window_edge + window_length} 1 {w2 + window_edge + window_length + 1p} 0
+ {w3} 0 {w3 + window_edge} 1 {w3 + window_edge + window_length} 1 {w3 + window_edge + window_length + 1p} 0
+ {w4} 0 {w4 + window_edge} 1 {w4 + window_edge + window_length} 1 {w4 + window_edge + window_length + 1p} 0
+ {w5} 0 {w5 + window_edge} 1 {w5 + window_edge + window_length} 1 {w5 + window_edge + window_length + 1p} 0
+ {w6} 0 {w6 + window_edge} 1 {w6 + window_edge + window_length} 1 {w6 + window_edge + window_length + 1p} 0
+ {w7} 0 {w7 + window_edge} 1 {w7 + window_edge + window_length} 1 {w7 + window_edge + window_length + 1p} 0)
bpace_sine pace_sine 0 v = 2 + v(pace) * sin(2 * 3.14159265358979 * 1700e9 * time)
cpace_sine pace_sine 0 1p
bpace_cosine pace_cosine 0 v = 2 + v(pace) * cos(2 * 3.14159265358979 * 1700e9 * time)
cpace_cosine pace_cosine 0 1p

.control
set num_threads=1

* small-signal reference in the same state, awake
sp lin 1 79g 79g
let s21_real = real(s_2_1)
let s21_imag = imag(s_2_1)
echo "s21 $&s21_real $&s21_imag" > standby_sp
destroy

* the standby bit from static_bits.spice becomes the schedule's pulse at the corner's logic level
alter @vbit_pd[pwl] = [ 0 0 $&standby_start 0 $&standby_end $&logic_level $&wake_start $&logic_level $&wake_end 0 ]

* trap, because gear's numerical damping reads a 79 GHz tone low; reltol 1e-3 keeps the stretches
* between the windows short, and the pacer sets the windows' step
option reltol=1e-3 method=trap
.include ../build/probes/bipolars.save
save i(vsupply) i(vlogic_supply) v(iref) v(pd) v(window) v(rfout)
save v(xdut.vb_ce) v(xdut.vb_cb) v(xdut.vb_vga) v(xdut.vb_mx) v(xdut.vb_buf) v(xdut.vb_cbuf)
tran 20p $&stop_time 0 2n
rusage all > standby_usage
wrdata standby_out i(vsupply) i(vlogic_supply) v(iref) v(pd) v(window) v(rfout) v(xdut.vb_ce) v(xdut.vb_cb) v(xdut.vb_vga) v(xdut.vb_mx) v(xdut.vb_buf) v(xdut.vb_cbuf)
set limits_file = standby_limits
.include ../build/probes/bipolars.limits
.endc
.end
