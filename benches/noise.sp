drift-phasor noise figure at 79 GHz in each beam state
.include fixture.spice
.include static_bits.spice
.include held_bits.spice

* noiseless terminations, so that the figure is the circuit's own against a 290 K source
vnoise_source source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  .include static_bits.control
  noise v(rfout) vnoise_source lin 1 79g 79g 1
  setplot noise1
  print all > noise_state_$code
  destroy all
end
.endc
.end
