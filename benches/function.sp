drift-phasor function: the beam register steps the 16 states with a gated 79 GHz tone
.include fixture.spice

* schedule, matching tb/function_driver.sv: state k is strobed at 75 + 60 k ns and its old units
* go off 20 ns later; the tone is on in two windows 15 and 28 ns after that
.param dwell = 60n
.param first_window = 110n
.param second_window = 123n
.param window_length = 1.5n
.param tone_amplitude = 0.02

.include beam_cosim.spice
.model beam d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/function_driver.vvp"] delay=10p

* gated tone through 50 ohm, and the 50 ohm load
vwindow_a window_a 0 pulse(0 1 {first_window} 100p 100p {window_length} {dwell})
vwindow_b window_b 0 pulse(0 1 {second_window} 100p 100p {window_length} {dwell})
btone tone 0 v = {tone_amplitude} * (v(window_a) + v(window_b)) * sin(2 * 3.14159265358979 * 79e9 * time)
rsource tone rfin 50
rload rfout 0 50

.control
set num_threads=1
save v(rfout) v(window_a) v(window_b)
shell date +%s.%N > function_start
tran 20p 1040n 0 2n
shell date +%s.%N > function_stop
wrdata function_out v(rfout) v(window_a) v(window_b)
.endc
.end
