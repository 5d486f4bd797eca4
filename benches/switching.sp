drift-phasor switching: states 0, 8, 0 and 4 through the beam register, VGA nodes throughout
.include fixture.spice
.include drivers.spice

.include beam_cosim.spice
.include standby_driver.spice
.model beam d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/switching_driver.vvp"] delay=10p

vport_in rfin 0 0
rport_in rfin 0 50
rload rfout 0 50

.control
set num_threads=1
save v(vcc) v(xdut.sum_p) v(xdut.sum_n)
+ v(xdut.xvga_i.x_a) v(xdut.xvga_i.x_b) v(xdut.xvga_i.xgm.emitter_a) v(xdut.xvga_i.xgm.emitter_b)
+ v(xdut.xvga_q.x_a) v(xdut.xvga_q.x_b) v(xdut.xvga_q.xgm.emitter_a) v(xdut.xvga_q.xgm.emitter_b)
tran 10p 420n 0 1n
wrdata switching_out v(vcc) v(xdut.sum_p) v(xdut.sum_n)
+ v(xdut.xvga_i.x_a) v(xdut.xvga_i.x_b) v(xdut.xvga_i.xgm.emitter_a) v(xdut.xvga_i.xgm.emitter_b)
+ v(xdut.xvga_q.x_a) v(xdut.xvga_q.x_b) v(xdut.xvga_q.xgm.emitter_a) v(xdut.xvga_q.xgm.emitter_b)
.endc
.end
