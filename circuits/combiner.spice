.subckt combiner sum_p sum_n rfout vb_buf vb_cbuf vcc gnd

* summing node wires
xcsum_p sum_p gnd cparasitic C=12f
xcsum_n sum_n gnd cparasitic C=12f

* input balun
* 70 pH resonates the summing nodes, and the 1:1 windings hand their current to the buffer's common-base
* emitters. their 13 ohm, seen through the windings and their loss, holds each summing node near 50 ohm,
* so signed and dumped units see similar collector swings
xbc sum_p sum_n vcc in_p in_n tap_in balun lp=70p ls=70p k=0.75 kw=0.5
xcbc_vcc vcc gnd gnd cap_rfcmim w=20e-6 l=20e-6 wfeed=5e-6

* buffer emitter return
* 48 ohm at the centre tap drops 0.2 V of both sides' 4 mA; it is wide (10 um) for the current density
* and sees no differential signal, so it adds no noise to it
xrtap tap_in gnd gnd rppd w=10e-6 l=1.58e-6 m=1 b=0
xctap tap_in gnd cap_cmim w=36.5e-6 l=36.5e-6 m=1

* buffer
xcbc_tap vb_buf gnd gnd cap_rfcmim w=20e-6 l=20e-6 wfeed=5e-6
xbuffer in_p in_n out_p out_n vb_buf vb_cbuf gnd buffer

* output balun
* 450 pH resonates the collectors, and the 15:1 inductance ratio lifts 50 ohm to several hundred ohms across them
xbo out_p out_n vcc rfout gnd tap_out balun lp=450p ls=30p k=0.75 kw=0.5
xcbo_vcc vcc gnd gnd cap_rfcmim w=20e-6 l=20e-6 wfeed=5e-6
xcout_p out_p gnd cparasitic C=5f
xcout_n out_n gnd cparasitic C=5f
xcrfout rfout gnd cparasitic C=10f

* back termination
* 3.2 kohm across the collectors sets the output match, because the cascode alone looks like an open circuit
xrout out_p out_n gnd rppd w=0.5e-6 l=6e-6 m=1 b=0

.ends combiner
