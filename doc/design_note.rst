Design note
===========

drift-phasor is an active vector-modulator phase shifter. An I/Q generator splits the input into
two signals in quadrature, two variable-gain amplifiers weight them with signed steps, and their
output currents add in a shared load. This note records why the circuit uses HBT cascodes, a
2.5 V supply and lumped passives.

HBT cascodes
------------

At 79 GHz the stage gain of a transistor is set by fT/f. The npn13G2 reaches about 290 GHz at
the 2 mA of the I/Q generator's Nx = 2 devices, and about 345 GHz at the 0.875 mA of each Nx = 1
unit of the VGA pairs, against well under 200 GHz for the kit's MOS
devices, so each stage gives useful current gain with emitter degeneration left in for
linearity. A common-base device on top of each CE stage isolates the output from the input,
which is what lets the gain matrix switch units without disturbing the I/Q generator. The
same CB devices are the gain matrix: a unit is switched by its base, through a MOS switch that
carries no RF current.

The I/Q generator uses the same structure. Its CE input transistor drives a lumped
coupled-inductor quadrature coupler whose through and coupled ports are the emitters of two CB
transistors, so the coupler is terminated by low emitter impedances and the I and Q signals
leave with gain instead of the 3 dB loss of a passive hybrid (Pepe and Zito, "Two mm-Wave
Vector Modulator Active Phase Shifters With Novel IQ Generator in 28 nm FDSOI CMOS",
Section II).

Supply
------

Every stack is 0.12 to 0.15 V of emitter degeneration, a CE HBT, a CB HBT and an inductive load
with almost no DC drop, so the two collector-emitter voltages share what is left of vcc. With the CB
emitters held near 1.2 to 1.3 V this gives each HBT about 1.0 to 1.3 V at 2.5 V, at least 0.4 V
at 2.3 V and -40 C, and at most 1.5 V at 2.7 V, inside the npn13G2's 1.6 V limit. A higher supply would
need a third device in each stack or would exceed the limit; a lower one would leave the CE
device near saturation at cold. The CB base rails then sit near vcc and are driven by PMOS
replica loops, which may saturate at 2.3 V and cold, where the window for the CB emitters widens.

Under the -12 dBm tone the collectors swing on top of these levels, and the project holds every HBT
between 0.4 and 1.5 V there too, each read between its collector and emitter terminals. The buffer
cascode swings most, up to 0.63 V peak to peak at the fast corners, so the output balun steps 50
ohm up by 7.5:1 rather than 15:1 and its centre tap is fed through 34 ohm, which sets the cascode's
collector 0.12 V under vcc at ff_cold and brings its VCE there to between 0.84 and 1.47 V under the
tone (clean-clone run of 95bd42e, extracted core). The summing balun's centre tap is fed through
4.8 ohm for the same reason at the matrix units.

Lumped passives
---------------

The coupler, the baluns and the match inductors are lumped models with a quality factor of 15 at
79 GHz (a series resistance of omega L / 15 in each winding), kept outside the drawn core in
circuits/passives.spice. At 79 GHz the needed inductances are 40 to 450 pH, which are single-turn
or stacked spirals of 30 to 50 um, much smaller than a quarter-wave line (about 500 um on the
back-end oxide). The lumped models let the design proceed before electromagnetic models of the
drawn spirals exist, and the Q of 15 is a conservative figure for such spirals on the kit's
thick top metals. Their capacitors, DC blocks and bypasses are the kit's MIM devices.

Gain, noise and compression by block
------------------------------------

The chain splits into the I/Q generator (input match, Q1 to Q4, coupler and the two baluns), the
two VGAs and the combiner with its buffer and output balun. The tables give each block's share of
the gain, the noise and the compression at 79 GHz in state 0, where the I VGA carries the signal
and every Q unit is dumped. They come from ``make budget`` on commit 3b7605a, which runs the
budget, noise, compression and model benches at the five corners and prints the tables with
doc/budget.py. iq_core and vga_matrix are extracted from the drawn core (capacitance only), the
other leaves are their schematics, and the passives are the lumped models with Q = 15.

Gain is the voltage ratio across each block in the whole circuit (benches/budget.sp): from the
0.5 V that the source gives a matched input to the I VGA's input, from there to the summing node,
and from the summing node to rfout. The three add up to S21 in dB.

===================  ====  =======  ======  ======  =======  =====
Block                tt    ss_cold  ss_hot  ff_hot  ff_cold  Worst
===================  ====  =======  ======  ======  =======  =====
I/Q generator        +8.1  +7.9     +8.0    +8.1    +7.0     +7.0
VGAs                 -6.4  -7.2     -8.1    -6.3    -5.8     -8.1
combiner and buffer  +2.4  +0.2     -0.5    +4.0    +4.3     -0.5
whole chain (S21)    +4.0  +0.9     -0.6    +5.7    +5.4     -0.6
===================  ====  =======  ======  ======  =======  =====

Noise is each block's part of the noise factor above 1, F - 1, summed from the noise bench's
device shares in state 0 (benches/noise.sp); the parts add up to F - 1. The bias block and the
bench's drivers give less than 0.05 at every corner and are left out.

===========================  ====  =======  ======  ======  =======  =====
Block                        tt    ss_cold  ss_hot  ff_hot  ff_cold  Worst
===========================  ====  =======  ======  ======  =======  =====
I/Q generator                30.6  25.3     46.7    41.1    21.9     46.7
VGAs                         19.4  20.6     38.5    20.5    11.4     38.5
combiner and buffer          4.8   9.6      24.6    3.3     1.8      24.6
F - 1                        54.8  55.5     109.7   65.0    35.1     109.7
noise figure in state 0, dB  17.5  17.5     20.4    18.2    15.6     20.4
===========================  ====  =======  ======  ======  =======  =====

Compression is the highest peak signal current against the bias current of any HBT stage in the
block (Q1, Q3, Q4; the VGA common-emitter pairs; the buffer's input and cascode devices), over
state 0 and the highest-gain state, under the -12 dBm tone of the compression bench. The block
currents are the supply currents of its stacks, and the last row is the whole chain's gain drop
at -12 dBm against -30 dBm.

===============================  ====  =======  ======  ======  =======  =====
Block                            tt    ss_cold  ss_hot  ff_hot  ff_cold  Worst
===============================  ====  =======  ======  ======  =======  =====
I/Q generator                    0.29  0.40     0.24    0.20    0.34     0.40
VGAs                             0.64  0.79     0.48    0.49    0.71     0.79
combiner and buffer              0.54  0.57     0.31    0.44    0.70     0.70
I/Q generator current, mA        4.07  2.90     4.58    5.91    3.62     -
VGAs current, mA                 6.83  4.84     7.53    10.02   6.14     -
combiner and buffer current, mA  4.12  2.87     4.83    6.09    3.63     -
gain drop at -12 dBm, dB         0.38  0.63     0.23    0.18    0.42     0.63
===============================  ====  =======  ======  ======  =======  =====

The VGAs and the I/Q generator's common-base devices Q3 and Q4 carry most of the noise, and Q1
gives 2.2 % of it at tt (the same run's noise bench): the 1.1 nH in Q1's emitter holds
the I/Q generator to 7 to 8 dB of voltage gain, so everything after Q1 counts almost in full. The
noise is worst at ss_hot, where the VGAs lose 1.7 dB and the combiner and buffer 2.9 dB of gain
against tt. The VGA pairs compress first at every corner, and most at ss_cold.

Noise against compression
~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure in this subsection comes from scratch copies of commit 0430cd1, whose buffer return
was 45 ohm and whose buffer cascode rail sat 0.2 V higher, with the drawn leaves extracted as
above. Their tone runs ran with gear at 0.2 ps, because the compression bench of that commit set
trap before a reset that dropped it; the sweep of the 10 pH copy below, run again with trap, gave
the same drops within 0.01 dB.

A chain scaled by N, with every device and current multiplied by N and every impedance divided
by N, is N copies of the chain in parallel. The scaled runs used a copy whose bench fixture holds
N chains on shared ports, iref of N times 50 uA, and source and load of 50/N ohm, with the
-12 dBm and -30 dBm tones set for that source. Scaling leaves the noise figure and the gain where
they are and moves the compression by 10 log N dB of input power:

==  ==========  ==============  ==============  ================  =====================
N   Ports, ohm  NF, ss_hot, dB  S21, ss_hot,    Drop, ff_cold,    Unscaled chain at
                                dB              dB                -12 - 10 log N dBm, dB
==  ==========  ==============  ==============  ================  =====================
1   50          22.29           -2.99           0.60              0.60
2   25          22.29           -2.99           0.29              0.29
4   12.5        22.29           -2.99           not run           0.14
==  ==========  ==============  ==============  ================  =====================

NF is the noise bench's 16-state average, S21 is state 0 from the budget bench, and the drop is
the compression bench's. The compression run of N = 4 passed the bench's 20 minutes at ff_cold
and gave no figure. The last column is the highest-gain state (state 6) of a sweep of the tone on
the unscaled chain at ff_cold.

No current meets the noise row with this gain distribution, and the present current holds the
gain drop at ff_cold to 0.60 dB; 0.86 times the present current would give 0.70 dB.

On another copy, Q1's emitter inductance Le was cut and the input re-matched with Lg and Csh at
tt, with Q1 and Q2 left at 2.0 mA, so that the I/Q generator takes more of the gain. The figures
below are from an ac and .noise deck in state 0 on that copy; the average over the 16 states runs
about 0.1 dB above state 0 at ss_hot.

=======  ======  ========  ==============  ==========  ==========  ===============
Le, pH   Lg, pH  Csh, fF   NF, ss_hot, dB  NF, tt, dB  S21, tt,    S21, ff_cold,
                                                       dB          dB
=======  ======  ========  ==============  ==========  ==========  ===============
1100     350     5.7       22.24           18.73       3.09        5.10
250      239     10.7      18.05           13.42       8.58        11.72
150      195     12.1      16.57           11.70       10.49       13.94
80       159     10.8      15.03           9.94        12.60       16.45
40       149     5.9       13.81           8.63        14.46       not run
25       155     2.6       13.30           8.09        15.40       20.01
15       164     left off  12.95           7.73        16.14       21.04
10       165     left off  12.75           7.52        16.52       21.57
=======  ======  ========  ==============  ==========  ==========  ===============

The first row is the design of that commit. Re1 follows Le, so that Q1 stays at 2.0 mA; where Csh
is left off, a 0.5 um square stood in for it. Worst S11 from 76 to 81 GHz stays below -13 dB in
every re-matched row at every corner run. Raising Q1 and Q2 to 2.9 mA at Le = 25 pH moved the
noise figure at ss_hot and the I/Q generator's gain by less than 0.1 dB each.

Le = 10 pH meets the target: the noise bench on that copy gives an average of 12.90 dB at ss_hot
(13.15 dB in the worst state). Q1's own part of F - 1 stays near 2 while the I/Q generator's
gain rises from 3.3 to 13.4 dB at ss_hot, so F - 1 falls from 166 to 17.9, of which the I/Q
generator gives 6.3, the VGAs 7.7 and the combiner and buffer 3.8. The chain gain at ff_cold rises
by 16.5 dB with it, and a sweep of the tone on that copy at ff_cold (highest-gain state) puts the
0.7 dB gain drop at -28.3 dBm instead of -11.3 dBm. Every block then needs 43 times its present
current for 0.7 dB at -12 dBm: at that point the VGA pairs peak at 0.71 of their bias and the
buffer at 0.64, as in the 1.1 nH design at -12 dBm, and Q1 at 0.47.

===================  ===================  =========================
Block                Present at tt, mA    With Le = 10 pH at tt, mA
===================  ===================  =========================
I/Q generator        4.0                  172
VGAs                 7.0                  300
combiner and buffer  4.3                  185
===================  ===================  =========================

That is 1.6 W from 2.5 V against the 80 mW power row, so no current meets both rows with the gain
taken ahead of the VGAs. Both rows together need the noise after Q1 lowered without more gain
ahead of the VGAs: in the 10 pH copy Q3, Q4, the VGA pairs and their matrix units still give
over half of F - 1 at ss_hot.

That figure held the later stages' gain fixed while the front gain rose, so it says what one
gain distribution needs, not what the currents can reach. The dynamic-range budget below
replaces it.

Dynamic range
~~~~~~~~~~~~~

The noise row and the P1dB row pull against each other, so they are judged together by the
dynamic range DR = P1dB + 174 - 10 log10(F - 1), in dB Hz, with P1dB in dBm. Each block i adds a
part n_i to F - 1 and a part p_i to 1/P1dB. Gain ahead of a block divides its n_i and multiplies
its p_i by the same factor, so the product n_i p_i belongs to the block alone, and the best that
any gain distribution reaches is 1/DR = kT0 (sum of sqrt(n_i p_i))^2. Both rows hold with no
margin at 148.2 dB Hz (-12 dBm and 14 dB), and the plan's own budget of -10 dBm and 13 dB needs
151.2 dB Hz.

The table comes from the same ``make budget`` run of commit 3b7605a. n_i is the block's part of
F - 1 in state 0 from the noise bench's device shares. p_i comes from the model fitted at that
corner: each stage's knee and the model's small-signal gain ahead of it give the input power at
which that stage alone would compress the chain by 1 dB, and the parts add in 1/P. Their sum
lands within 0.1 dB of the model's own P1dB in state 0 at every corner, which checks the
addition. The bias block and the bench's drivers add noise but do not compress, so they count in
F - 1 and add nothing to the bound. The DR of the rows uses the 16-state averages that the rows
judge (the noise bench's average and the model's average P1dB). The last rows give how far the
bound falls short of each target, and the current that would close it if a block's dynamic range
followed its current.

========================================  =====  =======  ======  ======  =======  =====
Block                                     tt     ss_cold  ss_hot  ff_hot  ff_cold  Worst
========================================  =====  =======  ======  ======  =======  =====
I/Q generator n                           30.6   25.3     46.7    41.1    21.9     46.7
VGAs n                                    19.4   20.6     38.5    20.5    11.4     38.5
combiner and buffer n                     4.8    9.6      24.6    3.3     1.8      24.6
bias and drivers n                        0.01   0.01     0.01    0.02    0.01     0.02
I/Q generator p, 1/W                      519    692      98      179     560      692
VGAs p, 1/W                               2744   5905     2204    883     2434     5905
combiner and buffer p, 1/W                2411   2806     861     1567    4129     4129
I/Q generator sqrt(n p), 1/sqrt(W)        126    132      68      86      111      -
VGAs sqrt(n p), 1/sqrt(W)                 231    349      291     135     167      -
combiner and buffer sqrt(n p), 1/sqrt(W)  108    164      145     72      86       -
P1dB of the parts, state 0, dBm           -7.5   -9.7     -5.0    -4.2    -8.5     -9.7
model P1dB, state 0, dBm                  -7.5   -9.6     -4.9    -4.2    -8.5     -9.6
DR, state 0, dB Hz                        149.1  146.8    148.6   151.7   150.0    146.8
DR bound, dB Hz                           150.7  147.8    149.9   154.7   152.8    147.8
DR of the rows, dB Hz                     148.4  146.3    148.1   150.9   149.3    146.3
bound short of 148.2, dB                  none   0.4      none    none    none     0.4
current for 148.2, times                  1.00   1.09     1.00    1.00    1.00     1.09
bound short of 151.2, dB                  0.6    3.4      1.3     none    none     3.4
current for 151.2, times                  1.14   2.20     1.34    1.00    1.00     2.20
========================================  =====  =======  ======  ======  =======  =====

At tt, ss_hot, ff_hot and ff_cold the bound clears 148.2 dB Hz, so both rows could hold there
with the present currents if the gain were placed at its best at each corner. The present
distribution sits 1.0 to 3.0 dB under the bound, and the VGAs carry the largest product n p at
every corner. ss_cold sets the budget: its bound is 147.8 dB Hz, 0.4 dB short of both rows with
no margin and 3.4 dB short of the plan's budget, which the present currents would need 1.09 and
2.2 times over to close. The cold corners carry the least stage current (about 30 % less than tt
at ss_cold), and the VGAs' product there is the largest of any block at any corner. The same run
on commit b9dd72e, before the inductor across the VGA collectors (section VGA interstage), put
the bound at ss_cold at 147.0 dB Hz and the others 0.2 to 2.1 dB lower than now.

The gain distribution has since moved toward the bound (failure notes, attempt 6): Q1's emitter
inductor is 450 pH instead of 1.1 nH, which raises Q1's current gain and divides the noise of Q3, Q4
and their swamping resistors, and each VGA side leaves 45 ohm of its 89 ohm unbypassed instead of
27, so that the pair's transconductance follows its resistor and the drive added ahead of it does
not compress it sooner. On commit e33bf35 (extracted core) the average noise figure is 15.3, 15.7,
19.0, 15.7 and 12.9 dB at tt, ss_cold, ss_hot, ff_hot and ff_cold, the model's P1dB -8.1, -10.4,
-5.8, -5.0 and -9.8 dBm, and the dynamic range of the rows 150.7, 148.1, 149.2, 153.4 and 151.6 dB
Hz, against bounds of 152.9, 149.3, 150.3, 157.1 and 155.3. The bound rose with the change, most
through the VGAs, whose sqrt(n p) fell from 231 to 167 at tt and from 349 to 265 at ss_cold (``make
budget`` figures of commit 3b7605a against e33bf35), and it now clears 148.2 dB Hz at every corner,
ss_cold included. The noise row is met at ff_cold only; at the other corners what remains is where
the gain sits at each corner, and at ss_cold 0.1 dB of dynamic range as well.

VGA interstage
--------------

The node between each VGA collector and the emitters of its 15 matrix units carries 120 to 150 fF,
about 13 to 17 ohm at 79 GHz against the 15 ohm of the five conducting emitters, so about half of
the VGA's signal current was lost there. A 200 pH inductor across the two collectors now resonates
that node for the differential signal. It carries no DC, leaves the common mode alone, and lets the
collectors see the units' emitters as a nearly real load, so the pair keeps its linearity and its
input a positive conductance. The figures below are from commit ce2f3dc on the extracted core (sp,
noise, compression and model benches), against the circuit without the inductor (datasheet,
clean-clone run of 1dd9c3b, and the compression bench on commit 431eca4). The dynamic range is
P1dB - 10 log10(k T0) - 10 log10(F - 1), with the model's P1dB and the average noise figure; both
rows together need 148.2 dB Hz (drift-phasor architecture, section Dynamic range at each corner).

=======================================  =====  =======  ======  ======  =======
Figure                                   tt     ss_cold  ss_hot  ff_hot  ff_cold
=======================================  =====  =======  ======  ======  =======
average gain at 79 GHz, dB, before       3.4    -0.2     -1.9    5.4     5.2
average gain at 79 GHz, dB, with         4.7    1.7      0.1     6.3     5.9
average noise figure, dB, before         18.5   18.8     21.7    19.0    16.5
average noise figure, dB, with           17.7   17.6     20.5    18.5    16.0
gain drop at -12 dBm, dB, before         0.39   0.58     0.20    0.20    0.47
gain drop at -12 dBm, dB, with           0.37   0.63     0.23    0.18    0.41
model P1dB at 79 GHz, dBm, before        -7.9   -9.6     -4.8    -5.0    -9.1
model P1dB at 79 GHz, dBm, with          -7.9   -10.2    -5.5    -4.6    -8.8
dynamic range, dB Hz, before             147.7  145.7    147.5   150.1   148.5
dynamic range, dB Hz, with               148.5  146.4    148.1   151.0   149.3
=======================================  =====  =======  ======  ======  =======

The inductor gains most where the gain was least, so the spread between ff_hot and ss_hot falls from
7.3 to 6.2 dB, the noise figure falls by 0.8 to 1.3 dB at tt and ss_hot, and the dynamic range rises
by 0.6 to 0.9 dB at every corner. It now reaches the 148.2 dB Hz of both rows at tt and the fast
corners, and falls 0.1 dB short at ss_hot and 1.8 dB short at ss_cold, so the noise row stays
pending until the slow corners gain more. The RMS phase error at 79 GHz rises by 0.3 to 0.8 degree,
most at ss_hot (6.4 degrees against 5.7), where the function bench's worst state lies 10.8 degrees
from its step against the row's 11.25. S11 and mu are unchanged. Under mismatch the twelve samples
at tt give a worst RMS phase error of 10.3 degrees against the locked 11 (9.0 before) and a 3 sigma
I/Q phase imbalance of 13.7 degrees against the 10 degree target (10.6 before). 150 pH gave 0.1 dB
less noise at tt and 0.2 dB at ss_hot, but at ss_hot the model then missed the circuit's S21 in
state 6 by 0.52 dB, over the model bench's 0.5.

A series inductor L_m between each collector and its matrix, as in the paper's PS1 (Pepe and Zito,
Section III-B), was built first and is not in the circuit; commit d918150 holds it.
With 120 pH alone the tuned VGA input oscillated near 88 GHz at ff_cold, since the inductive
collector load and the pair's collector-base capacitance give that input a negative conductance. A
3.5 fF MIM from each collector to the opposite base cancels that capacitance, and the variant then
settles (commit d918150, extracted core):

=====================================  =========  ================
Figure                                 Corner     L_m 120 pH
=====================================  =========  ================
least damping ratio, loop bench        ff_cold    0.060
least damping ratio, loop bench        ss_hot     0.107
kick ring ratio                        ff_cold    0.00025
kick ring ratio                        ss_cold    0.00021
-30 dBm tone against .sp, dB           ff_cold    0.041
noise figure, dB                       tt         16.79
noise figure, dB                       ss_hot     19.11
gain drop at -12 dBm, dB               ss_cold    2.72
=====================================  =========  ================

Its noise figure is 1.7 dB lower at tt and 2.6 dB lower at ss_hot than without an interstage
inductor, but the chain then drops 1.9 to 2.7 dB at -12 dBm. Spending that gain on compression, with
more unbypassed VGA degeneration and a summing balun of 90:200 pH, held the drop at ss_cold to 0.71
dB only at 75 ohm, where the noise figure is 18.66 dB at tt and 20.99 dB at ss_hot. Under the -12
dBm tone the VGA collectors compress while their bases do not: the series tank raises the collector
swing, which costs the pair its linearity at the corner with the least current. The shunt inductor
gives less gain but keeps the collector swing near its old level, and it is the one adopted. The
failure notes list every variant with its runs, and a study of the stage currents' temperature
profile: currents that rise less with temperature move dynamic range from ss_hot to ss_cold at about
twice the current ratio in dB, and left both slow corners of the circuit without the inductor about
1.4 dB short of the 148.2 dB Hz that the rows need. By the same trade the present circuit would
leave each about 1 dB short, an estimate that was not run.

The loop bench injects current at the VGA bases and collectors inside the whole circuit from 1 to
200 GHz, in both modes, and prints the lowest damping ratio of any parallel resonance it sees; the
compression bench prints how far the -30 dBm tone's gain lies from .sp. On commit ce2f3dc (extracted
core):

=========  ==================  ========================
Corner     Least damping       -30 dBm tone against
           ratio               .sp, dB
=========  ==================  ========================
tt         0.108               0.020
ss_cold    0.111               0.017
ss_hot     0.148               0.028
ff_hot     0.099               0.040
ff_cold    0.077               0.037
=========  ==================  ========================

The least damped resonance is the differential mode of the VGA input, at 87 to 97 GHz.

Phase error at ss_hot
---------------------

ss_hot sets the function row and the RMS phase error. The function bench there reads its worst
state 8.0 degrees from its step, against the row's 11.25 (function bench at ss_hot, commit
3b7605a), and the states that set it are 13 and 5, the levels (+1, -3) and (-1, +3), at 8.0 and
7.9 degrees. The sp bench puts the same states at -7.85 and -7.79 degrees at 79 GHz (sp bench at
ss_hot, commit 3b7605a), within 0.2 degree of the function bench.

The Q path lags the I path by 5.73 degrees there (the sp bench's I/Q phase imbalance), so a state
in which Q carries most of the signal takes most of that lag: states 4 and 12, Q alone, read
-5.71 and -5.80 degrees. In states 5 and 13 the I side sits at level 1 against Q at level 3, and
the lag turns their sum by 5.0 degrees. The decode places them at 21.8 degrees from the axis
rather than 22.5, which adds 0.7 degree, and the remaining 2.1 degrees come from the odd states'
summing node, which seven signed units load more than five. The even diagonal states (2, 6, 10,
14) sit 4.2 to 5.9 degrees low and the states next to the I axis (1, 7, 9, 15) 2.0 to 2.5 degrees
low, for the same reason in smaller measure.

Before the matrix outputs were twisted (datasheet, section Drawn core) the same bench read 10.8
degrees in state 13 on the circuit with the 200 pH inductor (commit ce2f3dc), and 9.9 degrees
before the inductor: each crossed destination then added 1.6 to 3.2 degrees at ss_hot, and state
8 read 2.7 degrees where it now reads 0.15. The twist left the I/Q lag as the term that sets the
row, so a change that moves the gain of one path against the other at ss_hot moves this row
first. The clean-clone run of commit 79ebb14, after the failure notes' attempt 6, reads
the same pattern with a smaller lag: the I/Q phase imbalance at ss_hot is -4.75 degrees, states
4 and 12 lie 4.7 and 4.9 degrees from their steps, and states 13 and 5, at 7.5 and 7.4 degrees,
still set the row (function and sp benches, extracted core).

Benches
-------

Where the bits move, the benches drive the off lines as the beam register does: the function,
function_fine and switching benches run the register under co-simulation through sg13g2_buf_2
cells, and the register's pd output drives the standby input through one more. The power bench
keeps the cells to read the idle current of the logic supply, and the mismatch bench keeps them
ahead of the phase shifter, as they stood inside the fixture before, so that every device keeps its
draw for a given seed. Where the bits stand still a driver only holds a rail, so
benches/held_bits.spice ties each off line to its static bit through 680 ohm, between the
buf_2's output resistance of 485 ohm low and 860 ohm high at tt. In scratch runs of commit 53b48c2
at tt on the extracted core, the 79 GHz .sp of states 3 and 6 agreed with the buf_2 cells to six
digits, and one state of the kick bench took 32 s of CPU with the cells against 23 s with the
resistors.

The function and mismatch benches use the KLU solver. In the same scratch runs it found a mismatch
sample's operating point in a quarter of the iterations of the default solver, with the same
s-parameters to ten digits, and took a sixth off the function bench at tt with the same figures.
The other benches keep the default solver. The noise analysis refuses KLU, the sp and stab sweeps
ran slower with it, and with the off lines held it lost the operating point of one state in the
kick bench and one in the compression bench at tt, where the default solver found both.

Bench time
~~~~~~~~~~

Every figure in this subsection is CPU time on one thread from single-bench runs, ``signoff sim
signoff/phasor.toml BENCH --corner CORNER -j 1``, on the extracted core, with the machine's other
cores busy with other work, so a figure can move by a tenth from one run to the next.

The kick bench strikes states 6, 8, 9, 11 and 12, one of each pair of level magnitudes (the magnitudes of the I and Q levels):
(2, 2), (3, 0), (3, 1), (1, 3) and (0, 3). The other eleven states repeat these with the signs
swapped. All 16 states were run at the five corners on commit 8ddadff, and the table gives the
worst ratio of the 16 and of the five, the state and pair it came from, and the spread between the
state with the highest worst ratio and the one with the lowest.

=======  ===========  ===========  =========================  ======
Corner   16 states    5 states     Worst state, pair, mode    Spread
=======  ===========  ===========  =========================  ======
tt       0.001862     0.001862     8, VGA Q input, common     4 %
ss_cold  0.001357     0.001357     8, VGA Q input, common     12 %
ss_hot   0.01636      0.01636      11, VGA Q input, common    14 %
ff_hot   0.002368     0.002368     11, VGA Q input, common    2 %
ff_cold  0.000203     0.000203     6 and 14, summing node,    22 %
                                   common
=======  ===========  ===========  =========================  ======

In every state the worst ratio is a common mode: a VGA's input pair at four corners and the
summing node at ff_cold, all differential ratios staying below 0.0001. The ratio of a VGA side
depends on both sides' levels and on the corner, and states with the signs swapped differ by
up to 3 % (state 9, 0.01635, against state 1, 0.01586, at ss_hot), so the five states are the
negative-level ones, which ran highest at ss_hot, with state 6 for (2, 2), which ran highest at
ff_cold. With five states and only the 16 read nodes saved, the bench took 80 s at tt, 88 s at
ss_cold and 93 s at ss_hot, against 1667 s for the five corners of 16 states (about 330 s a
corner; 344 s at tt, 326 s at ss_hot). The integration is unchanged (transient accuracy note).

The .sp, stability, noise and mismatch benches and the model bench's ac runs set each state's
bits on the vbit sources with alter (benches/static_bits.control) instead of alterparam and a
reset, which parses the whole deck again. 16 operating points of the whole circuit, as a study
deck of ``op`` runs with the bits held, took in seconds:

=========================================  =======  =======  =======
Setting                                    tt       ss_hot   ss_cold
=========================================  =======  =======  =======
alterparam and reset, gmin steps tenfold   27.1     41.5     9.0
alter, tenfold (the setting now)           22.5     38.1     7.9
alter, thirtyfold                          17.4     40.6     not run
alter, a hundredfold                       15.9     59.6     not run
alter, a thousandfold                      17.0     not run  not run
alterparam and reset, a hundredfold        24.3     not run  not run
alter, tenfold, KLU                        30.9     not run  not run
=========================================  =======  =======  =======

Each figure includes ngspice's start and the model load, about 3 s. A gmin factor of a hundred
took 15.9 s against 22.5 s at tt, but 59.6 s against 38.1 s at ss_hot, where five of the 16
dynamic gmin stepping runs failed and fell back to true gmin stepping, so the factor stays at
ngspice's ten. Nodesets taken from state 0's solution (every node that ngspice's wrnodev writes)
with the plain Newton start did not help: state 0 alone took 10 s of gmin stepping. In the benches
the saving of alter is within the spread of the runs (the .sp bench at ss_hot 37 s before, 31 s
after; at tt 23 s and 27 s). At tt and ss_hot every figure of the .sp, stability, noise and model
benches, and of two mismatch samples at tt, was the same to the digits printed, but for the state
of lowest mu at tt, where states 0 and 9 tie to six digits at 1 GHz; at ss_cold, ff_hot and
ff_cold they found every operating point too, and the kick bench gave the ratios of the table
above at all five corners. The transient benches keep
alterparam and reset, because without it the kick bench lost the second state's operating point
(failure notes).

The function bench, at 206 s at tt and 219 s at ss_hot, is now the longest. Of its 31,441 accepted
time points at tt, 23,307 fall in the 32 paced tone windows (about 730 each, at 50.9 points a
period), and 10,017 more time points were rejected; its windows and their pace come from measured
settling and from its agreement with ``sp`` (transient accuracy note), so it was left as it was.
The mismatch bench takes about 88 s a sample (1058 s for the 12 at tt, with a worst RMS phase error
of 9.02 degrees and an I/Q phase imbalance of -1.50 degrees with a 3 sigma of 10.59 degrees, the
figures of the clean-clone run of b9726b9; two samples took 196 s, and 203 s before the change).
With the beam register's drivers in the fixture, dynamic gmin stepping failed in 15 or 16 of a
sample's 16 states, and true gmin stepping found each operating point. Two samples took 244 s with
the default solver and 206 s with itl2 at 20, and lost every operating point with source stepping
alone (gminsteps=0); a gmin factor of 3 ran slower and was stopped. The bench keeps KLU and
ngspice's settings.

The compression bench's deck is unchanged: its 16 .sp runs and four tone transients took 126 s at
tt and 143 s at ss_hot.

Fine steps
----------

A fifth state bit, fine, adds 11.25 degrees. Each VGA side can sign any number of its five units
from 0 to 5 (c alone 1, a 2, a and c 3, a and b 4, all three 5), so the 32-state decode takes the
nearest whole numbers of units to 5 cos and 5 sin of 11.25 degrees a state: (5, 0), (5, 1),
(5, 2), (4, 3), (4, 4), (3, 4), (2, 5) and (1, 5) in the first quadrant, each later quadrant
turned by 90 degrees. The even states are the 16 states of the 4-bit decode bit for bit, and five
to eight units are signed in every state, as in the 4-bit decode, so the summing node's load
moves over the same range. The decode alone leaves 1.6 degrees RMS phase error over the 31 states
other than state 0 and 0.37 dB RMS gain error; (5, 3) in place of (4, 3) would leave 1.46 degrees
and 0.50 dB, so (4, 3) trades 0.14 degree of phase error for a quarter less gain error. The
decode's own worst is 3.1 degrees, in the eight states of 4 and 3 units.

The circuit adds its own errors to the decode's. In the clean-clone run of 5546c16, on the
extracted core, the sp bench (the odd states at 76 to 81 GHz beside the 16 states) gives:

==========================================  ======  =======  ======  ======  =======
Figure                                      tt      ss_cold  ss_hot  ff_hot  ff_cold
==========================================  ======  =======  ======  ======  =======
RMS phase error at 76 GHz, 32 states, deg   3.68    4.47     5.79    2.70    3.16
RMS phase error at 79 GHz, 32 states, deg   2.46    2.88     4.49    1.91    2.38
RMS phase error at 81 GHz, 32 states, deg   3.35    3.97     4.77    2.88    3.17
RMS phase error at 79 GHz, 16 states, deg   1.96    2.52     4.39    1.36    1.94
RMS gain error, 76 to 81 GHz, worst, dB     0.54    0.61     0.59    0.51    0.55
Average gain at 79 GHz, 32 states, dB       4.87    1.70     0.17    6.67    6.83
==========================================  ======  =======  ======  ======  =======

The project row holds the RMS phase error at 79 GHz to 5.6 degrees, half a fine step, at tt,
where it is 2.46; at ss_hot it is 4.49. The worst states at ss_hot are 13 and 29 (-7.6 degrees)
and 21 (-6.5), states of 4 and 3 units where the decode's own error and the I/Q lag at ss_hot
add. The function_fine bench steps the 32 states through the beam register at tt in 307 s of one
run and reads 2.45 degrees RMS, 6.00 degrees at its worst state (13) and 0.026 degree of drift
between windows; on commit d06d73a each even state read within 0.014 degree of the same state in
the 16-state function bench. The odd states cost the
sp bench about 15 s of CPU a corner, almost all of it their 16 operating points.

Standby
-------

A pd input at 1.2 V logic, high for standby, reaches the bias block alone, which turns every
stack off by taking away its bias. The matrix switches keep their off bits, so the beam state
survives standby. The block has only vcc and gnd, so pd first drives a level shift: an NMOS
gated by pd pulls a node down against 1 Mohm of rhigh from vcc, and two vcc inverters turn that
node into asleep (high in standby) and awake (its complement), both at full vcc swing. The
1 Mohm is the standby cost of the level shift, 2.5 uA at 2.5 V.

In standby each part is held as follows.

==============================================  ============================================
Part                                            Held by
==============================================  ============================================
iref                                            MPD_ref on pd and MSN_reference on asleep, to
                                                ground; the 50 uA is reported beside the
                                                supply current
ptat1, ptat_gate (PMOS mirror gates)            a PMOS to vcc on awake each
gate_cb, gate_cbuf, gate_mx (pass gates)        a PMOS to vcc on awake each
widlar_in2, sink_gate (HBT bases, tail gates)   an NMOS to ground on asleep each
follow_ce, follow_vga, follow_buf               a 4 um NMOS to ground on asleep each
vb_ce, vb_vga, vb_buf                           a 1 um by 1 um NMOS on asleep, current-limited
                                                to some 50 uA, and the 40 kohm bleeds
vb_cb, vb_cbuf                                  their 110 kohm bleeds
vb_mx                                           a 1 um by 2 um NMOS on asleep
vref                                            RBOT, once a 40 um head switch on asleep opens
                                                the divider's feed from vcc
vref_mx                                         an NMOS on asleep, once a 40 um head switch
                                                opens the feeds through RA_mx and QV_mx
==============================================  ============================================

The two head switches are what keep the standby current low: the vref divider alone takes
12.5 uA. Opening the vref_mx feeds, rather than letting RA_mx pull vref_mx to vcc, keeps the mx
error pair's shared emitters low; with vref_mx at vcc they reached 2.1 V over a base at ground.
Awake, the head switches drop about 1 and 3 mV, which moved the average gain at 79 GHz at tt from
5.138 to 5.133 dB.

A cascode HBT whose collector sits on vcc through its load holds up to vcc across collector and
emitter in standby, with its base held low and no current. That state is limited by the
collector-base and emitter-base breakdowns, not by the 1.5 V that the rows allow a conducting
HBT; the bench prints it as vce_off_max_v.

On wake-up pd falls, the level shift lets go within about 20 ns, iref starts the two widlars
and the ptat mirror, and every rail loop starts at once. The cb loops wait for vref (1 pF behind
50 kohm) and for the sink mirror, whose 10 uA charges some 2 pF of NMOS gates, so the ce rails'
follower bases carry 5 pF: their 40 uA mirrors then bring each ce rail to its stage's bias after
its cascode rail, which keeps the CE devices out of saturation on the way up. With 0.5 pF, as
before standby, the CE devices came up under cascodes that were still off and the transient
stopped with too small a time step (failure notes). The capacitor lowers the follower loops'
dominant pole and raises their phase margin.

The operating point of every bench starts from nodesets on the level shift's three nodes at
their awake values (benches/fixture.spice), because gmin stepping otherwise holds the 1 Mohm node
low and starts from a half-asleep bias, where 12 of 12 mismatch samples and three corners of the
function bench lost their way (failure notes). The circuit has one operating point with pd low.

The figures below come from the standby bench in the clean-clone run of 5546c16, on the
schematic of the bias block and the extracted core, one run a corner in beam state 2. The VCE
rows, read between each HBT's collector and emitter terminals, come from the clean-clone run of
95bd42e, which read every other figure of the table as printed.

================================  ======  =======  =======  =======  =======
Figure                            tt      ss_cold  ss_hot   ff_hot   ff_cold
================================  ======  =======  =======  =======  =======
Awake supply current, mA          15.69   11.09    17.66    22.97    14.06
Standby supply current, uA        2.33    1.55     2.22     4.74     2.88
  from vcc, uA                    2.33    1.53     2.20     4.19     2.89
  from the logic rail, uA         0.00    0.02     0.03     0.55     0.00
Reference diverted by pd, uA      49.99   49.99    49.97    49.98    49.99
Wake-up time, us                  0.5     0.7      1.4      0.3      0.5
Slowest rail to 1 %, us           0.39    0.55     0.83     0.27     0.84
Highest VCE over 1 uA, V          2.60    2.45     2.37     2.75     2.82
Lowest VCE over 10 uA, V          0.56    0.72     0.32     0.11     0.27
Highest reverse VEB, V            1.49    1.31     1.44     1.603    1.67
Highest VCE at any current, V     2.60    2.45     2.37     2.75     2.82
================================  ======  =======  =======  =======  =======

The standby current meets 20 uA at tt and 100 uA at every corner with wide margin; the level
shift's 1 Mohm takes 2.5 uA of it at 2.5 V. The wake-up time is that of the first tone window
(0.1, 0.2, 0.3, 0.5, 0.7, 1.0 and 1.4 us after pd falls) from which every later window lies
within 0.5 dB and 2 degrees of .sp in state 2. Both it and the rails' settling follow the
bench's 0.6 us of standby, and each rail is read against its value 1.4 us after pd falls, not
against its awake value; after a longer standby the mx rail returns more slowly (datasheet,
Modes). At ss_hot the phase still creeps: the windows at 0.7, 1.0 and 1.4 us read 2.70, 2.18 and
1.67 degrees off, with the gain within 0.03 dB, because vb_mx rises by 36 mV over that time. The
mx replica's base hangs from the rail through 1.33 Mohm with 1 pF across it; standby empties
that capacitor, and until it holds the replica's base-current drop again the loop sets vb_mx low
by that drop. A smaller capacitor woke ss_hot in 0.5 us but let vb_mx overshoot and raised the
matrix units' reverse VEB at ff_cold to 1.8 V or more, so it stays (failure notes).

The HBT rows are not met. The highest VCE while an HBT carries more than 1 uA is at the first
widlar QB (QD at ff_hot), whose collector hangs 50 kohm below the ptat mirror's input: that node
sits near vcc until the widlar's current builds, and the drop that brings QB to about 1.3 V
awake only appears at its full 10 uA. The rail followers and the cb replicas, whose collectors
sit on vcc, pass through the same range as they start, at every power-up as well. The lowest VCE
over 10 uA is the vga rail's replica at ss_hot and ff_hot, saturated for some nanoseconds while
its rail moves, and the reference diode QA at ff_cold, whose VCE is its own VBE, so that a
current over 10 uA at 0.27 V points at the charge of its junctions as pd pulls iref down rather
than at transport; the bench takes the emitter terminal current and does not separate the two. The reverse VEB at the fast corners is the matrix
units' on wake-up: with the cb rails first, x_a floats to vb_mx less a small VBE while the off
units' bases sit at ground.

The planted fault (tests/faults/vref_mx_feed_left_on.patch) ties the vref_mx feed switch's gate
to ground, which the awake circuit cannot tell from the right one. On a patched copy of commit
b5db21f the standby bench at tt read 58.3 uA against 2.33 uA without the patch, so
standby_current_typ fails as it must; the clean-clone run's fault check gives the same verdict.

With standby in place the normal mode keeps its figures: in the clean-clone run the sp bench
reads 5.133 dB average gain at 79 GHz at tt (5.138 dB on commit 132b05c, before standby), the
head switches dropping about 1 and 3 mV awake.

