drift-phasor function_fine: the beam register steps the 32 fine states with a gated 79 GHz tone
.include fixture.spice
.include drivers.spice

* schedule, matching tb/function_driver.sv with the fine sequence of the Makefile: fine state k,
* 0 to 31, is strobed at 175 + 60 k ns and its old units go off 20 ns later; the tone is on in two
* windows 15 and 28 ns after that
* a window settles for 0.14 ns and is read over the two whole periods after that
.param dwell = 60n
.param first_window = 210n
.param second_window = 223n
.param window_edge = 20p
.param window_length = 0.167n
.param tone_amplitude = 0.02

.include beam_cosim.spice
.include standby_driver.spice
.model beam d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/function_fine_driver.vvp"] delay=10p

* gated tone through 50 ohm, and the 50 ohm load
vwindow_a window_a 0 pulse(0 1 {first_window} {window_edge} {window_edge} {window_length} {dwell})
vwindow_b window_b 0 pulse(0 1 {second_window} {window_edge} {window_edge} {window_length} {dwell})
btone tone 0 v = {tone_amplitude} * (v(window_a) + v(window_b)) * sin(2 * 3.14159265358979 * 79e9 * time)
rsource tone rfin 50
rload rfout 0 50

* step pacer: ngspice has one maximum step for the whole run, so the step inside the windows is set
* by the truncation error of these two capacitors instead; at reltol 1e-3 their swing at 325 GHz,
* against their 2 V offset, holds the step near 50 points a period of the tone from the start of a
* window to the end of its reading, and leaves it free elsewhere
vpace_a pace_a 0 pulse(0 1 {first_window} {window_edge} 1p {window_length} {dwell})
vpace_b pace_b 0 pulse(0 1 {second_window} {window_edge} 1p {window_length} {dwell})
bpace_sine pace_sine 0 v = 2 + (v(pace_a) + v(pace_b)) * sin(2 * 3.14159265358979 * 325e9 * time)
cpace_sine pace_sine 0 1p
bpace_cosine pace_cosine 0 v = 2 + (v(pace_a) + v(pace_b)) * cos(2 * 3.14159265358979 * 325e9 * time)
cpace_cosine pace_cosine 0 1p

* KLU, which takes a sixth off this run; the benches with held off lines keep the default solver,
* because KLU lost an operating point there in the compression and kick benches
.option klu

.control
set num_threads=1
* trap, because gear's numerical damping read the gain 1 to 2 dB low at about 30 points a period;
* reltol 1e-3 keeps the stretches between the windows short, and the pacer sets the windows' step
option reltol=1e-3 method=trap
save v(rfout) v(window_a) v(window_b)
tran 20p 2100n 0 2n
rusage all > function_usage
wrdata function_out v(rfout) v(window_a) v(window_b)
.endc
.end
