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
level is w(0) = 0, w(3) = 1, and w(1) and w(2) are complex numbers fitted against level 3; a
negative level takes the negative weight. A weight's quadrature part b acts as b/(2 pi 79 GHz)
d/dt, so it is exact at 79 GHz and about 3 % off at the band edges, on a part that is a few
hundredths of the weight. The VGA's tanh sits ahead of the weight, because the common-emitter
pair compresses on its full drive whatever the matrix passes on.

Parameters
----------

==============================  ==========================================================
Parameter                       Where it comes from
==============================  ==========================================================
iq_i_*, iq_q_*                  ac of the whole circuit in all 16 states at 76, 79 and
                                81 GHz: the differential voltage of the I (Q) balun
                                secondary over the incident voltage at rfin, averaged over
                                the states, fitted in gain, centre, Q and all-pass
vga_i_*, vga_q_*                the same ac runs: the summing node's differential voltage
                                over each side's input, solved for each side's complex gain
                                at levels 1, 2 and 3 by least squares over the 16 states;
                                level 3 is fitted as the stage
weight_{i,q}_{1,2}[_quadrature] the same least squares at 79 GHz: levels 1 and 2 over
                                level 3
buffer_*                        the same ac runs: rfout over the summing node, averaged
buffer_knee, iq_*_knee,         stepped tones of the whole circuit at 79 GHz (-30, -15,
vga_*_knee                      -12, -9 and -6 dBm) in state 0 and in the highest-gain
                                state: each stage's output against its input as read in
                                the same run, fitted to the tanh's fundamental; both VGAs
                                share one knee
==============================  ==========================================================

Every block is simulated with its real neighbours as loads, because the nodes are read inside the
whole circuit rather than in block benches. The tones use trap at a 0.2 ps maximum step, as the
compression bench does (doc/transient_accuracy.rst); each level is held for 0.25 ns (0.35 ns for
the first) and read over its last eight periods. A stage that shows no compression up to -6 dBm
gets a knee of a thousand times its largest drive, which leaves it linear.

Bench
-----

The model bench runs at each corner in one command, with no result shared with another bench:

1. the whole circuit (benches/fixture.spice with the static and held bits, the drawn leaves
   extracted) in ac at 76 to 81 GHz in every state, then the stepped tones;
2. the fit above, written to ``phasor_card.spice`` in the run folder;
3. OpenVAF compiles model/phasor.va;
4. the model's .sp at 76 to 81 GHz in every state, checked against the circuit's S21 at 79 GHz:
   the bench fails if any state is off by more than 0.5 dB or 3 degrees;
5. the model's tone at 79 GHz from -30 dBm and from -20 to +6 dBm in 1 dB steps in every state,
   whose input P1dB is where the gain has fallen 1 dB below that at -30 dBm, interpolated.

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
