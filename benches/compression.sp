drift-phasor compression: peak signal current against bias in each stage at -10 dBm, state 0
.include fixture.spice
.include static_bits.spice

* -10 dBm available from 50 ohm is 0.2 V peak behind the source resistor
vtone tone 0 sin(0 0.2 79g)
rsource tone rfin 50
rload rfout 0 50

.control
set num_threads=1
save @q.xdut.xiq.xcore.xq1.qnpn13g2[ic] @q.xdut.xiq.xcore.xq3.qnpn13g2[ic] @q.xdut.xiq.xcore.xq4.qnpn13g2[ic] @q.xdut.xvga_i.xgm.xqa.qnpn13g2[ic] @q.xdut.xvga_i.xgm.xqb.qnpn13g2[ic] @q.xdut.xvga_i.xmatrix.xqap1_a.qnpn13g2[ic] @q.xdut.xcombiner.xbuffer.xq1.qnpn13g2[ic] @q.xdut.xcombiner.xbuffer.xq3.qnpn13g2[ic]
tran 0.5p 1.2n 0 0.5p
wrdata compression_out @q.xdut.xiq.xcore.xq1.qnpn13g2[ic] @q.xdut.xiq.xcore.xq3.qnpn13g2[ic] @q.xdut.xiq.xcore.xq4.qnpn13g2[ic] @q.xdut.xvga_i.xgm.xqa.qnpn13g2[ic] @q.xdut.xvga_i.xgm.xqb.qnpn13g2[ic] @q.xdut.xvga_i.xmatrix.xqap1_a.qnpn13g2[ic] @q.xdut.xcombiner.xbuffer.xq1.qnpn13g2[ic] @q.xdut.xcombiner.xbuffer.xq3.qnpn13g2[ic]
.endc
.end
