Design note
===========

drift-phasor is an active vector-modulator phase shifter. An I/Q generator splits the input into
two signals in quadrature, two variable-gain amplifiers weight them with signed steps, and their
output currents add in a shared load. This note records why the circuit uses HBT cascodes, a
2.5 V supply and lumped passives.

HBT cascodes
------------

At 79 GHz the stage gain of a transistor is set by fT/f. The npn13G2 reaches about 290 GHz at
the 1.75 to 2 mA of the CE stages with Nx = 2, against well under 200 GHz for the kit's MOS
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

Every stack is 0.2 V of emitter degeneration, a CE HBT, a CB HBT and an inductive load with
almost no DC drop, so the two collector-emitter voltages share vcc less 0.2 V. With the CB
emitters held near 1.2 to 1.3 V this gives each HBT about 1.0 to 1.3 V at 2.5 V, at least 0.4 V
at 2.3 V and -40 C, and at most 1.5 V at 2.7 V, inside the npn13G2's 1.6 V limit. A higher supply would
need a third device in each stack or would exceed the limit; a lower one would leave the CE
device near saturation at cold. The CB base rails then sit near vcc and are driven by PMOS
replica loops, which may saturate at 2.3 V and cold, where the window for the CB emitters widens.

Lumped passives
---------------

The coupler, the baluns and the match inductors are lumped models with a quality factor of 15 at
79 GHz (a series resistance of omega L / 15 in each winding), kept outside the drawn core in
circuits/passives.spice. At 79 GHz the needed inductances are 40 to 450 pH, which are single-turn
or stacked spirals of 30 to 50 um, much smaller than a quarter-wave line (about 500 um on the
back-end oxide). The lumped models let the design proceed before electromagnetic models of the
drawn spirals exist, and the Q of 15 is a conservative figure for such spirals on the kit's
thick top metals. Their capacitors, DC blocks and bypasses are the kit's MIM devices.
