Corners
=======

``make corners`` runs the S-parameter bench at each of the five corners of the specification and
prints, for each, what ``make typ`` prints at typical: the sign-off tool's rows for the ``sp``
bench, then the constellation of the 16 states at 79 GHz with the average gain, the RMS gain and
phase errors, the worst S11 and the I/Q phase imbalance, then the constellation of the 32 fine
states with their average gain and RMS gain and phase errors. The sp bench runs the 16 states
from 70 to 90 GHz and the 16 odd fine states from 76 to 81 GHz; the even fine states are the 16
states. It then runs the mismatch bench at tt with 12 fixed-seed samples, the samples of the
rows ``rms_phase_79_mismatch`` and ``iq_imbalance_mismatch``, and prints each sample's RMS phase
error and I/Q phase imbalance at 79 GHz with the mean and 3 sigma of the imbalance (sigma is the
sample standard deviation), and then the fine-mode mismatch bench, the same 12 samples in the 32
fine states, which CI does not run. A failed row is printed and the sweep goes on; the target
exits non-zero if any step failed. Each run's deck and log stay under ``build/corners``.

The run below is ``make corners`` in the clean clone of commit 5546c16, after its CI run, with
iq_core and vga_matrix extracted from the drawn core (capacitance only), the other leaves from
their xschem schematics, SPICE upper levels and lumped passives with Q = 15. Nothing in it comes
from a model. It exited with status 0.

Summary
-------

.. list-table:: The 16 states
   :header-rows: 1

   * - Corner
     - Average gain at 79 GHz
     - RMS gain error at 79 GHz
     - RMS phase error at 76 / 79 / 81 GHz
     - Worst S11, 76 to 81 GHz
     - I/Q phase imbalance
     - sp rows
   * - tt
     - 5.13 dB
     - 0.38 dB
     - 3.35 / 1.96 / 2.97 deg
     - -12.91 dB
     - -0.92 deg
     - 9 met
   * - ss_cold
     - 1.96 dB
     - 0.38 dB
     - 4.27 / 2.52 / 3.66 deg
     - -14.74 dB
     - -1.70 deg
     - 9 met
   * - ss_hot
     - 0.44 dB
     - 0.43 dB
     - 5.73 / 4.39 / 4.63 deg
     - -12.66 dB
     - -4.76 deg
     - 9 met
   * - ff_hot
     - 6.94 dB
     - 0.39 dB
     - 2.27 / 1.36 / 2.53 deg
     - -10.38 dB
     - +2.38 deg
     - 9 met
   * - ff_cold
     - 7.09 dB
     - 0.43 dB
     - 2.76 / 1.94 / 2.87 deg
     - -10.26 dB
     - +3.74 deg
     - 9 met

.. list-table:: The 32 fine states
   :header-rows: 1

   * - Corner
     - Average gain at 79 GHz
     - RMS gain error at 79 GHz
     - RMS phase error at 76 / 79 / 81 GHz
   * - tt
     - 4.87 dB
     - 0.40 dB
     - 3.68 / 2.46 / 3.35 deg
   * - ss_cold
     - 1.70 dB
     - 0.41 dB
     - 4.47 / 2.88 / 3.97 deg
   * - ss_hot
     - 0.17 dB
     - 0.47 dB
     - 5.79 / 4.49 / 4.77 deg
   * - ff_hot
     - 6.67 dB
     - 0.41 dB
     - 2.70 / 1.91 / 2.88 deg
   * - ff_cold
     - 6.83 dB
     - 0.43 dB
     - 3.16 / 2.38 / 3.17 deg

The nine rows are gain_79, rms_phase_76, rms_phase_79, rms_phase_81, rms_gain, s11, the stretch
row rms_phase_79_stretch and the project rows fine_rms_phase_79 and fine_rms_gain; none failed.
``signoff sim`` judges fine_rms_phase_79 at every corner it is asked for, while ``signoff run``
holds it at tt only; its 5.6 degrees is met at every corner, by the least margin at ss_hot
(4.49 degrees). The lowest average gain, 0.44 dB at ss_hot, is 3.4 dB above the row's -3 dB, and
the worst S11, -10.26 dB at ff_cold, 3.3 dB inside its -7 dB.

Constellations
--------------

At tt::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0           4.43       0.00      +0.00
        1  +3, +1           5.12      21.10      -1.40
        2  +2, +2           5.67      43.78      -1.22
        3  +1, +3           5.34      66.92      -0.58
        4  +0, +3           4.73      89.09      -0.91
        5  -1, +3           5.24     109.09      -3.41
        6  -2, +2           5.53     131.81      -3.19
        7  -3, +1           5.03     156.19      -1.31
        8  -3, +0           4.44     179.93      -0.07
        9  -3, -1           5.12     200.99      -1.51
       10  -2, -2           5.66     223.66      -1.34
       11  -1, -3           5.33     246.81      -0.69
       12  +0, -3           4.72     269.00      -1.00
       13  +1, -3           5.23     289.03      -3.47
       14  +2, -2           5.52     311.79      -3.21
       15  +3, -1           5.02     336.22      -1.28

    average gain at 79 GHz         5.13 dB
    RMS gain error at 79 GHz       0.38 dB
    RMS phase error at 76 GHz      3.35 deg
    RMS phase error at 79 GHz      1.96 deg
    RMS phase error at 81 GHz      2.97 deg
    worst S11, 76 to 81 GHz      -12.91 dB
    I/Q phase imbalance           -0.92 deg

    fine state  units (I, Q)  gain dB  phase deg  error deg
             0  +5, +0          4.43       0.00      +0.00
             1  +5, +1          4.61      10.94      -0.31
             2  +5, +2          5.12      21.10      -1.40
             3  +4, +3          4.51      35.93      +2.18
             4  +4, +4          5.67      43.78      -1.22
             5  +3, +4          4.59      51.98      -4.27
             6  +2, +5          5.34      66.92      -0.58
             7  +1, +5          4.88      77.53      -1.22
             8  +0, +5          4.73      89.09      -0.91
             9  -1, +5          4.83      99.35      -1.90
            10  -2, +5          5.24     109.09      -3.41
            11  -3, +4          4.46     123.79      +0.04
            12  -4, +4          5.53     131.81      -3.19
            13  -4, +3          4.37     140.33      -5.92
            14  -5, +2          5.03     156.19      -1.31
            15  -5, +1          4.56     167.57      -1.18
            16  -5, +0          4.44     179.93      -0.07
            17  -5, -1          4.61     190.85      -0.40
            18  -5, -2          5.12     200.99      -1.51
            19  -4, -3          4.50     215.82      +2.07
            20  -4, -4          5.66     223.66      -1.34
            21  -3, -4          4.58     231.86      -4.39
            22  -2, -5          5.33     246.81      -0.69
            23  -1, -5          4.87     257.43      -1.32
            24  +0, -5          4.72     269.00      -1.00
            25  +1, -5          4.82     279.27      -1.98
            26  +2, -5          5.23     289.03      -3.47
            27  +3, -4          4.45     303.76      +0.01
            28  +4, -4          5.52     311.79      -3.21
            29  +4, -3          4.37     320.33      -5.92
            30  +5, -2          5.02     336.22      -1.28
            31  +5, -1          4.55     347.62      -1.13

    average gain at 79 GHz         4.87 dB
    RMS gain error at 79 GHz       0.40 dB
    RMS phase error at 76 GHz      3.68 deg
    RMS phase error at 79 GHz      2.46 deg
    RMS phase error at 81 GHz      3.35 deg

At ss_cold::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0           1.23       0.00      +0.00
        1  +3, +1           1.94      21.36      -1.14
        2  +2, +2           2.53      43.82      -1.18
        3  +1, +3           2.26      66.53      -0.97
        4  +0, +3           1.68      88.31      -1.69
        5  -1, +3           2.08     108.08      -4.42
        6  -2, +2           2.27     130.83      -4.17
        7  -3, +1           1.75     155.67      -1.83
        8  -3, +0           1.23     179.94      -0.06
        9  -3, -1           1.93     201.27      -1.23
       10  -2, -2           2.52     223.72      -1.28
       11  -1, -3           2.25     246.43      -1.07
       12  +0, -3           1.67     268.22      -1.78
       13  +1, -3           2.07     288.02      -4.48
       14  +2, -2           2.26     310.81      -4.19
       15  +3, -1           1.75     335.70      -1.80

    average gain at 79 GHz         1.96 dB
    RMS gain error at 79 GHz       0.38 dB
    RMS phase error at 76 GHz      4.27 deg
    RMS phase error at 79 GHz      2.52 deg
    RMS phase error at 81 GHz      3.66 deg
    worst S11, 76 to 81 GHz      -14.74 dB
    I/Q phase imbalance           -1.70 deg

    fine state  units (I, Q)  gain dB  phase deg  error deg
             0  +5, +0          1.23       0.00      +0.00
             1  +5, +1          1.41      11.16      -0.09
             2  +5, +2          1.94      21.36      -1.14
             3  +4, +3          1.36      36.29      +2.54
             4  +4, +4          2.53      43.82      -1.18
             5  +3, +4          1.48      52.08      -4.17
             6  +2, +5          2.26      66.53      -0.97
             7  +1, +5          1.82      76.98      -1.77
             8  +0, +5          1.68      88.31      -1.69
             9  -1, +5          1.72      98.46      -2.79
            10  -2, +5          2.08     108.08      -4.42
            11  -3, +4          1.24     122.95      -0.80
            12  -4, +4          2.27     130.83      -4.17
            13  -4, +3          1.11     139.67      -6.58
            14  -5, +2          1.75     155.67      -1.83
            15  -5, +1          1.30     167.35      -1.40
            16  -5, +0          1.23     179.94      -0.06
            17  -5, -1          1.41     191.09      -0.16
            18  -5, -2          1.93     201.27      -1.23
            19  -4, -3          1.36     216.19      +2.44
            20  -4, -4          2.52     223.72      -1.28
            21  -3, -4          1.48     231.98      -4.27
            22  -2, -5          2.25     246.43      -1.07
            23  -1, -5          1.81     256.89      -1.86
            24  +0, -5          1.67     268.22      -1.78
            25  +1, -5          1.71     278.38      -2.87
            26  +2, -5          2.07     288.02      -4.48
            27  +3, -4          1.23     302.92      -0.83
            28  +4, -4          2.26     310.81      -4.19
            29  +4, -3          1.10     319.67      -6.58
            30  +5, -2          1.75     335.70      -1.80
            31  +5, -1          1.30     347.39      -1.36

    average gain at 79 GHz         1.70 dB
    RMS gain error at 79 GHz       0.41 dB
    RMS phase error at 76 GHz      4.47 deg
    RMS phase error at 79 GHz      2.88 deg
    RMS phase error at 81 GHz      3.97 deg

At ss_hot::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0          -0.23       0.00      +0.00
        1  +3, +1           0.59      20.53      -1.97
        2  +2, +2           1.21      41.83      -3.17
        3  +1, +3           0.88      63.69      -3.81
        4  +0, +3           0.18      85.26      -4.74
        5  -1, +3           0.38     105.23      -7.27
        6  -2, +2           0.49     129.14      -5.86
        7  -3, +1           0.08     155.27      -2.23
        8  -3, +0          -0.23     179.95      -0.05
        9  -3, -1           0.58     200.45      -2.05
       10  -2, -2           1.20     221.74      -3.26
       11  -1, -3           0.87     243.60      -3.90
       12  +0, -3           0.17     265.17      -4.83
       13  +1, -3           0.37     285.17      -7.33
       14  +2, -2           0.48     309.12      -5.88
       15  +3, -1           0.08     335.29      -2.21

    average gain at 79 GHz         0.44 dB
    RMS gain error at 79 GHz       0.43 dB
    RMS phase error at 76 GHz      5.73 deg
    RMS phase error at 79 GHz      4.39 deg
    RMS phase error at 81 GHz      4.63 deg
    worst S11, 76 to 81 GHz      -12.66 dB
    I/Q phase imbalance           -4.76 deg

    fine state  units (I, Q)  gain dB  phase deg  error deg
             0  +5, +0         -0.23       0.00      +0.00
             1  +5, +1          0.01      10.83      -0.42
             2  +5, +2          0.59      20.53      -1.97
             3  +4, +3          0.04      34.86      +1.11
             4  +4, +4          1.21      41.83      -3.17
             5  +3, +4          0.15      49.89      -6.36
             6  +2, +5          0.88      63.69      -3.81
             7  +1, +5          0.38      73.97      -4.78
             8  +0, +5          0.18      85.26      -4.74
             9  -1, +5          0.11      95.42      -5.83
            10  -2, +5          0.38     105.23      -7.27
            11  -3, +4         -0.54     120.94      -2.81
            12  -4, +4          0.49     129.14      -5.86
            13  -4, +3         -0.66     138.64      -7.61
            14  -5, +2          0.08     155.27      -2.23
            15  -5, +1         -0.27     167.29      -1.46
            16  -5, +0         -0.23     179.95      -0.05
            17  -5, -1          0.01     190.77      -0.48
            18  -5, -2          0.58     200.45      -2.05
            19  -4, -3          0.03     214.77      +1.02
            20  -4, -4          1.20     221.74      -3.26
            21  -3, -4          0.14     229.80      -6.45
            22  -2, -5          0.87     243.60      -3.90
            23  -1, -5          0.38     253.88      -4.87
            24  +0, -5          0.17     265.17      -4.83
            25  +1, -5          0.10     275.35      -5.90
            26  +2, -5          0.37     285.17      -7.33
            27  +3, -4         -0.55     300.90      -2.85
            28  +4, -4          0.48     309.12      -5.88
            29  +4, -3         -0.67     318.62      -7.63
            30  +5, -2          0.08     335.29      -2.21
            31  +5, -1         -0.27     347.32      -1.43

    average gain at 79 GHz         0.17 dB
    RMS gain error at 79 GHz       0.47 dB
    RMS phase error at 76 GHz      5.79 deg
    RMS phase error at 79 GHz      4.49 deg
    RMS phase error at 81 GHz      4.77 deg

At ff_hot::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0           6.31       0.00      +0.00
        1  +3, +1           6.82      21.05      -1.45
        2  +2, +2           7.21      45.18      +0.18
        3  +1, +3           6.93      69.86      +2.36
        4  +0, +3           6.44      92.38      +2.38
        5  -1, +3           7.16     112.17      -0.33
        6  -2, +2           7.57     134.26      -0.74
        7  -3, +1           7.08     157.46      -0.04
        8  -3, +0           6.31     179.93      -0.07
        9  -3, -1           6.82     200.94      -1.56
       10  -2, -2           7.21     225.06      +0.06
       11  -1, -3           6.92     249.75      +2.25
       12  +0, -3           6.44     272.30      +2.30
       13  +1, -3           7.16     292.12      -0.38
       14  +2, -2           7.57     314.25      -0.75
       15  +3, -1           7.07     337.50      -0.00

    average gain at 79 GHz         6.94 dB
    RMS gain error at 79 GHz       0.39 dB
    RMS phase error at 76 GHz      2.27 deg
    RMS phase error at 79 GHz      1.36 deg
    RMS phase error at 81 GHz      2.53 deg
    worst S11, 76 to 81 GHz      -10.38 dB
    I/Q phase imbalance           +2.38 deg

    fine state  units (I, Q)  gain dB  phase deg  error deg
             0  +5, +0          6.31       0.00      +0.00
             1  +5, +1          6.40      10.73      -0.52
             2  +5, +2          6.82      21.05      -1.45
             3  +4, +3          6.08      36.59      +2.84
             4  +4, +4          7.21      45.18      +0.18
             5  +3, +4          6.12      53.85      -2.40
             6  +2, +5          6.93      69.86      +2.36
             7  +1, +5          6.53      80.75      +2.00
             8  +0, +5          6.44      92.38      +2.38
             9  -1, +5          6.66     102.60      +1.35
            10  -2, +5          7.16     112.17      -0.33
            11  -3, +4          6.46     126.40      +2.65
            12  -4, +4          7.57     134.26      -0.74
            13  -4, +3          6.43     142.28      -3.97
            14  -5, +2          7.08     157.46      -0.04
            15  -5, +1          6.55     168.15      -0.60
            16  -5, +0          6.31     179.93      -0.07
            17  -5, -1          6.40     190.64      -0.61
            18  -5, -2          6.82     200.94      -1.56
            19  -4, -3          6.08     216.48      +2.73
            20  -4, -4          7.21     225.06      +0.06
            21  -3, -4          6.12     233.73      -2.52
            22  -2, -5          6.92     249.75      +2.25
            23  -1, -5          6.52     260.65      +1.90
            24  +0, -5          6.44     272.30      +2.30
            25  +1, -5          6.65     282.53      +1.28
            26  +2, -5          7.16     292.12      -0.38
            27  +3, -4          6.46     306.37      +2.62
            28  +4, -4          7.57     314.25      -0.75
            29  +4, -3          6.43     322.29      -3.96
            30  +5, -2          7.07     337.50      -0.00
            31  +5, -1          6.54     348.21      -0.54

    average gain at 79 GHz         6.67 dB
    RMS gain error at 79 GHz       0.41 dB
    RMS phase error at 76 GHz      2.70 deg
    RMS phase error at 79 GHz      1.91 deg
    RMS phase error at 81 GHz      2.88 deg

At ff_cold::

    state  levels (I, Q)  gain dB  phase deg  error deg
        0  +3, +0           6.55       0.00      +0.00
        1  +3, +1           6.99      21.12      -1.38
        2  +2, +2           7.28      45.30      +0.30
        3  +1, +3           6.91      70.42      +2.92
        4  +0, +3           6.46      93.74      +3.74
        5  -1, +3           7.31     114.25      +1.75
        6  -2, +2           7.85     135.88      +0.88
        7  -3, +1           7.38     158.07      +0.57
        8  -3, +0           6.56     179.93      -0.07
        9  -3, -1           6.99     201.02      -1.48
       10  -2, -2           7.28     225.18      +0.18
       11  -1, -3           6.91     250.31      +2.81
       12  +0, -3           6.46     273.66      +3.66
       13  +1, -3           7.30     294.20      +1.70
       14  +2, -2           7.85     315.88      +0.88
       15  +3, -1           7.37     338.11      +0.61

    average gain at 79 GHz         7.09 dB
    RMS gain error at 79 GHz       0.43 dB
    RMS phase error at 76 GHz      2.76 deg
    RMS phase error at 79 GHz      1.94 deg
    RMS phase error at 81 GHz      2.87 deg
    worst S11, 76 to 81 GHz      -10.26 dB
    I/Q phase imbalance           +3.74 deg

    fine state  units (I, Q)  gain dB  phase deg  error deg
             0  +5, +0          6.55       0.00      +0.00
             1  +5, +1          6.61      10.75      -0.50
             2  +5, +2          6.99      21.12      -1.38
             3  +4, +3          6.21      36.66      +2.91
             4  +4, +4          7.28      45.30      +0.30
             5  +3, +4          6.18      54.06      -2.19
             6  +2, +5          6.91      70.42      +2.92
             7  +1, +5          6.52      81.71      +2.96
             8  +0, +5          6.46      93.74      +3.74
             9  -1, +5          6.74     104.44      +3.19
            10  -2, +5          7.31     114.25      +1.75
            11  -3, +4          6.73     128.28      +4.53
            12  -4, +4          7.85     135.88      +0.88
            13  -4, +3          6.76     143.56      -2.69
            14  -5, +2          7.38     158.07      +0.57
            15  -5, +1          6.83     168.42      -0.33
            16  -5, +0          6.56     179.93      -0.07
            17  -5, -1          6.61     190.66      -0.59
            18  -5, -2          6.99     201.02      -1.48
            19  -4, -3          6.21     216.55      +2.80
            20  -4, -4          7.28     225.18      +0.18
            21  -3, -4          6.18     233.94      -2.31
            22  -2, -5          6.91     250.31      +2.81
            23  -1, -5          6.51     261.61      +2.86
            24  +0, -5          6.46     273.66      +3.66
            25  +1, -5          6.73     284.37      +3.12
            26  +2, -5          7.30     294.20      +1.70
            27  +3, -4          6.73     308.26      +4.51
            28  +4, -4          7.85     315.88      +0.88
            29  +4, -3          6.75     323.57      -2.68
            30  +5, -2          7.37     338.11      +0.61
            31  +5, -1          6.82     348.48      -0.27

    average gain at 79 GHz         6.83 dB
    RMS gain error at 79 GHz       0.43 dB
    RMS phase error at 76 GHz      3.16 deg
    RMS phase error at 79 GHz      2.38 deg
    RMS phase error at 81 GHz      3.17 deg

Mismatch at tt
--------------

The sign-off tool printed, for the 12 samples::

    row rms_phase_79_mismatch, met on the schematic: 6.56418 deg (at most 11) at tt sample 3; 12 values from 1.7567 to 6.5642
    row iq_imbalance_mismatch, measured on the schematic: -9.227879 deg (no limit) at tt, 3sigma of 12 samples; 2 values from -9.2279 to 7.7244

and ``phasor.report`` then printed each sample::

    sample        RMS phase error deg  I/Q phase imbalance deg
    tt_sample_1                  3.23                    -1.62
    tt_sample_2                  2.62                    -0.78
    tt_sample_3                  6.56                    -6.73
    tt_sample_4                  3.80                    -2.12
    tt_sample_5                  3.25                    +1.44
    tt_sample_6                  2.46                    +1.59
    tt_sample_7                  1.76                    -0.79
    tt_sample_8                  3.00                    +3.31
    tt_sample_9                  2.30                    -1.50
    tt_sample_10                 4.92                    -2.31
    tt_sample_11                 3.25                    -2.74
    tt_sample_12                 2.23                    +3.22

    I/Q phase imbalance, 12 samples: mean -0.75 deg, 3 sigma 8.48 deg

Every sample meets the row of 11 degrees RMS phase error, the worst being sample 3 at 6.56
degrees, which also has the most negative I/Q phase imbalance, -6.7 degrees. The imbalance's 3
sigma of 8.5 degrees meets the target of 10 degrees, and sample 3 alone exceeds the target of 6
degrees RMS phase error, which stays in signoff/pending; doc/mismatch.rst has the attempts
behind it.

Fine-mode mismatch at tt
------------------------

The same 12 samples in the 32 fine states, from ``phasor.report``::

    sample        RMS phase error deg  I/Q phase imbalance deg
    tt_sample_1                  3.56                    -1.62
    tt_sample_2                  3.13                    -0.78
    tt_sample_3                  6.72                    -6.73
    tt_sample_4                  4.13                    -2.12
    tt_sample_5                  3.65                    +1.44
    tt_sample_6                  2.94                    +1.59
    tt_sample_7                  2.07                    -0.79
    tt_sample_8                  3.34                    +3.31
    tt_sample_9                  2.71                    -1.50
    tt_sample_10                 5.24                    -2.31
    tt_sample_11                 3.59                    -2.74
    tt_sample_12                 2.59                    +3.22

    I/Q phase imbalance, 12 samples: mean -0.75 deg, 3 sigma 8.48 deg

The I/Q phase imbalance is read from the fine states 0, 16, 8 and 24, which are the 4-bit states
0, 8, 4 and 12, so it repeats the 16-state run's figures. The RMS phase error over the 31 fine
states is 0.16 to 0.51 degree above each sample's 16-state figure, close to the decode's own 1.6
degrees added in quadrature to the circuit's; the worst, sample 3, reads 6.72 degrees. No row
holds the fine-mode mismatch; at 5.6 degrees, half a fine step, sample 3 alone would miss.
