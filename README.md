# drift-phasor

drift-phasor is a 4-bit active vector-modulator phase shifter for the 76 to 81 GHz receive path
of an automotive radar, on IHP SG13G2 with npn13G2 HBTs. Sixteen states step the phase by
22.5 degrees. The input transistor of a single-input, double-output HBT cascode drives a lumped
coupled-inductor quadrature coupler whose through and coupled ports are the emitters of two
common-base transistors, so the I and Q signals leave the I/Q generator with gain. Two
differential VGAs weight I and Q with signed steps through a common-base gain matrix, their
output currents add in a shared load, and a cascode buffer drives the 50 ohm output. A
double-buffered beam register in sg13g2_stdcell turns the 4-bit state into the matrix controls on
one strobe.

```
rfin -- Cdc -- Lg -- Q1 --[p1  coupler  p2]-- Q3 -- B_I ==> vga_i ==+
                     Q2 --[p4           p3]-- Q4 -- B_Q ==> vga_q ==+==> B_C ==> buffer ==> B_OUT -- rfout
iref --> bias --> mirrors and regulated rails        beam_reg --> off_i[8:0], off_q[8:0] --> matrix switches
```

## Results

RESULTS_TABLE

## Set-up

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with
XSPICE and the Icarus co-simulation library, Icarus Verilog, xschem, GNU make, Python 3 and the
project's sign-off tool `signoff`. Two commands do the rest:

| Command | What it does |
|---|---|
| `make typ` | netlists the leaf cells, simulates S-parameters of the 16 states at typical and prints the constellation, the average gain and the RMS gain and phase errors |
| `make check` | what CI runs: builds everything from source, runs the Python tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`python3 -m pip install numpy scikit-rf matplotlib pytest` installs the Python packages that the
measurement code and its tests import; `.ci/run` does this and then calls `make check`.

## Sign-off

The project needs `signoff`, its sign-off tool, which judges what the project builds against the
specification's locked limits (`signoff/phasor.limits.toml`, included by `signoff/phasor.toml`).
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, each row with its reason. While designing,
`signoff sim signoff/phasor.toml BENCH --corner tt` runs one bench at one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | leaf cells as xschem schematics (iq_core, vga_gm, vga_matrix, buffer, bias), upper levels as SPICE (iqgen, vga, combiner, phasor), and the lumped passives |
| benches/ | the ngspice decks of every bench, their measurement scripts, and the block benches in benches/blocks |
| rtl/, tb/ | the beam register, its self-checking bench and the co-simulation driver |
| phasor/ | measurement code: Touchstone reading, constellation figures, mu, tone phase, headroom |
| tests/ | pytest tests; inputs made here in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design note, datasheet, design review table and failure notes |
