Crossings of the ranges
=======================

The sign-off corners pair slow transistors with cold, low supply and high
passives, and fast transistors with hot, high supply and low passives. The
specification's ranges also allow the crossings below, so the shortest bench
of each block was run once at each of them, outside CI. The configuration is
``signoff/crossings/crossings.toml``, whose rows repeat the limits of the
specification's rows (and of the project's offset rows); the runs use the
schematic of every block, the FDCCII without wire estimates.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Temperature
     - Supply
     - Passives
   * - ss_n40C_1v98
     - ss
     - -40 C
     - 1.98 V
     - high
   * - ff_085C_1v62
     - ff
     - 85 C
     - 1.62 V
     - low
   * - ss_n40C_1v62_rclow
     - ss
     - -40 C
     - 1.62 V
     - low
   * - ff_085C_1v98_rchigh
     - ff
     - 85 C
     - 1.98 V
     - high

You can repeat the runs with::

   make crossings

which runs, for each corner C and bench B of ac, iq, stab, startup, wake and
supply::

   signoff sim signoff/crossings/crossings.toml B --corner C --samples 0 --out build/crossings/B-C

Results
-------

The runs below were made on the design of commit 979bea3, with the input of
cell A on Y3, the pair tails on NBT and the finger counts as drawn. Every row
held at every crossing. An earlier run, on commit 817f9c6, had missed
x_loop_pm at ss_n40C_1v62_rclow with 30.8 degrees in the X loop of cell A;
that was mended (design failure "X-loop margin of 30.8 degrees at ss
transistors with low passives") and gives 71.4 degrees here.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_n40C_1v98
     - ff_085C_1v62
     - ss_n40C_1v62_rclow
     - ff_085C_1v98_rchigh
   * - bp_peak_gain
     - -0.6 to 0.6 dB
     - -0.3192
     - -0.4143
     - -0.4418
     - -0.3047
   * - bp_offset
     - -50 to 50 mV
     - -2.788
     - 11.16
     - 1.783
     - 13.66
   * - lp_offset
     - -50 to 50 mV
     - -15.62
     - -0.8802
     - 2.011
     - -12.28
   * - x_iq_corners
     - at most 25 %
     - 0.9566
     - 1.297
     - 3.784
     - 5.729
   * - x_loop_pm
     - at least 60 deg
     - 81.97
     - 67.67
     - 71.36
     - 79.31
   * - bias_loop_pm
     - at least 60 deg
     - 91.93
     - 77.43
     - 77.88
     - 94.58
   * - bias_startup
     - at most 5 us
     - 1.097
     - 1.097
     - 1.139
     - 1.096
   * - wake_up
     - at most 3 us
     - 2.311
     - 2.164
     - 1.664
     - 2.759
   * - ready_after_settle
     - at least 0 ns
     - 636.4
     - 783.3
     - 1283
     - 189.1
   * - i_powerdown
     - at most 1 uA
     - 0.0006916
     - 0.08875
     - 0.000507
     - 0.1689

The band-pass peak is the worst of the 16 trim codes. Wake-up at
ff_085C_1v98_rchigh, 2.76 us with ready 189 ns after the outputs settle, is
the closest to its limit.

