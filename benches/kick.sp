drift-phasor kick: every interstage pair struck in differential and then common mode, no RF input
.include fixture.spice
.include static_bits.spice

vport_in rfin 0 0
rport_in rfin 0 50
rload rfout 0 50

* 0.2 mA for 2 ps into each node: differential at 0.1 ns, common mode at 1.2 ns
.param kick = 0.2m
ikick_iq_i_p 0 xdut.i_p pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_iq_i_n xdut.i_n 0 pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
icommon_iq_i_p 0 xdut.i_p pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
icommon_iq_i_n 0 xdut.i_n pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
ikick_iq_q_p 0 xdut.q_p pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_iq_q_n xdut.q_n 0 pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
icommon_iq_q_p 0 xdut.q_p pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
icommon_iq_q_n 0 xdut.q_n pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
ikick_vga_i_p 0 xdut.xvga_i.x_a pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_vga_i_n xdut.xvga_i.x_b 0 pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
icommon_vga_i_p 0 xdut.xvga_i.x_a pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
icommon_vga_i_n 0 xdut.xvga_i.x_b pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
ikick_vga_q_p 0 xdut.xvga_q.x_a pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_vga_q_n xdut.xvga_q.x_b 0 pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
icommon_vga_q_p 0 xdut.xvga_q.x_a pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
icommon_vga_q_n 0 xdut.xvga_q.x_b pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
ikick_sum_p 0 xdut.sum_p pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_sum_n xdut.sum_n 0 pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
icommon_sum_p 0 xdut.sum_p pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
icommon_sum_n 0 xdut.sum_n pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
ikick_buffer_in_p 0 xdut.xcombiner.in_p pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_buffer_in_n xdut.xcombiner.in_n 0 pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
icommon_buffer_in_p 0 xdut.xcombiner.in_p pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
icommon_buffer_in_n 0 xdut.xcombiner.in_n pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
ikick_buffer_mid_p 0 xdut.xcombiner.xbuffer.mid_p pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_buffer_mid_n xdut.xcombiner.xbuffer.mid_n 0 pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
icommon_buffer_mid_p 0 xdut.xcombiner.xbuffer.mid_p pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
icommon_buffer_mid_n 0 xdut.xcombiner.xbuffer.mid_n pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
ikick_buffer_out_p 0 xdut.xcombiner.out_p pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
ikick_buffer_out_n xdut.xcombiner.out_n 0 pulse(0 {kick} 0.1n 1p 1p 2p 1 1)
icommon_buffer_out_p 0 xdut.xcombiner.out_p pulse(0 {kick} 1.2n 1p 1p 2p 1 1)
icommon_buffer_out_n 0 xdut.xcombiner.out_n pulse(0 {kick} 1.2n 1p 1p 2p 1 1)

.control
set num_threads=1
* ringing is read as a ratio of swings, which 1e-3 resolves; 1e-4 would double the run
option reltol=1e-3
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam state = $code
  reset
  tran 1p 2.2n 0 1p
  wrdata kick_state_$code v(xdut.i_p) v(xdut.i_n) v(xdut.q_p) v(xdut.q_n) v(xdut.xvga_i.x_a) v(xdut.xvga_i.x_b) v(xdut.xvga_q.x_a) v(xdut.xvga_q.x_b) v(xdut.sum_p) v(xdut.sum_n) v(xdut.xcombiner.in_p) v(xdut.xcombiner.in_n) v(xdut.xcombiner.xbuffer.mid_p) v(xdut.xcombiner.xbuffer.mid_n) v(xdut.xcombiner.out_p) v(xdut.xcombiner.out_n)
  destroy
end
.endc
.end
