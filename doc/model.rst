Behavioural model
=================

model/phasor.va is a behavioural model of the whole phase shifter in Verilog-A, compiled with
OpenVAF and loaded into ngspice as OSDI. It has the two RF ports and two integer parameters,
``state`` (0 to 15) and ``fine`` (0 or 1), that select the beam state as the beam register takes
it, {state, fine}; with ``fine`` at 0 they are the 16 states of the 4-bit decode. Every other
parameter is fitted at one corner by the model bench (``benches/model.py``, the ``model`` bench of
signoff/phasor.toml) from simulations of the whole circuit at that corner in the same command, so
the model stands for that corner only. It carries the circuit's gain, phase and compression in
every one of the 32 fine states, and its noise figure at 79 GHz.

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

The signal runs through five stages, with a noise voltage e_n in series with the source:

.. code-block:: text

   v_in  = v_rfin + e_n / 2                          behind the matched input
   x_I   = K_iqI tanh(H_iqI(v_in) / K_iqI)           I path of the I/Q generator
   x_Q   = K_iqQ tanh(H_iqQ(v_in) / K_iqQ)           Q path of the I/Q generator
   c_I   = K_v tanh(H_vI(x_I) / K_v)                 I VGA with all five units signed
   c_Q   = K_v tanh(H_vQ(x_Q) / K_v)                 Q VGA with all five units signed
   s     = w_I(u_I) c_I + w_Q(u_Q) c_Q               summing node
   v_out = K_b tanh(H_b(s) / K_b)                    combiner and buffer into 50 ohm

Fine state n = 2 state + fine signs u_I = floor(5 cos(11.25 n deg) + 0.5) units on the I side and
u_Q = floor(5 sin(11.25 n deg) + 0.5) on the Q side, rounded as benches/fine_bits.control and
phasor/decode.py round them. The even fine states sign 0, 2, 4 or 5 units, which are the levels 0
to 3 of the 4-bit decode, and the odd ones sign 1 and 3 units as well. The weight of a signed unit
count is

.. code-block:: text

   w(0) = 0,  w(5) = 1,  w(2), w(4) fitted (levels 1 and 2),  w(1), w(3) fitted (fine states)
   w(-u) = -x w(u),  times o wherever seven units are signed

where x is the crossed outputs' factor of that side (a negative count sends x_a to out_n, through
other routes than a positive one) and o the summing node's factor where seven units are signed:
the 4-bit odd states, (5, 2) units, and the odd fine states with (4, 3) units, whose seven signed
units load the node more than the five of states 0, 4, 8 and 12 (design review R9). The diagonal
states' eight signed units cannot be told apart from the 4-unit weights, which hold them, and the
six signed units of the (5, 1) fine states are held by the 1-unit weights. Every weight is
complex; its quadrature part b acts as b/(2 pi 79 GHz) d/dt, so it is exact at 79 GHz and about
3 % off at the band edges, on a part of a few hundredths. The VGA's tanh sits ahead of the weight,
because the common-emitter pair compresses on its full drive whatever the matrix passes on. With
``fine`` at 0 the model is the 4-bit model it was: the same weights in the same states.

The noise source stands for every noise source of the circuit. Its power density S_e
(``noise_density``, in V^2/Hz) is that of a noise voltage in series with the 50 ohm source, as
ngspice's input-referred noise gives it, and half of it reaches the stages behind the matched
input, as half the source voltage does; none of it leaves rfin. Since it sits ahead of every stage,
the model's input-referred noise is e_n in every state and its noise figure is

.. code-block:: text

   NF = 10 log10(1 + S_e / (4 k T0 R)),   T0 = 290 K, R = 50 ohm

the same in every state and flat across the band. ngspice's devices are silent in a transient, so
the source acts only in .noise.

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
                                states' factor, each in phase and in quadrature; then, from
                                ac of the whole circuit in the 16 odd fine states at 79 GHz,
                                the weights of 1 and 3 units (``weight_*_one_unit`` and
                                ``weight_*_three_units``) by linear least squares of the
                                summing node against the I and Q inputs as the model sees
                                them, every other weight and gain held
``buffer_*``                    the same ac runs: rfout over the summing node, averaged
``*_knee``                      stepped tones of the whole circuit at 79 GHz (-30, -12,
                                -9 and -6 dBm) in state 0 and in the highest-gain
                                state: each stage's output against its input as read in
                                the same run, fitted to the tanh's fundamental; both VGAs
                                share one knee
``noise_density``               .noise of the whole circuit at 79 GHz in the 16 states: the
                                density that gives the average of the 16 noise figures in dB
==============================  ==========================================================

The noise density inverts the figure above, S_e = (10^(NF/10) - 1) 4 k T0 R, at the average NF
in dB of the circuit's 16 states, as the noise row takes it, so the model's noise figure is the
circuit's average and not the figure of the states' average noise power. The circuit's .noise
runs in the same deck as its ac, on ngspice's default solver (KLU breaks .noise), from the 50 ohm
ports, whose own resistances make no noise, so each state's figure is the one the noise bench
gives with its noiseless terminations.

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
   extracted) in ac at 76 to 81 GHz and in .noise at 79 GHz in every state, in ac at 76 to
   81 GHz in every odd fine state (benches/fine_bits.control), then the stepped tones;
2. the fit above, written to ``phasor_card.spice`` in the run folder;
3. OpenVAF compiles model/phasor.va;
4. the model's .sp at 76 to 81 GHz and .noise at 79 GHz in every state, and its .sp in every
   odd fine state, checked against the circuit's S21 at 79 GHz: the bench fails if any state or
   odd fine state is off by more than 0.5 dB or 3 degrees;
5. the model's tone at 79 GHz at -30 dBm and from -20 to +6 dBm in 2 dB steps in every state,
   each 0.4 ns long and read over its last 0.2 ns; the input P1dB is where the gain has fallen
   1 dB below that at -30 dBm, with the logarithm of the drop interpolated in power between the
   two levels that bracket it (within 0.02 dB of a tanh's exact P1dB in the tests).

=============================  ================================================================
Figure                         Meaning
=============================  ================================================================
p1db_avg_79_dbm                the model's input P1dB at 79 GHz, averaged over the 16 states
p1db_worst_79_dbm              the model's lowest input P1dB at 79 GHz over the states
phase_agreement_deg            the model's RMS phase error at 79 GHz less the circuit's, in
                               magnitude, over the 16 states
fine_phase_agreement_deg       the same over the 32 fine states (31 errors, state 0 the
                               reference)
nf_agreement_db                the model's noise figure at 79 GHz less the circuit's, in
                               magnitude
circuit_rms_phase_79_deg       the circuit's RMS phase error at 79 GHz, from the same ac runs
model_rms_phase_79_deg         the model's RMS phase error at 79 GHz, from its .sp
circuit_fine_rms_phase_79_deg  the circuit's RMS phase error at 79 GHz over the fine states
model_fine_rms_phase_79_deg    the model's, from its .sp in the 32 fine states
circuit_nf_79_db               the circuit's noise figure at 79 GHz, the average of the 16
                               states in dB, from its .noise in the same command
model_nf_79_db                 the model's noise figure at 79 GHz, from its own .noise, averaged
                               the same way
fine_weight_misfit_79          the summing node's residual after the fit of the 1 and 3 unit
                               weights, against its RMS phasor over the odd fine states
model_*_state_K                the model's gain, its gain and phase error against the circuit, and
                               its P1dB in state K
model_*_fine_state_K           the model's gain and phase error against the circuit in odd fine
                               state K
circuit_gain_drop_12dbm_*      the circuit's gain drop at -12 dBm against -30 dBm in the tones
model_gain_drop_12dbm_*        the same drop on the model, interpolated from its sweep
=============================  ================================================================

Four rows of signoff/phasor.toml judge the bench at every corner: the locked ``p1db_79``
(p1db_avg_79_dbm, at least -12 dBm) and ``model_agreement`` (phase_agreement_deg, at most
2 degrees), and the project's own ``model_fine_agreement`` (fine_phase_agreement_deg, at most
2 degrees) and ``model_nf_agreement`` (nf_agreement_db, at most 0.5 dB).

``make model`` runs the bench at every corner, and ``make p1db`` sweeps each corner's model at
76 to 81 GHz into doc/p1db.rst.

Figures at tt
-------------

From one run of ``signoff sim signoff/phasor.toml model --corner tt`` on commit 00a9ea3, with
iq_core and vga_matrix extracted from the drawn core (capacitance only) and the other leaves from
their schematics. The circuit figures come from the circuit in that run, the others from the
model fitted in it. The command took 122 s of CPU; of its 119 s on one core, 110 s went to the
circuit's runs and 6 s to the model's. On commit 132b05c, before the fine states and the noise, it
took 68 s of CPU, 56 s of it in the circuit's runs, and printed the same figures of the 16 states
to every digit.

=====================================  ===========  =====================================
Figure                                 Value        From
=====================================  ===========  =====================================
p1db_avg_79_dbm                        -8.11 dBm    model, average of the 16 states
p1db_worst_79_dbm                      -8.45 dBm    model, state 3
phase_agreement_deg                    0.32 deg     model 1.64 deg less circuit 1.96 deg
fine_phase_agreement_deg               0.06 deg     model 2.40 deg less circuit 2.46 deg
nf_agreement_db                        0.000 dB     model 15.305 dB less circuit 15.305 dB
model gain, average at 79 GHz          5.25 dB      model .sp (circuit 5.14 dB)
worst state against the circuit        0.16 dB,     model .sp against circuit ac
                                       0.69 deg
worst odd fine state                   0.26 dB      model .sp against circuit ac, fine
                                       (13), 1.28   states 13 and 25
                                       deg (25)
gain drop at -12 dBm, state 0          0.37 dB      model (circuit 0.33 dB)
gain drop at -12 dBm, state 2          0.46 dB      model (circuit 0.39 dB)
=====================================  ===========  =====================================

================  =========  ===========  =====  ===========  ==========
Stage             Gain       Centre, GHz  Q      All-pass,    Knee, V
                                                 GHz
================  =========  ===========  =====  ===========  ==========
I/Q generator, I  3.40       81.82        4.11   373.8        2.08
I/Q generator, Q  -4.48      85.10        5.96   29.0         1.23
VGA, I            -0.395     79.00        3.18   177.3        0.367
VGA, Q            -0.395     79.00        3.18   177.3        0.367
combiner, buffer  1.338      75.98        2.47   130.2        0.460
================  =========  ===========  =====  ===========  ==========

The stage fits leave at most 0.08 dB and 0.48 degrees at 76, 79 and 81 GHz, and the knees 0.05 dB
at the four tone levels. The weights of levels 1 and 2 came out at 0.399 and 0.794 of level 3 (the
decode table's 0.4 and 0.8), 1.7 degrees behind at level 2; the crossed outputs give 1.000 (I) and
0.999 (Q) at -0.1 degree, and the odd states' summing node 0.995 at -1.2 degrees. The summing
node's residual after the least squares is 0.03 % of its RMS phasor. The weights of 1 and 3 units
came out at 0.199 and 0.596 of five units on the I side and 0.199 and 0.595 on the Q side (the
decode's 0.2 and 0.6), 0.7 and 0.3 degrees behind; the odd fine states' residual is 1.6 % of their
RMS summing-node phasor, since 1 and 3 units each take one weight while the states that sign them
load the summing node with six or seven units. The circuit's noise figure at 79 GHz ran from 14.90
dB (state 8) to 15.66 dB (state 14), and the fitted density is 2.64e-17 V^2/Hz (5.1 nV/sqrt(Hz)).
The VGAs' knee, 0.37 V at the summing node against 0.46 V for the buffer at rfout, makes them the
first stage to compress, as the compression bench found.

Figures at every corner on commit 00a9ea3
-----------------------------------------

From ``signoff sim signoff/phasor.toml model --corner C -j 1`` at each corner, two at a time on the
machine, with the core extracted as above: tt, ss_hot and ff_cold on commit 00a9ea3, ss_cold and
ff_hot on commit a05f00b, whose bench and model are the same but for a comment. At tt, ss_hot and
ff_cold the figures of the 16 states are those that commit 132b05c printed at the same corner, to
every digit; ss_cold and ff_hot were not run on 132b05c. The CPU time is user and system time of
the whole command.

=======  =================  ==============  ===================  ===================  ==============  ================  ========
Corner   P1dB average, dBm  Agreement, deg  Fine agreement, deg  Fine RMS phase, deg  Circuit NF, dB  NF agreement, dB  CPU, s
=======  =================  ==============  ===================  ===================  ==============  ================  ========
tt       -8.11              0.32            0.06                 2.46 and 2.40        15.31           0.000             122 (68)
ss_cold  -10.37             0.47            0.13                 2.88 and 2.75        15.70           0.000             88
ss_hot   -5.82              0.64            0.30                 4.49 and 4.19        19.02           0.000             118 (65)
ff_hot   -5.05              0.14            0.18                 1.91 and 2.09        15.68           0.000             181
ff_cold  -9.81              0.21            0.20                 2.38 and 2.58        12.86           0.000             112 (67)
=======  =================  ==============  ===================  ===================  ==============  ================  ========

The fine RMS phase error is the circuit's and then the model's; the CPU time in brackets is the
same command on commit 132b05c. All four rows of the bench are met at every corner. The worst odd
fine state against the circuit was 0.35 dB and 1.59 degrees (ss_hot), inside the bench's 0.5 dB and
3 degrees. The noise agreement is zero to the digits that ngspice prints, because the density is
fitted to the same average that the row compares. The row checks that the fitted density reaches
the compiled model's .noise and gives the circuit's figure there: a density off by a factor of 2
would miss it by 2.9 dB at tt. The circuit's noise figures match the noise bench's (nf_avg_79_db
15.3047 dB at tt on commit 132b05c, whose circuit this commit keeps).

The fine states and the noise add 46 to 54 s of CPU a corner at the three corners run both ways,
nearly all of it in the circuit's 32 more operating points: each .noise and each ac in a new fine
state solves its own operating point from the start, about 1.3 s each at tt, and the ac points and
the noise point themselves cost little. A study of nodesets from a neighbouring state did not help
the operating point (design note, section Bench time).

Figures at every corner on commit d25143a
-----------------------------------------

These figures come from an older circuit. From ``make model`` on commit d25143a (the model bench at
each corner in turn, two simulations on the machine at a time), with the core extracted as above.
The P1dB and the RMS phase errors at 79 GHz are the model's except the circuit's column;
doc/p1db.rst has the model's P1dB from 76 to 81 GHz at each corner.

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
