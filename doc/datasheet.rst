drift-phasor datasheet
======================

drift-phasor is a 4-bit active vector-modulator phase shifter for 76 to 81 GHz on IHP SG13G2.
An HBT cascode with a lumped quadrature coupler embedded between its common-emitter input and
two common-base outputs generates I and Q with gain. Two differential VGAs weight them through
common-base gain matrices, the weighted currents add at a shared summing node, and a common-base
cascode buffer, fed through a 1:1 balun, drives the 50 ohm output. A double-buffered beam register
sets the matrix switches.

Every figure below comes from simulations in which the drawn leaves, iq_core and vga_matrix, are
their extracted layouts (capacitance only) and the other leaves are their xschem schematics, with
the upper levels in SPICE and the lumped passives of circuits/passives.spice, unless it says
otherwise. The input P1dB and the model's agreement come from the Verilog-A model, fitted at each
corner in the same run (doc/model.rst), and say so.

The sections from Results to Drawn core give the clean-clone run of 79ebb14, before the modes,
except every VCE figure, which gives the clean-clone run of 95bd42e. Every VCE figure in this
datasheet is read between the device's collector and emitter terminals. The clean-clone run of
5546c16, with the standby switches in the bias block and the larger capacitors on the ce rails'
follower bases, read every row of the specification again within 0.01 dB of average gain, 0.02
dB of S11, 0.005 degree of RMS phase error, 0.001 dB of RMS gain error, 0.01 dB of noise figure,
0.01 dBm of input P1dB and 0.02 degree of function phase error of those figures, and the
mismatch samples within 0.001 degree; the rail loops' least phase margin moved by under 0.2
degree at four corners and rose from 72.9 to 80.7 degrees at ss_hot, and the flow's slacks are
those of the beam register with its fine and standby bits (Beam register implementation). The
clean-clone run of 95bd42e, whose output balun's centre tap is fed through 34 ohm, gives every
figure of the Results and Compression tables as printed, except the average gain at ss_cold (1.9
dB), the worst S11 at ss_cold (-14.7 dB), the function bench's drift at ss_cold and ss_hot (0.04
and 0.18 degree), the reverse VEB at ss_hot (0.74 V), the rail loops' least phase margin (60.6,
66.0, 80.7, 55.7 and 59.7 degrees) and the input P1dB at ss_hot and ff_hot (-5.9 and -5.2 dBm).
The Modes section and every plot come from the run of 5546c16 (doc/plots.py), except the VCE
rows of the standby table.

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
   * - pd
     - input
     - standby at 1.2 V logic, high for standby (Modes); low for the rest of this datasheet
   * - off_i0 to off_i8, off_q0 to off_q8
     - input
     - matrix switch controls at 1.2 V logic; a 1 turns a unit off
   * - vcc
     - supply
     - 2.3 to 2.7 V, 2.5 V typical
   * - gnd
     - supply
     - ground

The beam register has the ports clk, rst_n, load, state[3:0], fine, standby, strobe, off_i[8:0],
off_q[8:0] and pd, and runs at 100 MHz on 1.2 V.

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

Two inputs go beyond the 4-bit interface, and with both held low the register is the 4-bit one
bit for bit. fine adds 11.25 degrees to the state, and standby, loaded with the state and applied
by the same strobe, raises pd, which turns the whole phase shifter off while the matrix controls
keep their state. Both are described under Modes, and their ports under Beam register.

Beam register
-------------

The beam register, rtl/beam_reg.sv, is synchronous to the rising edge of clk at 100 MHz on the
1.2 V logic supply, and is built from sg13g2_stdcell cells. It holds three 18-bit registers: the
shadow register, which holds the decoded state last loaded, the active register, which drives
the off lines, and the target of a strobe still in its break phase. Beside the shadow register
sits the standby bit last loaded, and beside the active register the pd flip-flop.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - clock, 100 MHz
   * - rst_n
     - input
     - asynchronous reset, active low; puts every register in state 0 with pd low
   * - load
     - input
     - decodes {state[3:0], fine} into the shadow register, and takes standby, at the next edge
   * - state[3:0]
     - input
     - requested state, 22.5 degrees a step
   * - fine
     - input
     - adds 11.25 degrees to the state; low for the 16 states of the 4-bit interface
   * - standby
     - input
     - requested standby, high for off; loaded with the state
   * - strobe
     - input
     - starts the change to the shadow register's state, and applies its standby bit, at the next
       edge
   * - off_i[8:0], off_q[8:0]
     - output
     - matrix controls, straight from the active register; a 1 turns a unit off
   * - pd
     - output
     - standby to the bias block, straight from a flip-flop; high turns the phase shifter off

.. list-table::
   :header-rows: 1

   * - Edge
     - Condition
     - Effect
   * - n
     - load high
     - shadow takes decode({state, fine}), and the shadow's standby bit takes standby
   * - n
     - strobe high
     - active takes active AND shadow, so the new units turn on and the old ones stay on;
       target takes shadow; pd takes the shadow's standby bit
   * - n + 2
     - after a strobe at edge n, with no strobe between
     - active takes target, so the old units turn off; pd stays
   * - any time
     - rst_n low
     - shadow, active and target take state 0, and the standby bit and pd go low

A load and a strobe at the same edge copy the shadow, standby bit included, as it stood before
that edge, so the new state waits for the next strobe. A strobe during the break phase keeps every
unit that is on in either state and restarts the two-cycle count. pd moves on a strobe's edge
alone, in either direction. Entering standby needs no sequence, and the units' sequence is the
same on every strobe, so a strobe that leaves standby and changes the state at once turns the new
units on at the edge that wakes the stacks and the old ones off two edges later. The matrix
controls keep their state through standby, so a channel wakes already steered.

The 32-state decode of {state[3:0], fine} is tabled under Modes.

The self-checking bench, tb/beam_reg_tb.sv, checks all 32 states in both orders of load and
strobe against a reference table of signed units, and the even states against the 4-bit decode
from its ideal vector. It takes standby into and out of every state, with and without a state
change, and checks that the off lines move only at a strobe's edge (units on) and two edges later
(units off), that pd moves only at a strobe's edge, that no group ever has every unit off, and that
no output, pd included, is unknown after reset. Run by ``make logic-bench`` at commit be2d5ce (RTL
in Icarus), it printed failures = 0, states_checked = 32 and unknown_after_reset = 0. With the
planted fault tests/faults/break_before_make.patch applied by hand in a scratch copy, it printed
166 failures, each a strobe that turned units off.

Beam register implementation
----------------------------

The beam register (rtl/beam_reg.sv) is placed and routed in sg13g2_stdcell by the kit's stock
OpenROAD flow scripts, run by ``make flow`` (flow/run.sh with flow/config.mk and the constraints
of flow/beam_reg.sdc). Yosys reads the SystemVerilog through its slang front end. The flow
repairs timing at the slow and fast library corners together, with a hold margin of 0.1 ns, on
two threads. The clock tree is built without dummy loads, whose floating outputs the extraction
would leave unannotated. Routing uses Metal2 to Metal5; the power grid is the platform's, with its ring on
TopMetal1 and TopMetal2.

.. list-table:: Constraints
   :header-rows: 1

   * - Item
     - Value
   * - Clock clk
     - 100 MHz (10 ns), uncertainty 0.2 ns for setup and 0.05 ns for hold, 0.15 ns transition
   * - Inputs rst_n, load, state[3:0], fine, standby, strobe
     - from the controller's flip-flops on the same clock, 0.2 to 3.0 ns after the edge, driven
       by sg13g2_buf_4
   * - Outputs off_i[8:0], off_q[8:0], pd
     - 50 fF each (two hv switch gates and their route; pd's buffer in the bias block is less),
       0 to 2.0 ns before the next edge
   * - Derate for sign-off timing
     - 0.95 early and 1.05 late, on cell and net delays

.. list-table:: Cells of the routed block
   :header-rows: 1

   * - Kind
     - Count
     - Area, um^2
   * - Flip-flops (sg13g2_dfrbpq_1): shadow 18 and its standby bit, active 18 and pd, target 18,
       break count 2
     - 58
     - 2841
   * - Decode and control logic
     - 151
     - 1582
   * - Inverters
     - 25
     - 136
   * - Timing repair buffers and one hold delay cell
     - 51
     - 379
   * - Clock tree buffers
     - 17
     - 247
   * - Total without fill
     - 302
     - 5186

The die is 144.6 by 144.6 um, of which the core is 109.0 by 105.8 um (11,532 um^2, 45 % used by
cells, the rest filled with sg13g2_fill_1 and sg13g2_fill_2; no decap cells). Each off line and
pd comes from a flip-flop through single-input cells (buffers, delay cells or inverters) at most,
which the flow script checks on the routed netlist for all 19 outputs, so no decoder hazard
reaches the matrix switches or the bias block.

After the flow, the script times the routed block in OpenSTA (through openroad) with one library
loaded at a time, the clock propagated, the 5 % derate, and the parasitics that the flow's
OpenRCX extraction wrote with the platform's one rule set, used at both corners. Hold includes
the removal checks of the asynchronous reset and setup the recovery checks.

.. list-table:: Routing and timing of the routed block
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 C)
     - Fast (1.32 V, -40 C)
   * - Detailed-routing violations
     - 0
     - 0
   * - Setup slack, ns
     - 5.099 (strobe to target[13])
     - 6.088 (strobe to target[15])
   * - Hold slack, ns
     - 0.099 (load to the shadow's standby bit)
     - 0.125 (break count to itself)

These figures come from a plain ``make flow`` of commit 15be10d, which took 67 s of wall time and
83 s of CPU time on two threads; ``signoff sim signoff/phasor.toml flow --corner tt`` at commit
9163788 printed the same five numbers in 78 s of wall time. The block before the fine and
standby bits, 56 flip-flops and 18 outputs, gave 5.297 and 0.121 ns at the slow corner and 6.169
and 0.120 ns at the fast one in the clean-clone CI run of commit b9726b9.

Results
-------

The figures come from one run of ``.ci/run`` (which runs ``signoff run`` on signoff/core.toml
and signoff/phasor.toml) in a fresh clone of commit 79ebb14, with the drawn core extracted. The
plots come from the clean-clone run of 5546c16, whose figures lie within the differences given at
the top, and were made by doc/plots.py.

.. list-table:: Main figures at each corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Average gain at 79 GHz, dB
     - 5.1
     - 2.0
     - 0.4
     - 6.9
     - 7.1
   * - RMS phase error at 76 / 79 / 81 GHz, deg
     - 3.4 / 2.0 / 3.0
     - 4.3 / 2.5 / 3.7
     - 5.7 / 4.4 / 4.6
     - 2.3 / 1.4 / 2.5
     - 2.8 / 1.9 / 2.9
   * - RMS gain error, worst 76 to 81 GHz, dB
     - 0.53
     - 0.61
     - 0.57
     - 0.50
     - 0.57
   * - Worst S11, 76 to 81 GHz, dB
     - -12.9
     - -14.8
     - -12.7
     - -10.4
     - -10.3
   * - I/Q phase imbalance at 79 GHz, deg
     - -0.9
     - -1.7
     - -4.8
     - +2.4
     - +3.7
   * - Average noise figure at 79 GHz, dB
     - 15.3
     - 15.7
     - 19.0
     - 15.7
     - 12.9
   * - Function: worst state phase error / worst drift between windows, deg
     - 3.5 / 0.03
     - 4.5 / 0.05
     - 7.5 / 0.17
     - 2.5 / 0.03
     - 3.8 / 0.03
   * - Highest / lowest HBT VCE, no tone, V
     - 1.30 / 0.74
     - 1.34 / 0.81
     - 1.38 / 0.54
     - 1.41 / 0.63
     - 1.38 / 0.81
   * - Highest reverse VEB, V
     - 1.12
     - 0.98
     - 0.75
     - 1.21
     - 1.39
   * - Rail loop phase margin, least, deg
     - 60.7
     - 66.1
     - 72.9
     - 55.8
     - 59.8
   * - Input P1dB at 79 GHz, average of 16 states, on the model, dBm
     - -8.1
     - -10.4
     - -5.8
     - -5.0
     - -9.8
   * - Model against circuit, RMS phase error at 79 GHz, deg
     - 0.32
     - 0.47
     - 0.64
     - 0.14
     - 0.21
   * - VGA loop, least damping ratio, 1 to 200 GHz
     - 0.093
     - 0.098
     - 0.132
     - 0.086
     - 0.067

Edwards-Sinsky mu is at least 1.08 from 1 to 200 GHz in every state at every corner, least at
1 GHz. Mu at the ports cannot see a loop inside the chain, so the loop bench drives the VGA bases
and collectors from inside the circuit; its least damped resonance, the VGA input's differential
mode at 87 to 97 GHz, has a damping ratio of 0.067 at ff_cold to 0.132 at ss_hot against a project
row of 0.03. The noise row (14 dB) is met at ff_cold only and stays in signoff/pending; the design
note gives the analysis and the dynamic-range budget. The gain at ss_hot has 3.4 dB of margin to
the row, and with the lumped passives at Q = 10 instead of 15 it is -2.6 dB there, inside the row
(doc/crossings.rst).

.. image:: constellation.png

.. image:: band.png

Compression
-----------

The compression bench drives the whole circuit with a 79 GHz tone at -12 dBm and at -30 dBm
available, in state 0 and in the state of highest .sp gain, and reads the gain at each over the
last 0.35 ns of a 1 ns run, integrated by trap at 0.2 ps. The drop between the two is held to
0.7 dB by a project row, the transistors' side of the model's P1dB row. The bench also prints
each stage's peak signal current against its bias and every HBT's highest and lowest VCE under
the -12 dBm tone. Its -30 dBm tone gain agrees with .sp within 0.031 dB at every corner, and a
project row holds it within 0.3 dB, since a larger error points
to an oscillation or a bias shift that the ports do not show. The
bias rails and their slow loops are held by their bypass capacitors over the 1 ns run, so any
shift they would make under a longer tone is not in these figures.

The input P1dB row is judged on the model, whose every stage compresses as a tanh with its knee
fitted at that corner to stepped tones of the whole circuit (doc/model.rst). The model's average
P1dB at 79 GHz is -10.4 dBm at ss_cold and -5.8 dBm at ss_hot against the row of -12 dBm, and its
drop at -12 dBm is within 0.16 dB of the circuit's in both tone states at every corner. ``make p1db`` sweeps
the model across 76 to 81 GHz (doc/p1db.rst). The plot gives the model's gain, averaged over the
16 states, against input power at each corner, from the model bench of the run above.

.. image:: compression.png

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Gain drop at -12 dBm, worst state, dB
     - 0.38
     - 0.64
     - 0.25
     - 0.20
     - 0.53
   * - Peak ratio: Q1 / Q3 / Q4
     - 0.45 / 0.41 / 0.42
     - 0.61 / 0.53 / 0.55
     - 0.37 / 0.32 / 0.33
     - 0.31 / 0.30 / 0.30
     - 0.53 / 0.52 / 0.50
   * - Peak ratio: VGA CE pairs, I / Q
     - 0.65 / 0.67
     - 0.79 / 0.81
     - 0.49 / 0.50
     - 0.50 / 0.51
     - 0.79 / 0.79
   * - Peak ratio: buffer input / cascode
     - 0.56 / 0.55
     - 0.59 / 0.55
     - 0.33 / 0.30
     - 0.47 / 0.47
     - 0.78 / 0.78
   * - Highest / lowest VCE under the tone, V
     - 1.36 / 0.74
     - 1.35 / 0.81
     - 1.42 / 0.54
     - 1.46 / 0.63
     - 1.47 / 0.81

The VGA CE pairs compress first at every corner; at ff_cold the buffer comes within 0.02 of
them. Under the tone every HBT stays between 0.54 V (the bias block's second widlar, QD, at
ss_hot, whose VCE the tone does not move) and 1.47 V (a buffer cascode device at ff_cold, 35 mV
under the limit), so both project rows are met. The buffer cascode swings between 0.72 V
(ff_hot) and 1.47 V over the corners, and the failure notes give the changes that brought it in.
The highest-gain state is state 2 at tt and the slow corners and state 6 at the fast ones.

Supply current
--------------

From the power bench at tt, 2.5 V and 27 C, run by ``signoff sim`` at commit 3b7605a on the
present circuit, with the supply feed resistors of both balun centre taps and the inductor across
the VGA collectors. The block split counts each stack's collector current once, whether its
collector reaches vcc through a winding alone or through a feed resistor as well; the bias figure
is the rest of the supply current, the off units' 0.35 mA included.

.. list-table::
   :header-rows: 1

   * - Block
     - Current, mA
     - Budget, mA
   * - iqgen
     - 4.01
     - 4.0
   * - vga_i, vga_q
     - 3.36 each
     - 3.5 each
   * - combiner and buffer
     - 4.08
     - 4.0
   * - bias
     - 0.88
     - 1.0
   * - total from vcc
     - 15.68 (39.2 mW with the logic rail and the reference)
     - 16

Noise
-----

The noise bench runs .noise at 79 GHz in each state against a 290 K source, with noiseless port
terminations, and prints each device's share of the output noise. In state 0 at tt, in the run
above, the largest shares are Q3 (16 %), Q4 (8.5 %), the four CE units of the I-side VGA (4.8 %
each), the VGA's degeneration resistors (4.4 % each), Q3's swamping resistor (4.0 %), the
buffer's input pair (3.6 % each) and Q1 (3.5 %). The poly
resistors make noise in .noise (their shares are printed with the rest). The row of 14 dB is
met at ff_cold only and is listed in signoff/pending with its best figure; the design note
gives each block's part of the noise at every corner and the analysis of noise against
compression. The plot gives each state's noise figure at every corner from the noise bench of the
clean-clone run of 5546c16 (doc/plots.py).

.. image:: noise.png

Function bench
--------------

The function bench runs the beam register in Icarus through d_cosim, which steps the 16 states
with a load and a strobe every 60 ns on a 100 MHz clock. A 79 GHz tone at -30 dBm available is
gated on for two windows of 0.167 ns a state, 15 and 28 ns after the old units go off, and the
output phase is read over two whole periods after 0.14 ns of settling. The run integrates by trap
at a relative tolerance of 1e-3, with a step pacer that holds about 50 points a period while a
window is read; each state's gain and phase then agree with the sp bench within 0.11 dB and 0.32
degree at tt, ss_cold and ff_hot (doc/transient_accuracy.rst). In the run above, at tt, it took
42,017 time points and 133 s of analysis on one thread, with eight simulations sharing the
machine's eight cores.

After the beam register gained its fine and standby bits, the same bench at tt (``signoff sim
signoff/phasor.toml function --corner tt`` at commit d06d73a, extracted core) gave the same worst
phase error of 3.5 degrees (3.4929), a worst drift of 0.034 degree and the same 42,017 time
points, in 131 CPU-seconds.

Mismatch
--------

Twelve fixed-seed mismatch samples at tt, in the run above, gave RMS phase errors at 79 GHz of
1.8 to 6.6 degrees (the row allows 11) and an I/Q phase imbalance between -9.2 and +7.7 degrees
at 3 sigma about its mean of -0.75 degrees. A one-sigma sensitivity run on the schematic of the
first cut found the kit's HBT area mismatch of the VGA CE pairs dominant (4.4 and 4.6 degrees of
the imbalance's 6.6 degree sigma), with Q3 and Q4 next (1.3 and 1.0 degrees). Each side of a
VGA pair is now two Nx = 1 units behind a 25 fF series capacitor, which took the 3 sigma from
16.3 to 10.6 degrees; doc/mismatch.rst has the tables and the attempts. With the later gain
moves (failure notes, attempt 6) the 3 sigma is 8.5 degrees, inside the target of 10, while the
worst sample's 6.6 degrees misses the target of every sample under 6 degrees, which is listed in
signoff/pending.

The kit's HBT mismatch leaves beta alone, yet a unit's current follows beta through the drop
across R_u. By hand: a unit's base sits Ib R_u below vb_mx, and R_u / beta (about 130 ohm in the plan's estimate)
acts as base-side degeneration against re of about 74 ohm, so a beta error of
epsilon moves the unit's current by about 0.64 epsilon. With an assumed 3 % sigma of beta between
units (the kit gives no figure), a group's weight moves by about 2 %, and the RMS phase error by
about 0.4 degree, small beside the 6.6 degrees of the area mismatch above. This is an estimate,
not a simulation.

Drawn core
----------

The drawn core is iq_core and the two vga_matrix instances, drawn by layout/core.tcl in Magic from
the kit's npn13G2 cells and its rfcmim, rppd and hv NMOS PCells, and checked by
``signoff run signoff/core.toml`` (the kit's KLayout DRC deck, LVS against the schematic, and the
whole circuit's sp bench with each drawn leaf extracted, capacitance only). Every figure above
comes from runs that simulate both leaves from their extracted netlists, with the matrix as drawn
before the twist described below.

iq_core (98.2 by 27.3 um) is one row, C3, Q3, Q1, Q2, Q4, C4, mirrored about its centre.
Collectors leave upwards on Metal1 and emitters downwards on Metal2, and each CB base runs to its
own bypass beside its transistor. vga_matrix (127.6 by 307.6 um) holds two rows of 15 npn13G2 at
a 7.5 um pitch with a shorted dummy at each end, the x_a devices in the upper row and the x_b
devices in the lower, mirrored about a channel that carries out_p, vcc and out_n on Metal4. The
switches, a substrate-tap strip and the nine off lines sit below the rows, and the 262 um R_u
resistors take most of the height.

The two outputs change sides once, at the centre of the channel: out_p runs beside the x_a row
in the left half and beside the x_b row in the right half, and out_n the other way round. At the
twist out_p drops on Metal3 and out_n climbs on Metal3 and crosses over it on Metal5, on leads
0.7 um wide. The units sit in the order below, so that every p unit has an n unit of its group at
the mirrored place and every collector tap in the right half mirrors one in the left. A crossed
destination is then drawn as the mirror image of a straight one, and x_a and x_b each face out_p
and out_n along equal lengths. Groups a and b interleave about the dump unit of group c at the
centre, and each signed destination of groups a and b has its centroid half a pitch from the
centre.

.. list-table::
   :header-rows: 1

   * - Place
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - Unit
     - ap1
     - an2
     - bp1
     - bn2
     - ad1
     - bd1
     - cp
     - cd
     - cn
     - bd2
     - ad2
     - bp2
     - bn1
     - ap2
     - an1

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Wiring capacitance
   * - iq_core
     - 0 violations
     - 6 devices, 13 ports match
     - 34.9 fF (b1 1.9, c1 2.8, e1 2.3, c3 2.9, e3 2.2, b3 7.4 fF)
   * - vga_matrix
     - 0 violations
     - 60 devices and 16 ports match, dummies dropped
     - 294 fF of wiring (x_a 18.0 and x_b 18.0 fF, out_p 25.5 and out_n 25.5 fF); x_a couples
       1.68 fF to out_p and 1.64 fF to out_n, and x_b 1.64 fF to each; the sign-off's figure of
       806 fF adds 512 fF on the resistor bodies, which the extraction leaves floating

The table comes from ``signoff run signoff/core.toml`` at commit a1cd0b7, which passed DRC, LVS,
the sp rows at all five corners and the planted crossed-collector fault (caught by LVS). The
couplings are sums over the extracted netlist's capacitors.

Before the twist, out_p ran beside the x_a row and out_n beside the x_b row along the whole
channel, and an n unit's taps crossed the other output to reach theirs. x_a then coupled 2.23 fF
to out_p and 1.09 fF to out_n (x_b the reverse). That path does not change sign with the level,
so a negative level was turned against a positive one, and every state with a negative level
read low. The table compares the sp bench on the extracted core before (commit 8ddadff, ``signoff
sim signoff/phasor.toml sp`` at tt and at ss_hot) and after (commit a1cd0b7, the core
configuration's sp row).

.. list-table:: Sign symmetry of the matrix at 79 GHz
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - ss_hot, before
     - ss_hot, after
   * - State 8 less state 0, less 180 degrees
     - -2.57
     - -0.05
     - -1.56
     - -0.03
   * - State 12 less state 4, less 180 degrees
     - -3.51
     - -0.07
     - -3.16
     - -0.06
   * - RMS phase error, deg
     - 4.06
     - 2.55
     - 5.74
     - 4.85
   * - Average gain, dB
     - 3.38
     - 3.36
     - -1.86
     - -1.95

With vga_matrix taken from its schematic and iq_core still extracted, the RMS phase error at 79 GHz
is 1.83 degrees at tt and 4.41 degrees at ss_hot. With the extracted totals of the matrix's signal
nodes (x_a and x_b 18.0 fF, out_p and out_n 25.5 fF) added to ground in that schematic, it is 2.55
and 4.99 degrees, and at tt every state lies within 0.06 degree of the twisted layout's. These
runs used a copy of signoff/phasor.toml without the matrix's layout key, at commit 8ddadff, whose
schematics are those of a1cd0b7. What is left between
the extracted core and the bare schematic is therefore the wiring load on x_a and the summing
nodes, which moves the tuning, and not a difference between crossed and straight destinations.
The twist costs 0.02 dB of average gain at tt and 0.09 dB at ss_hot, from about 0.7 fF more on
each output.

.. list-table:: Phase error of each state at 79 GHz, extracted core, deg
   :header-rows: 1

   * - State
     - tt, before
     - tt, after
     - ss_hot, before
     - ss_hot, after
   * - 0
     - +0.00
     - +0.00
     - +0.00
     - +0.00
   * - 1
     - -1.19
     - -1.71
     - -2.15
     - -2.49
   * - 2
     - -1.18
     - -1.95
     - -3.63
     - -4.14
   * - 3
     - -0.72
     - -1.45
     - -4.09
     - -4.78
   * - 4
     - -1.25
     - -1.69
     - -4.65
     - -5.41
   * - 5
     - -4.46
     - -4.29
     - -7.38
     - -7.69
   * - 6
     - -4.90
     - -3.93
     - -6.28
     - -5.99
   * - 7
     - -3.40
     - -1.60
     - -3.06
     - -2.13
   * - 8
     - -2.57
     - -0.05
     - -1.56
     - -0.03
   * - 9
     - -4.82
     - -1.78
     - -4.50
     - -2.53
   * - 10
     - -5.34
     - -2.04
     - -6.39
     - -4.19
   * - 11
     - -4.80
     - -1.53
     - -7.18
     - -4.84
   * - 12
     - -4.76
     - -1.76
     - -7.81
     - -5.47
   * - 13
     - -6.77
     - -4.34
     - -9.75
     - -7.74
   * - 14
     - -5.58
     - -3.94
     - -7.47
     - -6.02
   * - 15
     - -2.36
     - -1.58
     - -2.87
     - -2.13

.. list-table:: sp figures of the twisted matrix at each corner, extracted core (core configuration, commit a1cd0b7)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Average gain at 79 GHz, dB
     - 3.36
     - -0.27
     - -1.95
     - 5.46
     - 5.20
   * - RMS phase error at 76 / 79 / 81 GHz, deg
     - 3.75 / 2.55 / 3.31
     - 4.75 / 3.05 / 3.82
     - 6.35 / 4.85 / 4.67
     - 2.26 / 1.25 / 2.42
     - 2.66 / 1.66 / 2.62
   * - State 8 less state 0, less 180 degrees
     - -0.05
     - -0.03
     - -0.03
     - -0.06
     - -0.06
   * - State 12 less state 4, less 180 degrees
     - -0.07
     - -0.06
     - -0.06
     - -0.08
     - -0.07

The RMS gain error across 76 to 81 GHz, the core configuration's matrix row, ranges from 0.50 dB
to 0.59 dB (ss_hot) over the five corners.

.. image:: core.png

Modes
-----

Two modes go beyond the specification: 11.25-degree steps and standby. With the beam register's
fine and standby inputs low, the phase shifter is the 4-bit one of the sections above, bit for
bit, and every row of the specification is judged in that mode.

The register's ports for the modes, with their edges (the Beam register section has every port):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Loaded
     - Applied
   * - fine
     - input, 1.2 V logic
     - with state[3:0] on a load edge, as the low bit of the 5-bit state {state, fine}
     - on the next strobe edge, units on at that edge and the old units off two edges later
   * - standby
     - input, 1.2 V logic
     - with state[3:0] on a load edge
     - on the next strobe edge, as pd
   * - pd
     - output, from a flip-flop
     - not loaded; the register's copy of standby
     - moves on a strobe edge alone, in either direction; low after reset

Fine steps
~~~~~~~~~~

The 5-bit state {state[3:0], fine} is 2 state + fine. Each side signs the nearest whole number of
units to 5 cos and 5 sin of 11.25 degrees a state: c alone for 1, a for 2, a and c for 3, a and b
for 4 and all three for 5, the other groups dumped. The even states are the 16 states of the 4-bit
decode, bit for bit, and five to eight units are signed in every state. The decode alone leaves
1.6 degrees RMS phase error over the 31 states other than state 0, and 0.375 dB RMS gain error
over the 32.

.. list-table:: The 32-state decode
   :header-rows: 1

   * - {state, fine}
     - state[3:0]
     - fine
     - Units, I
     - Units, Q
     - Decode angle, deg
     - off_i[8:0]
     - off_q[8:0]
   * - 0
     - 0
     - 0
     - +5
     - 0
     - 0.00
     - 110110110
     - 011011011
   * - 1
     - 0
     - 1
     - +5
     - +1
     - 11.31
     - 110110110
     - 110011011
   * - 2
     - 1
     - 0
     - +5
     - +2
     - 21.80
     - 110110110
     - 011011110
   * - 3
     - 1
     - 1
     - +4
     - +3
     - 36.87
     - 011110110
     - 110011110
   * - 4
     - 2
     - 0
     - +4
     - +4
     - 45.00
     - 011110110
     - 011110110
   * - 5
     - 2
     - 1
     - +3
     - +4
     - 53.13
     - 110011110
     - 011110110
   * - 6
     - 3
     - 0
     - +2
     - +5
     - 68.20
     - 011011110
     - 110110110
   * - 7
     - 3
     - 1
     - +1
     - +5
     - 78.69
     - 110011011
     - 110110110
   * - 8
     - 4
     - 0
     - 0
     - +5
     - 90.00
     - 011011011
     - 110110110
   * - 9
     - 4
     - 1
     - -1
     - +5
     - 101.31
     - 101011011
     - 110110110
   * - 10
     - 5
     - 0
     - -2
     - +5
     - 111.80
     - 011011101
     - 110110110
   * - 11
     - 5
     - 1
     - -3
     - +4
     - 126.87
     - 101011101
     - 011110110
   * - 12
     - 6
     - 0
     - -4
     - +4
     - 135.00
     - 011101101
     - 011110110
   * - 13
     - 6
     - 1
     - -4
     - +3
     - 143.13
     - 011101101
     - 110011110
   * - 14
     - 7
     - 0
     - -5
     - +2
     - 158.20
     - 101101101
     - 011011110
   * - 15
     - 7
     - 1
     - -5
     - +1
     - 168.69
     - 101101101
     - 110011011
   * - 16
     - 8
     - 0
     - -5
     - 0
     - 180.00
     - 101101101
     - 011011011
   * - 17
     - 8
     - 1
     - -5
     - -1
     - 191.31
     - 101101101
     - 101011011
   * - 18
     - 9
     - 0
     - -5
     - -2
     - 201.80
     - 101101101
     - 011011101
   * - 19
     - 9
     - 1
     - -4
     - -3
     - 216.87
     - 011101101
     - 101011101
   * - 20
     - 10
     - 0
     - -4
     - -4
     - 225.00
     - 011101101
     - 011101101
   * - 21
     - 10
     - 1
     - -3
     - -4
     - 233.13
     - 101011101
     - 011101101
   * - 22
     - 11
     - 0
     - -2
     - -5
     - 248.20
     - 011011101
     - 101101101
   * - 23
     - 11
     - 1
     - -1
     - -5
     - 258.69
     - 101011011
     - 101101101
   * - 24
     - 12
     - 0
     - 0
     - -5
     - 270.00
     - 011011011
     - 101101101
   * - 25
     - 12
     - 1
     - +1
     - -5
     - 281.31
     - 110011011
     - 101101101
   * - 26
     - 13
     - 0
     - +2
     - -5
     - 291.80
     - 011011110
     - 101101101
   * - 27
     - 13
     - 1
     - +3
     - -4
     - 306.87
     - 110011110
     - 011101101
   * - 28
     - 14
     - 0
     - +4
     - -4
     - 315.00
     - 011110110
     - 011101101
   * - 29
     - 14
     - 1
     - +4
     - -3
     - 323.13
     - 011110110
     - 101011101
   * - 30
     - 15
     - 0
     - +5
     - -2
     - 338.20
     - 110110110
     - 011011101
   * - 31
     - 15
     - 1
     - +5
     - -1
     - 348.69
     - 110110110
     - 101011011

Each side's units sum as the table gives, c alone for 1 and a and c for 3, and the groups not
signed are dumped into vcc, so five units still conduct on each side in every state.

The figures come from the clean-clone run of 5546c16, with the drawn core extracted; the
RMS phase error at 79 GHz is held to 5.6 degrees, half a fine step, at tt, and the RMS gain error
to 2 dB at every corner, as the specification holds the 16 states.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - RMS phase error at 76 / 79 / 81 GHz, 32 states, deg
     - 3.68 / 2.46 / 3.35
     - 4.47 / 2.88 / 3.97
     - 5.79 / 4.49 / 4.77
     - 2.70 / 1.91 / 2.88
     - 3.16 / 2.38 / 3.17
   * - RMS gain error, 76 to 81 GHz, worst, dB
     - 0.54
     - 0.61
     - 0.59
     - 0.51
     - 0.55
   * - Average gain at 79 GHz, 32 states, dB
     - 4.87
     - 1.70
     - 0.17
     - 6.67
     - 6.83
   * - Model's RMS phase error at 79 GHz, 32 states, against the circuit's, deg
     - 2.40 / 2.46
     - 2.75 / 2.88
     - 4.19 / 4.49
     - 2.09 / 1.91
     - 2.58 / 2.38

.. image:: fine_constellation.png

The function_fine bench steps the 32 fine states in the same way, state k strobed at
175 + 60 k ns, with the same windows, settling and step pacer, at tt only. Its rows hold the RMS
phase error over the 31 states other than state 0 to 5.6 degrees, half a fine step, and every
state's drift between its two windows to 1 degree. From ``signoff sim signoff/phasor.toml
function_fine --corner tt`` at commit d06d73a, with the drawn core extracted:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - RMS phase error, 31 states, deg
     - 2.45
   * - Worst state phase error, deg
     - 6.00 (state 13)
   * - Worst drift between windows, deg
     - 0.028
   * - Time points, analysis time on one thread
     - 83,079, 272 s
   * - CPU time, ngspice and post
     - 274 s (271.4 user, 2.5 system)

.. list-table:: Phase error of each fine state at tt, deg
   :header-rows: 1

   * - State
     - Error
     - State
     - Error
     - State
     - Error
     - State
     - Error
   * - 0
     - 0.00
     - 8
     - 0.84
     - 16
     - 0.05
     - 24
     - 0.91
   * - 1
     - 0.24
     - 9
     - 1.88
     - 17
     - 0.31
     - 25
     - 1.94
   * - 2
     - 1.29
     - 10
     - 3.44
     - 18
     - 1.37
     - 26
     - 3.48
   * - 3
     - 2.36
     - 11
     - 0.03
     - 19
     - 2.27
     - 27
     - 0.04
   * - 4
     - 1.04
     - 12
     - 3.28
     - 20
     - 1.14
     - 28
     - 3.28
   * - 5
     - 4.09
     - 13
     - 6.00
     - 21
     - 4.18
     - 29
     - 5.99
   * - 6
     - 0.42
     - 14
     - 1.37
     - 22
     - 0.52
     - 30
     - 1.33
   * - 7
     - 1.10
     - 15
     - 1.22
     - 23
     - 1.19
     - 31
     - 1.15

The eight states of 4 and 3 units (3, 5, 11, 13, 19, 21, 27 and 29) carry 3.1 degrees of the
decode's own error, so the worst falls on one of them. Each even state's phase is that of its
state in the 16-state run within 0.014 degree, and its gain within 0.002 dB.

In the clean-clone run of 5546c16 the function_fine bench read 2.45 degrees RMS, 6.00 degrees at
state 13 and 0.026 degree of drift, in 307 s of its one run.

Under mismatch, the 12 fixed-seed samples of ``make corners`` at tt in the clean clone of 5546c16
read 2.07 to 6.72 degrees of RMS phase error over the 32 fine states, 0.16 to 0.51 degree above
the same samples in the 16 states (doc/corners.rst). No row holds the fine-mode mismatch, and
CI does not run it.

Standby
~~~~~~~

Standby turns the whole phase shifter off from one pin, pd, which the beam register drives from
its standby bit on a strobe. With pd low the phase shifter works as the rest of this datasheet
describes. With pd high the bias block takes the reference current to ground and holds every
mirror, rail loop and rail off, so no stack conducts; the matrix switches keep their off bits, so
the phase shifter wakes up in the state it left, or in the state that the waking strobe sets.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - pd
     - input
     - standby at 1.2 V logic (1.08 V at the slow corners), high for standby; it drives only MOS
       gates in the bias block

After pd rises the supply current is within 10 uA of its standby level in 0.10 to 0.15 us at
tt, ss_hot and ff_hot. After pd falls the gain and phase at 79 GHz come within 0.5 dB and 2
degrees of .sp in 0.3 to 0.7 us at four corners and 1.4 us at ss_hot.
The cascode rails come up first, about 0.15 to 0.3 us after pd falls, and the common-emitter rails
after them, so that no CE device comes up under a cascode that is still off. The figures come from
the standby bench in the clean-clone run of 5546c16, on the schematic of the bias block with the
drawn core extracted, one run a corner in beam state 2. Standby lasts 0.6 us in that bench, and
each rail's settling is read against its value 1.4 us after pd falls, not against its awake value.
After a longer standby the mx rail returns more slowly. At tt it overshoots its awake value, and at
ss_hot the gain and phase are still more than 2 degrees from .sp 1.4 us after pd falls (the standby
bench with 2.5 us of standby at tt and ss_hot, schematic bias and extracted core, in a scratch copy
of 74985ad: vb_mx peaks at 2.22 V against 2.14 V awake at tt, and the 1.4 us window at ss_hot reads
3.3 degrees off). The VCE rows come from the clean-clone run of 95bd42e, which read every other
figure of the table as printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Standby supply current, vcc and logic rail, uA (limit 20 at tt, 100)
     - 2.33
     - 1.55
     - 2.22
     - 4.74
     - 2.88
   * - Reference current diverted to ground, uA
     - 49.99
     - 49.99
     - 49.97
     - 49.98
     - 49.99
   * - Awake supply current, same bench, mA
     - 15.69
     - 11.09
     - 17.66
     - 22.97
     - 14.06
   * - Wake-up time to 0.5 dB and 2 degrees of .sp at 79 GHz, us (limit 1), after 0.6 us of standby
     - 0.5
     - 0.7
     - 1.4, missed
     - 0.3
     - 0.5
   * - Slowest rail to within 1 % of its value 1.4 us after pd falls, us
     - 0.39
     - 0.55
     - 0.83
     - 0.27
     - 0.84
   * - Highest VCE while over 1 uA, V (limit 1.5)
     - 2.60, missed
     - 2.45, missed
     - 2.37, missed
     - 2.75, missed
     - 2.82, missed
   * - Lowest VCE while over 10 uA, V (limit 0.4)
     - 0.56
     - 0.72
     - 0.32, missed
     - 0.11, missed
     - 0.27, missed
   * - Highest reverse VEB, V (limit 1.6)
     - 1.49
     - 1.31
     - 1.44
     - 1.603, missed
     - 1.67, missed
   * - Highest VCE at any current, V
     - 2.60
     - 2.45
     - 2.37
     - 2.75
     - 2.82

The standby current is the time average from vcc and the logic rail over the last 0.2 us of
standby, read from a transient. At ss_cold and ff_cold the trap integration rings from one time
step to the next on the supply currents in standby (about plus and minus 16 uA at ss_cold), which
the average over the window cancels; at those corners the entry time above is not read. The 50 uA reference current is not in it: pd takes it to ground, and the
chip's reference generator turns it off with its own power-down.

In standby no stack conducts, so a cascode HBT whose collector sits on vcc through its load
holds up to vcc across collector and emitter with its base held low; that state is limited by
the collector-base and emitter-base breakdowns, not by the 1.5 V allowed a conducting HBT, and
the last row gives it. The limits for a conducting HBT are not met while pd moves: bias devices
pass from 1 to 10 uA with more than 2 V across them as they start, as at every power-up; the vga
rail's replica saturates for some nanoseconds at ss_hot and ff_hot; and at the fast corners the
off matrix units see up to 1.67 V of reverse VEB on wake-up, while x_a floats under vb_mx before
the VGA's CE current flows. The wake-up at ss_hot is held back by the mx rail, which creeps up by
36 mV over the microsecond after wake-up. These rows are listed in signoff/pending, and the
design note and failure notes give the analysis and the attempts.
