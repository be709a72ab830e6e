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

The runs were made on the design of commit 817f9c6. Every row held at every
crossing except x_loop_pm at ss_n40C_1v62_rclow, where the X loop of cell A
had 30.8 degrees. That was mended (design failure "X-loop margin of 30.8
degrees at ss transistors with low passives"); the stab bench at that corner
gave 70.9 degrees with the fix, and 72.4 degrees on the FDCCII as it now
stands, with 78.6 degrees for the replica loop. The other benches were not
run again at the crossings after the FDCCII changes of the fix and of the
extraction margins.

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
     - -0.3243
     - -0.4307
     - -0.4453
     - -0.3147
   * - bp_offset
     - -50 to 50 mV
     - -2.224
     - 11.68
     - 2.757
     - 13.66
   * - lp_offset
     - -50 to 50 mV
     - -15.67
     - -0.9739
     - 1.745
     - -13.03
   * - x_iq_corners
     - at most 25 %
     - 0.9623
     - 1.162
     - 3.782
     - 5.426
   * - x_loop_pm
     - at least 60 deg
     - 82.52
     - 67.37
     - 30.82 (missed)
     - 79.19
   * - bias_loop_pm
     - at least 60 deg
     - 85.99
     - 71.29
     - 75.68
     - 86.41
   * - bias_startup
     - at most 5 us
     - 1.291
     - 1.175
     - 1.708
     - 1.371
   * - wake_up
     - at most 3 us
     - 2.318
     - 2.17
     - 1.693
     - 2.77
   * - ready_after_settle
     - at least 0 ns
     - 629.3
     - 777.4
     - 1255
     - 178
   * - i_powerdown
     - at most 1 uA
     - 0.0006678
     - 0.08875
     - 0.0004992
     - 0.1688

The band-pass peak is the worst of the 16 trim codes. Wake-up at
ff_085C_1v98_rchigh, 2.77 us with ready 178 ns after the outputs settle, is
the closest to its limit.

