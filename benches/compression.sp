drift-phasor compression: whole-chain gain drop at -12 dBm against -30 dBm at 79 GHz
.include fixture.spice
.include static_bits.spice
.include held_bits.spice

* the ports carry their own 50 ohm, so the open-circuit peak is 2 sqrt(2 P 50): 0.1589 V is -12 dBm
.param tone_amplitude = 0.02
vport_in rfin 0 dc 0 ac 1 portnum 1 z0 50 sin(0 {tone_amplitude} 79g)
vport_out rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* highest-gain state
* it drives the buffer and the summing node hardest, since the VGA pairs carry the same signal in every state
set worst_state = 0
set worst_gain = -1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam state = $code
  reset
  sp lin 1 79g 79g
  let gain = db(s_2_1)
  echo "state $code $&gain" >> compression_sp
  if gain > $worst_gain
    set worst_gain = "$&gain"
    set worst_state = $code
  end
  destroy
end
echo "compressing_state $worst_state" >> compression_sp

* tone runs
foreach code 0 $worst_state
  alterparam state = $code
  foreach amplitude 0.01589 0.1589
    set level = small
    if $amplitude > 0.1
      set level = large
    end
    alterparam tone_amplitude = $amplitude
    reset
    * trap at 0.2 ps, 63 points a period, agrees with .sp; gear or a looser step damps the tone.
    * reset drops options set in .control, so they are set again after it
    option method=trap reltol=1e-4
    .include ../build/probes/bipolars.save
    * the two units of a VGA side share base and emitter, so one unit's peak ratio is the side's
    save v(rfout) @q.xdut.xiq.xcore.xq1.qnpn13g2[ic] @q.xdut.xiq.xcore.xq3.qnpn13g2[ic] @q.xdut.xiq.xcore.xq4.qnpn13g2[ic] @q.xdut.xvga_i.xgm.xqa1.qnpn13g2[ic] @q.xdut.xvga_q.xgm.xqa1.qnpn13g2[ic] @q.xdut.xcombiner.xbuffer.xq1.qnpn13g2[ic] @q.xdut.xcombiner.xbuffer.xq3.qnpn13g2[ic]
    tran 0.2p 1.0n 0.6n 0.2p
    wrdata compression_{$code}_{$level} v(rfout) @q.xdut.xiq.xcore.xq1.qnpn13g2[ic] @q.xdut.xiq.xcore.xq3.qnpn13g2[ic] @q.xdut.xiq.xcore.xq4.qnpn13g2[ic] @q.xdut.xvga_i.xgm.xqa1.qnpn13g2[ic] @q.xdut.xvga_q.xgm.xqa1.qnpn13g2[ic] @q.xdut.xcombiner.xbuffer.xq1.qnpn13g2[ic] @q.xdut.xcombiner.xbuffer.xq3.qnpn13g2[ic]
    if $amplitude > 0.1
      set swing_file = compression_{$code}_swing
      .include ../build/probes/bipolars.swing
    end
    destroy
  end
end
.endc
.end
