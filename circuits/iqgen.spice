.subckt iqgen rfin i_p i_n q_p q_n vb_ce vb_cb vb_vga vcc gnd
xcore b1 b2 c1 c2 e1 e2 e3 e4 c3 c4 b3 b4 gnd iq_core

* input match
* cdc 490 fF (18 um square) is a dc block whose reactance of 4 ohm barely moves the match
xcdc rfin match cap_cmim w=18e-6 l=18e-6
* lg 350 pH and csh 5 fF (1.9 um square) step 50 ohm up to the base, so only part of the input current reaches q1.
* csh is sized on the drawn core, whose b1 route carries 1.9 fF
xlg match b1 ind l=350p
xcsh b1 gnd cap_cmim w=1.9e-6 l=1.9e-6

* base feeds
* 2 kohm feeds drop about 6 mV of base current and keep the bias network off the rf nodes
xrb1 vb_ce b1 gnd rppd w=0.5e-6 l=3.58e-6 m=1 b=0
xrb2 vb_ce b2 gnd rppd w=0.5e-6 l=3.58e-6 m=1 b=0
xrb3 vb_cb b3 gnd rppd w=0.5e-6 l=3.58e-6 m=1 b=0
xrb4 vb_cb b4 gnd rppd w=0.5e-6 l=3.58e-6 m=1 b=0
* cb2 390 fF (16 um square) grounds the base of q2 so its collector stays a high impedance at p4
xcb2 b2 gnd cap_cmim w=16e-6 l=16e-6

* emitter degeneration
* le 450 pH gives the input its real part without a resistor in the signal path, so q1 adds little noise.
* it sets q1's current gain, which divides the noise of the cb pair and its swamping resistors; the vga's
* larger unbypassed degeneration takes most of the added drive back, so the chain still drops under 0.7 dB
* at -12 dBm at every corner
xle e1 tail1 ind l=450p
* re1 is 61 ohm (7.2 um by 1.426 um) because le carries 15 ohm of series resistance, so q1 runs at the
* 2.0 mA of q2 and both cb emitters see the same impedance. the emitter sits at 0.15 V, low enough
* that q1 keeps 0.4 V of VCE under the -12 dBm tone at ss_hot
xre1 tail1 gnd gnd rppd w=7.2e-6 l=1.426e-6 m=1 b=0
* le2 300 pH degenerates q2 at rf without noise, so less of its base noise reaches the isolated port.
* re2 is 66 ohm (4 um by 0.75 um) beside the 10 ohm of le2, the 76 ohm of q1's emitter, so that q1 and q2 match in current
xle2 e2 tail2 ind l=300p
xre2 tail2 gnd gnd rppd w=4e-6 l=0.75e-6 m=1 b=0
* ce1 400 fF (16.3 um square) bypasses re1, so le alone sets the rf degeneration
xce1 tail1 gnd cap_cmim w=16.3e-6 l=16.3e-6

* quadrature coupler
* l 67 pH, k 0.85, cm 18.2 fF and cg 5.2 fF set equal currents 90 degrees apart at 79 GHz into
* the cb emitters behind their 33 ohm swamping resistors
xcoupler c1 s3 s4 c2 gnd coupler l=67p k=0.85 cm=18.2f cg=5.2f
* rs3 and rs4 are 33 ohm (12 um by 1.27 um) in series with the cb emitters. they make the port
* impedance mostly real and defined, so the quadrature holds while 1/gm moves with current,
* corner and mismatch. they drop 67 mV and cost about 0.5 dB of gain, won back in the baluns.
xrs3 s3 e3 gnd rppd w=12e-6 l=1.27e-6 m=1 b=0
xrs4 s4 e4 gnd rppd w=12e-6 l=1.27e-6 m=1 b=0

* i balun
* lp 101 pH resonates the collector of q3, ls 600 pH the vga input pair behind its 25 fF series capacitors, k 0.85 for a wide band.
* the series capacitors pass only part of an area error of the pair to this node, and 600 pH restores the gain
xbalun_i c3 vcc mid_i i_p i_n tap_i balun lp=101p ls=600p k=0.85 kw=0.5
* cold end bypass 390 fF (16 um square rf mim) at the balun, apart from the q balun
xcold_i vcc gnd gnd cap_rfcmim w=16e-6 l=16e-6 wfeed=10e-6
xrtap_i vb_vga tap_i gnd rppd w=0.5e-6 l=0.5e-6 m=1 b=0
* ctap 1.5 pF (32 um square) holds the centre tap against a kick's common-mode charge, which would
* otherwise reach vb_vga and ring its replica loop for over a nanosecond
xctap_i tap_i gnd cap_cmim w=32e-6 l=32e-6

* q balun
* the q secondary is wound so that q leads i by 90 degrees, as the decode table expects
* it copies the i balun, since the coupler alone sets the balance
xbalun_q c4 vcc mid_q q_p q_n tap_q balun lp=101p ls=600p k=0.85 kw=0.5
xcold_q vcc gnd gnd cap_rfcmim w=16e-6 l=16e-6 wfeed=10e-6
xrtap_q vb_vga tap_q gnd rppd w=0.5e-6 l=0.5e-6 m=1 b=0
xctap_q tap_q gnd cap_cmim w=32e-6 l=32e-6
.ends iqgen
