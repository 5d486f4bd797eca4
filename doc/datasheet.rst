drift-phasor datasheet
======================

drift-phasor is a 4-bit active vector-modulator phase shifter for 76 to 81 GHz on IHP SG13G2.
An HBT cascode with a lumped quadrature coupler embedded between its common-emitter input and
two common-base outputs generates I and Q with gain. Two differential VGAs weight them through
common-base gain matrices, the weighted currents add in a shared load, and a cascode buffer drives
the 50 ohm output. A double-buffered beam register sets the matrix switches.

Every figure below comes from schematic simulations (leaf cells netlisted from xschem, upper
levels in SPICE, the lumped passives of circuits/passives.spice) unless it says otherwise. No
layout exists yet, so no figure comes from an extracted netlist, and no figure comes from a model.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rfin
     - input
     - RF input, 50 ohm single-ended, DC blocked
   * - rfout
     - output
     - RF output, 50 ohm single-ended, DC grounded through the output balun
   * - iref
     - input
     - bias reference, 50 uA into the pin
   * - off_i0 to off_i8, off_q0 to off_q8
     - input
     - matrix switch controls at 1.2 V logic; a 1 turns a unit off
   * - vcc
     - supply
     - 2.3 to 2.7 V, 2.5 V typical
   * - gnd
     - supply
     - ground

The beam register has the ports clk, rst_n, load, state[3:0], strobe, off_i[8:0] and
off_q[8:0], and runs at 100 MHz on 1.2 V.

Operation
---------

State k asks for 22.5 k degrees. Each VGA side splits its current over five conducting units in
three groups, a (two units), b (two units) and c (one unit), and every group sends its current to
the positive output, the negative output or the supply. The levels 0 to 3 sign no group, a, a and
b, or all three, for weights 0, 2/5, 4/5 and 1.

.. list-table::
   :header-rows: 1

   * - State
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - (I, Q)
     - (+3, 0)
     - (+3, +1)
     - (+2, +2)
     - (+1, +3)
     - (0, +3)
     - (-1, +3)
     - (-2, +2)
     - (-3, +1)

States 8 to 15 are states 0 to 7 with both signs reversed. The odd states land at 21.8 degrees
from their neighbours instead of 22.5, so the decode alone leaves 0.5 degrees RMS phase error and
0.38 dB RMS gain error. The bits of off[8:0] are {c_d, c_n, c_p, b_d, b_n, b_p, a_d, a_n, a_p}.

The beam register decodes a loaded state into its shadow register, and a strobe copies the shadow
as it stood before that clock edge. A strobe only turns units on: the new units join the old ones
for two clock cycles (20 ns at 100 MHz), and the old ones go off on the second edge, so that no
group is ever left with every unit off while the new bases charge through R_u. The off lines come
straight from flip-flops and move on no other cycle. An asynchronous active-low reset puts both
registers in state 0 (off_i = 110110110, off_q = 011011011).

Results
-------

The figures come from one run of ``.ci/run`` (which runs ``signoff run signoff/phasor.toml``) in
a fresh clone of commit fb10d9c, on the schematic. The plots come from the sp run at tt of the same
circuit on commit 9636530, whose sp figures are identical, and were made by doc/plots.py.

.. list-table:: Main figures at each corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Average gain at 79 GHz, dB
     - 10.1
     - 4.1
     - 0.8
     - 13.5
     - 13.7
   * - RMS phase error at 76 / 79 / 81 GHz, deg
     - 4.2 / 2.6 / 2.7
     - 4.1 / 1.5 / 2.8
     - 5.2 / 2.3 / 2.1
     - 2.8 / 1.9 / 2.6
     - 3.0 / 1.9 / 2.5
   * - RMS gain error, worst 76 to 81 GHz, dB
     - 0.56
     - 0.53
     - 0.59
     - 0.59
     - 0.65
   * - Worst S11, 76 to 81 GHz, dB
     - -12.6
     - -18.8
     - -17.2
     - -9.2
     - -8.5
   * - I/Q phase imbalance at 79 GHz, deg
     - -0.5
     - +0.3
     - -1.6
     - +1.6
     - +3.7
   * - Average noise figure at 79 GHz, dB
     - 17.9
     - 18.0
     - 21.0
     - 18.5
     - 15.9
   * - Function: worst state phase error / worst drift between windows, deg
     - 3.2 / 0.18
     - 7.0 / 0.31
     - 5.4 / 0.31
     - 6.1 / 0.14
     - 4.1 / 0.12
   * - Highest / lowest HBT VCE, V
     - 1.30 / 0.74
     - 1.34 / 0.81
     - 1.42 / 0.48
     - 1.41 / 0.63
     - 1.38 / 0.81
   * - Highest reverse VEB, V
     - 1.12
     - 0.98
     - 0.70
     - 1.20
     - 1.39
   * - Rail loop phase margin, least, deg
     - 60.6
     - 66.1
     - 82.9
     - 55.7
     - 59.7

.. image:: constellation.png

.. image:: band.png

Compression
-----------

The compression bench drives the whole circuit in state 0 with a 79 GHz tone at -10 dBm available
and prints each stage's peak signal collector current against its bias, over the last 0.5 ns of a
1.2 ns run. The plan's budget is 0.7. No row holds these figures yet, so ``signoff run`` leaves
the bench out; ``make compression`` runs it at every corner. These figures come from
``signoff sim signoff/phasor.toml compression`` at each corner on commit b0b75df, on the
schematic.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Q1
     - 0.33
     - 0.43
     - 0.26
     - 0.23
     - 0.40
   * - Q3 / Q4
     - 0.37 / 0.38
     - 0.48 / 0.51
     - 0.29 / 0.30
     - 0.28 / 0.28
     - 0.47 / 0.45
   * - VGA CE pair (I side)
     - 0.84
     - 0.93
     - 0.52
     - 0.74
     - 0.99
   * - VGA unit
     - 0.72
     - 0.70
     - 0.40
     - 0.69
     - 0.93
   * - buffer CE / CB
     - 0.84 / 0.88
     - 0.66 / 0.68
     - 0.31 / 0.32
     - 0.86 / 1.01
     - 1.08 / 1.18

The I/Q generator meets the budget everywhere. The VGA and the buffer miss it at every corner
but ss_hot. The gain at tt, +10 dB, is well above the plan's +3 dB, and the gain spread over the
corners is 13 dB. The rows hold only a least gain, so this gain passes them, but it costs the
later stages their compression margin. Input P1dB is a row on the model, which is not built yet.

Supply current
--------------

From the power bench at tt, 2.5 V and 27 C. The block split counts each stack's collector
current once; the bias figure is the rest of the supply current, the off units' 0.35 mA
included.

.. list-table::
   :header-rows: 1

   * - Block
     - Current, mA
     - Budget, mA
   * - iqgen
     - 4.02
     - 4.0
   * - vga_i, vga_q
     - 3.47 each
     - 3.5 each
   * - combiner and buffer
     - 3.99
     - 4.0
   * - bias
     - 0.88
     - 1.0
   * - total from vcc
     - 15.83 (39.6 mW with the logic rail and the reference)
     - 16

Noise
-----

The noise bench runs .noise at 79 GHz in each state against a 290 K source, with noiseless port
terminations, and prints each device's share of the output noise. In state 0 at tt the largest
shares are Q3 (19 %), the two CE transistors of the I-side VGA (11 % each), Q4 (9 %), Q2 (6 %)
and Q2's emitter resistor (5 %). The poly resistors make noise in .noise (their shares are
printed with the rest). The row of 14 dB is missed at every corner and is listed in
signoff/pending.

Function bench
--------------

The function bench runs the beam register in Icarus through d_cosim, which steps the 16 states
with a load and a strobe every 60 ns on a 100 MHz clock. A 79 GHz tone at -30 dBm available is
gated on for two windows of 0.167 ns a state, 15 and 28 ns after the old units go off, and the
output phase is read over two whole periods after 0.14 ns of settling. The run integrates by trap
at a relative tolerance of 1e-3, with a step pacer that holds about 50 points a period while a
window is read; each state's gain and phase then agree with the sp bench within 0.11 dB and 0.32
degree at tt, ss_cold and ff_hot (doc/transient_accuracy.rst). At tt the run takes 44,055 time
points and 438 s on one thread.

Mismatch
--------

Twelve fixed-seed mismatch samples at tt gave RMS phase errors at 79 GHz of 1.8 to 8.9 degrees
and an I/Q phase imbalance between -14.1 and +18.8 degrees at 3 sigma about its mean of 2.3
degrees. A one-sigma sensitivity run on the schematic finds the kit's HBT area mismatch of the
VGA CE pairs dominant (4.4 and 4.6 degrees of the imbalance's 6.6 degree sigma), with Q3 and Q4
next (1.3 and 1.0 degrees); doc/mismatch.rst has the table.

The kit's HBT mismatch leaves beta alone, yet a unit's current follows beta through the drop
across R_u. By hand: a unit's base sits Ib R_u below vb_mx, and R_u / beta (about 130 ohm in the plan's estimate)
acts as base-side degeneration against re of about 74 ohm, so a beta error of
epsilon moves the unit's current by about 0.64 epsilon. With an assumed 3 % sigma of beta between
units (the kit gives no figure), a group's weight moves by about 2 %, and the RMS phase error by
about 0.4 degree, small beside the 8.9 degrees of the area mismatch above. This is an estimate,
not a simulation.
