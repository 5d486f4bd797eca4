drift-phasor fine-mode mismatch sample: s-parameters of the 32 fine states at 79 GHz
* the drivers come ahead of the phase shifter, as they did inside the fixture, so that each device
* keeps its mismatch draw for a given seed
.include drivers.spice
.include fixture.spice
.include static_bits.spice
.include standby_driver.spice

vport_in rfin 0 dc 0 ac 1 portnum 1 z0 50
vport_out rfout 0 dc 0 ac 0 portnum 2 z0 50

* KLU, which finds a sample's operating point in a quarter of the iterations of the default solver
* and gives the same s-parameters to ten digits
.option klu

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  .include fine_bits.control
  sp lin 1 79g 79g
  wrdata mismatch_fine_state_$code s_1_1 s_2_1 s_1_2 s_2_2
  destroy
end
.endc
.end
