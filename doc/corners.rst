Corners
=======

``make corners`` runs the S-parameter bench of the 16 states at each of the five corners of the
specification and prints, for each, what ``make typ`` prints at typical: the sign-off tool's rows
for the ``sp`` bench, then the constellation at 79 GHz with the average gain, the RMS gain and
phase errors and the I/Q phase imbalance. It then runs the mismatch bench at tt with 12
fixed-seed samples, the samples of the rows ``rms_phase_79_mismatch`` and
``iq_imbalance_mismatch``, and prints each sample's RMS phase error and I/Q phase imbalance at
79 GHz with the mean and 3 sigma of the imbalance (sigma is the sample standard deviation). A
failed row is printed and the sweep goes on; the target exits non-zero if any step failed. Each
run's deck and log stay under ``build/corners``.

The run below is ``make corners`` at commit 7bb6d70, on the schematic (xschem leaf netlists,
SPICE upper levels, lumped passives with Q = 15); nothing in it is extracted or comes from a
model. It predates the drawn core and the common-base buffer, so its figures are those of the
first cut; the present circuit's figures at every corner and under mismatch, from the clean-clone
run of commit 0b008ce with the drawn core extracted, are in the datasheet. ``make corners`` was not
run again on the present circuit.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Average gain at 79 GHz
     - RMS gain error at 79 GHz
     - RMS phase error at 76 / 79 / 81 GHz
     - Worst S11, 76 to 81 GHz
     - I/Q phase imbalance
     - sp rows
   * - tt
     - 10.10 dB
     - 0.33 dB
     - 4.19 / 2.58 / 2.74 deg
     - -12.62 dB
     - -0.51 deg
     - 7 met
   * - ss_cold
     - 4.14 dB
     - 0.29 dB
     - 4.09 / 1.54 / 2.79 deg
     - -18.76 dB
     - +0.25 deg
     - 7 met
   * - ss_hot
     - 0.77 dB
     - 0.29 dB
     - 5.20 / 2.34 / 2.14 deg
     - -17.20 dB
     - -1.57 deg
     - 7 met
   * - ff_hot
     - 13.51 dB
     - 0.43 dB
     - 2.76 / 1.92 / 2.56 deg
     - -9.18 dB
     - +1.62 deg
     - 7 met
   * - ff_cold
     - 13.70 dB
     - 0.49 dB
     - 2.99 / 1.90 / 2.51 deg
     - -8.54 dB
     - +3.72 deg
     - 7 met

The seven rows are gain_79, rms_phase_76, rms_phase_79, rms_phase_81, rms_gain, s11 and the
stretch row rms_phase_79_stretch; none failed. The lowest average gain, 0.77 dB at ss_hot, is
3.8 dB above the row's -3 dB, and the worst S11, -8.54 dB at ff_cold, 1.5 dB inside its -7 dB.

Constellations
--------------

At tt::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0           9.58       0.00      +0.00
        1  +3, +1          10.15      19.65      -2.85
        2  +2, +2          10.57      41.67      -3.33
        3  +1, +3          10.18      65.69      -1.81
        4  +0, +3           9.63      89.49      -0.51
        5  -1, +3          10.13     109.10      -3.40
        6  -2, +2          10.49     131.41      -3.59
        7  -3, +1          10.10     155.88      -1.62
        8  -3, +0           9.58     180.00      -0.00
        9  -3, -1          10.15     199.65      -2.85
       10  -2, -2          10.57     221.67      -3.33
       11  -1, -3          10.18     245.69      -1.81
       12  +0, -3           9.63     269.49      -0.51
       13  +1, -3          10.13     289.10      -3.40
       14  +2, -2          10.49     311.41      -3.59
       15  +3, -1          10.10     335.88      -1.62

    average gain at 79 GHz        10.10 dB
    RMS gain error at 79 GHz       0.33 dB
    RMS phase error at 76 GHz      4.19 deg
    RMS phase error at 79 GHz      2.58 deg
    RMS phase error at 81 GHz      2.74 deg
    worst S11, 76 to 81 GHz      -12.62 dB
    I/Q phase imbalance           -0.51 deg

At ss_cold::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0           3.63       0.00      +0.00
        1  +3, +1           4.09      20.80      -1.70
        2  +2, +2           4.50      43.53      -1.47
        3  +1, +3           4.21      67.38      -0.12
        4  +0, +3           3.79      90.25      +0.25
        5  -1, +3           4.24     110.25      -2.25
        6  -2, +2           4.54     132.47      -2.53
        7  -3, +1           4.12     156.46      -1.04
        8  -3, +0           3.63     180.00      -0.00
        9  -3, -1           4.09     200.80      -1.70
       10  -2, -2           4.50     223.53      -1.47
       11  -1, -3           4.21     247.38      -0.12
       12  +0, -3           3.79     270.25      +0.25
       13  +1, -3           4.24     290.25      -2.25
       14  +2, -2           4.54     312.47      -2.53
       15  +3, -1           4.12     336.46      -1.04

    average gain at 79 GHz         4.14 dB
    RMS gain error at 79 GHz       0.29 dB
    RMS phase error at 76 GHz      4.09 deg
    RMS phase error at 79 GHz      1.54 deg
    RMS phase error at 81 GHz      2.79 deg
    worst S11, 76 to 81 GHz      -18.76 dB
    I/Q phase imbalance           +0.25 deg

At ss_hot::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0           0.41       0.00      +0.00
        1  +3, +1           0.91      19.95      -2.55
        2  +2, +2           1.25      41.79      -3.21
        3  +1, +3           0.84      65.23      -2.27
        4  +0, +3           0.30      88.43      -1.57
        5  -1, +3           0.67     109.33      -3.17
        6  -2, +2           1.02     132.53      -2.47
        7  -3, +1           0.76     156.88      -0.62
        8  -3, +0           0.41     180.00      -0.00
        9  -3, -1           0.91     199.95      -2.55
       10  -2, -2           1.25     221.79      -3.21
       11  -1, -3           0.84     245.23      -2.27
       12  +0, -3           0.30     268.43      -1.57
       13  +1, -3           0.67     289.33      -3.17
       14  +2, -2           1.02     312.53      -2.47
       15  +3, -1           0.76     336.88      -0.62

    average gain at 79 GHz         0.77 dB
    RMS gain error at 79 GHz       0.29 dB
    RMS phase error at 76 GHz      5.20 deg
    RMS phase error at 79 GHz      2.34 deg
    RMS phase error at 81 GHz      2.14 deg
    worst S11, 76 to 81 GHz      -17.20 dB
    I/Q phase imbalance           -1.57 deg

At ff_hot::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0          12.87       0.00      +0.00
        1  +3, +1          13.50      19.65      -2.85
        2  +2, +2          13.93      42.46      -2.54
        3  +1, +3          13.49      67.32      -0.18
        4  +0, +3          12.85      91.62      +1.62
        5  -1, +3          13.65     110.89      -1.61
        6  -2, +2          14.17     132.55      -2.45
        7  -3, +1          13.66     156.20      -1.30
        8  -3, +0          12.87     180.00      +0.00
        9  -3, -1          13.50     199.65      -2.85
       10  -2, -2          13.93     222.46      -2.54
       11  -1, -3          13.49     247.32      -0.18
       12  +0, -3          12.85     271.62      +1.62
       13  +1, -3          13.65     290.89      -1.61
       14  +2, -2          14.17     312.55      -2.45
       15  +3, -1          13.66     336.20      -1.30

    average gain at 79 GHz        13.51 dB
    RMS gain error at 79 GHz       0.43 dB
    RMS phase error at 76 GHz      2.76 deg
    RMS phase error at 79 GHz      1.92 deg
    RMS phase error at 81 GHz      2.56 deg
    worst S11, 76 to 81 GHz       -9.18 dB
    I/Q phase imbalance           +1.62 deg

At ff_cold::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0          13.10       0.00      +0.00
        1  +3, +1          13.64      19.83      -2.67
        2  +2, +2          13.98      43.36      -1.64
        3  +1, +3          13.51      69.00      +1.50
        4  +0, +3          12.92      93.72      +3.72
        5  -1, +3          13.90     113.31      +0.81
        6  -2, +2          14.54     134.49      -0.51
        7  -3, +1          14.02     157.08      -0.42
        8  -3, +0          13.10     180.00      +0.00
        9  -3, -1          13.64     199.83      -2.67
       10  -2, -2          13.98     223.36      -1.64
       11  -1, -3          13.51     249.00      +1.50
       12  +0, -3          12.92     273.72      +3.72
       13  +1, -3          13.90     293.31      +0.81
       14  +2, -2          14.54     314.49      -0.51
       15  +3, -1          14.02     337.08      -0.42

    average gain at 79 GHz        13.70 dB
    RMS gain error at 79 GHz       0.49 dB
    RMS phase error at 76 GHz      2.99 deg
    RMS phase error at 79 GHz      1.90 deg
    RMS phase error at 81 GHz      2.51 deg
    worst S11, 76 to 81 GHz       -8.54 dB
    I/Q phase imbalance           +3.72 deg

Mismatch at tt
--------------

The sign-off tool printed, for the 12 samples::

    row rms_phase_79_mismatch, met on the schematic: 8.94372 deg (at most 11) at tt sample 8; 12 values from 1.8291 to 8.9437
    row iq_imbalance_mismatch, measured on the schematic: -14.14941 deg (no limit) at tt, 3sigma of 12 samples; 2 values from -14.149 to 18.799

and ``phasor.report`` then printed each sample (shown here as it prints now, with the first
column widened since the run; the figures are that run's)::

    sample        RMS phase error deg  I/Q phase imbalance deg
    tt_sample_1                  2.41                    +2.92
    tt_sample_2                  3.69                    +6.52
    tt_sample_3                  4.17                    -2.97
    tt_sample_4                  7.09                    +6.54
    tt_sample_5                  1.83                    +2.93
    tt_sample_6                  1.90                    +3.02
    tt_sample_7                  2.43                    +0.32
    tt_sample_8                  8.94                   +14.18
    tt_sample_9                  4.69                    -3.20
    tt_sample_10                 5.86                    -4.16
    tt_sample_11                 3.99                    +5.70
    tt_sample_12                 4.79                    -3.90

    I/Q phase imbalance, 12 samples: mean +2.33 deg, 3 sigma 16.47 deg

Every sample meets the row of 11 degrees RMS phase error, the worst being sample 8 at 8.94
degrees; that sample also has the largest I/Q phase imbalance, +14.2 degrees. The stretch row
for the imbalance has no limit, and its band of mean plus and minus 3 sigma runs from -14.1 to
+18.8 degrees.
