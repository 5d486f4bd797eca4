Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand against the kit's model cards. A second reading of the plan added cases S1 to S3,
and a reading of the revised gain, noise and compression budget after the first transistor cut
added cases T1 to T7, and a change of the bench fixture for CI time added case B1. A reading of
the plan beyond the specification (dynamic range, VGA interstage, fine steps, standby and the
further drawn blocks) added cases U1 to U5. Each row gives the failing case, its severity, the
fix or the reason for none, and the test or run that covers it. Where a cover is still open it
is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A decoder after the active register passes codes such as 0000 or 1111 while the state
       steps 7 to 8; a 100 ps pulse on an off line empties an on unit's base, which takes 5 to
       7 ns to recover.
     - Serious
     - The decoder sits ahead of the shadow register, and every off line comes from a flip-flop
       of the active register.
     - Logic bench: the off lines move only on a strobe cycle and on the break cycle after it.
       The zero-delay bench cannot see the hazard itself, so ``make flow`` also checks that
       each off line of the routed netlist comes from a flip-flop through single-input cells
       at most.
   * - R2
     - An off unit sees x_a as reverse emitter-base voltage; at 1.45 V and above that nears the
       kit's 1.6 V.
     - Serious
     - x_a aims at 1.3 V and stays within 1.2 to 1.5 V at 2.7 V.
     - headroom bench, project row ``veb_reverse`` (at most 1.6 V) at every corner.
   * - R3
     - The CB base rails would have to sit above a 2.3 V supply at ss_cold; an npn follower
       leaves the CE stage at 0.17 V.
     - Serious
     - Each CB rail is driven from vcc by an hv PMOS in a replica loop that may saturate at
       2.3 V and cold.
     - rails bench (phase margin) at every corner, headroom at ss_cold.
   * - R4
     - Constant bias currents lose about 7 dB of gain at ss_hot and gain 6 dB at ff_cold.
     - Serious
     - The bias mirrors give stage currents that rise with absolute temperature.
     - sp at ss_hot, sp and stab at ff_cold.
   * - R5
     - Input P1dB cannot reach -12 dBm with undegenerated stages and a +5 dB gain target.
     - Serious
     - Partly bypassed emitter degeneration in every CE stage, gain target of +3 dB at typical.
     - The compression bench at every corner: the whole chain's gain drop at -12 dBm, held to
       0.7 dB by the row ``gain_drop_12dbm`` (0.60 dB worst, at ff_cold, in the clean-clone run
       of 0b008ce, extracted core), with each stage's peak signal current against its bias; the
       model's P1dB row once the model exists.
   * - R6
     - 16 states at a 0.4 ps step on about 80 HBTs would take 20 to 30 minutes a corner.
     - Serious
     - The function bench gates the tone on only in two short windows a state, so the solver
       takes long steps while the matrix settles.
     - Measured time per point of the function bench, recorded in the datasheet.
   * - R7
     - Q2 with a bypassed emitter adds about 2 dB to the noise figure through the isolated port.
     - Serious
     - Q2's emitter resistor is left unbypassed.
     - noise bench, which prints each device's share.
   * - R8
     - A shared CB base carries the I and Q base currents in quadrature and couples the two
       outputs, up to 13 degrees of I/Q error with 20 pH of route.
     - Serious
     - Separate bases b3 and b4, each bypassed at its transistor inside iq_core, and a bypass
       at each balun's cold end.
     - ``sp.iq_phase_imbalance_79_deg``, schematic now and extracted once drawn.
   * - R9
     - Through Cjc a signed unit's base follows the summing node while a dumped unit's
       collector sits on vcc; at 150 ohm the odd states lag by 3.8 degrees.
     - Minor
     - The summing node is held near 40 ohm single-ended and the gain is taken in the buffer.
     - ``make typ`` prints each state's phase.
   * - R10
     - With 110 kohm R_u and a full-current replica the bias block draws 1.3 to 1.5 mA.
     - Minor
     - R_u of 133 kohm or more, and a vb_mx replica at a fifth of a unit's current through
       five R_u in series.
     - power bench.
   * - R11
     - A strobe in the load cycle could apply states one step late, and a reset to all zeros
       turns on all fifteen units and nulls the output.
     - Minor
     - A strobe copies the shadow as it stood before the edge, and reset sets state 0 in both
       registers.
     - Logic bench, both orders of load and strobe and the reset test.
   * - R12
     - Benches that pass on nothing: a lowest VCE taken over an empty set, equal mismatch
       samples, a function bench that reads a state before it settles.
     - Minor
     - Lowest VCE over devices above 10 uA with an empty set failing; a state that drifts by
       more than 1 degree between its two windows is given 180 degrees of error.
     - Tests of ``phasor.headroom`` and ``phasor.tone``; the sign-off refuses equal samples.
   * - R13
     - The kit's HBT mismatch scales with area and leaves beta alone, yet a unit's current
       follows beta through the drop across R_u.
     - Minor
     - A hand estimate of the beta term is kept beside the mismatch run, and R_u is not raised
       beyond what the bias budget needs.
     - The datasheet's mismatch section.
   * - S1
     - A strobe from state 0 to 8 turns off every conducting I unit in under 1 ns while the new
       bases charge through R_u for several ns, so x_a falls to about 0.3 V and the incoming
       HBTs see 2.4 V.
     - Serious
     - Make before break: a strobe turns the new units on and keeps the old ones, which go off
       two clock cycles later once the new bases have charged.
     - Logic bench: a strobe only turns units on, the break only turns them off, and no group
       ever has every unit off; the planted fault break_before_make must fail it. switching
       bench: 0 to 8 and 0 to 4 through the beam register,
       x_a and the unit VCE recorded throughout.
   * - S2
     - With a series-only match all input current enters Q1's base, so at -12 dBm and -40 C the
       collector needs 2.6 to 4.8 mA peak from 1.55 mA of bias.
     - Serious
     - The input steps 50 ohm up at Q1's base (Lg and a small shunt capacitor), so only part of
       the input current enters the base, and an emitter inductor gives the input its real part.
       A base-emitter capacitor, the first fix, lowered the current gain too but made Q1 the
       largest noise source (see the failure notes).
     - iqgen block transient (``benches/blocks/iqgen_tran.sp``) at -12 dBm at ss_cold and
       ff_cold; the model's P1dB row once the model exists.
   * - S3
     - A VGA side with a partly bypassed emitter shows negative resistance at its base, and mu at
       the outer ports cannot see an interstage or common-mode oscillation.
     - Serious
     - The VGA's emitter resistor is split into an unbypassed part and a part bypassed between
       the tails, so the VGA input keeps a positive real part from 1 to 200 GHz in both modes.
     - kick bench: each interstage pair kicked in differential and common mode with no RF
       input, the ringing required to decay at every corner in five states, one of each pair of
       level magnitudes, which gave the worst of all 16 at every corner (design note, Benches).
   * - T1
     - At -12 dBm and -40 C, power gain into the CB emitters of Q3 and Q4 needs 2.5 to 2.9 mA
       peak against 1.55 mA of bias; a higher impedance at Q1's collector only moves the excess
       into Q3 and Q4.
     - Serious
     - The compression budget counts Q3 and Q4 and holds the whole chain's measured gain drop
       at -12 dBm rather than a per-stage cap.
     - compression bench at every corner, rows ``gain_drop_12dbm``, ``vce_tone_max`` and
       ``vce_tone_min``; it prints the peak ratio of Q1, Q3, Q4, both VGA pairs and the buffer.
   * - T2
     - Doubling the current into the CB emitters, the most that T1 allows, gives about 12.4 dB at
       tt and 15.2 dB at ss_hot against the 14 dB row.
     - Serious
     - Source-referred noise allowances per block, and levers that cost no current (Q2 degenerated
       by 300 pH, no swamping resistor that does not pay for itself). The noise row is still
       missed and stays in ``signoff/pending`` with its best figure.
     - noise bench at every corner with each device's share; the design note's table of each
       block's noise contribution.
   * - T3
     - At 2.7 V the buffer's CB emitters at 1.3 V leave 0.1 V of upward collector swing, about
       -8 dBm out, where +7 dB of gain at -12 dBm needs -5 dBm.
     - Serious
     - The buffer's gain is set by ratios (T6), which holds the ff_cold gain near +6 dB, and its
       cascode rail sits 0.2 V higher, following the supply through its reference divider.
     - compression bench: every HBT's VCE under the -12 dBm tone, rows ``vce_tone_max`` and
       ``vce_tone_min`` at every corner.
   * - T4
     - A symmetric coupler at 164 ohm into 15 ohm CB ports reflects 83 % at ports 2 and 3, and
       Q2's capacitive collector sends it back: 33 degrees or more of RMS phase error.
     - Serious
     - No impedance step at Q1's collector; the coupler keeps equal windings and its swamping
       resistors.
     - ``sp.iq_phase_imbalance_79_deg`` at every corner, on the extracted core.
   * - T5
     - A rule that the source, Q1 and Q2 make half of the output noise passes a noisy Q2 and fails
       a quiet one.
     - Minor
     - Source-referred allowances per contributor replace the share rule.
     - noise bench shares and the design note's table.
   * - T6
     - The gain spread of about 10 dB between ff_cold and ss_hot sets the noise figure at ss_hot
       against compression at ff_cold; under a per-stage cap of 0.8 the best figure was 15.2 dB
       at tt and 19.0 dB at ss_hot.
     - Serious
     - The buffer is a common-base current buffer fed through a 1:1 balun, so its gain is set by
       turns and alpha rather than fT: the spread fell from 12.0 to 7.8 dB on the extracted core.
       The chain's gain drop at -12 dBm is held to 0.7 dB at every corner.
     - row ``gain_drop_12dbm`` at every corner; the design note's table of each block's gain at
       every corner; the three attempts in the failure notes.
   * - T7
     - The function bench's transient was numerically damped: at ss_cold it read each state's gain
       1.4 to 2.3 dB under .sp and up to 7 degrees of error where .sp gives 2.5.
     - Serious
     - Trap integration with a bounded step inside the tone windows, and the same check on every
       transient bench that reads an RF amplitude or phase.
     - The transient accuracy note: per-state gain and phase of the function bench against sp at
       tt, ss_cold and ff_hot; the compression bench prints its small-signal gain against .sp.
   * - B1
     - Benches with static bits held the off lines through 72 buf_2 transistors, which took a third
       of the kick bench's time. Holding the gates from ideal sources instead would leave the
       switches' gates with no source impedance behind them.
     - Minor
     - Static benches hold each off line through 680 ohm, between the buf_2's output resistance
       low and high at tt. The benches whose bits move keep the cells, as do the power and
       mismatch benches.
     - The design note's section on benches: the 79 GHz .sp of states 3 and 6 at tt agreed with the
       cells to six digits.
   * - U1
     - The dynamic range at which both rows hold, 148.2 dB Hz, has no margin and is reached only
       with the best gain distribution at that corner; the plan's own budget (-10 dBm, 13 dB)
       needs 151.2 dB Hz, and the two slow corners together hold 293.2 against 296.4 dB Hz, so no
       temperature profile alone meets both rows.
     - Serious
     - The zero-margin point is stated as such and the specification's current budget stands.
       Each block's part of F - 1 and of 1/P1dB gives the bound that any gain distribution
       reaches, and a variant is judged only after its gain is redistributed.
     - ``make budget`` (doc/budget.py) prints the dynamic-range table at every corner, kept in the
       design note with its run; ``tests/test_dynamic_range.py`` checks the bound on chains of
       known answer.
   * - U2
     - With 120 pH VGA interstage inductors the -30 dBm tone read 3.1 to 4.7 dB under .sp at
       ff_cold and the kick bench rang at 5.4: the inductive collector load and the CE pair's
       collector-base capacitance give the tuned VGA input a negative conductance.
     - Serious
     - Cross-coupled 3.5 fF capacitors made the series inductors stable, but their gain could not
       be spent without losing their noise figure at ss_cold, so they were not adopted. A 200 pH
       shunt inductor across the two collectors resonates the node instead, with no series tank
       at the collectors (failure notes, attempts 4 and 5).
     - Loop bench, row ``vga_loop_damping``; compression bench, row ``small_tone_sp``; the kick
       bench at ff_cold and ss_cold.
   * - U3
     - The 7 to 9 dB that the interstage inductors add cannot all be spent: at ff_cold the chain
       gain reached +12.2 dB, so -12 dBm asked +0.2 dBm of a buffer good for about -5 dBm, and a
       signed unit reached 1.65 V. A gain cut that holds at every corner leaves ss_hot near
       -1.4 dB with a spread of 6.6 to 7.3 dB.
     - Serious
     - More matrix current needs a lower summing-node impedance, set by the summing balun's turns,
       and gain of 0 dB or more at ss_hot needs the spread under about 5.5 dB, so the spread is
       cut first.
     - compression bench rows ``gain_drop_12dbm``, ``vce_tone_max`` and ``vce_tone_min`` at every
       corner; sp's average gain at ff_cold and ss_hot, quoted together in the datasheet.
   * - U4
     - The fine mode's 32 states in the function bench at every corner would take 100 to 150
       CPU-minutes against 120 for the whole of CI.
     - Serious
     - The fine states run in the function bench at tt only and in the sp bench at three
       frequencies, the fine-mode mismatch run belongs to ``make corners``, and each bench's CPU
       time in the clean-clone run is published.
     - ``.ci/run`` prints its wall and CPU time at the end, and the README gives each bench's
       time in the clean-clone run from its run folders (doc/bench_times.py). In the clean-clone
       run of 5546c16 the function_fine bench's one run at tt took 307 s, the 16-state function
       bench's five 886 s, and the whole of CI 96 CPU-minutes and 19 minutes 31 s on 8 cores; the
       fine-mode mismatch bench runs in ``make corners`` only.
   * - U5
     - The fine decode's reason read backwards: (5, 3) is 2.8 degrees off and (4, 3) 3.1, and
       (5, 3) gives 1.46 degrees and 0.50 dB RMS against 1.60 degrees and 0.37 dB; the signed
       units number five to eight, not one to nine.
     - Minor
     - The plan states the trade made, a quarter less RMS gain error for 0.14 degree more RMS
       phase error, and the real counts.
     - The logic bench checks the register's 32 states against a table of signed units
       (failures = 0 at commit be2d5ce), and the datasheet's decode table gives the counts; the
       sp bench runs the 32 states.
   * - B2
     - vbe - vbc omits the terminal resistances' drop: the buffer cascode read 1.49 V under the
       tone at ff_cold, 1.524 V at its terminals (12152cc, extracted core).
     - Minor
     - Benches read terminal VCE; output feed 34 ohm.
     - compression row ``vce_tone_max``.
