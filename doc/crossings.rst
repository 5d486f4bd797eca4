Crossings
=========

drift-phasor is signed off at five corners (tt, ss_cold, ss_hot, ff_hot and ff_cold), each of
which moves process, temperature and supply together. The specification's ranges also allow
crossings that none of these corners holds, so each block's shortest bench and the whole
circuit's sp bench were run once at those crossings, outside CI. This page records what they
gave and whether any block stops working or any locked row is missed there.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Process
     - res, cap, hbt
     - Temperature
     - vdd, vlogic
     - Lumped passives
   * - tt (reference)
     - tt
     - typ, typ, typ
     - 27 C
     - 2.5 V, 1.2 V
     - Q = 15
   * - slow_cold
     - ss
     - wcs, wcs, wcs
     - -40 C
     - 2.3 V, 1.08 V
     - Q = 15
   * - fast_hot_low
     - ff
     - bcs, bcs, bcs
     - 125 C
     - 2.3 V, 1.08 V
     - Q = 15
   * - cap_wcs_hbt_bcs
     - tt
     - typ, wcs, bcs
     - 27 C
     - 2.5 V, 1.2 V
     - Q = 15
   * - cap_bcs_hbt_wcs
     - tt
     - typ, bcs, wcs
     - 27 C
     - 2.5 V, 1.2 V
     - Q = 15
   * - q10
     - tt
     - typ, typ, typ
     - 27 C
     - 2.5 V, 1.2 V
     - Q = 10
   * - q10_ss_hot
     - ss
     - wcs, wcs, wcs
     - 125 C
     - 2.3 V, 1.08 V
     - Q = 10

slow_cold is the ss_cold corner itself, and its sp figures equal those that
``signoff run signoff/phasor.toml`` gave at ss_cold for the same circuits. It is kept as a case
because the block benches are not part of CI. fast_hot_low takes the
logic rail low together with vdd. q10_ss_hot was added to q10 because ss_hot holds the least gain
margin of the five corners, and the ss_hot corner at Q = 15 is listed beside it for comparison.

How the runs were made
----------------------

Each case is a ``[[corner]]`` of a scratch configuration that copies the ``[library]``,
``[[cell]]`` and ``[spice]`` keys of signoff/phasor.toml and lists sp and the four block benches
below, and each bench ran as ``signoff sim CONFIGURATION BENCH --corner CASE``. iq_core and
vga_matrix are therefore the drawn leaves, extracted with capacitance only, wherever a bench holds
them (sp, iqgen_ac and vga_ac). vga_gm, buffer and bias are schematic in every run, so bias_dc and
combiner_ac are schematic throughout. Every run used the circuits of commit 75f57a6 and the block
benches as they stand beside this page. The Q = 10 cases ran in a scratch copy of the project whose
circuits/passives.spice sets ``q_passive = 10``.

The block benches hold bias stand-ins that are set at tt. For each case the corner gave them the
bias block's own values from bias_dc at the same case, as parameters that replace the deck's
defaults: vb_vga and vb_mx in vga_ac (x_a within 1 mV of bias_dc's), buffer_base and cascode_base
in combiner_ac (vb_buf and vb_cbuf within 1 mV), and ce_reference, vga_reference and cb_rail in
iqgen_ac (stage currents within 0.1 % and the CB emitters within 1 mV). The Q = 10 cases keep the
Q = 15 values of their corner, because the lumped models carry their series resistance at DC too.
The lower stage current that this gives (the I/Q generator draws 3.74 mA at q10 against 4.05 mA at
tt) belongs to the case.

At q10_ss_hot the sp bench's operating point of state 11 did not converge (gmin and source
stepping and the transient fallback all failed), while the other 15 states did. That case's sp
figures come from a scratch copy of benches/sp.sp with ``.options gmin=1e-10``, which at ss_hot
and Q = 15 reproduced the plain bench's figures within 0.0001 dB and 0.0001 degree.

Bias
----

bias_dc, schematic. The bias block has no lumped passive, so the Q = 10 cases see the figures of
tt and ss_hot.

.. list-table::
   :header-rows: 1

   * - Case
     - vb_cb, vb_mx, vb_cbuf
     - Q1, VGA CE, buffer input currents
     - x_a
     - Bias current
   * - tt
     - 2.19, 2.14, 2.36 V
     - 2.03, 1.76, 2.19 mA
     - 1.19 V
     - 0.94 mA
   * - slow_cold
     - 2.10, 2.03, 2.21 V
     - 1.42, 1.23, 1.52 mA
     - 1.07 V
     - 0.75 mA
   * - fast_hot_low
     - 2.04, 1.82, 2.19 V
     - 2.94, 2.53, 3.18 mA
     - 0.93 V
     - 1.10 mA
   * - cap_wcs_hbt_bcs
     - 2.19, 2.09, 2.37 V
     - 2.11, 1.80, 2.26 mA
     - 1.20 V
     - 0.91 mA
   * - cap_bcs_hbt_wcs
     - 2.18, 2.23, 2.35 V
     - 1.93, 1.71, 2.12 mA
     - 1.19 V
     - 0.99 mA
   * - ss_hot
     - 1.98, 2.11, 2.13 V
     - 2.33, 2.11, 2.56 mA
     - 0.87 V
     - 1.06 mA

The block works at every case. Every rail stays below vcc (vb_cbuf comes closest, 0.09 V under it
at slow_cold), and x_a stays inside its window of 0.8 to 1.5 V at 2.3 V. The bias current exceeds
the block's 1.0 mA budget at fast_hot_low and ss_hot, which no row judges, since power is judged at
tt alone.

I/Q generator
-------------

iqgen_ac, extracted iq_core. The phase imbalance is the phase of Q against I less 90 degrees and
the gain imbalance is the gain of I against Q, each at 79 GHz and then as the largest magnitude
over 76 to 81 GHz.

.. list-table::
   :header-rows: 1

   * - Case
     - Current
     - Gain of I, Q at 79 GHz
     - Phase imbalance
     - Gain imbalance
     - S11, worst
     - VCE, least and most
   * - tt
     - 4.05 mA
     - 5.4, 5.7 dB
     - 0.7, 2.1 deg
     - -0.3, 1.1 dB
     - -11.4 dB
     - 1.04, 1.18 V
   * - slow_cold
     - 2.85 mA
     - 6.2, 6.7 dB
     - -0.2, 3.4 deg
     - -0.6, 1.6 dB
     - -15.6 dB
     - 0.97, 1.11 V
   * - fast_hot_low
     - 5.88 mA
     - 4.9, 5.0 dB
     - 3.7, 4.8 deg
     - -0.1, 0.9 dB
     - -9.1 dB
     - 0.87, 1.05 V
   * - cap_wcs_hbt_bcs
     - 4.22 mA
     - 3.2, 5.0 dB
     - 3.6, 4.3 deg
     - -1.8, 2.9 dB
     - -11.8 dB
     - 1.04, 1.16 V
   * - cap_bcs_hbt_wcs
     - 3.87 mA
     - 7.3, 6.4 dB
     - -3.2, 5.9 deg
     - 1.0, 1.9 dB
     - -10.7 dB
     - 1.03, 1.20 V
   * - q10
     - 3.74 mA
     - 4.7, 5.1 dB
     - -1.4, 3.9 deg
     - -0.3, 1.2 dB
     - -11.9 dB
     - 1.04, 1.18 V
   * - ss_hot
     - 4.66 mA
     - 11.1, 12.4 dB
     - -3.5, 5.1 deg
     - -1.3, 2.8 dB
     - -17.1 dB
     - 0.82, 1.14 V
   * - q10_ss_hot
     - 4.35 mA
     - 10.4, 11.7 dB
     - -6.4, 9.1 deg
     - -1.3, 2.6 dB
     - -19.0 dB
     - 0.82, 1.13 V

The block works at every case, its input match stays under the S11 row's -7 dB, and every HBT
stays inside 0.4 to 1.5 V. Its balance moves most at cap_wcs_hbt_bcs (3.6 degrees and 1.8 dB at
79 GHz) and at q10_ss_hot (-6.4 degrees). The imbalance reaches the rows only through the whole
circuit's RMS phase error, which holds at both.

VGA
---

vga_ac, extracted vga_matrix, with the operating point taken at full weight. The phase spread is
the range of the six signed levels' phases at 79 GHz, with the negative levels turned by
180 degrees.

.. list-table::
   :header-rows: 1

   * - Case
     - Current
     - x_a
     - Gain of level 3
     - Phase spread
     - VCE, least and most
     - Reverse VEB
     - Least input resistance
   * - tt
     - 3.51 mA
     - 1.19 V
     - -6.6 dB
     - 4.2 deg
     - 0.99, 1.31 V
     - 1.12 V
     - 13 ohm
   * - slow_cold
     - 2.46 mA
     - 1.07 V
     - -8.8 dB
     - 4.6 deg
     - 0.91, 1.24 V
     - 0.98 V
     - 13 ohm
   * - fast_hot_low
     - 5.04 mA
     - 0.93 V
     - -4.9 dB
     - 3.9 deg
     - 0.67, 1.37 V
     - 0.83 V
     - 14 ohm
   * - cap_wcs_hbt_bcs
     - 3.60 mA
     - 1.20 V
     - -5.3 dB
     - 3.9 deg
     - 1.00, 1.30 V
     - 1.13 V
     - 9 ohm
   * - cap_bcs_hbt_wcs
     - 3.41 mA
     - 1.19 V
     - -8.1 dB
     - 4.6 deg
     - 0.99, 1.31 V
     - 1.10 V
     - 17 ohm
   * - q10
     - 3.51 mA
     - 1.19 V
     - -6.8 dB
     - 4.2 deg
     - 0.99, 1.31 V
     - 1.11 V
     - 13 ohm
   * - ss_hot
     - 4.14 mA
     - 0.87 V
     - -9.2 dB
     - 4.8 deg
     - 0.61, 1.43 V
     - 0.69 V
     - 19 ohm
   * - q10_ss_hot
     - 4.14 mA
     - 0.87 V
     - -9.4 dB
     - 4.8 deg
     - 0.61, 1.43 V
     - 0.69 V
     - 19 ohm

The block works at every case. Its VCE stays inside the rows' 0.4 to 1.5 V, the reverse VEB of an
off unit stays under the project's 1.6 V, and the input resistance stays positive from 1 to
200 GHz.

Combiner
--------

combiner_ac, schematic. The gain is from the summing nodes' differential voltage to rfout, and the
summing-node impedance is that of one side at 79 GHz.

.. list-table::
   :header-rows: 1

   * - Case
     - Current
     - Gain at 79 GHz, least over 76 to 81 GHz
     - Summing node
     - S22, worst
   * - tt
     - 4.32 mA
     - 2.7, 2.3 dB
     - 51 + j1 ohm
     - -11.3 dB
   * - slow_cold
     - 3.00 mA
     - 0.2, -0.5 dB
     - 51 - j20 ohm
     - -6.4 dB
   * - fast_hot_low
     - 6.27 mA
     - 4.3, 3.9 dB
     - 40 + j14 ohm
     - -8.4 dB
   * - cap_wcs_hbt_bcs
     - 4.47 mA
     - 3.8, 3.3 dB
     - 43 - j9 ohm
     - -8.3 dB
   * - cap_bcs_hbt_wcs
     - 4.18 mA
     - 1.4, 1.1 dB
     - 51 + j17 ohm
     - -11.5 dB
   * - q10
     - 4.30 mA
     - 1.5, 1.2 dB
     - 47 - j2 ohm
     - -13.7 dB
   * - ss_hot
     - 5.05 mA
     - -0.6, -1.3 dB
     - 53 - j19 ohm
     - -5.8 dB
   * - q10_ss_hot
     - 5.03 mA
     - -1.6, -2.3 dB
     - 47 - j18 ohm
     - -7.1 dB

The block works at every case. Its gain falls with the slow HBT corner (2.5 dB under tt at
slow_cold and 3.3 dB at ss_hot) and with the passives' Q (1.2 dB at q10). The output match is
worst at the slow corners, where no row judges it.

Whole circuit
-------------

sp, extracted iq_core and vga_matrix, the rest schematic. The locked limits are at least -3 dB of
average gain at 79 GHz, at most 11 degrees of RMS phase error at 76, 79 and 81 GHz, at most 2 dB
of RMS gain error over 76 to 81 GHz, and S11 of at most -7 dB over 76 to 81 GHz in every state.

.. list-table::
   :header-rows: 1

   * - Case
     - Gain at 79 GHz
     - RMS phase error at 76, 79, 81 GHz
     - RMS gain error
     - S11, worst
     - Rows
   * - tt
     - 3.76 dB
     - 5.3, 3.9, 3.9 deg
     - 0.55 dB
     - -12.3 dB
     - met
   * - slow_cold
     - -0.77 dB
     - 5.9, 3.7, 3.9 deg
     - 0.60 dB
     - -17.0 dB
     - met
   * - fast_hot_low
     - 7.06 dB
     - 3.7, 2.7, 3.1 deg
     - 0.53 dB
     - -9.8 dB
     - met
   * - cap_wcs_hbt_bcs
     - 4.77 dB
     - 3.0, 4.9, 7.0 deg
     - 1.13 dB
     - -12.9 dB
     - met
   * - cap_bcs_hbt_wcs
     - 1.44 dB
     - 8.7, 6.8, 5.5 deg
     - 0.93 dB
     - -11.4 dB
     - met
   * - q10
     - 0.84 dB
     - 6.1, 4.7, 4.6 deg
     - 0.57 dB
     - -12.7 dB
     - met
   * - ss_hot
     - -2.38 dB
     - 7.2, 5.1, 4.5 deg
     - 0.62 dB
     - -17.0 dB
     - met
   * - q10_ss_hot
     - -5.52 dB
     - 7.9, 6.0, 5.4 deg
     - 0.66 dB
     - -18.4 dB
     - gain_79 missed

At the specification's Q = 15 every crossing meets every sp row. The least margins are the gain
at slow_cold (2.2 dB), the RMS phase error at 76 GHz at cap_bcs_hbt_wcs (2.3 degrees) and S11 at
fast_hot_low (2.8 dB).

Lumped passives at Q = 10
-------------------------

Lowering the lumped passives' Q from 15 to 10 costs 2.9 dB of gain at tt and 3.1 dB at ss_hot. It
moves the RMS phase error by under 1 degree and S11 by under 1.5 dB. At tt the gain row still
holds, but ss_hot has only 0.62 dB of margin at Q = 15, so q10_ss_hot misses gain_79 by 2.5 dB
while every block still works. The loss is spread over the chain. At ss_hot the block benches lose
0.7 dB in the I/Q generator, 0.2 dB in the VGA and 1.0 dB in the combiner, and the interstages
lose the remaining 1.2 dB. The I/Q generator also draws 0.3 mA less, because the model of Q1's
1.1 nH emitter inductor carries its series resistance at DC (55 ohm at Q = 10 against 36 ohm).

Two more sp runs at ss_hot, in scratch copies with Q = 13 and Q = 12 and the same gmin, bound the
Q at which the gain row holds there.

.. list-table::
   :header-rows: 1

   * - Q of the lumped passives
     - Gain at 79 GHz, ss_hot
   * - 15
     - -2.38 dB
   * - 13
     - -3.36 dB
   * - 12
     - -3.97 dB
   * - 10
     - -5.52 dB

Interpolated in 1/Q, the row holds at ss_hot for a Q of 13.7 or more. Retuning cannot recover the
loss, because the state-averaged passband at ss_hot already peaks at 75.5 GHz, only 0.7 dB above
its value at 79 GHz (-4.8 dB at the peak for Q = 10). A mend therefore needs about 2.5 dB more gain
at ss_hot without more gain drop at -12 dBm at ff_cold. No such change was measured here, so the
case stands unmended.

The inductor across the VGA collectors and the gain moved ahead of the common-base pair (design
note, section VGA interstage, and the failure notes, attempt 6) later raised the gain at ss_hot
to +0.44 dB at Q = 15 (sp bench, commit e33bf35). The sp bench at ss_hot in a scratch copy of commit 79ebb14 with
``q_passive = 10`` then gives -2.61 dB of average gain at 79 GHz against the row's -3 dB, 5.47
degrees of RMS phase error at 79 GHz and -11.8 dB of worst S11, so the case now holds and is no
longer listed in ``signoff/pending``.
