drift-phasor function: the beam register steps the 16 states with a gated 79 GHz tone
.include fixture.spice

* schedule, matching tb/function_driver.sv: state k is strobed at 175 + 60 k ns and its old units
* go off 20 ns later; the tone is on in two windows 15 and 28 ns after that
.param dwell = 60n
.param first_window = 210n
.param second_window = 223n
.param window_length = 0.55n
.param tone_amplitude = 0.02

.include beam_cosim.spice
.model beam d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/function_driver.vvp"] delay=10p

* gated tone through 50 ohm, and the 50 ohm load
vwindow_a window_a 0 pulse(0 1 {first_window} 50p 50p {window_length} {dwell})
vwindow_b window_b 0 pulse(0 1 {second_window} 50p 50p {window_length} {dwell})
btone tone 0 v = {tone_amplitude} * (v(window_a) + v(window_b)) * sin(2 * 3.14159265358979 * 79e9 * time)
rsource tone rfin 50
rload rfout 0 50

.control
set num_threads=1
* the tone windows take most of the run; at 1e-3 the solver takes about 25 points a period, which
* moved the relative phases by under 0.5 degree against 1e-4
option reltol=1e-3
save v(rfout) v(window_a) v(window_b)
tran 20p 1140n 0 2n
rusage all > function_usage
wrdata function_out v(rfout) v(window_a) v(window_b)
.endc
.end
