drift-phasor s-parameters of the 16 beam states, 70 to 90 GHz, and of the odd fine states, 76 to 81 GHz
.include fixture.spice
* the leaves that a configuration does not list come from here; a listed leaf replaces its copy
.include ../build/netlist/vga_gm.spice
.include ../build/netlist/buffer.spice
.include ../build/netlist/bias.spice
.include static_bits.spice
.include held_bits.spice

vport_in rfin 0 dc 0 ac 1 portnum 1 z0 50
vport_out rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  .include static_bits.control
  sp lin 41 70g 90g
  wrdata sp_state_$code s_1_1 s_2_1 s_1_2 s_2_2
  destroy
end

* the odd fine states, 76 to 81 GHz; the even ones are the 4-bit states above
foreach code 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31
  .include fine_bits.control
  sp lin 11 76g 81g
  wrdata sp_fine_state_$code s_1_1 s_2_1 s_1_2 s_2_2
  destroy
end
.endc
.end
