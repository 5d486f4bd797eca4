drift-phasor kick: every interstage pair struck on one side, no RF input
.include fixture.spice
.include static_bits.spice
.include held_bits.spice

vport_in rfin 0 0
rport_in rfin 0 50
rload rfout 0 50

* 0.2 mA for 2 ps into the positive node of each pair at 0.1 ns, which strikes the
* differential and the common mode at once; the two are read apart from the same run
.param kick = 0.2m
ikick_iq_i_p 0 xdut.i_p pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_iq_q_p 0 xdut.q_p pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_vga_i_p 0 xdut.xvga_i.x_a pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_vga_q_p 0 xdut.xvga_q.x_a pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_sum_p 0 xdut.sum_p pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_buffer_in_p 0 xdut.xcombiner.in_p pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_buffer_mid_p 0 xdut.xcombiner.xbuffer.mid_p pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_buffer_out_p 0 xdut.xcombiner.out_p pulse(0 {kick} 0.1n 1p 1p 2p 1 1)

.control
set num_threads=1
* one state of each pair of level magnitudes: (2, 2), (3, 0), (3, 1), (1, 3) and (0, 3); the
* other states repeat them with signs swapped, and of all 16 at each corner the worst ratio came
* from states 6, 8 and 11 (design note, section Benches)
foreach code 6 8 9 11 12
  alterparam state = $code
  * reset, not altered bits: without it the next state's transient lost its operating point
  reset
  * reset drops the options and saves set here, so set them after it on every pass
  * trap at 0.25 ps: against the ratio synthesized from the ac response, gear at 1 ps read the
  * worst ratio 11 % below to 38 % above it, trap at 0.5 ps 25 % below, trap at 0.25 ps within 3 %
  option method=trap
  save v(xdut.i_p) v(xdut.i_n) v(xdut.q_p) v(xdut.q_n) v(xdut.xvga_i.x_a) v(xdut.xvga_i.x_b) v(xdut.xvga_q.x_a) v(xdut.xvga_q.x_b) v(xdut.sum_p) v(xdut.sum_n) v(xdut.xcombiner.in_p) v(xdut.xcombiner.in_n) v(xdut.xcombiner.xbuffer.mid_p) v(xdut.xcombiner.xbuffer.mid_n) v(xdut.xcombiner.out_p) v(xdut.xcombiner.out_n)
  tran 0.25p 1.1n 0 0.25p
  wrdata kick_state_$code v(xdut.i_p) v(xdut.i_n) v(xdut.q_p) v(xdut.q_n) v(xdut.xvga_i.x_a) v(xdut.xvga_i.x_b) v(xdut.xvga_q.x_a) v(xdut.xvga_q.x_b) v(xdut.sum_p) v(xdut.sum_n) v(xdut.xcombiner.in_p) v(xdut.xcombiner.in_n) v(xdut.xcombiner.xbuffer.mid_p) v(xdut.xcombiner.xbuffer.mid_n) v(xdut.xcombiner.out_p) v(xdut.xcombiner.out_n)
  destroy
end
.endc
.end
