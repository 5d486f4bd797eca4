.subckt combiner sum_p sum_n rfout vb_buf vb_cbuf vcc gnd

* summing node wires
* no resistor loads the summing nodes. the buffer's inductive degeneration gives its bases a real input part,
* which the input balun steps down to about 40 ohm a side, so signed and dumped units see similar collector
* swings without the noise of a resistor
xcsum_p sum_p gnd cparasitic C=12f
xcsum_n sum_n gnd cparasitic C=12f

* input balun
* 70 pH resonates the 80 fF that two matrix outputs and the route put on each summing node, and the 1:1.9 turns ratio steps the buffer bases down to it
xbc sum_p sum_n vcc in_p in_n vb_buf balun lp=70p ls=250p k=0.75 kw=0.5
xcbc_vcc vcc gnd gnd cap_rfcmim w=20e-6 l=20e-6 wfeed=5e-6
xcbc_tap vb_buf gnd gnd cap_rfcmim w=20e-6 l=20e-6 wfeed=5e-6

* buffer
xbuffer in_p in_n out_p out_n vb_cbuf gnd buffer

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
