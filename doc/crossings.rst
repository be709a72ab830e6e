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
   * - ff_027C_1v80_rchigh
     - ff
     - 27 C
     - 1.8 V
     - high
   * - ss_027C_1v80_rclow
     - ss
     - 27 C
     - 1.8 V
     - low

You can repeat the runs with::

   make crossings

which runs, for each corner C and bench B of ac, iq, stab, startup, wake and
supply::

   signoff sim signoff/crossings/crossings.toml B --corner C --samples 0 --out build/crossings/B-C

Results
-------

The runs below were made on commit 0523cdc, whose circuits are those of
commit 0436744 (the input of cell A on Y3, the pair tails on NBT, the finger
counts as drawn and XR3D 62.5 um long). Every row held at every crossing.
After the node padding grew to 10.4 um square, the wake bench was run again
at the four crossings (``signoff sim`` on the working tree of that change),
and its rows below give those runs; the other rows were not run again.
An earlier run, on commit 817f9c6, had missed x_loop_pm at
ss_n40C_1v62_rclow with 30.8 degrees in the X loop of cell A; that was
mended (design failure "X-loop margin of 30.8 degrees at ss transistors
with low passives") and gives 71.6 degrees here.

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
     - 0.3681
     - 0.3249
     - 0.2474
     - 0.4025
   * - bp_offset
     - -50 to 50 mV
     - -2.864
     - 11.45
     - 1.851
     - 14.07
   * - lp_offset
     - -50 to 50 mV
     - -15.72
     - -0.5949
     - 2.084
     - -11.98
   * - x_iq_corners
     - at most 25 %
     - 0.9565
     - 1.3
     - 3.784
     - 5.733
   * - x_loop_pm
     - at least 60 deg
     - 82.18
     - 67.9
     - 71.62
     - 79.47
   * - bias_loop_pm
     - at least 60 deg
     - 91.93
     - 77.42
     - 77.88
     - 94.56
   * - bias_startup
     - at most 5 us
     - 1.101
     - 1.097
     - 1.146
     - 1.096
   * - wake_up
     - at most 3 us
     - 2.294
     - 2.324
     - 2.254
     - 2.553
   * - ready_after_settle
     - at least 0 ns
     - 653.6
     - 623.6
     - 693.5
     - 395.1
   * - i_powerdown
     - at most 1 uA
     - 0.0006916
     - 0.08875
     - 0.000507
     - 0.1689

The band-pass peak is the worst of the 16 trim codes. Wake-up at
ff_085C_1v98_rchigh, 2.55 us with ready 395 ns after the outputs settle, is
the closest to its limit.

Trim at the crossings
---------------------

The trim search runs at 27 C and 1.8 V, so the two crossings at that point
were added for the trim bench alone, with the row f0_trimmed (970 kHz to
1030 kHz). You can repeat them with::

   signoff sim signoff/crossings/crossings.toml trim --corner C --samples 0 --out build/crossings/trim-C

Both runs pinned the code at an end of its range and still met the row.
They used the schematic of every block, with the node padding of 10.4 um
square and f0 taken at the peak of |VBP/VIN|, and ran on the working tree
of the change that set that padding (``signoff sim``, not a CI run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Pinned
     - f0 at the code
     - f0 at the next code
   * - ff_027C_1v80_rchigh
     - 0
     - yes
     - 1015.54 kHz
     - 973.12 kHz (code 1)
   * - ss_027C_1v80_rclow
     - 15
     - yes
     - 1021.09 kHz
     - not run (a pinned end needs only its own f0)

The passives decide where the search ends: at code 7, f0 is 778.22 kHz
with high passives and 1293.59 kHz with low passives. Note that the sign-off
corners run the FDCCII extracted, so their f0 is not directly comparable
with these schematic runs. Slow transistors with low passives come closest
to a limit, 8.9 kHz under 1030 kHz at code 15.
