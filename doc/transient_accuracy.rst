Transient accuracy
==================

Five benches read an RF amplitude or phase from a transient: the function bench, the kick bench
and the three block transients in ``benches/blocks``. Each was checked once against a
small-signal result of the same circuit at the same operating point, and its integration set so
that the two agree. Every figure here comes from the schematic (xschem leaf netlists, SPICE upper
levels, lumped passives); none is extracted and none comes from a model.

The checks were made on the first cut, with its common-emitter buffer and before the drawn core,
and were not repeated on the present circuit. The compression bench, a sixth, reads its
small-signal tone gain beside the .sp gain of the same state in every run: in the clean-clone run
of commit 0b008ce, with the drawn core extracted, the two agree within 0.05 dB at every corner.

Settings
--------

The sign-off configuration sets ``reltol=1e-4 method=gear`` for every bench. Gear's numerical
damping reads a 79 GHz tone low unless the step is very short, so every bench below sets
``option method=trap`` in its own control section, which overrides it. ngspice's ``reset`` drops
options set in a control section, so a deck that loops over states with ``reset`` sets them again
after each one.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Step
     - Reference it was checked against
   * - ``benches/function.sp``
     - trap, reltol 1e-3
     - about 50 points a period of 79 GHz while a tone window is read, free elsewhere
     - ``sp`` bench, each state's gain and phase at 79 GHz
   * - ``benches/kick.sp``
     - trap
     - 0.25 ps maximum
     - impulse response synthesized from an ac run of the same deck
   * - ``benches/blocks/iqgen_tran.sp``
     - trap
     - 0.2 ps maximum
     - ``benches/blocks/iqgen_ac.sp``
   * - ``benches/blocks/vga_tran.sp``
     - trap
     - 0.1 ps maximum
     - ``benches/blocks/vga_ac.sp``, level +3
   * - ``benches/blocks/combiner_tran.sp``
     - trap
     - 0.1 ps maximum
     - ``benches/blocks/combiner_ac.sp``

Function bench
--------------

ngspice holds one maximum step for a whole transient, and a 0.2 ps step over the 1.14 us of the
16 states would take millions of points. The deck therefore leaves the maximum step at 2 ns and
lets the truncation-error control set the step. Two 1 pF pacer capacitors, driven in quadrature
at 325 GHz about a 2 V offset from the start of each tone window to the end of its reading, hold
the step near 50 points a period of the tone there; elsewhere they are still and the step grows.
Each tone window is 0.167 ns flat with 20 ps edges, and the phase is read over the two whole
periods that follow 0.14 ns of settling. ``benches/function.py`` fails the run if the read windows
hold fewer than 40 points a period, and still gives 180 degrees of error to any state whose phase
moves by more than 1 degree between its two windows.

With gear at reltol 1e-3 and the step left to its error control (29 points a period, 0.55 ns
windows read after 0.3 ns), the bench read the states up to 1.09 dB under ``sp`` and 3.4 degrees
off at tt (``signoff sim signoff/phasor.toml function --corner tt`` at commit 7828c54). In study
decks at ss_cold with static bits and a continuous tone, trap at a 0.2 ps maximum step read
states 0 and 6 within 0.07 dB and 0.05 degree of ``sp``, and the pacer at 50 to 60 points a period
within 0.10 dB and 0.09 degree. A study run of the whole bench at tt, with 0.26 ns windows at 120
points a period, differed from ``sp`` by at most 0.015 dB and 0.05 degree when read 0.14 ns after
a window opened, over two periods or three, and by 0.11 dB and 0.43 degree when read at 0.10 ns.

``benches/agreement.py`` compares the two runs' printed figures, state by state::

    signoff sim signoff/phasor.toml function --corner tt --out build/study/function_tt
    signoff sim signoff/phasor.toml sp --corner tt --out build/study/sp_tt
    PYTHONPATH=. python3 benches/agreement.py build/study/function_tt/spec/function/tt/post.log \
        build/study/sp_tt/spec/sp/tt/post.log

Worst difference over the 16 states, function bench less ``sp``, and the transient's CPU time on
one thread (ngspice's transient analysis time):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, dB (state)
     - Phase, deg (state)
     - Points a period
     - Time points
     - CPU time
   * - tt
     - -0.044 (8)
     - +0.17 (10)
     - 51.0
     - 44,055
     - 438 s
   * - ss_cold
     - -0.105 (9)
     - +0.32 (10)
     - 50.9
     - 43,267
     - 437 s
   * - ff_hot
     - +0.082 (12)
     - -0.20 (14)
     - 50.9
     - 44,708
     - 432 s

The limits are 0.2 dB and 0.5 degree. The CPU times were taken with the machine's other cores
busy, at 9.7 to 10.1 ms a point; earlier cuts at 55 to 60 points a period with 0.19 ns windows
took 592 to 614 s at ff_hot. Runs: ``signoff sim signoff/phasor.toml function --corner CORNER`` at commit
80ff7a3 and ``signoff sim signoff/phasor.toml sp --corner tt,ss_cold,ff_hot`` (the ``sp`` bench and
the circuits as at 7828c54), on the schematic. The worst phase error of the function row is then
3.62 degrees at tt, 2.56 at ss_cold and 2.78 at ff_hot, against 3.16 at tt with the earlier
setting.

Kick bench
----------

The kick bench reads ringing as a ratio of swings, so numerical damping can hide ringing or, by
damping the fast ringing in the early window, overstate the ratio. Its small-signal reference is
the same deck at the same operating point with ``ac 1`` on all eight kick sources: the ac
response from 0.02 to 10 GHz in 0.02 GHz steps and from 10.25 to 500 GHz in 0.25 GHz steps,
times the spectrum of the 0.2 mA, 1-2-1 ps kick, transformed back to time, gives each node's
linear response without any integration, and the same ``phasor.ring`` measure reads it. This
synthesis is a study run at tt, states 0, 5 and 12, and is not a committed bench.

.. list-table::
   :header-rows: 1

   * - Integration
     - Worst ratio, state 0
     - Worst ratio, state 5
     - Worst ratio, state 12
     - Largest deviation of a single ratio above 0.02, states 0 and 5
   * - synthesized from ac
     - 0.106
     - 0.105
     - 0.105
     -
   * - gear, 1 ps (the earlier setting)
     - 0.111
     - 0.144
     - 0.094
     - over 100 %
   * - trap, 0.5 ps
     - 0.079
     - 0.080
     - not run
     - 30 %
   * - trap, 0.25 ps (the setting now)
     - 0.103
     - 0.102
     - 0.103
     - 21 %

Every worst ratio is a common mode of the I/Q generator's outputs, whose late swing is mostly the
curvature of a slow bias-node recovery rather than RF ringing. Gear at 1 ps read the ratio high in
states 0 and 5, where it damped the fast ringing of the early window, and low in state 12. The earlier deck also set
``reltol=1e-3`` ahead of its ``reset``, which dropped it, so it ran at 1e-4 all along. With trap at
0.25 ps the bench reads 0.103 at tt and 0.179 at ff_hot, both in state 12 on the I/Q generator's Q
pair in common mode, against the limit of 0.5; the ac synthesis for that state gives 0.105 at tt
and 0.163 at ff_hot. At the time a run took 35 to 47 s of CPU a state, 10 to 12.5 minutes a corner. Runs:
``signoff sim signoff/phasor.toml kick --corner tt`` before and after the change (commits 7828c54
and d97955b) and ``--corner ff_hot`` after it, on the schematic.

The bench now strikes five states, 6, 8, 9, 11 and 12, one of each pair of level magnitudes, with
the same integration, step and windows; it saves only the 16 nodes that it reads. The ratio is
read as before, and in a run of all 16 states at each corner on the extracted core (commit
8ddadff) these five states gave the same worst ratio as the 16 at every corner (design note,
section Benches). The check against the ac synthesis above was not repeated on the present
circuit.

Block transients
----------------

Each block transient was run again with its tone 30 dB lower (1 mV a side for the VGA, 20 uA for
the combiner, -40 dBm for the I/Q generator), with the deck's own integration, and its gain at
79 GHz read over the last eight whole periods against the block ac bench at tt.

.. list-table::
   :header-rows: 1

   * - Block, figure
     - ac bench
     - transient, gear (earlier setting)
     - transient, trap (setting now)
   * - I/Q generator, I gain
     - 6.233 dB
     - 6.297 dB (0.2 ps)
     - 6.257 dB (0.2 ps)
   * - I/Q generator, Q gain
     - 6.307 dB
     - 6.472 dB (0.2 ps)
     - 6.357 dB (0.2 ps)
   * - I/Q generator, I/Q phase imbalance
     - -0.21 deg
     - -0.14 deg
     - -0.18 deg
   * - VGA at level +3, gain
     - -5.780 dB
     - -5.785 dB (0.1 ps)
     - -5.782 dB (0.1 ps)
   * - VGA at level +3, phase
     - 105.29 deg
     - 105.16 deg
     - 105.24 deg
   * - Combiner, gain
     - 2.479 dB
     - 2.410 dB (0.2 ps)
     - 2.476 dB (0.1 ps)
   * - Combiner, phase
     - 56.61 deg
     - 55.21 deg
     - 56.51 deg

The I/Q generator's benches loaded it with a lone bipolar per output whose emitter capacitor gave
it negative input resistance, as in the failure note on the VGA's input resistance,
and the transient oscillated near 88 GHz with about 1 V peak to peak across each output whatever
the integration. Both ``iqgen_ac.sp`` and ``iqgen_tran.sp`` now load it with two instances of the
VGA's own ``vga_gm`` cell, collectors held at 1.3 V; the ac gains above are from that load. At
-10 dBm the I/Q generator bench now reads a peak signal current of 0.35 of the bias in Q1, 0.40
and 0.41 in Q3 and Q4, and 0.95 in the VGA transconductor it drives (before: 0.52, 0.55 and 4.8,
all from the oscillation). The VGA and combiner benches moved by under 0.5 % at -10 dBm.
``combiner_ac.sp`` printed its phase in radians under a name in degrees; it now prints degrees.

These block benches have no entry in ``signoff/phasor.toml``; they were run through a study
configuration that includes it and adds one ``[[bench]]`` a deck, ``signoff sim ... --corner tt``,
on the schematic.
