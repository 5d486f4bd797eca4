# drift-phasor

drift-phasor is a 4-bit active vector-modulator phase shifter for the 76 to 81 GHz receive path
of an automotive radar, on IHP SG13G2 with npn13G2 HBTs. Sixteen states step the phase by
22.5 degrees. The input transistor of a single-input, double-output HBT cascode drives a lumped
coupled-inductor quadrature coupler whose through and coupled ports are the emitters of two
common-base transistors, so the I and Q signals leave the I/Q generator with gain. Two
differential VGAs weight I and Q with signed steps through a common-base gain matrix, their
output currents add at a shared summing node, and a common-base cascode buffer, fed through a 1:1
balun, drives the 50 ohm output, so the gain after the VGAs is set by turns rather than by fT. A
double-buffered beam register in sg13g2_stdcell turns the 4-bit state into the matrix controls on
one strobe.

```
rfin -- Cdc -- Lg -- Q1 --[p1  coupler  p2]-- Q3 -- B_I ==> vga_i ==+
                     Q2 --[p4           p3]-- Q4 -- B_Q ==> vga_q ==+==> B_C ==> buffer ==> B_OUT -- rfout
iref --> bias --> mirrors and regulated rails        beam_reg --> off_i[8:0], off_q[8:0] --> matrix switches
```

## Results

Every figure comes from one run of `.ci/run` (`make check`, so `signoff run` on
`signoff/core.toml` and `signoff/phasor.toml`) in a fresh clone of commit b9726b9, with iq_core
and vga_matrix extracted from the drawn core (capacitance only), the other leaves from their
xschem schematics, SPICE upper levels and lumped passives with Q = 15. The input P1dB and the
model's agreement come from the Verilog-A model, fitted at each corner in the same run; every
other figure comes from the transistors. Worst over the five corners unless a corner is named.
The circuit has since gained a 200 pH inductor across the VGA collectors (commit ce2f3dc), which
this table does not include; the design note's section VGA interstage gives its figures at every
corner from `signoff sim` runs, and the loop bench and the small-tone row are new since that run.
Since then Q1's emitter inductor is 450 pH and each VGA side leaves 45 ohm unbypassed (commit
e33bf35); the failure notes, attempt 6, give its figures at every corner from `signoff sim` runs.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Average gain at 79 GHz | at least -3 dB | -1.9 dB (+3.4 dB at tt, +5.4 dB at ff_hot) | ss_hot | met |
| RMS phase error at 76 / 79 / 81 GHz | at most 11 deg | 7.5 / 5.7 / 5.3 deg | ss_hot | met |
| RMS gain error, 76 to 81 GHz | at most 2 dB | 0.62 dB | ss_hot | met |
| S11, 76 to 81 GHz, every state | at most -7 dB | -8.5 dB (-12.1 dB at tt) | ff_cold | met |
| Average noise figure at 79 GHz | at most 14 dB | 21.7 dB (18.5 dB at tt) | ss_hot | missed, listed |
| Input P1dB at 79 GHz, average of 16 states, on the model | at least -12 dBm | -9.6 dBm (-7.9 dBm at tt) | ss_cold | met |
| Model against extracted circuit, RMS phase error at 79 GHz | at most 2 deg | 1.11 deg | ss_hot | met |
| Gain drop at -12 dBm against -30 dBm, 79 GHz (project row) | at most 0.7 dB | 0.58 dB | ss_cold | met |
| Highest / lowest HBT VCE under the -12 dBm tone (project rows) | 1.5 V / 0.4 V | 1.45 V / 0.45 V | ff_hot / ss_hot | met |
| Power at tt | at most 80 mW | 39.2 mW (15.7 mA from 2.5 V) | tt | met |
| Highest / lowest HBT VCE, no tone | 1.5 V / 0.4 V | 1.41 V / 0.54 V | ff_hot / ss_hot | met |
| Highest reverse VEB (project row) | at most 1.6 V | 1.39 V | ff_cold | met |
| Edwards-Sinsky mu, 1 to 200 GHz | at least 1 | 1.08, at 1 GHz | every corner | met |
| Rail loop phase margin, six loops | at least 45 deg | 55.8 deg | ff_hot | met |
| Function, 16 states through the beam register | at most 11.25 deg | 6.8 deg at tt, 9.9 deg worst | ss_hot | met |
| RMS phase error at 79 GHz, 12 mismatch samples | at most 11 deg | 9.0 deg | tt | met |
| Beam register bench, states checked, unknowns after reset | 0, 16, 0 | 0, 16, 0 | RTL | met |
| Beam register flow: routing violations, setup / hold slack, 5 % derate | 0, at least 0 ns | 0; 5.30 / 0.121 ns slow, 6.17 / 0.120 ns fast | slow, fast | met |
| Switching 0, 8, 0, 4: unit VCE bound / CE VCE (project rows) | 1.5 V / 0.4 V | 1.41 V / 0.74 V | ff_hot / ss_hot | met |
| Kick ringing left after 0.7 ns (project row) | at most 0.5 | 0.02 | ss_hot | met |
| Drawn core: DRC, LVS, RMS phase error at 79 GHz, RMS gain error (core.toml) | 0, match, 11 deg, 2 dB | 0, match, 5.7 deg, 0.62 dB | ss_hot | met |
| Stretch: RMS phase error at 79 GHz, tt | at most 6 deg | 4.1 deg | tt | met |
| Stretch: noise figure, tt | at most 11 dB | 18.5 dB | tt | missed |
| Stretch: I/Q phase imbalance under mismatch, 3 sigma (target 10 deg) | no limit | 10.6 deg | tt | target missed, listed |

That run gave SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the phase shifter (31 of 32
spec items met; the noise row, the one miss, is listed in `signoff/pending`; the three planted
faults, in the Q balun, the VGA's degeneration and the beam register's break phase, all caught),
exit 0, in 31 minutes 58 s on 8 cores. That is over the 30-minute aim and is listed in
`signoff/pending`: the model bench adds about 2.5 minutes a corner and its planted fault reruns
it at every corner. The clean-clone run of ebf665f, before the model and the flow, took 20 minutes
34 s, after the benches with static bits came to hold the off lines through resistors and the
function and mismatch benches moved to the KLU solver (design note, section Benches); the earlier
runs of 7d56ab2 and 29adb04 gave the same transistor figures in 36 minutes 50 s and 42 minutes 58 s. The datasheet (doc/datasheet.rst) has every figure at every corner,
the design note (doc/design_note.rst) the gain, noise and compression of each block and the
analysis of noise against compression, and the failure notes (doc/failures.rst) the attempts
behind them.

## Set-up

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with
XSPICE and the Icarus co-simulation library, Icarus Verilog, xschem, Magic, KLayout, Yosys, OpenROAD and
OpenROAD-flow-scripts (`FLOW_HOME`, default `/opt/orfs/flow`), GNU make, Python 3 and the project's sign-off tool `signoff`. Two commands do the rest, the Python packages included:

| Command | What it does |
|---|---|
| `make typ` | netlists the leaf cells, simulates S-parameters of the 16 states at typical and prints the constellation, the average gain and the RMS gain and phase errors |
| `make core` | draws iq_core and vga_matrix (layout/core.tcl in Magic), then runs `signoff run signoff/core.toml`: DRC, LVS, extraction and the two rows on the extracted leaves at every corner |
| `make budget` | simulates the budget, noise and compression benches at the five corners into build/budget and prints the gain, noise and compression table of each block (doc/budget.py) |
| `make corners` | what `make typ` prints, at each of the five corners, then the I/Q phase imbalance and RMS phase error of the 12 fixed-seed mismatch samples at typical (doc/corners.rst) |
| `make compression` | the compression bench at every corner: the whole chain's gain drop at -12 dBm, each stage's peak signal current against its bias and every HBT's VCE under the tone |
| `make model` | the model bench at every corner: AC and stepped tones of the whole circuit, the fit of each block, the Verilog-A model (model/phasor.va) compiled with OpenVAF and checked against the circuit, its input P1dB at 79 GHz and its agreement of RMS phase error (doc/model.rst) |
| `make p1db` | fits the model at every corner, sweeps its compression at 76 to 81 GHz in every state and writes doc/p1db.rst (doc/p1db.py), failures too |
| `make flow` | runs the beam register through the stock OpenROAD flow into build/flow (flow/run.sh), then times the routed block at the slow and fast library corners with a 5 % derate and prints the routing violations and the four slacks |
| `make check` | what CI runs: builds everything from source, runs the Python tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

Both install the Python packages that the measurement code and its tests import (numpy,
scipy, scikit-rf, matplotlib and pytest, from PyPI) on their first run. CI runs `.ci/run`, which checks
the tools and calls `make check`.

## Sign-off

The project needs `signoff`, its sign-off tool, which judges what the project builds against the
specification's locked limits (`signoff/phasor.limits.toml`, included by `signoff/phasor.toml`).
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, each row with its reason. While designing,
`signoff sim signoff/phasor.toml BENCH --corner tt` runs one bench at one corner.

## CI time

`.ci/run` installs what it uses, the Debian packages where missing (make, patch, git, perl and
time) and the Python packages, checks the tools that come with the machine, runs `make check`, and
prints its wall time and its CPU time, its children's user and system time included, at the end
of every run, whatever its exit status.

A run of `make check` simulates each bench below at the five corners, the mismatch bench's 12
samples at tt, the model bench again at five corners for the VGA degeneration fault, and the .sp
bench again at five corners for the Q balun fault and for `signoff/core.toml`; the logic bench and
the flow run once. CPU time of one bench at one corner, in seconds, from single-bench runs
`signoff sim signoff/phasor.toml BENCH --corner CORNER -j 1` on the extracted core, on this machine
with other work on its other cores. The kick, .sp, stability, noise and model benches were run on
commit d8538ba, the mismatch bench on 9351c48, whose decks differ from it in comments only, and the
others, whose decks neither changed, on commit 8ddadff.

| Bench | tt | ss_hot | Runs in CI |
|---|---|---|---|
| function | 206 | 219 | 5 |
| compression | 126 | 143 | 5 |
| kick | 80 | 93 | 5 |
| model | 68 | 94 | 10 |
| headroom | 32 | 43 | 5 |
| switching | 30 | 35 | 5 |
| noise | 26 | 34 | 5 |
| stab | 24 | 37 | 5 |
| sp | 27 | 31 | 15 |
| rails | 20 | 17 | 5 |
| power | 5 | 6 | 5 |
| budget | 5 | 5 | 5 |
| mismatch, a sample | 88 | - | 12 |
| logic | 0.1 | - | 1 |
| flow | 120 | - | 1 |

With the kick, .sp, stability, noise and model benches at all five corners as run, the others at
the mean of tt and ss_hot, and the mismatch bench's 12 samples as run (1058 s), these add up to
about 92 CPU-minutes (simulations 89, flow 2, build and pytest 0.4, the core's DRC and LVS 0.4,
from `signoff run signoff/core.toml --only drc,lvs`); the extractions and the crossed-collectors
fault were not measured. The same sum before this change gives about 115, in which the kick bench
took 1667 s for its five corners and two mismatch samples 203 s. The clean-clone run of b9726b9
took 174 to 191 CPU-minutes, so a clean-clone run now would take about 140 to 155, over the 120
aimed at; the function, mismatch, model (twice, with its fault) and compression benches take 70 %
of it. These are single-bench figures: a clean-clone run of `.ci/run` will replace them.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | leaf cells as xschem schematics (iq_core, vga_gm, vga_matrix, buffer, bias), upper levels as SPICE (iqgen, vga, combiner, phasor), and the lumped passives |
| benches/ | the ngspice decks of every bench, their measurement scripts, and the block benches in benches/blocks |
| flow/ | the beam register's OpenROAD flow: its configuration, SDC, tracks and routing layer settings, the timing script, and flow/run.sh, which runs and times it |
| rtl/, tb/ | the beam register, its self-checking bench and the co-simulation driver |
| model/ | the behavioural Verilog-A model of the phase shifter, whose parameters the model bench fits at each corner |
| phasor/ | measurement code: Touchstone reading, constellation figures, mu, tone phase, headroom, and the model's fit |
| tests/ | pytest tests; inputs made here in tests/cases; planted faults in tests/faults |
| layout/ | the drawn core: layout/core.tcl draws iq_core and vga_matrix in Magic from the kit's cells and the PCells that layout/pcells.py makes in KLayout |
| signoff/ | the sign-off configurations (phasor, and core for the drawn leaves), the locked limits and the pending list |
| doc/ | design note, datasheet, design review table, failure notes, and the block and sp runs at the crossings beyond the corners |
