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

The run below is ``make corners`` at commit 1272496, with iq_core and vga_matrix extracted from
the drawn core (capacitance only), the other leaves from their xschem schematics, SPICE upper
levels and lumped passives with Q = 15. Nothing in it comes from a model.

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
     - 3.38 dB
     - 0.43 dB
     - 5.32 / 4.06 / 4.27 deg
     - -12.14 dB
     - -1.67 deg
     - 7 met
   * - ss_cold
     - -0.18 dB
     - 0.43 dB
     - 6.08 / 4.08 / 4.35 deg
     - -16.74 dB
     - -2.45 deg
     - 7 met
   * - ss_hot
     - -1.86 dB
     - 0.46 dB
     - 7.51 / 5.74 / 5.28 deg
     - -17.81 dB
     - -5.40 deg
     - 7 met
   * - ff_hot
     - 5.41 dB
     - 0.41 dB
     - 3.55 / 2.75 / 3.31 deg
     - -9.15 dB
     - +1.66 deg
     - 7 met
   * - ff_cold
     - 5.15 dB
     - 0.45 dB
     - 3.56 / 2.45 / 2.91 deg
     - -8.52 dB
     - +3.33 deg
     - 7 met

The seven rows are gain_79, rms_phase_76, rms_phase_79, rms_phase_81, rms_gain, s11 and the
stretch row rms_phase_79_stretch; none failed. The lowest average gain, -1.86 dB at ss_hot, is
1.1 dB above the row's -3 dB, and the worst S11, -8.52 dB at ff_cold, 1.5 dB inside its -7 dB.
The sign-off tool labels its rows "on the schematic", but the configuration simulates both drawn
leaves from their extracted netlists.

Constellations
--------------

At tt::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0           2.67       0.00      +0.00
        1  +3, +1           3.53      21.31      -1.19
        2  +2, +2           4.19      43.82      -1.18
        3  +1, +3           3.86      66.78      -0.72
        4  +0, +3           3.20      88.75      -1.25
        5  -1, +3           3.66     108.04      -4.46
        6  -2, +2           3.86     130.10      -4.90
        7  -3, +1           3.30     154.10      -3.40
        8  -3, +0           2.67     177.43      -2.57
        9  -3, -1           3.29     197.68      -4.82
       10  -2, -2           3.77     219.66      -5.34
       11  -1, -3           3.39     242.70      -4.80
       12  +0, -3           2.73     265.24      -4.76
       13  +1, -3           3.23     285.73      -6.77
       14  +2, -2           3.56     309.42      -5.58
       15  +3, -1           3.16     335.14      -2.36

    average gain at 79 GHz         3.38 dB
    RMS gain error at 79 GHz       0.43 dB
    RMS phase error at 76 GHz      5.32 deg
    RMS phase error at 79 GHz      4.06 deg
    RMS phase error at 81 GHz      4.27 deg
    worst S11, 76 to 81 GHz      -12.14 dB
    I/Q phase imbalance           -1.67 deg

At ss_cold::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0          -0.90       0.00      +0.00
        1  +3, +1          -0.04      21.36      -1.14
        2  +2, +2           0.66      43.56      -1.44
        3  +1, +3           0.39      66.26      -1.24
        4  +0, +3          -0.22      88.12      -1.88
        5  -1, +3           0.12     107.41      -5.09
        6  -2, +2           0.22     129.75      -5.25
        7  -3, +1          -0.34     154.35      -3.15
        8  -3, +0          -0.88     178.20      -1.80
        9  -3, -1          -0.27     198.74      -3.76
       10  -2, -2           0.22     220.53      -4.47
       11  -1, -3          -0.11     243.07      -4.43
       12  +0, -3          -0.73     265.09      -4.91
       13  +1, -3          -0.35     285.29      -7.21
       14  +2, -2          -0.11     308.84      -6.16
       15  +3, -1          -0.52     334.79      -2.71

    average gain at 79 GHz        -0.18 dB
    RMS gain error at 79 GHz       0.43 dB
    RMS phase error at 76 GHz      6.08 deg
    RMS phase error at 79 GHz      4.08 deg
    RMS phase error at 81 GHz      4.35 deg
    worst S11, 76 to 81 GHz      -16.74 dB
    I/Q phase imbalance           -2.45 deg

At ss_hot::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0          -2.51       0.00      +0.00
        1  +3, +1          -1.57      20.35      -2.15
        2  +2, +2          -0.89      41.37      -3.63
        3  +1, +3          -1.23      63.41      -4.09
        4  +0, +3          -1.95      85.35      -4.65
        5  -1, +3          -1.78     105.12      -7.38
        6  -2, +2          -1.70     128.72      -6.28
        7  -3, +1          -2.09     154.44      -3.06
        8  -3, +0          -2.40     178.44      -1.56
        9  -3, -1          -1.71     198.00      -4.50
       10  -2, -2          -1.22     218.61      -6.39
       11  -1, -3          -1.64     240.32      -7.18
       12  +0, -3          -2.39     262.19      -7.81
       13  +1, -3          -2.23     282.75      -9.75
       14  +2, -2          -2.07     307.53      -7.47
       15  +3, -1          -2.34     334.63      -2.87

    average gain at 79 GHz        -1.86 dB
    RMS gain error at 79 GHz       0.46 dB
    RMS phase error at 76 GHz      7.51 deg
    RMS phase error at 79 GHz      5.74 deg
    RMS phase error at 81 GHz      5.28 deg
    worst S11, 76 to 81 GHz      -17.81 dB
    I/Q phase imbalance           -5.40 deg

At ff_hot::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0           4.72       0.00      +0.00
        1  +3, +1           5.38      21.54      -0.96
        2  +2, +2           5.90      45.63      +0.63
        3  +1, +3           5.63      69.94      +2.44
        4  +0, +3           5.10      91.98      +1.98
        5  -1, +3           5.78     110.99      -1.51
        6  -2, +2           6.13     132.29      -2.71
        7  -3, +1           5.57     154.97      -2.53
        8  -3, +0           4.77     177.05      -2.95
        9  -3, -1           5.25     197.34      -5.16
       10  -2, -2           5.61     220.80      -4.20
       11  -1, -3           5.28     245.37      -2.13
       12  +0, -3           4.74     268.30      -1.70
       13  +1, -3           5.44     288.67      -3.83
       14  +2, -2           5.88     311.81      -3.19
       15  +3, -1           5.43     336.39      -1.11

    average gain at 79 GHz         5.41 dB
    RMS gain error at 79 GHz       0.41 dB
    RMS phase error at 76 GHz      3.55 deg
    RMS phase error at 79 GHz      2.75 deg
    RMS phase error at 81 GHz      3.31 deg
    worst S11, 76 to 81 GHz       -9.15 dB
    I/Q phase imbalance           +1.66 deg

At ff_cold::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0           4.57       0.00      +0.00
        1  +3, +1           5.12      21.69      -0.81
        2  +2, +2           5.53      45.99      +0.99
        3  +1, +3           5.18      70.79      +3.29
        4  +0, +3           4.69      93.56      +3.56
        5  -1, +3           5.52     113.26      +0.76
        6  -2, +2           6.01     134.02      -0.98
        7  -3, +1           5.47     155.53      -1.97
        8  -3, +0           4.61     176.89      -3.11
        9  -3, -1           5.00     197.30      -5.20
       10  -2, -2           5.26     220.94      -4.06
       11  -1, -3           4.85     246.09      -1.41
       12  +0, -3           4.34     269.89      -0.11
       13  +1, -3           5.19     291.04      -1.46
       14  +2, -2           5.78     313.70      -1.30
       15  +3, -1           5.34     337.12      -0.38

    average gain at 79 GHz         5.15 dB
    RMS gain error at 79 GHz       0.45 dB
    RMS phase error at 76 GHz      3.56 deg
    RMS phase error at 79 GHz      2.45 deg
    RMS phase error at 81 GHz      2.91 deg
    worst S11, 76 to 81 GHz       -8.52 dB
    I/Q phase imbalance           +3.33 deg

Mismatch at tt
--------------

The sign-off tool printed, for the 12 samples::

    row rms_phase_79_mismatch, met on the schematic: 9.01942 deg (at most 11) at tt sample 3; 12 values from 2.4772 to 9.0194
    row iq_imbalance_mismatch, measured on the schematic: -12.08901 deg (no limit) at tt, 3sigma of 12 samples; 2 values from -12.089 to 9.0851

and ``phasor.report`` then printed each sample::

    sample        RMS phase error deg  I/Q phase imbalance deg
    tt_sample_1                  4.98                    -3.23
    tt_sample_2                  4.50                    -1.69
    tt_sample_3                  9.02                    -8.26
    tt_sample_4                  6.16                    -3.43
    tt_sample_5                  3.49                    +2.14
    tt_sample_6                  3.46                    +1.38
    tt_sample_7                  3.53                    -1.08
    tt_sample_8                  3.40                    +3.49
    tt_sample_9                  4.64                    -2.40
    tt_sample_10                 7.28                    -4.24
    tt_sample_11                 5.51                    -4.02
    tt_sample_12                 2.48                    +3.32

    I/Q phase imbalance, 12 samples: mean -1.50 deg, 3 sigma 10.59 deg

Every sample meets the row of 11 degrees RMS phase error, the worst being sample 3 at 9.02
degrees, which also has the most negative I/Q phase imbalance, -8.3 degrees. The imbalance's 3
sigma of 10.6 degrees misses the target of 10 degrees, and three samples (3, 4 and 10) exceed the
target of 6 degrees RMS phase error; both targets stay in signoff/pending, and doc/mismatch.rst
has the attempts behind them.
