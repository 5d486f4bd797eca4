drift-phasor headroom: every bipolar's junction voltages in each beam state
.include fixture.spice
.include static_bits.spice
.include held_bits.spice

vport_in rfin 0 0
rport_in rfin 0 50
rload rfout 0 50

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam state = $code
  reset
  tran 20p 4n 0 200p
  set probe_file = headroom_state_$code
  .include ../build/probes/bipolars.control
  destroy
end
.endc
.end
