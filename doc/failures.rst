Design failures
===============

Each failure met while building the circuit and its benches, with its cause and its fix. Figures
are from schematic simulations at the corner named.

VGA input resistance went negative
   A side with 114 ohm in the emitter, partly bypassed by 50 fF, showed -413 ohm differential
   near 15 GHz and -52 ohm at 79 GHz at tt. A capacitive emitter impedance times the current gain
   gives a negative real part at the base. The resistor is now split into 27 ohm left unbypassed
   and 87 ohm bypassed by a large capacitor between the two tails, so the emitter stays resistive
   at RF and the input keeps a positive real part from 1 to 200 GHz.

Base-emitter capacitor on Q1 raised the noise figure
   The first fix for Q1's clipping at -12 dBm was a 100 fF capacitor from base to emitter, which
   lowered Q1's current gain at 79 GHz. It also closed a low-impedance loop around Q1's base
   resistance, and Q1 alone gave about 50 in noise factor (21.6 dB for the chain at tt). The input
   now steps 50 ohm up at Q1's base with Lg and a small shunt capacitor, and an 800 pH emitter
   inductor gives the input its real part, so only part of the input current reaches the base;
   Q1's share fell to about 1 and the chain to 19.6 dB.

Q balun wound the wrong way
   The first integrated run put state 4 at -82.5 degrees instead of +90, an RMS phase error over
   100 degrees at tt: the Q balun's secondary was reversed, so I led Q. Its secondary now has the
   same sense as the I balun's.

Summing node detuned by two VGA outputs
   The combiner was tuned with one stand-in of 20 fF per side, but each summing node carries the
   outputs of both VGAs, about 80 fF with the route, and the chain lost about 7 dB at tt. B_C's
   primary went from 200 pH to 70 pH to resonate that capacitance, with the secondary at 250 pH.

vb_mx loop unstable
   With the pass PMOS widened for the off units' 0.35 mA, its gate pole came close to the rail's,
   and the five R_u of the replica against its base added a pole near 2 MHz; the phase margin was
   -20 degrees. Short-channel pass and diode devices, 3 kohm of degeneration in the error pair, a
   20 pF rail capacitor and 1 pF across the R_u chain give 56 to 83 degrees over the corners.

vb_mx loop saturated at ss_hot
   At 2.3 V and 125 C the rail needed about 2.44 V for a fixed 1.3 V replica target, so the pass
   PMOS ran out of headroom and the loop had no gain. The vb_mx target now sits a VBE and a
   resistor drop below vcc, which follows vcc and falls when hot; x_a is about 1.2 V at tt,
   0.88 V at ss_hot and 1.29 V at ff_hot, inside the windows.

Bias devices above 1.5 V
   The headroom bench counts every npn13G2, and the bias block's error-pair, replica and
   follower transistors sat at 1.5 to 2.1 V at several corners, one tail at 0.36 V at ss_cold.
   Resistors and diode loads now restack them, NMOS devices replace the NPN tails and sinks, and
   every bias HBT stays inside 0.4 to 1.5 V at every corner.

Stage currents followed the rhigh spread
   A Widlar with part of its resistor in rhigh gave the right slope with temperature but moved
   with rhigh's +-25 % sheet spread: 1.33 mA at ss_cold against 1.98 mA at tt, and 3.1 mA at
   ff_hot. Two cascaded rppd-only Widlar stages now give a current within 3 % of proportional to
   absolute temperature, and process enters through rppd's +-10 % alone.

Replica resistors at half their value
   rppd lengths were first taken as one micrometre per kilohm; at 0.5 um width the kit gives about
   1.95 um per kilohm. Corrected in every bias resistor.

Parameter expressions that used pi
   ngspice does not define pi in .param expressions, so the inductor and balun models failed to
   load. They now write 2 pi out as a number.

Co-simulation clock counted twice
   The function bench stepped the states every 30 ns instead of 60 and broke units 10 ns after a
   strobe instead of 20. The clock's adc_bridge had an unknown band between 0.5 and 0.7 V, and an
   edge through it is 0 to x to 1 in Verilog, two posedges. The bridge now has a single threshold.

Device names cut short in operating-point listings
   ngspice's show command prints device names of at most 21 characters, so different matrix units
   came out under one name and the headroom bench would have read fewer devices than the circuit
   holds. The bench now prints each device's vbe, vbc, ic and ie by full name from a list that
   phasor/netlist.py writes from the netlists, and fails unless every device was read.

Inductor resistance unbalanced the two stacks
   The lumped inductor carries omega L / 15 as a plain series resistance, DC included, so Q1's
   800 pH emitter inductor added 27 ohm to its emitter resistor. Q1 and Q3 ran at 1.67 mA against
   2.0 mA in Q2 and Q4, the coupler's ports saw different emitter impedances, and the Q balun had
   to be scaled to 0.9 to hide it, which left Q leading by 97 degrees. Re1 is now 73 ohm, so Q1
   runs at 2.0 mA, and the two baluns are equal again.

I/Q balance followed the HBT corner
   The coupler's quadrature rests on the impedance at its ports, which were the CB emitters'
   1/gm, 28 to 43 ohm over the corners; the HBT corner alone moved the I/Q imbalance by 9
   degrees, and it reached +17 degrees at ff. 33 ohm rppd resistors in series with the Q3 and Q4
   emitters now swamp 1/gm, and the coupler was retuned on the whole chain; the imbalance stays
   within -1.6 to +3.7 degrees over the five corners.

Ideal resistors in tuning
   Tuning the coupler with ideal resistors and then swapping in rppd moved the I/Q phase by 2.7
   degrees. The coupler's ground capacitance, an almost pure phase knob, was re-centred on the
   rppd circuit.

Inductive degeneration in the VGA lowered the gain, not the noise
   Replacing the VGA's 27 ohm with 54 pH left the noise figure unchanged and cost 1.6 dB, because
   the VGA input turned from capacitive into a real load on the balun's resonance. Reverted.

Buffer over its compression budget without the summing resistor
   With the 88 ohm summing resistor removed and 40 to 100 pH of emitter inductance in the buffer,
   the summing node rose and the buffer's peak current reached 0.72 to 0.83 of its bias at tt.
   150 pH brings it to 0.62 and 0.68 at tt; it is still over at ff_cold.

Gain spread set the noise figure against compression
   The first cut gave +10.1 dB at tt, +0.8 dB at ss_hot and +13.7 dB at ff_cold on the schematic,
   and dropped 1.0 dB at tt and 2.5 dB at ff_cold at -12 dBm (compression bench), with a buffer
   collector reaching 2.0 V under the tone. The drawn core cut the gain by 5 dB at tt and left S11
   at -5.6 dB at ff_cold. An ac run that reads the node voltages along the chain, with one model
   set moved at a time, put 5.5 dB of the HBT corner's 6.8 dB between the VGA outputs and the
   buffer: the buffer's CE pair with inductive degeneration has a current gain of fT/f, and its
   input resistance of omega_T L_e also moves with fT. Three attempts followed, each recorded
   below, and the third was adopted.

Attempt 1: a summing-node resistor to set the buffer's gain by a ratio
   A resistor across the buffer's bases takes the summing-node current where the buffer's input
   resistance grows with fT, so the buffer's output follows R / (omega L_e) rather than fT. On the
   schematic, 470 ohm cut the spread between ff_cold and ss_hot from 12.9 to 10.0 dB (250 ohm: 9.0 dB)
   but cost 5.5 dB at tt: +4.6, -2.9 and +7.1 dB at tt, ss_hot and ff_cold, 18.2 and 21.5 dB of
   noise figure at tt and ss_hot, and a drop of 0.63 and 0.99 dB at tt and ff_cold, where the VGA
   pairs reached 0.85 of their bias. Adding front gain (Q1's emitter inductor at 300 pH, Q2
   degenerated by 300 pH, the output balun at 450:60 pH) brought the noise figure to 14.2 dB at tt
   and the gain to +7.9, +0.1 and +11.0 dB, but the drop to 1.5 and 2.9 dB. Cutting the VGA drive
   back (VGA degeneration at 45 ohm, or the I and Q balun secondaries at 250 pH) held the drop to
   1.24 and 0.92 dB at ff_cold and gave 19.3 and 20.9 dB of noise figure at ss_hot, with the
   ss_hot gain at -1.4 and -3.8 dB. No variant met a 0.7 dB drop at ff_cold with the ss_hot gain
   above -3 dB, so none was adopted.

Attempt 2: a common-base current buffer, adopted
   The buffer's input pair now takes the summing-node current at its emitters through a 1:1 input
   balun, with its bases grounded at RF, so its current gain is the balun's turns and alpha and
   its 13 ohm emitters hold the summing node low. On the extracted core it gave +4.7, -1.2 and
   +6.5 dB at tt, ss_hot and ff_cold, a spread of 7.8 dB against 12.0 dB with the CE buffer, the
   same noise figure at tt (18.3 dB) and a drop of 0.76 dB at ff_cold, where the VGA pairs set it
   at 0.77 of their bias. With Q1's emitter inductor at 1.1 nH, Q2's at 300 pH and the input shunt
   at 1.9 um square it meets the drop row at every corner (0.60 dB at ff_cold in the clean-clone
   run of 0b008ce). Its cost is the noise figure, 18.9 dB at tt and 22.3 dB at ss_hot in that run.

Attempt 3: front gain on the common-base buffer
   Q1's emitter inductor at 300 pH with Q2's at 300 pH gave the lowest noise figure on the extracted
   core, 14.5 dB at tt and 19.0 dB at ss_hot, with +8.4, +1.3 and +11.2 dB of gain, but the VGA pairs
   reached 1.11 of their bias at ff_cold and the chain dropped 2.3 dB at -12 dBm. Holding the VGA
   drive back with the I and Q balun secondaries at 300 or 250 pH raised the noise figure at ss_hot
   to 21.3 and 21.9 dB, more than the front gain had saved, because the VGA pairs' own base noise
   then counts for more. Not adopted. The analysis of what current would meet both rows is in the
   design note.

Raised buffer cascode rail left its loop without gain
   Under the -12 dBm tone the buffer cascode's collector reached 1.70 V at ff_cold, so the
   cascode rail's replica target was raised by 0.2 V (ROFF_cbuf from 7.3 to 26.8 um). In scratch
   runs that held every HBT between 0.56 and 1.42 V at ff_cold, but the whole-circuit run found
   the rail's pass PMOS left with about 0.1 V at tt and less at 2.3 V: the rail bench found no
   unity-gain crossing at three corners, and the noise bench's operating point failed at ff_hot.
   The target is back at its first value, and the collector reaches 1.60 V at ff_cold and 1.56 V
   at ff_hot under the tone. The next section gives the fix.

VCE under the tone outside 0.4 to 1.5 V
   With the cascode rail at its first value the compression bench still read 1.60 V at ff_cold
   and 1.55 V at ff_hot on the buffer cascode, and 0.38 V at ss_hot on the VGA CE pairs, whose
   collectors sit 0.5 V under the matrix rail at 125 C because the units' low beta drops 0.5 V in
   R_u. The buffer cascode swings 1.0 V peak to peak at ff_hot, which left no DC level inside the
   window, and a feed resistor alone drops more at ff_hot than at ff_cold, because the buffer's
   current rises with temperature. The fix takes swing and DC apart: the output balun's ratio went
   from 450:30 to 450:60 pH with the back termination from 3.2 to 6.4 kohm, which cut the
   collector swing by about 28 % with the gain at ss_hot 0.2 dB higher (ac runs at 78.5 GHz); 16
   ohm feeds the output balun's centre tap and 4.8 ohm the summing balun's. Q1's and Q2's emitter
   resistors went from 64 and 90 to 40 and 66 ohm and the VGA pairs' from 87 to 62 ohm, with their
   replica resistors re-sized for the same currents at tt, so the CE devices gain about 0.06 V;
   Q1 had sat at 0.386 V at ss_hot behind the VGA pairs. Two bias followers then reached 1.46 V at
   ff_cold and their collector resistors went from 9 to 11 kohm.

Common-mode kick rang the VGA bias rail
   With the VGA emitter resistors first cut to 43 ohm, the kick bench read 0.57 at ff_hot and 0.76
   at ss_hot against 0.5, in the common mode of the I and Q balun secondaries (scratch runs on
   commit 60406f3, extracted core). The node voltages of one state showed the cause: the kick's
   charge lifts the balun's centre tap by about 1 mV, which reaches vb_vga through the 400 ohm tap
   resistor and sets the VGA rail's replica loop moving for over a nanosecond; the late window
   reads that slow tail. It was there with 87 ohm too, where a larger fast ring in the early
   window hid it (0.21 in the same state). The centre-tap capacitors went from 390 fF to 1.5 pF,
   which cut the ratio in that state to 0.02 at ss_hot and 0.002 at ff_hot, and the emitter
   resistors settled at 62 ohm, which keeps more common-mode degeneration.
   Scratch runs of the kick and compression benches on commit 92e6acd (extracted core) read a ratio of
   0.004 to 0.14 over the five corners, and every HBT between 0.44 V (ss_hot) and 1.46 V (ff_hot)
   under the tone, with a drop of at most 0.56 dB.

Replica-follower loops had no loop-gain run
   The rails bench broke the three PMOS rail loops only. The slow tail that the kick bench found on
   vb_vga led to a loop-gain run of the three replica-follower loops (vb_ce, vb_vga, vb_buf), each
   broken at its replica's base: at ff_hot they crossed 0 dB near 300 to 470 MHz with 73, 37 and
   19 degrees of margin (scratch run on commit 92e6acd, extracted core), because the follower's
   output pole on the rail's bypass sits below the crossover that the replica's 45 dB of gain sets.
   A 0.5 pF MIM from each follower's base to ground now sets the dominant pole, a 0 V source in each
   sense line lets the rails bench break the loop, and the bench holds all six loops: the least
   margin of the replica loops is 64 deg at ff_hot, near 40 MHz, and the least of all six is still
   the mx loop's 55.8 deg at ff_hot (scratch runs at the five corners on commit 2a13e27).

Q balun fault patch stopped applying after the retune
   The planted fault's patch carried the Q balun line with its 404 pH secondary, so once the
   secondaries went to 600 pH the clean-clone run of 7d56ab2 could not apply it and its faults check
   errored (SIGNOFF FAIL). The patch was re-made against the present line, and the run of 29adb04
   caught the fault.

Supply split lost the stacks behind the feed resistors
   The power bench splits the supply current by the stacks whose collectors reach vcc through the
   windings. With the feed resistors at the balun centre taps, the matrices and the buffer no longer
   did, and their current was read as bias (0 mA for vga_i and the combiner in the run of 7d56ab2;
   the total was right). The probe netlist now joins the two ends of each supply feed resistor, with
   a test, and ``signoff sim`` of the power bench at tt on commit e91f6c6 gives 4.01, 3.36, 3.36,
   4.08 and 0.88 mA.

Headroom probes named devices the extracted matrix does not have
   Once the drawn leaves were simulated extracted, the compression bench failed on every matrix
   unit: the extracted vga_matrix names its transistors X30 to X59 rather than after the schematic,
   and the probe list was written from the schematic netlists. The headroom bench would have
   failed the same way. The probe list is now written from the extracted netlists of the drawn
   leaves (``signoff extract`` in the Makefile), so every bench reads the devices it simulates.

Compression bench ran gear under a trap setting
   The bench set trap once before its loop, and each ``reset`` in the loop dropped it, so its tone
   runs used the configuration's gear at 0.2 ps. The gain drop compares two runs with the same
   integration, so it moved little, but the setting now follows each ``reset``. The clean-clone
   run of 0b008ce reads each state's small-signal tone gain within 0.05 dB of .sp.

VGA CE pairs set the I/Q imbalance under mismatch
   The twelve fixed-seed mismatch samples at tt gave the I/Q phase imbalance a 3 sigma of 16.3
   degrees about a mean of -0.3 degree, and a worst RMS phase error of 8.9 degrees (mismatch bench,
   extracted core), against targets of 10 and 6 degrees. Each VGA CE pair is the capacitance of its
   resonant interstage, the secondary of B_I or B_Q, and the kit draws one 10 % area error per HBT
   instance, so an area error detunes one path and rotates I against Q. A one-sigma run on the
   extracted core (mismatch note) put 3.4 and 3.7 degrees on the I and Q pairs, 1.2 on Q3 and 0.6
   on Q4. Three attempts followed, each recorded below, and the third was adopted. Each changes the
   instance list, so each run draws different errors for the VGA pairs than the others; Q3 and Q4
   keep theirs.

Mismatch attempt 1: each VGA CE transistor as two Nx = 1 units
   Qa and Qb each became two Nx = 1 instances sharing base and emitter, so the pair's capacitance
   averages two independent area errors. The one-sigma run rated the imbalance's sigma 3.78 degrees
   (5.19 before) at an unchanged gain (3.11 against 3.09 dB, mean of states 0, 4, 8 and 12 at tt).
   The mismatch run gave a 3 sigma of 11.6 degrees about a mean of -1.4 degrees and a worst RMS
   phase error of 8.9 degrees, sample 3, whose imbalance is -8.2 degrees. The sp run at ss_hot gave
   -2.34 dB of average gain, 7.2 degrees of RMS phase error at 76 GHz and 0.62 dB of RMS gain error.
   The noise run gave 18.9 dB at tt and the compression run at ff_cold a drop of 0.60 dB, with
   the buffer cascode's collector at 1.60 V under the tone, as before. Not adopted alone.

Mismatch attempt 2: a series capacitor at each VGA base, the secondary retuned
   A 4 um square MIM (about 25 fF) in series with each base passes only part of an area error of the
   pair to the interstage, and a 2 kohm rppd beside it carries the base current. The secondary of
   B_I and B_Q went from 404 to 600 pH to hold the gain. A sweep of the series capacitor from 150
   down to 25 fF, each with its secondary set for about the same gain at tt, cut the shift of one
   VGA transistor from 2.43 to 1.63 degrees for a one-sigma area error, and 600 pH also gave 0.47 dB
   more gain at ss_hot; a fixed capacitor across the base pair with a smaller secondary did not help
   at the same tuning (mismatch note). The one-sigma run rated the imbalance's sigma 3.73 degrees at
   3.01 dB. The sp run at ss_hot gave -1.90 dB of average gain, 7.5 degrees of RMS phase error at 76
   GHz and 0.62 dB of RMS gain error. The mismatch run gave a 3 sigma of 12.6 degrees about a mean
   of -2.7 degrees and a worst RMS phase error of 9.5 degrees, sample 2, whose imbalance is -8.1
   degrees. The noise and compression benches were not run on it. Not adopted alone.

Mismatch attempt 3: both, adopted
   Two Nx = 1 units a side behind the 25 fF series capacitors, with the 600 pH secondaries. The
   one-sigma run rated the imbalance's sigma 2.87 degrees (3 sigma 8.6) at 3.02 dB. The mismatch run
   gave a 3 sigma of 10.8 degrees about a mean of -1.5 degrees and a worst RMS phase error of 9.1
   degrees, again sample 3 (imbalance -8.3 degrees), whose draw puts Q3 at 0.76 of its area (-2.4
   sigma); by the one-sigma shifts that alone moves the imbalance by about -3 degrees, and the I
   pair's units are drawn low and the Q pair's high. The sp run gave +3.66 dB of average gain at tt
   and -1.87 dB at ss_hot, RMS phase errors at ss_hot of 7.5, 5.7 and 5.2 degrees at 76, 79 and 81
   GHz and -17.0 dB of S11. The noise run gave 18.4 dB at tt, and the stab run a lowest mu of 1.04
   at tt. The compression run at ff_cold gave a drop of 0.55 dB, with the VGA pairs at 0.69 of their
   bias, and the buffer cascode's collector at 1.58 V under the tone. The clean-clone run of
   0b008ce, on the circuit before, gave -2.4 dB at ss_hot, 7.2, 5.1 and 4.5 degrees, 18.9 dB, 1.04,
   a 0.60 dB drop and 1.60 V. It is adopted because it keeps every row above, gains 0.5 dB at ss_hot
   and cuts the 3 sigma by a third. It misses both targets: the 3 sigma stays near 10 degrees, and
   the worst sample's RMS phase error comes largely from Q3's draw and from the nominal imbalance
   of about -1.5 degrees, which adds to a negative draw.

Model with ideal weights
   The first model weighted each side by the decode table's 0, 2/5, 4/5 and 1 with the sign alone,
   and read 1.26 degrees of RMS phase error at 79 GHz at tt against the circuit's 4.06, so its
   agreement (2.8 degrees) missed the 2 degree row. The circuit's AC at the block nodes showed why:
   a negative level, which crosses the matrix outputs, lags the positive one by 2 to 3 degrees,
   and the summing node lags by about 1.4 degrees in the odd states, whose seven signed units load
   it more than five do. The model now has a complex factor for the crossed outputs of each side
   and one for the odd states, each fitted at the corner, and agrees within 0.2 to 1.1 degrees at
   every corner (clean-clone run of b9726b9).

KLU with the off lines held
   With the off lines held through the static bits, KLU lost the operating point of state 1 in the
   compression bench and of one state in the kick bench at tt ("timestep too small" after a
   singular matrix), where the default solver found both. Only the function and mismatch benches,
   which keep the buf_2 drivers, use KLU (design note, section Benches).

CI over 30 minutes with the model
   The clean-clone run of b9726b9 took 31 minutes 58 s against the 30-minute aim, where the run of
   ebf665f had taken 20 minutes 34 s. The model bench takes 2 to 3.5 minutes a corner, and signoff
   runs each planted fault's five corners two at a time, so the model fault alone takes 7 minutes
   after the spec rows. The kick bench now strikes five states that gave the same worst ratio as
   all sixteen at every corner, and the static benches set their bits without a reset (design
   note, section Bench time). The clean-clone run of 79ebb14 took 12 minutes 1 s on 8 cores and 66
   CPU-minutes, so the row left signoff/pending.

Mismatch drivers moved off the off lines
   A mismatch sample takes about 60 to 90 s of CPU, almost all of it in the operating points of
   its 16 states, because dynamic gmin stepping fails with the buf_2 drivers in the circuit. A
   scratch copy of commit bef39c9 kept the 18 drivers first in the deck, so that every device kept
   its mismatch draw, but drove 5 fF loads with them and held the off lines through 680 ohm from
   the static bits. Two samples at tt gave the same figures to five digits (4.2509 and 3.157
   degrees) and took 210 s of CPU against 186 s for the bench as it stands: the drivers' own
   operating point, not their load on the switches, is what costs. The bench was left as it is.

Flow synthesis stopped at the decode functions
   The first run of flow/run.sh failed in synthesis: Yosys's own SystemVerilog reader stopped with a
   syntax error at the return statements of the decode functions in rtl/beam_reg.sv. The flow now
   reads the RTL through the slang front end built into Yosys (SYNTH_HDL_FRONTEND = slang in
   flow/config.mk), and the RTL is unchanged.

Clock tree dummy loads left drivers unannotated
   With the fine and standby bits the register has 58 flip-flops, and the clock tree synthesis of
   the stock flow added six dummy loads (clkload0 to clkload5) to balance its leaves. Their
   outputs float, the flow's extraction wrote no parasitics for them, and flow/run.sh stopped at
   the slow corner on six unannotated drivers. The flow now passes its clock tree arguments whole
   in CTS_ARGS with -dont_use_dummy_load (flow/config.mk), with the same cluster size and buffer
   distance as before. The run of commit 15be10d routed with 0 violations and met setup and hold
   at both corners (datasheet, Beam register implementation).

Crossed destinations turned against straight ones in the drawn matrix
   On the extracted core at tt, state 8 read 177.43 degrees against state 0 and state 12 read 3.51
   degrees short of state 4 plus 180, and the RMS phase error at 79 GHz was 4.06 degrees against
   1.83 with the matrix as its schematic (sp bench, commit 8ddadff). out_p ran beside the x_a row
   and out_n beside the x_b row along the whole channel, so x_a coupled 2.23 fF to out_p and 1.09
   fF to out_n, and x_b the reverse. That path keeps its sign when a level changes sign, so each
   negative level was turned against the positive one. The outputs now change sides once at the
   centre of the channel, and the units are ordered so that every p unit has an n unit of its
   group at the mirrored place. x_a now couples 1.68 and 1.64 fF to the two outputs, a crossed
   destination sits within 0.08 degree of the straight one at every corner, and the RMS phase
   error at 79 GHz is 2.55 degrees at tt and 4.85 degrees at ss_hot, against 5.74 before
   (``signoff run signoff/core.toml`` at commit a1cd0b7). The schematic matrix with the extracted
   node capacitances to ground also gives 2.55 degrees at tt, so the rest of the gap to the
   schematic is the wiring load (datasheet, section Drawn core).

Kick bench lost its operating point without a reset
   With the static bits set on their sources by alter in place of alterparam and reset, the
   kick bench's second state failed its transient operating point at tt ("Transient op failed,
   timestep too small", gmin and source stepping both failed), with the gmin steps tenfold or
   a hundredfold, and the states after it gave one time point. There each operating point
   followed a transient on the same circuit; the .sp, stability, noise and mismatch benches, which
   run no transient, alter the bits and found every operating point at tt and ss_hot. The kick
   bench keeps alterparam and reset, and so does the headroom bench, a transient in each state,
   which was not tried with alter.

VGA interstage inductors oscillated near 88 GHz
   A 120 pH inductor between each VGA collector and its matrix emitters turns the CE pair's load
   inductive, and the feedback through its collector-base capacitance then gives the tuned VGA
   input (the secondary of B_I or B_Q, the series capacitors and the pair) a negative
   conductance. A driving-point impedance run at the VGA bases inside the whole circuit (the loop
   bench's method, on a scratch copy of 1dd9c3b with the inductors) found the differential
   resonance of that input at 88 GHz at ff_cold with a damping ratio of -0.003, where without the
   inductors it sits at 98 GHz with 0.083, and the loop bench itself, run later on that copy,
   read -0.0057 at ff_cold and 0.032 at tt; the kick bench had read a ring ratio of 5.4 and the
   -30 dBm tone 3.1 to 4.7 dB under .sp. The kick bench's slowest pair had been the buffer's mid
   pair in common mode, and it settled once this differential mode was damped, so it showed the
   same oscillation further on. Cross-coupled capacitors from each collector to the opposite base
   cancel the collector-base capacitance, about 2.5 fF a side. Ideal capacitors at ff_cold in
   state 0 gave a least damping ratio of 0.028 with 2 fF, 0.055 with 3 fF, 0.074 with 3.5 fF,
   0.062 with 4 fF (a new mode near 117 GHz) and -0.02 with 5 fF, which over-neutralizes and
   oscillates near 114 GHz; a 100 to 400 ohm resistor across each inductor added less than 0.04.
   A 1.48 um square cap_cmim, about 3.5 fF, went in (commit d918150, extracted core): the loop
   bench gave 0.060 at ff_cold and 0.107 at ss_hot, the kick bench 0.00025 at ff_cold and 0.00021
   at ss_cold, and the -30 dBm tone stayed within 0.041 dB of .sp at ff_cold, 0.022 dB at ss_cold
   and at tt. The noise figure fell to 16.79 dB at tt and 19.11 dB at ss_hot, but the chain
   dropped 1.96, 2.72 and 1.88 dB at -12 dBm at ff_cold, ss_cold and tt, with the VGA pairs at
   0.83, 1.04 and 0.83 of their bias, the buffer at up to 1.07, and the buffer cascode at 1.63 V
   under the tone at ff_cold. The next attempt spends that gain.

Attempt 4: the interstage inductors, their gain spent on compression
   The stable variant above (commit d918150) gained 7.3
   dB at tt in state 0 and cut the noise figure by 1.7 dB at tt and 2.6 dB at ss_hot, so its gain
   was spent on the drop: more unbypassed degeneration in the VGA pairs, with the bypassed part
   cut by as much so that their 89 ohm and their current stay, and the summing balun at 90:200 pH
   instead of 70:70 pH, which halves the summing node's impedance and cuts the current into the
   buffer. Scratch copies of d918150, extracted core. Noise figures in dB are the noise bench's
   average over the states, drops in dB the compression bench's at -12 dBm, and gains in dB are
   state 0's at 79 GHz from an ac run of the whole circuit:

   =======  ======  =========  =====  =========  ============  ============  ===========  ============
   L_m, pH  R, ohm  Balun, pH  NF tt  NF ss_hot  Drop ff_cold  Drop ss_cold  Gain ss_hot  Gain ff_cold
   =======  ======  =========  =====  =========  ============  ============  ===========  ============
   none     27      70:70      18.46  21.74      0.47          0.58          -2.5         +4.6
   120      27      70:70      16.79  19.11      1.96          2.72          +4.6         +10.9
   120      45      90:200     17.52  19.88      0.93          1.54          +1.5         +6.3
   120      60      90:200     18.09  20.43      0.56          1.02          +0.0         +4.4
   80       45      90:200     17.96  20.55      not run       1.00          -0.6         +4.4
   120      75      90:200     18.66  20.99      not run       0.71          -1.2         +3.0
   =======  ======  =========  =====  =========  ============  ============  ===========  ============

   R is the unbypassed degeneration of each VGA side. The first row is the circuit without an
   interstage inductor (noise figures from the clean-clone run of 1dd9c3b, drops and gains from
   the compression bench on commit 431eca4, which has the same circuit). The drop at ss_cold sets
   the trade: holding it at 0.7 dB took 75 ohm, whose noise figure is 0.2 dB above the circuit's
   at tt and 0.75 dB under it at ss_hot. A tone run at ss_cold on the 60 ohm copy read the cause:
   at -12 dBm the VGA bases stayed within 0.01 dB of their small-signal level while the VGA
   collectors lost 0.64 dB (0.40 dB at ff_cold), so once the collector sees the resonated load
   the pair's output current compresses at a lower drive; the circuit without an interstage
   inductor drops 0.58 dB at ss_cold with its VGA pairs at 0.72 of their bias, the 75 ohm copy
   0.71 dB at 0.58. Each VGA transistor of the 60 ohm copy as an Nx = 2 device, to lower its
   current density, with 7 fF of neutralization, moved the VGA input resonance into the band
   without a retune (+13.5 dB at ff_cold and +0.2 dB at ss_hot in state 0, ac run) and was not
   taken further. More degeneration did cut the spread between ff_cold and ss_hot from 7.1 to 4.2
   dB in state 0, because the VGA's transconductance then follows its resistor. At ss_cold the 75
   ohm copy gave 18.34 dB and a model P1dB of -10.66 dBm (model bench), a dynamic range of 145.1
   dB Hz against 145.7 for the circuit without an interstage inductor (18.8 dB and -9.6 dBm,
   drift-phasor architecture, section Dynamic range at each corner); the 27 ohm copy gave 16.18
   dB and -16.6 dBm, 141.3 dB Hz, though its model missed the circuit's S21 in state 6 by 0.51 dB
   against the model bench's 0.5. Not adopted: once its gain is redistributed for the drop at
   ss_cold the variant gives no lower noise figure at tt and less dynamic range at ss_cold, the
   corner that sets the rows. The design note gives its figures.

Temperature profile of the stage currents, a scaled-current study
   A stage current that rises less with temperature was judged before any change to the bias
   block, on scratch copies whose three replica mirrors (MP_ce, MP_vga, MP_buf) were widened by
   40 % or narrowed by 25 % at one corner only, which moves the replica currents and with them
   every stage current there; a diagnostic, not a circuit. The wider mirrors at ss_cold, which
   bring the stage currents near their level at tt, cut the drop at -12 dBm there from 0.58 to
   0.35 dB on the circuit without an interstage inductor (commit 431eca4) and raised state 0's
   gain from -0.9 to +2.0 dB; on the interstage copy with 45 ohm (attempt 4) it cut the drop only
   from 1.54 to 1.16 dB, with the VGA pairs at 0.63 of their bias, so the current does not rescue
   the resonated collector. The narrower mirrors at ss_hot raised the noise figure there from
   21.74 to 23.58 dB on the circuit without an interstage inductor and from 19.88 to 21.38 dB on
   that copy, because the gain ahead of the later stages follows fT and fT follows current. With
   the model bench's P1dB, the circuit without an interstage inductor moves from 145.7 to 148.6
   dB Hz of dynamic range at ss_cold (17.88 dB, -7.61 dBm) and from 147.5 to 145.1 dB Hz at
   ss_hot (23.58 dB, -5.34 dBm), against the 148.2 dB Hz that both rows need (drift-phasor
   architecture, section Dynamic range at each corner). Dynamic range moves by about twice the
   current ratio in dB at both corners, since the gain follows fT, and the two slow corners
   together gain 0.5 dB Hz, so any split of the profile leaves each about 1.4 dB short of 148.2;
   the bias block was left as it is (compression, noise and model benches, extracted core).

Attempt 5: a shunt inductor across the VGA collectors, adopted
   An inductor across the two VGA collectors resonates the node at the matrix emitters for the
   differential signal without a series tank, so the collectors see the units' emitters as a
   nearly real load. An ac run of the whole circuit at tt, ss_hot and ff_cold swept it from 50 to
   500 pH: 150 to 200 pH gave the most gain, +1.3 dB at tt, +2.2 dB at ss_hot and +0.6 dB at
   ff_cold in state 0, and raised the VGA collector swing by only 1.1 to 1.3 times, where the
   series 120 pH with its neutralization had raised it about 6 times. With 150 pH (commit
   787e551, extracted core) the noise figure fell to 17.54 dB at tt and 20.25 dB at ss_hot, the
   drop at -12 dBm stayed within 0.17 to 0.62 dB, and the loop bench's least damping ratio was
   0.075 to 0.148, but at ss_hot the model bench stopped: its fit missed the circuit's S21 in
   state 6 by 0.52 dB against its 0.5, so the P1dB row had no figure there; the function bench
   read 11.22 degrees against 11.25 in state 13. At ss_hot 100 pH missed by 0.59 dB, while 200
   and 250 pH fitted. 200 pH was taken (commit ce2f3dc), whose figures on the extracted core are
   in the design note, section VGA interstage: the noise figure falls by 0.8 to 1.3 dB at tt and
   ss_hot, the gain at ss_hot reaches +0.1 dB, every row but the noise row holds at every corner
   run, and the dynamic range rises by 0.6 to 0.9 dB, to 148.5 dB Hz at tt, 148.1 at ss_hot and
   146.4 at ss_cold against the 148.2 that both rows need. The model's fit misses the circuit's
   S21 by at most 0.47 dB, at ss_hot, against the model bench's 0.5; the function bench's worst
   state lies 7.6 degrees from its step at tt and 10.8 at ss_hot against 11.25; the kick bench
   reads 0.0017 at tt, 0.0013 at ss_cold, 0.017 at ss_hot, 0.0023 at ff_hot and 0.00019 at
   ff_cold; mu is 1.08 at every corner. The twelve mismatch samples at tt give a worst RMS phase
   error of 10.31 degrees against the locked 11 (9.0 before) and a 3 sigma I/Q phase imbalance of
   13.7 degrees against the 10 degree target (10.6 before, make corners on commit 1272496); which
   draws move it more was not run down. With the VGA degeneration fault applied the model's P1dB
   falls to -15.1 dBm at ss_cold, though its fit there misses state 6 by 0.54 dB, so the bench
   stops and the row has no figure; either way the row fails. The noise row is still missed at
   every corner and stays pending.

Attempt 6: gain moved ahead of the common-base pair, adopted
   The dynamic-range budget of the 200 pH circuit (``make budget`` figures, commit 3b7605a,
   extracted core) put 22.4 of the 54.8 of F - 1 at tt in Q3, Q4 and their 33 ohm swamping
   resistors, behind only Q1's current gain, while the I/Q generator peaked at 0.20 to 0.40 of its
   bias under the -12 dBm tone and the VGA pairs at 0.48 to 0.79. So Q1's emitter inductor Le was
   cut, with re1 lengthened so that Le's series resistance and re1 still add to 76 ohm and Q1
   keeps its current, and the VGA pairs' unbypassed degeneration was raised within the same 89
   ohm, so that their transconductance follows the resistor and the drive that Le adds ahead of
   them is taken back by a ratio. The input match was left as it was. Scratch copies of 3b7605a,
   extracted core; noise figures are the noise bench's average, drops the compression bench's at
   -12 dBm:

   ======  ======  =====  =========  ==========  ============
   Le, pH  R, ohm  NF tt  NF ss_hot  NF ss_cold  Drop ss_cold
   ======  ======  =====  =========  ==========  ============
   1100    27      17.68  20.55      17.61       0.63
   600     27      15.51  18.86      not run     1.03
   600     36      15.90  19.30      not run     0.70
   600     45      16.30  19.77      16.61       0.50
   450     45      15.31  19.02      15.70       0.64
   ======  ======  =====  =========  ==========  ============

   R is the unbypassed degeneration of each VGA side. The first row is the circuit as it stood.
   Le alone at 600 pH pushed the VGA pairs to 0.92 of their bias at ss_cold, and 45 ohm brought
   them back to 0.72. The last row was taken (commit e33bf35, extracted core), and every bench
   named below ran on it with ``signoff sim``: at tt, ss_cold, ss_hot, ff_hot and ff_cold the
   noise, budget, .sp, stability, compression, model, kick, loop, headroom, switching, rails and
   power benches, the function bench at ss_hot, and the mismatch bench's 12 samples at tt.

   ===========================================  =====  =======  ======  ======  =======
   Figure                                       tt     ss_cold  ss_hot  ff_hot  ff_cold
   ===========================================  =====  =======  ======  ======  =======
   average noise figure at 79 GHz, dB, before   17.68  17.61    20.55   18.46   16.00
   average noise figure at 79 GHz, dB, after    15.31  15.70    19.02   15.68   12.86
   model P1dB at 79 GHz, dBm, before            -7.96  -10.13   -5.34   -4.66   -8.82
   model P1dB at 79 GHz, dBm, after             -8.11  -10.37   -5.82   -5.05   -9.81
   gain drop at -12 dBm, dB, after              0.38   0.64     0.25    0.20    0.53
   average gain at 79 GHz, dB, after            5.14   1.97     0.44    6.95    7.10
   worst S11, 76 to 81 GHz, dB, after           -12.9  -14.8    -12.7   -10.4   -10.3
   RMS phase error at 79 GHz, deg, after        1.96   2.52     4.39    1.35    1.94
   DR of the rows, dB Hz, before                148.4  146.3    148.1   150.9   149.3
   DR of the rows, dB Hz, after                 150.7  148.1    149.2   153.4   151.6
   DR bound, dB Hz, before                      150.7  147.8    149.9   154.7   152.8
   DR bound, dB Hz, after                       152.9  149.3    150.3   157.1   155.3
   ===========================================  =====  =======  ======  ======  =======

   The "before" figures are the ``make budget`` runs of commit 3b7605a, whose gain drop was 0.38,
   0.63, 0.23, 0.18 and 0.42 dB. The noise figure falls by 1.5 to 3.1 dB and meets the 14 dB row at
   ff_cold; it is still missed at tt, ss_cold, ff_hot and most at ss_hot, so the row stays pending.
   The P1dB row keeps 1.6 dB of margin at ss_cold, and the model's fit misses the circuit's S21 by
   at most 0.27 dB (ss_hot) against the bench's 0.5. The bound rose by 0.4 to 2.5 dB: the VGAs' sqrt(n p)
   fell at every corner (231 to 167 at tt, 349 to 265 at ss_cold), and the I/Q generator's at all
   but ss_hot, where it rose from 68 to 104. The dynamic range of the rows now clears the 148.2 dB Hz that both rows need
   at every corner but ss_cold, 0.1 dB short, and the bound clears it at every corner (149.3 dB Hz
   at ss_cold), so what keeps the noise row out at tt, ss_hot and ff_hot is where the gain sits at
   each corner, and at ss_cold that and 0.1 dB. The largest parts of F - 1 left are the VGAs' and
   the I/Q generator's at ss_hot (27.9 and 26.3).

   The other rows on commit e33bf35 hold at every corner run: under the -12 dBm tone every HBT's
   VCE lies between 0.45 V (ss_hot) and 1.49 V (ff_cold, 1.45 V before), and the -30 dBm tone lies
   within 0.031 dB of .sp; mu is 1.08; the kick bench reads 0.0017, 0.0012, 0.016, 0.0022 and
   0.00019 at tt, ss_cold, ss_hot, ff_hot and ff_cold; the loop bench's least damping ratio is
   0.067 at ff_cold (0.077 before) and 0.086 to 0.132 elsewhere; the headroom bench reads 0.54 to
   1.41 V of VCE and at most 1.39 V reverse VEB; the power bench at most 62.1 mW. The function
   bench's worst state at ss_hot lies 7.5 degrees from its step against 11.25 (10.8 before), and
   the twelve mismatch samples at tt give a worst RMS phase error of 6.56 degrees against the
   locked 11 (10.31 before) and a 3 sigma I/Q phase imbalance of 8.5 degrees against the 10 degree
   target (13.7 before); switching and rails hold. The function bench at the other corners was not
   run on that commit; the clean-clone run of 79ebb14 ran every bench at every corner and read
   the function row at 2.5 to 7.5 degrees. The VGA degeneration fault's patch now names the 44 ohm bypassed part in its context; on a
   patched copy the model bench at ss_cold gives -17.2 dBm with its fit within 0.39 dB, so the
   P1dB row fails there as it must (the fault's other corners were not run).

Model bench near a minute longer with the fine states and the noise
   The circuit's .noise in the 16 states and its ac in the 16 odd fine states were meant to add
   well under a minute of CPU a corner to the model bench; they add 54 s at tt (68 s to 122 s),
   53 s at ss_hot and 46 s at ff_cold (commit 00a9ea3 against 132b05c). Each .noise and each ac
   in a new fine state solves its own operating point by dynamic gmin stepping from the start,
   0.8 to 2 s each at tt, and ngspice has no way to carry an operating point from one analysis to
   the next in a nonlinear circuit; nodesets from a neighbouring state did not help either (design
   note, section Bench time). No fix: both runs are needed, and the ac points and the noise point
   themselves cost little.

A model node named input stopped OpenVAF
   The first noise source drove an internal node named input, which OpenVAF rejects because input
   is a Verilog-A keyword. The node is noisy_rfin.

Standby fed the vref divider and left the error pairs' bases apart
   With only the reference diverted, the standby current at tt was 131 uA: the vref divider alone
   takes 12.5 uA from vcc, and the rail loops' followers and pass devices floated partly on. The
   divider and the vref_mx feeds now hang from vcc through head switches that open in standby,
   and every mirror gate, pass gate, follower base and tail gate is held by its own switch
   (1.4 uA at tt on commit 1930dab). The vref_mx feeds are opened rather than left to pull vref_mx to vcc, because
   vref_mx at vcc put the mx error pair's shared emitters near 2.1 V over a base at ground, 1.53 V
   of reverse VEB at tt.

CE stages come up before their cascodes on wake-up
   With every standby switch on one signal, the ce rails' follower loops came up within about
   100 ns of pd falling, while the cb rails waited for vref and the sink mirror, whose 10 uA
   charges some 2 pF of NMOS gates: the CE devices saturated under cascodes that were still off,
   and the standby bench's transient stopped with too small a time step 57 to 130 ns after pd
   fell, at Q2 or a VGA CE device, at every corner (commit 06cb0d2), with trap or gear and at reltol
   1e-3 or 1e-4. A hold node that kept the ce rails' pull-downs on for about 200 ns after wake-up
   (commit 1930dab) put the cb rails first but lost the operating point in the normal benches (next
   note). Fix: the ce rails' follower bases, which their 40 uA mirrors charge, carry 5 pF instead
   of 0.5 pF (commit b5db21f), so each ce rail reaches its stage's bias after its cascode rail,
   and the bench runs at every corner. 10 pF put the ce rails as late as 1.0 us at ss_cold and
   the wake-up there at 1.4 us; 0.5 pF on the vga rail alone, with 5 pF on the other two, stopped
   the transient again at the VGA's CE devices at ss_hot and ff_hot. The larger capacitor only
   lowers the follower loops' dominant pole: their phase margin rose from about 80 degrees to 86
   to 90 degrees at the five corners (rails bench, scratch runs on that circuit), and the mx loop
   stays the least of the six.

Standby switches lost the operating point
   Versions of the hold node and the level shift converged at some corners and beam states and not
   at others, with the awake circuit the same: a PMOS from vcc charging the hold node (the power
   bench at ss_hot and ff_hot), a stack of NMOS watching the cb rails (the same), the diode and
   resistor hold with a 0.3 um by 20 um PMOS pull-up on the level node (the sp bench at tt from
   fine state 15 on), the same hold with a 0.5 um by 20 um pull-up or a 1 Mohm rhigh pull-up (the
   sp bench at ff_hot), the hold as a plain RC from asleep (the same), and a level shift that
   mirrors pd's current up to a node held low by 1 Mohm (the sp bench at tt and ff_hot). The
   present circuit, every pull-down on asleep directly and a 1 Mohm rhigh pull-up, passed the sp
   bench at every corner and the power bench, but in the clean-clone run of 288e843 every one of
   the 12 mismatch samples lost the operating point from its second beam state on, and the
   function bench lost its transient's operating point at ss_cold, ff_hot and ff_cold. Cause:
   gmin stepping adds a conductance from every node to ground and lowers it step by step, and
   while it is larger than the 1 Mohm pull-up it holds the level shift's node low, so the homotopy
   starts from a bias that is half asleep and must cross the level shift's threshold on the way;
   some states and samples did not survive the crossing. Fix: the bench fixture sets nodesets on
   the level shift's three nodes at their awake values, as pd low asks (commit 5546c16); with them
   mismatch sample 1 of that run found all 16 operating points, against 1 without, and the 12
   samples and the function bench at ss_cold, ff_hot and ff_cold ran through. The nodesets are a
   bench's guide to the simulator; the circuit itself has one operating point with pd low.

VCE over 1.5 V at a microampere during wake-up
   Unmet. The standby bench's highest VCE while an HBT carries more than 1 uA is 2.37 to 2.82 V
   at every corner (clean-clone run of 5546c16), at the first widlar QB (QD at ff_hot): its
   collector hangs 50 kohm under the ptat mirror's input, which sits near vcc until the widlar's
   current builds, so it passes from 1 to 10 uA with 2 V or more across it. The second widlar, the
   rail followers and the cb replicas, whose collectors sit on vcc, do the same as their currents
   rise from zero. The same happens at every power-up, since nothing in the bias block conducts
   before iref; only a change to the awake circuit (a cascode or a lower load on each) could hold
   it, which was not tried, so the row is pending.

Rail followers and replicas saturated while their rails moved
   Unmet at three corners. The lowest VCE while an HBT carries more than 10 uA is 0.32 V at ss_hot
   and 0.11 V at ff_hot, at the vga rail's replica QR_vga, and 0.27 V at ff_cold, at the reference
   diode QA; tt and ss_cold hold with 0.56 and 0.72 V (clean-clone run of 5546c16). The replica
   saturates for some nanoseconds while its rail moves, as the followers and replicas did on
   commit 1930dab (0.007 to 0.04 V at every corner there): when the rail falls faster than the
   follower's base the follower's 11 kohm collector resistor drops its whole supply, and when the
   base falls faster the replica saturates. A 4 um rail pull-down saturated the followers, a 1 um
   follower pull-down the replicas, and releasing the rails before the followers stopped the
   transient at tt with too small a time step. QA's VCE is its own VBE, so under 0.4 V with more
   than 10 uA can only come from the charge of its junctions while pd pulls iref down; the bench
   takes each HBT's emitter terminal current and does not separate charge from transport. The
   row is pending.

Gated tone read 6 degrees off .sp
   The first standby deck paced its windows at 325 GHz, as the function bench does, and took 25
   points a period of the 79 GHz tone: every settled window read 6.4 degrees off .sp at tt. At
   850 GHz (64 points) a steady run without standby read 0.94 degrees off, and at 1.7 THz (128
   points) 0.25 degrees, which the deck keeps; trap's phase error falls as the square of the step.

A floating mx pass gate made a poor planted fault
   The first planted fault left out the pull-up on the mx pass device's gate. That gate then hangs
   on its diode-connected load near vcc less a threshold, the pass device leaks little, and the
   standby current rose only from 1.4 to 2.9 uA at tt, which no row catches. The planted fault is
   now the vref_mx feed switch with its gate on ground, which the awake circuit cannot tell from
   the right one and which takes 57 uA in standby at tt.

Matrix units' reverse VEB on wake-up at the fast corners
   Unmet: 1.67 V at ff_cold and 1.603 V at ff_hot against 1.6 V, 1.31 to 1.49 V at the other
   corners (clean-clone run of 5546c16). With the cb rails first, vb_mx stands at its awake level
   while the VGA CE pairs carry almost nothing, so x_a floats to vb_mx less a VBE at a few
   microamperes (about 0.68 V at ff_cold) while the off units' bases sit at ground. In a scratch
   run at ff_cold with 0.5 pF across the mx replica's unit resistors, vb_mx overshot to 2.58 V
   against 2.34 V awake and x_a reached 1.87 V. Bringing the VGA's CE rail up first (0.5 pF on its
   follower base) held ff_cold to 1.57 V but saturated the VGA's CE devices (0.007 V) and stopped
   the transient at ss_hot and ff_hot (above). Holding x_a would take the VGA CE current and the
   mx rail up together, which no sizing of the followers' capacitors gave at every corner; the
   row is pending.

Wake-up held back by the mx replica at ss_hot
   Unmet: at ss_hot the windows at 0.7, 1.0 and 1.4 us after pd falls read 2.70, 2.18 and 1.67
   degrees off .sp with the gain within 0.03 dB, so the wake-up time is 1.4 us against 1 us; the
   other corners wake in 0.3 to 0.7 us (clean-clone run of 5546c16). vb_mx is still rising, by
   36 mV between 0.5 and 1.4 us. The mx replica's base hangs from the rail through ten unit
   resistors, 1.33 Mohm, with 1 pF across them, and standby empties that capacitor; awake it
   holds the replica's base-current drop, which the real units' own resistors rebuild in
   nanoseconds, so until it charges through the 1.33 Mohm the loop sets vb_mx low by that drop,
   with a time constant near 1.3 us. Two scratch runs on the same circuit shortened it: 0.25 pF
   woke ss_hot in 0.5 us and raised the mx loop's least margin to 63 degrees, and 0.5 pF woke
   it in 0.5 us as well, but both let vb_mx overshoot on wake-up, since the replica's base then
   follows the rail through a smaller share, and x_a reached 1.87 and 1.82 V of reverse VEB over
   the off units at ff_cold, against 1.67 V with 1 pF. The capacitor stays at 1 pF, because the
   units' reverse VEB is a stress and the wake-up time is not; the row is pending.


Standby current rang from step to step at the cold corners
   In the standby bench's clean-clone runs at ss_cold and ff_cold, the supply currents in standby
   alternate in sign from one 2 ns time step to the next, by about 16 uA at ss_cold, the
   trapezoidal rule's ringing on a supply that charges capacitance at a large step. The standby
   current is the time average over the last 0.2 us of standby, which this alternation leaves at
   1.5 and 2.9 uA there. Not fixed: integrating the standby stretch by gear would remove the
   ringing, but the deck keeps trap for the whole run because gear reads the 79 GHz windows low.

Buffer cascode over 1.5 V at its terminals
   Every VCE that the compression, headroom and standby benches read was the VBIC's vbe - vbc, the
   voltage between the device's internal collector and emitter nodes, which leaves out the drop
   across its collector and emitter resistances. Read between the terminals, the buffer cascode
   reached 1.524 V under the -12 dBm tone at ff_cold in state 6, where the datasheet gave 1.49 V,
   because the 16 ohm feed at the output balun's centre tap had been sized on the intrinsic figure
   (compression bench at every corner on the extracted core, signoff sim at commit 12152cc). The
   benches now read VCE between the collector and emitter terminals, and the feed is 34 ohm, which
   drops another 67 mV of the buffer's 3.65 mA at ff_cold, where the buffer draws least of the fast
   corners, and 0.11 V of its 6.08 mA at ff_hot. The cascode now peaks at 1.465 V at ff_cold, and
   the lowest VCE under the tone is 0.54 V at ss_hot, on a bias device (clean-clone run of 95bd42e,
   extracted core). A 30 ohm feed gave 1.479 V at ff_cold in a scratch copy on the extracted core,
   21 mV under the limit, and was passed over for the wider margin. The average gain at 79 GHz at
   ss_hot fell from 0.44 to 0.38 dB (sp bench at commit 12152cc against the clean-clone run of
   95bd42e); the noise figure at ss_hot stayed at 19.02 dB, and the model's input P1dB at ss_hot
   and ff_hot reads -5.9 and -5.2 dBm against -5.8 and -5.0 dBm in the run of 79ebb14.
