Behavioural model
=================

model/phasor.va is a behavioural model of the whole phase shifter in Verilog-A, compiled with
OpenVAF and loaded into ngspice as OSDI. It has the two RF ports and one integer parameter,
``state``, that selects the beam state. Every other parameter is fitted at one corner by the model
bench (``benches/model.py``, the ``model`` bench of signoff/phasor.toml) from simulations of the
whole circuit at that corner in the same command, so the model stands for that corner only.

Ports
-----

=======  =========  ===========================================================
Port     Direction  Description
=======  =========  ===========================================================
rfin     input      50 ohm to ground, so S11 is zero
rfout    output     twice the buffer stage's output behind 50 ohm, so a 50 ohm
                    load sees the stage's output and S22 is zero
=======  =========  ===========================================================

Equations
---------

Each stage is a bandpass of gain G, centre f0 and quality Q, an optional first-order all-pass of
corner fa, and a tanh of knee K on its own signal:

.. code-block:: text

   H(f) = G (j f / (f0 Q)) / (1 - (f/f0)^2 + j f / (f0 Q)) * (1 - j f/fa) / (1 + j f/fa)
   y    = K tanh(x / K)

where x is the stage's linear output. A negative G stands for a sign. In the Verilog-A each
bandpass is two internal nodes (a low-pass state and its rate scaled by 1/(2 pi f0)), and each
all-pass one low-pass node, so the model is continuous-time throughout and uses ``ddt`` alone.

The signal runs through five stages:

.. code-block:: text

   x_I   = K_iqI tanh(H_iqI(v_rfin) / K_iqI)          I path of the I/Q generator
   x_Q   = K_iqQ tanh(H_iqQ(v_rfin) / K_iqQ)          Q path of the I/Q generator
   c_I   = K_v tanh(H_vI(x_I) / K_v)                 I VGA at level 3
   c_Q   = K_v tanh(H_vQ(x_Q) / K_v)                 Q VGA at level 3
   s     = w_I(l_I) c_I + w_Q(l_Q) c_Q               summing node
   v_out = K_b tanh(H_b(s) / K_b)                    combiner and buffer into 50 ohm

The levels are l_I = floor(3 cos(22.5 k deg) + 0.5) and l_Q = floor(3 sin(22.5 k deg) + 0.5) for
state k, rounded as benches/static_bits.spice and phasor/decode.py round them. The weight of a
level is

.. code-block:: text

   w(0) = 0,  w(3) = 1,  w(1), w(2) fitted,  w(-l) = -x w(l),  times o in the odd states

where x is the crossed outputs' factor of that side (a negative level sends x_a to out_n, through
other routes than a positive one) and o the summing node's factor in the odd states, whose seven
signed units load the node more than the five of states 0, 4, 8 and 12 (design review R9). The
diagonal states' eight signed units cannot be told apart from the level-2 weights, which hold
them. Every weight is complex; its quadrature part b acts as b/(2 pi 79 GHz) d/dt, so it is exact
at 79 GHz and about 3 % off at the band edges, on a part of a few hundredths. The VGA's tanh sits
ahead of the weight, because the common-emitter pair compresses on its full drive whatever the
matrix passes on.

Parameters
----------

==============================  ==========================================================
Parameter                       Where it comes from
==============================  ==========================================================
``iq_i_*``, ``iq_q_*``          ac of the whole circuit in all 16 states at 76, 79 and
                                81 GHz: the differential voltage of the I (Q) balun
                                secondary over the incident voltage at rfin, averaged over
                                the states, fitted in gain, centre, Q and all-pass
``vga_i_*``, ``vga_q_*``        the same ac runs: the summing node's differential voltage
                                against each side's input, both taken as the mean over the
                                states as the model sees them, solved with the weights below
                                by least squares over the 16 states at each frequency; each
                                side's level-3 gain is fitted as the stage
``weight_*``                    the same least squares at 79 GHz: levels 1 and 2 against
                                level 3, the crossed outputs' factor of each side and the odd
                                states' factor, each in phase and in quadrature
``buffer_*``                    the same ac runs: rfout over the summing node, averaged
``*_knee``                      stepped tones of the whole circuit at 79 GHz (-30, -12,
                                -9 and -6 dBm) in state 0 and in the highest-gain
                                state: each stage's output against its input as read in
                                the same run, fitted to the tanh's fundamental; both VGAs
                                share one knee
==============================  ==========================================================

Every block is simulated with its real neighbours as loads, because the nodes are read inside the
whole circuit rather than in block benches. The tones use trap at a 0.2 ps maximum step, as the
compression bench does (doc/transient_accuracy.rst); each level is held for 0.19 ns after a
10 ps ramp (0.3 ns for the first) and read over its last eight periods. In a scratch run at tt in
state 0 with the levels held for 0.6 ns, the gain drop read 0.08 ns after the ramp to -12 dBm or
-6 dBm lay within 0.01 dB of that read 0.49 ns after it. A stage that shows no compression up to
-6 dBm gets a knee of a thousand times its largest drive, which leaves it linear.

Bench
-----

The model bench runs at each corner in one command, with no result shared with another bench:

1. the whole circuit (benches/fixture.spice with the static and held bits, the drawn leaves
   extracted) in ac at 76 to 81 GHz in every state, then the stepped tones;
2. the fit above, written to ``phasor_card.spice`` in the run folder;
3. OpenVAF compiles model/phasor.va;
4. the model's .sp at 76 to 81 GHz in every state, checked against the circuit's S21 at 79 GHz:
   the bench fails if any state is off by more than 0.5 dB or 3 degrees;
5. the model's tone at 79 GHz at -30 dBm and from -20 to +6 dBm in 2 dB steps in every state,
   each 0.4 ns long and read over its last 0.2 ns; the input P1dB is where the gain has fallen
   1 dB below that at -30 dBm, with the logarithm of the drop interpolated in power between the
   two levels that bracket it (within 0.02 dB of a tanh's exact P1dB in the tests).

=========================  ====================================================================
Figure                     Meaning
=========================  ====================================================================
p1db_avg_79_dbm            the model's input P1dB at 79 GHz, averaged over the 16 states
p1db_worst_79_dbm          the model's lowest input P1dB at 79 GHz over the states
phase_agreement_deg        the model's RMS phase error at 79 GHz less the circuit's, in magnitude
circuit_rms_phase_79_deg   the circuit's RMS phase error at 79 GHz, from the same ac runs
model_rms_phase_79_deg     the model's RMS phase error at 79 GHz, from its .sp
model_*_state_K            the model's gain, its gain and phase error against the circuit, and
                           its P1dB in state K
circuit_gain_drop_12dbm_*  the circuit's gain drop at -12 dBm against -30 dBm in the tones
model_gain_drop_12dbm_*    the same drop on the model, interpolated from its sweep
=========================  ====================================================================

``make model`` runs the bench at every corner, and ``make p1db`` sweeps each corner's model at
76 to 81 GHz into doc/p1db.rst.

Figures at tt
-------------

From one run of ``signoff sim signoff/phasor.toml model --corner tt`` on commit 6bf0555, with
iq_core and vga_matrix extracted from the drawn core (capacitance only) and the other leaves from
their schematics. The circuit figures come from the circuit in that run, the others from the
model fitted in it. The command took 145 s on one core, 123 s of it in the circuit's runs and
16 s in the model's.

=====================================  ===========  =====================================
Figure                                 Value        From
=====================================  ===========  =====================================
p1db_avg_79_dbm                        -7.87 dBm    model, average of the 16 states
p1db_worst_79_dbm                      -8.14 dBm    model, state 5
phase_agreement_deg                    0.80 deg     model 3.25 deg less circuit 4.06 deg
model gain, average at 79 GHz          3.49 dB      model .sp (circuit 3.38 dB)
worst state against the circuit        0.29 dB,     model .sp against circuit ac
                                       1.5 deg
gain drop at -12 dBm, state 0          0.37 dB      model (circuit 0.36 dB)
gain drop at -12 dBm, state 2          0.43 dB      model (circuit 0.39 dB)
=====================================  ===========  =====================================

================  =========  ===========  =====  ===========  ==========
Stage             Gain       Centre, GHz  Q      All-pass,    Knee, V
                                                 GHz
================  =========  ===========  =====  ===========  ==========
I/Q generator, I  2.53       81.47        4.92   243.6        1.59
I/Q generator, Q  -3.11      83.58        6.70   23.3         1.26
VGA, I            -0.438     78.92        2.85   117.6        0.253
VGA, Q            -0.445     79.08        2.85   117.7        0.253
combiner, buffer  1.338      75.98        2.47   130.2        0.471
================  =========  ===========  =====  ===========  ==========

The stage fits leave at most 0.10 dB and 0.71 degrees at 76, 79 and 81 GHz, and the knees
0.05 dB at the four tone levels. The weights of levels 1 and 2 came out at 0.399 and 0.796 of
level 3 (the decode table's 0.4 and 0.8), 2.1 degrees behind at level 2; the crossed outputs give
0.987 at -1.9 degrees on the I side and 0.957 at -3.2 degrees on the Q side, and the odd states'
summing node 0.996 at -1.4 degrees. The summing node's residual after the least squares is 1.3 %
of its RMS phasor. The VGAs' knee, 0.25 V at the summing node against 0.47 V for the buffer at
rfout, makes them the first stage to compress, as the compression bench found.

Figures at every corner
-----------------------

From ``make model`` on commit d25143a (the model bench at each corner in turn, two simulations on
the machine at a time), with the core extracted as above. The P1dB and the RMS phase errors at 79
GHz are the model's except the circuit's column; doc/p1db.rst has the model's P1dB from 76 to
81 GHz at each corner.

=======  ============  ============  ===========  ===========  ===========  =======
Corner   P1dB          P1dB lowest   Agreement,   Circuit RMS  Model RMS    Command
         average, dBm  state, dBm    deg          phase, deg   phase, deg   time, s
=======  ============  ============  ===========  ===========  ===========  =======
tt       -7.87         -8.14         0.80         4.06         3.25         128
ss_cold  -9.57         -9.92         0.95         4.08         3.13         110
ss_hot   -4.83         -5.10         1.11         5.74         4.63         140
ff_hot   -5.02         -5.45         0.45         2.75         2.30         183
ff_cold  -9.11         -9.61         0.19         2.45         2.26         155
=======  ============  ============  ===========  ===========  ===========  =======

The worst state against the circuit at any corner was 0.36 dB (ss_hot) and 1.5 degrees (tt),
inside the bench's 0.5 dB and 3 degrees. The model reads 0.2 to 1.1 degrees less RMS phase error
than the circuit, since its weights cannot follow every state's own load on the summing node.

Planted fault
-------------

tests/faults/vga_degeneration_bypassed.patch puts a 3.75 pF capacitor across the emitters of the
VGA's common-emitter pair, which bypasses its degeneration for the differential signal. In
``signoff run signoff/phasor.toml --only faults`` on commit d25143a the model bench on the patched
copy printed p1db_avg_79_dbm of -13.94 (tt), -14.48 (ss_cold), -8.30 (ss_hot), -12.70 (ff_hot)
and -17.32 dBm (ff_cold), so p1db_79 failed at four corners, while phase_agreement_deg stayed
between 0.38 and 1.23 degrees. At tt the bypass raised the VGAs' gain by 3.5 dB and lowered
their knee from 0.253 V to 0.226 V.
