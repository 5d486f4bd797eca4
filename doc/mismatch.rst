I/Q imbalance under mismatch
============================

The I/Q phase imbalance of drift-phasor is the angle between the Q axis (half the difference of
states 4 and 12) and the I axis (half the difference of states 0 and 8) at 79 GHz, less 90
degrees. Under mismatch it is set by the VGA input stages, not by the I/Q generator's transistors.
Each VGA's CE pair is part of the capacitance of a resonant interstage (the secondary of B_I or
B_Q), so an area error in any transistor of a pair detunes that path's interstage alone and
rotates I against Q. Each side of the pair is therefore two Nx = 1 units behind a 25 fF series
capacitor, with the secondaries at 600 pH (Candidate changes below).

How the kit models mismatch
---------------------------

The mismatch bench takes the kit's ``_mismatch`` sections of every model library at tt and draws
one sample a run, with the seed set to the sample number (1 to 12). Every instance draws its own
errors once a run, and by signoff's manual the draw holds across the bench's ``alterparam`` and
``reset``.

.. list-table::
   :header-rows: 1

   * - Device
     - Parameter drawn
     - One sigma
   * - npn13G2
     - emitter area factor, which scales the saturation and leakage currents, the junction
       capacitances and the inverse of every series resistance
     - 10 % for every instance whatever its Nx; beta and the transit time are not drawn
   * - rppd
     - sheet resistance, width and length
     - 1.5 % divided by the square root of the area in square microns, and 0.01 um on each
       dimension (0.37 % for the 33 ohm swamping resistors, 0.18 % for R_u)
   * - cap_cmim, cap_rfcmim
     - area capacitance
     - 1 % divided by the square root of the area in square microns (0.06 % for 16 um squares)
   * - sg13_hv_nmos, sg13_hv_pmos
     - threshold and mobility
     - 7 mV and 0.5 % (nmos), 4.5 mV and 0.4 % (pmos), each divided by the square root of W L in
       square microns

Sensitivity
-----------

The study below is of the first cut, with one Nx = 2 transistor a side and the base on the
secondary. Each device was moved by one sigma of its own mismatch model, one at a time, with every
other device at its nominal draw, and the imbalance was recomputed from states 0, 4, 8 and 12 at tt
(schematic, a flat scratch copy of the mismatch bench with the kit's mismatch libraries, mm_ok
turned off on every instance and the drawn parameter set with ``alter``). Every kit device of the
I/Q generator, both VGA input stages and the bias block was moved (159 devices, MOS threshold and
mobility separately), and every HBT and R_u of the I matrix in all 16 states (45 devices). The
combiner and buffer act on I and Q together and cannot move a relative phase, so they were left
out. A contribution is the root sum square of its devices' shifts.

.. list-table::
   :header-rows: 1

   * - Device or group
     - Shift for one sigma
     - Contribution to the imbalance's sigma
   * - VGA CE pair, Q path (Qa and Qb)
     - 3.26 deg each
     - 4.60 deg
   * - VGA CE pair, I path (Qa and Qb)
     - 3.08 deg each
     - 4.36 deg
   * - Q3, CB on the through port
     - 1.35 deg
     - 1.35 deg
   * - Q4, CB on the coupled port
     - 0.96 deg
     - 0.96 deg
   * - both gain matrices (60 unit HBTs, 30 R_u; the I matrix times the square root of 2)
     - under 0.05 deg each
     - 0.22 deg, and 0.56 deg added to the RMS phase error
   * - Q2, isolated port
     - 0.18 deg
     - 0.18 deg
   * - VGA degeneration and emitter resistors, both paths
     - under 0.09 deg each
     - 0.18 deg
   * - coupler MIMs
     - under 0.08 deg each
     - 0.11 deg
   * - Q1, input
     - 0.06 deg
     - 0.06 deg
   * - bias block, all 115 device parameters, the mirrors feeding Q1 and Q2 included
     - under 0.03 deg each
     - 0.04 deg
   * - swamping resistors, base feeds, emitter resistors, bypass and tap MIMs of the I/Q generator
     - under 0.03 deg each
     - 0.03 deg
   * - total
     -
     - 6.56 deg (3 sigma 19.7 deg)

The total agrees with the 12-sample run below (a sigma of 5.5 deg from 12 samples). An area
error in either transistor of a VGA pair moves that path by about 3 degrees and 0.48 dB together,
because 79 GHz sits on the low side of the interstage's peak (near 83 GHz at tt). The unit
mismatch of the matrices moves a state's weight by about 3 % of a unit, which is under 0.1 degree
of RMS phase error a device. The hand estimate of the beta term, which the kit does not draw, is
in the datasheet's Mismatch section (about 0.4 degree RMS).

Candidate changes
-----------------

The same one-sigma method, with the VGA pair's and the CB transistors' shifts only (the Q path
taken equal to the I path), rated these changes at tt. The gain is the mean over states 0, 4, 8
and 12.

.. list-table::
   :header-rows: 1

   * - Change
     - Sigma of the imbalance
     - Gain at 79 GHz
   * - none
     - 6.4 deg
     - 9.5 dB
   * - VGA CE pair, Q3 and Q4 each as two Nx = 1 instances
     - 4.6 deg
     - 9.7 dB
   * - VGA CE pair at Nx = 1, secondary of B_I and B_Q 404 pH
     - 1.3 deg
     - 3.0 dB
   * - VGA CE pair at Nx = 1, secondary 500 pH
     - 2.3 deg
     - 5.2 dB
   * - VGA CE pair at Nx = 1, secondary 600 pH
     - 4.0 deg
     - 7.3 dB

The shift follows the interstage's gain, because the phase error of a resonant node is its
impedance times the change of capacitance, and the VGA's gain is that impedance times its
transconductance. A smaller CE device at the same current (Nx = 1 still reaches 345 GHz of fT at
1.75 mA, against 300 GHz at Nx = 2) lowers the error for a given gain only by about a quarter,
and doubles the base resistance. Splitting a device into two instances halves the variance only
because the kit draws one area error per instance whatever its Nx. None of these changes meets a
3 sigma of 10 degrees at an unchanged gain.

The same method on the extracted core (iq_core and vga_matrix extracted, every HBT of both VGA
pairs, Q3 and Q4 moved, the Q path measured on its own) rated the three changes that were then
built and run. Gains are the mean over states 0, 4, 8 and 12 at 79 GHz.

.. list-table::
   :header-rows: 1

   * - Change
     - Sigma of the imbalance
     - Gain, tt
     - Gain, ss_hot
   * - none
     - 5.19 deg (I pair 3.44, Q pair 3.65, Q3 1.18, Q4 0.57)
     - 3.09 dB
     - -2.90 dB
   * - each VGA CE transistor as two Nx = 1 units
     - 3.78 deg
     - 3.11 dB
     -
   * - 25 fF in series with each VGA base, secondaries 600 pH
     - 3.73 deg
     - 3.01 dB
     - -2.43 dB
   * - both
     - 2.87 deg (I pair 1.64, Q pair 1.78, Q3 1.33, Q4 0.75)
     - 3.02 dB
     -

The series capacitor was sized by a sweep of the shift that a one-sigma area error of one I-path
transistor gives, against the gain. The phase error of a resonant node is its impedance times the
change of capacitance it sees; a series capacitor C_s before a base capacitance C_b passes the
fraction (C_s / (C_s + C_b)) squared of the change, while the gain falls only by C_s / (C_s + C_b),
and a larger secondary wins that back with its higher impedance.

.. list-table::
   :header-rows: 1

   * - Interstage
     - Secondary
     - Shift for one sigma
     - Gain, tt
     - Gain, ss_hot
   * - base on the secondary
     - 404 / 480 / 540 pH
     - 2.43 / 4.02 / 5.37 deg
     - 3.09 / 5.35 / 6.67 dB
     - -2.90 dB at 404 pH
   * - 150 fF (10 um square) in series
     - 430 pH
     - 2.29 deg
     - 3.20 dB
     -
   * - 97 fF (8 um) in series
     - 450 pH
     - 2.22 deg
     - 3.25 dB
     -
   * - 55 fF (6 um) in series
     - 490 pH
     - 2.04 deg
     - 3.25 dB
     - -2.57 dB
   * - 38 fF (5 um) in series
     - 500 / 530 pH
     - 1.53 / 1.89 deg
     - 2.32 / 3.22 dB
     - -3.07 / -2.46 dB
   * - 25 fF (4 um) in series
     - 580 / 600 / 620 pH
     - 1.43 / 1.63 / 1.86 deg
     - 2.46 / 3.01 / 3.56 dB
     - -2.82 / -2.43 dB / not run
   * - 14 fF (3 um) across the base pair
     - 220 pH
     - 0.90 deg
     - 3.88 dB
     - -5.99 dB
   * - 6 fF (2 um) across the base pair
     - 300 pH
     - 4.73 deg
     - 8.76 dB
     -

A fixed capacitor across the pair adds to the node what the secondary must then lose, so at the
same tuning it leaves the impedance and the shift as they were. Its one low shift came with the
passband moved below 79 GHz, where the ss_hot passband falls further and the gain there drops 3
dB. 25 fF with 600 pH was taken: it holds the gain at tt and adds 0.5 dB at ss_hot. The secondary
was held at 600 pH or less, the largest the first study had tried.

Results
-------

Each row is one run of ``signoff sim signoff/phasor.toml mismatch --corner tt`` (12 samples,
seeds 1 to 12, iq_core and vga_matrix extracted, the other leaves from their schematics). A change
of the instance list changes the errors drawn for the VGA pairs, so the samples of different rows
are different draws; Q3 and Q4, drawn before the VGAs, keep theirs.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Mean of the imbalance
     - 3 sigma about the mean
     - Worst RMS phase error
   * - one Nx = 2 device a side (commit 3779b2f)
     - -0.3 deg
     - 16.3 deg
     - 8.9 deg (sample 3, imbalance -8.1 deg)
   * - two Nx = 1 units a side
     - -1.4 deg
     - 11.6 deg
     - 8.9 deg (sample 3, imbalance -8.2 deg)
   * - 25 fF series capacitors, 600 pH
     - -2.7 deg
     - 12.6 deg
     - 9.5 deg (sample 2, imbalance -8.1 deg)
   * - both, adopted
     - -1.5 deg
     - 10.8 deg
     - 9.1 deg (sample 3, imbalance -8.3 deg)
   * - both, with the headroom changes of the failure notes (make corners, commit 1272496)
     - -1.5 deg
     - 10.6 deg
     - 9.0 deg (sample 3, imbalance -8.3 deg)

With the adopted circuit the samples' RMS phase errors run from 2.4 to 9.1 degrees, and three of
the twelve exceed 6 degrees, all with an imbalance below -3.5 degrees. Sample 3 draws Q3 at 0.76 of
its area, -2.4 sigma, worth about -3 degrees by itself, and its I pair's units low and its Q pair's
high. Neither target, a 3 sigma under 10 degrees and every sample under 6 degrees, is met.
