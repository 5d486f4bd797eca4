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
one strobe. Beyond the specification, a fifth state bit, fine, gives 32 states 11.25 degrees apart,
and a standby bit, applied by the same strobe as pd, turns the whole phase shifter off and wakes it
already steered.

```
rfin -- Cdc -- Lg -- Q1 --[p1  coupler  p2]-- Q3 -- B_I ==> vga_i ==+
                     Q2 --[p4           p3]-- Q4 -- B_Q ==> vga_q ==+==> B_C ==> buffer ==> B_OUT -- rfout
iref --> bias --> mirrors and regulated rails        beam_reg --> off_i[8:0], off_q[8:0] --> matrix switches
          ^                                                   |
          +------------------------- pd ----------------------+
```

## Results

Every figure comes from one run of `.ci/run` (`make check`, so `signoff run` on `signoff/core.toml`
and `signoff/phasor.toml`) in a fresh clone of commit 5546c16, with iq_core and vga_matrix
extracted from the drawn core (capacitance only), the other leaves from their xschem schematics,
SPICE upper levels and lumped passives with Q = 15. The VCE rows come from a like run in a fresh
clone of commit 95bd42e, whose output balun's centre tap is fed through 34 ohm, and which read
every other row as printed here; each VCE is read between the HBT's collector and emitter
terminals. The input P1dB and the model's agreement come from the Verilog-A model, fitted at each
corner in the same run; every other figure comes from the transistors. Worst over the five corners
unless a corner is named.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Average gain at 79 GHz | at least -3 dB | +0.4 dB (+5.1 dB at tt, +7.1 dB at ff_cold) | ss_hot | met |
| RMS phase error at 76 / 79 / 81 GHz | at most 11 deg | 5.7 / 4.4 / 4.6 deg | ss_hot | met |
| RMS gain error, 76 to 81 GHz | at most 2 dB | 0.61 dB | ss_cold | met |
| S11, 76 to 81 GHz, every state | at most -7 dB | -10.3 dB (-12.9 dB at tt) | ff_cold | met |
| Average noise figure at 79 GHz | at most 14 dB | 19.0 dB (15.3 dB at tt, 12.9 dB at ff_cold) | ss_hot | missed, listed |
| Input P1dB at 79 GHz, average of 16 states, on the model | at least -12 dBm | -10.4 dBm (-8.1 dBm at tt) | ss_cold | met |
| Model against extracted circuit, RMS phase error at 79 GHz | at most 2 deg | 0.64 deg | ss_hot | met |
| Gain drop at -12 dBm against -30 dBm, 79 GHz (project row) | at most 0.7 dB | 0.64 dB | ss_cold | met |
| Gain of the -30 dBm tone against .sp (project row) | at most 0.3 dB | 0.031 dB | ff_hot | met |
| Highest / lowest HBT VCE under the -12 dBm tone (project rows) | 1.5 V / 0.4 V | 1.47 V / 0.54 V | ff_cold / ss_hot | met |
| Power at tt | at most 80 mW | 39.3 mW (15.7 mA from 2.5 V) | tt | met |
| Highest / lowest HBT VCE, no tone | 1.5 V / 0.4 V | 1.41 V / 0.54 V | ff_hot / ss_hot | met |
| Highest reverse VEB (project row) | at most 1.6 V | 1.39 V | ff_cold | met |
| Edwards-Sinsky mu, 1 to 200 GHz | at least 1 | 1.08, at 1 GHz | every corner | met |
| VGA loop damping, 1 to 200 GHz (project row) | at least 0.03 | 0.067 | ff_cold | met |
| Rail loop phase margin, six loops | at least 45 deg | 55.7 deg | ff_hot | met |
| Function, 16 states through the beam register | at most 11.25 deg | 3.5 deg at tt, 7.5 deg worst | ss_hot | met |
| RMS phase error at 79 GHz, 12 mismatch samples | at most 11 deg | 6.6 deg | tt | met |
| Beam register bench, states checked, unknowns after reset | 0, at least 16, 0 | 0, 32, 0 | RTL | met |
| Beam register flow: routing violations, setup / hold slack, 5 % derate | 0, at least 0 ns | 0; 5.10 / 0.099 ns slow, 6.09 / 0.125 ns fast | slow, fast | met |
| Switching 0, 8, 0, 4: unit VCE bound / CE VCE (project rows) | 1.5 V / 0.4 V | 1.42 V / 0.74 V | ff_hot / ss_hot | met |
| Kick ringing left after 0.7 ns (project row) | at most 0.5 | 0.014 | ss_hot | met |
| Drawn core: DRC, LVS, RMS phase error at 79 GHz, RMS gain error (core.toml) | 0, match, 11 deg, 2 dB | 0, match, 4.4 deg, 0.61 dB | ss_hot, ss_cold | met |
| Stretch: RMS phase error at 79 GHz, tt | at most 6 deg | 2.0 deg | tt | met |
| Stretch: noise figure, tt | at most 11 dB | 15.3 dB | tt | missed |
| Stretch: I/Q phase imbalance under mismatch, 3 sigma (target 10 deg) | no limit | 8.5 deg about a mean of -0.75 deg | tt | target met |

Beyond the specification, the same run judges the two modes with project rows:

| Mode row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Fine steps: RMS phase error at 79 GHz, 32 states | at most 5.6 deg at tt | 2.46 deg (4.49 deg at ss_hot, printed) | tt | met |
| Fine steps: RMS gain error, 76 to 81 GHz, 32 states | at most 2 dB | 0.61 dB | ss_cold | met |
| Fine steps through the beam register: RMS phase error, drift between windows | 5.6 deg, 1 deg at tt | 2.45 deg, 0.026 deg | tt | met |
| Model against circuit, 32-state RMS phase error at 79 GHz | at most 2 deg | 0.30 deg | ss_hot | met |
| Model against circuit, noise figure at 79 GHz | at most 0.5 dB | under 1e-8 dB, as the density is fitted to it | every corner | met |
| Standby supply current, vcc and logic rail | 20 uA at tt, 100 uA | 2.33 uA at tt, 4.74 uA | ff_hot | met |
| Wake-up to 0.5 dB and 2 deg of .sp at 79 GHz, after 0.6 us of standby | at most 1 us | 1.4 us (0.3 to 0.7 us at the other corners) | ss_hot | missed, listed |
| Highest VCE over 1 uA while pd moves | at most 1.5 V | 2.82 V | ff_cold | missed, listed |
| Lowest VCE over 10 uA while pd moves | at least 0.4 V | 0.11 V | ff_hot | missed, listed |
| Highest reverse VEB while pd moves | at most 1.6 V | 1.67 V | ff_cold | missed, listed |

That run gave SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the phase shifter (41 of 46
spec items met; the noise row and four of the six standby rows, the misses, are listed in
`signoff/pending`; the four planted faults, in the Q balun, the VGA's degeneration, the beam
register's break phase and the standby switch of the vref_mx feeds, all caught), exit 0, in
19 minutes 31 s on 8 cores and 96 CPU-minutes. The noise figure holds at ff_cold only. By the
dynamic-range budget (design note, and the failure notes' attempt 6) the best gain distribution
at each corner would reach the 148.2 dB Hz at which both the noise and the P1dB rows hold with no
margin at every corner, and the row figures themselves reach it at every corner but ss_cold, 0.1
dB short; no one distribution set by ratios places the gain at its best at every corner. The
worst mismatch sample's RMS phase error, 6.6 degrees, is over the project's 6-degree target and
stays listed. In standby the phase shifter draws under 5 uA and wakes within 0.7 us at four corners
after 0.6 us of standby, and more slowly after a longer one; at ss_hot the mx rail's replica holds
the phase 2.2 degrees off at 1 us, and while pd moves the bias devices start with more than 1.5 V
across them, rail replicas saturate for some nanoseconds and the off matrix units see up to 1.67 V
of reverse VEB at the fast corners (design note, Standby, and failure notes). The datasheet
(doc/datasheet.rst) has every figure at every corner, the design note (doc/design_note.rst) the
gain, noise and compression of each block, the dynamic-range budget, the VGA interstage and the
modes, and the failure notes (doc/failures.rst) the attempts behind them.

## Set-up

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with
XSPICE and the Icarus co-simulation library, Icarus Verilog, xschem, Magic, KLayout, Yosys, OpenROAD and
OpenROAD-flow-scripts (`FLOW_HOME`, default `/opt/orfs/flow`), GNU make, Python 3 and the project's sign-off tool `signoff`. Two commands do the rest, the Python packages included:

| Command | What it does |
|---|---|
| `make typ` | netlists the leaf cells, simulates S-parameters of the 16 states and of the odd fine states at typical and prints both constellations, the 16-state one and the 32-state one, with the average gain and the RMS gain and phase errors of each |
| `make core` | draws iq_core and vga_matrix (layout/core.tcl in Magic), then runs `signoff run signoff/core.toml`: DRC, LVS, extraction and the two rows on the extracted leaves at every corner |
| `make budget` | simulates the budget, noise and compression benches at the five corners into build/budget and prints the gain, noise and compression table of each block (doc/budget.py) |
| `make corners` | what `make typ` prints, at each of the five corners, then the I/Q phase imbalance and RMS phase error of the 12 fixed-seed mismatch samples at typical, first in the 16 states and then in the 32 fine states (doc/corners.rst) |
| `make compression` | the compression bench at every corner: the whole chain's gain drop at -12 dBm, each stage's peak signal current against its bias and every HBT's VCE under the tone |
| `make model` | the model bench at every corner: AC, noise and stepped tones of the whole circuit in the 16 states and AC in the odd fine states, the fit of each block, the Verilog-A model (model/phasor.va) compiled with OpenVAF and checked against the circuit, its input P1dB at 79 GHz and its agreement with the circuit in RMS phase error over the 16 states and the 32 fine states and in noise figure (doc/model.rst) |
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

`.ci/run` installs what it uses (the Debian packages make, patch, git, perl and time where missing,
and the Python packages), checks the tools that come with the machine, runs `make check`, and
prints its wall time and its CPU time, its children's user and system time included, at the end
of every run, whatever its exit status.

The clean-clone run of commit 5546c16 took 19 minutes 31 s on 8 cores and 96 CPU-minutes (5761 s).
A run of `make check` simulates each bench below at the five corners where its rows ask for them,
the mismatch bench's 12 samples, function_fine and power at tt only, the model bench again at five
corners for the VGA degeneration fault, the .sp bench again at five corners for the Q balun fault
and for `signoff/core.toml`, and the standby bench again at tt for its fault; the logic bench and
the flow run once. The fine-mode mismatch bench and the budget bench are not in CI. The table
gives each bench's runs in that clean-clone run, from `python3 doc/bench_times.py build/signoff`:
the wall time of a run is read from its run folder, from the first file that signoff writes to
the last that the run or its post writes. Each run is one ngspice thread and signoff ran at most
eight at once on the eight cores with nothing else on the machine, so a run's wall time stands for
its CPU time; the runs add up to 5710 s against the 5761 CPU-seconds that `.ci/run` measured,
which also holds the build, the tests and signoff's own work.

| Bench | Where | Runs | Wall time of its runs, s |
|---|---|---|---|
| function | phasor | 5 | 886 |
| model | phasor, fault vga_degeneration_bypassed | 5 | 565 |
| model | phasor | 5 | 553 |
| compression | phasor | 5 | 515 |
| standby | phasor | 5 | 413 |
| kick | phasor | 5 | 355 |
| mismatch | phasor | 12 | 346 |
| loop | phasor | 5 | 329 |
| function_fine | phasor | 1 | 307 |
| sp | phasor | 5 | 248 |
| sp | core | 5 | 229 |
| sp | phasor, fault q_balun_reversed | 5 | 195 |
| headroom | phasor | 5 | 148 |
| noise | phasor | 5 | 131 |
| stab | phasor | 5 | 125 |
| switching | phasor | 5 | 115 |
| rails | phasor | 5 | 89 |
| standby | phasor, fault vref_mx_feed_left_on | 1 | 80 |
| flow | phasor | 1 | 78 |
| power | phasor | 1 | 2 |
| logic | phasor | 1 | 0 |
| logic | phasor, fault break_before_make | 1 | 0 |
| all | | 93 | 5710 |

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
