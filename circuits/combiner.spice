.subckt combiner sum_p sum_n rfout vb_buf vb_cbuf vcc gnd

* summing node wires
xcsum_p sum_p gnd cparasitic C=12f
xcsum_n sum_n gnd cparasitic C=12f

* input balun
* 70 pH resonates the summing nodes, and the 1:1 windings hand their current to the buffer's common-base
* emitters. their 13 ohm, seen through the windings and their loss, holds each summing node near 50 ohm,
* so signed and dumped units see similar collector swings
xbc sum_p sum_n feed_sum in_p in_n tap_in balun lp=70p ls=70p k=0.75 kw=0.5
xcbc_feed feed_sum gnd gnd cap_rfcmim w=20e-6 l=20e-6 wfeed=5e-6
* 4.8 ohm (100 um wide) drops 50 mV of the matrices' 10 mA at ff_hot, so an off unit stays under 1.5 V of VCE
xrfeed_sum vcc feed_sum gnd rppd w=100e-6 l=1.58e-6 m=1 b=0

* buffer emitter return
* 48 ohm at the centre tap drops 0.2 V of both sides' 4 mA; it is wide (10 um) for the current density
* and sees no differential signal, so it adds no noise to it
xrtap tap_in gnd gnd rppd w=10e-6 l=1.58e-6 m=1 b=0
xctap tap_in gnd cap_cmim w=36.5e-6 l=36.5e-6 m=1

* buffer
xcbc_tap vb_buf gnd gnd cap_rfcmim w=20e-6 l=20e-6 wfeed=5e-6
xbuffer in_p in_n out_p out_n vb_buf vb_cbuf gnd buffer

* output balun
* 450 pH resonates the collectors, and the 7.5:1 inductance ratio lifts 50 ohm to a few hundred ohms across them.
* the ratio is kept low so that each collector swings under 0.4 V peak at -12 dBm at the fast corners
xbo out_p out_n feed_out rfout gnd tap_out balun lp=450p ls=60p k=0.75 kw=0.5
xcbo_feed feed_out gnd gnd cap_rfcmim w=20e-6 l=20e-6 wfeed=5e-6
* 34 ohm (14 um wide) drops 0.12 V of the buffer's 3.6 mA at ff_cold, which holds the cascode's peak VCE under
* the -12 dBm tone, read at its terminals, at about 1.47 V; it drops 0.21 V of the 6.1 mA at ff_hot, well within
* the 1.2 mA per um that rppd carries
xrfeed_out vcc feed_out gnd rppd w=14e-6 l=1.58e-6 m=1 b=0
xcout_p out_p gnd cparasitic C=5f
xcout_n out_n gnd cparasitic C=5f
xcrfout rfout gnd cparasitic C=10f

* back termination
* 6.4 kohm across the collectors sets the output match, because the cascode alone looks like an open circuit.
* it takes a small share of the signal current, which the lower balun ratio needs
xrout out_p out_n gnd rppd w=0.5e-6 l=12e-6 m=1 b=0

.ends combiner
