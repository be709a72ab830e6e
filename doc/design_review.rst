Design review findings
======================

The plan of RUDDER-QUAD was reviewed before any circuit was drawn, and the
plan was fixed for every finding below. A second reading of the plan found two
more cases (D1 and D2), which were simulated once the filter was built. No
limit of the specification was eased for any of them. The later changes to
the top (the isolation resistors between the X- outputs of A and C and the
pins VBP and VLP) and to the FDCCII (degenerated sinks, lvt tail-error mirror,
nulling resistor and anti-latch device of the replica loop) have not yet had
a review of their own.

A review of the first built filter ran the project's benches over the
fixed-seed mismatch run and found B1 to B5. The offset store that fixes B1
adds a block to the signal path, so its plan had a review of its own by a
reader who had only the specification and the plan; its findings are P1 to
P10. The change that fixed the LP distortion at ss_n40C_1v62 (cell A takes
VIN on Y3, and the pair tails move to the line NBT) had a review of the same
kind; its findings are T1 to T4.

Each row names the run or test that covers the finding today. A row of the
sign-off configuration is named by its row name (``signoff/rudder_quad.toml``
and the locked limits it includes). Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A source-follower level shift between the gates of the class-AB X
       stage needs about 2.0 V at ss, -40 C, 1.62 V, and fails at tt too, so
       the quiescent current collapses.
     - The shift is a poly resistor carrying a current set by a full-size
       replica of the output stage, bypassed by a MIM capacitor. It spans
       0.2 V (ss) to 1.1 V (ff).
     - Rows x_iq_corners, x_loop_pm and lp_thd at ss_n40C_1v62, and the
       stack table per corner in the FDCCII notes.
   * - R2
     - serious
     - Output loads on the integrating X terminals enter the integrators
       through the Z copies (peak -2.7 dB).
     - VBP is taken from A.X- and VLP from C.X-. B.X+ and C.X+ carry only R1
       or R2. There is no VHP pin.
     - Rows bp_peak_gain and response_typ (ac bench, 1 pF on VBP and VLP).
   * - R3
     - serious
     - Without cascodes on the X outputs, the Z current gain is about 1.24.
     - The X and Z outputs share the same cascodes and cascode biases.
     - The stab bench prints the Z current-gain error at 1 MHz
       (``x_ai_err_pct``, budget 1 %) and row f0_trimmed.
   * - R4
     - serious
     - A quarter-size replica gives a quiescent-current sigma of about 17 %.
     - One full-size replica for each cell, placed beside both stages.
     - Row x_iq_mismatch (30 samples).
   * - R5
     - serious
     - Binary shunt trim switches add 2.5 % to R at code 0, and
       standard-threshold gates are off at ss, -40 C.
     - Tapped string with one lvt switch on, at the VCM end.
     - Row f0_drift and the pinned-code flag of the trim bench
       (``trim_pinned``).
   * - R6
     - serious
     - The bench bias current kept flowing in power-down.
     - Power-down opens the IBIAS input with a standard-threshold switch.
     - Row i_powerdown at ff_085C_1v98.
   * - R7
     - moderate
     - An enable glitch bypassed the synchroniser, and a synchronous reset
       left the outputs unknown until the first clock edge.
     - One synchroniser drives every output and the counter, any low restarts
       from cycle 0, and rst_n clears asynchronously.
     - The sequencer testbench (a one-cycle low at cycle 50, re-enable during
       precharge, reset at cycle 60) and row seq_reset.
   * - R8
     - moderate
     - In power-down, paths through lvt devices and R1 to R4 had no
       standard-threshold device in series.
     - A standard-threshold device, off in power-down, is in series on both
       sides of every output pair, Z copy and replica.
     - Row i_powerdown at ff_085C_1v98.
   * - R9
     - moderate
     - The follower phase lag at 1 MHz raises the band-pass peak (+0.67 dB at
       25 MHz unity-gain bandwidth).
     - Unity-gain bandwidth of 40 MHz or more and phase margin of 60 degrees
       or more at every corner.
     - Row bp_peak_gain at every corner, and the stab bench, which prints the
       bandwidth beside the margin. Cc was later raised for the 60 degrees of
       x_loop_pm, and the X loops now cross at 25 MHz to 29 MHz, under the
       40 MHz of this fix; the bp_peak_gain row, which judges the peak
       itself, is met at every corner.
   * - R10
     - moderate
     - The noise budget left out the Z copies (about 280 uV against 150 uV).
     - Budget corrected, output devices sized for low gm/I, estimate recorded.
     - Stretch row bp_noise (noise bench).
   * - R11
     - moderate
     - The trim centring was inconsistent, so the ll corner at code 15 could
       exceed 1030 kHz.
     - Each integrating node is padded so that the trim range is centred
       over the corners, on the band-pass peak since B9.
     - Row f0_trimmed at ss_n40C_1v62 and ff_085C_1v98.
   * - D1
     - serious
     - Mismatch of the Z copies leaves offset currents that the loop cancels
       through R1 and R2, so BP and LP carry DC offsets that no matched bench
       sees.
     - Fixed by the offset store of B1.
     - See B1.
   * - D2
     - serious
     - With cell C wired as a balance of pair BP/LP against pair X+/LP, an
       overload that drives LP near a rail steers both pairs fully, and a
       small tail mismatch can hold X+ and LP there after the input returns.
     - Cell C is wired as two plain followers (Y1 = Y2 = VCM, Y3 = BP,
       Y4 = LP).
     - The overload bench (row overload_recovery of the project's own
       configuration), run with a threshold shift of each sign on cell C's
       input pair.
   * - B1
     - serious
     - Over the 30 samples at tt_027C_1v80 the Z-copy offset put VLP -286 mV
       to +277 mV from VCM, LP THD missed -46 dBc in 4 samples, and the
       wake-up grew from 0.99 us to 2.43 us.
     - A correction stored during precharge (``pchg_store`` in
       ``design/pchg.sp``). Output devices matching six times better would
       need about 36 times the area, which the X loops' margin and the
       headroom at ss_n40C_1v62 cannot give, so the store was chosen. While
       PR is high each node's switch current is sensed across 20 kOhm and a
       cascoded correction sink, set by a held gate, cancels it. The release
       moves from cycle 26 to cycle 60.
     - Rows bp_offset and lp_offset (30 samples), bp_offset_corners and
       lp_offset_corners, lp_thd_mismatch (30 samples); the iq bench prints
       the switch current at release and the hold step of each store.
   * - B2
     - serious
     - The band-pass peak was judged at code 8, but the search picks code 15
       at ff_085C_1v98, where it was -0.70 dB.
     - Smaller tap switches in ``design/rtrim.sp``; the ac bench prints the
       peak at every code.
     - Row bp_peak_gain (16 codes at every corner) and bp_peak_gain_mismatch
       (``make mismatch``, 30 samples at 16 codes: -0.44 dB to +0.30 dB,
       SIGNOFF PASS on commit 0523cdc).
   * - B3
     - moderate
     - With no mismatch the LP offset was 28.6 mV at ss_n40C_1v62 and
       27.9 mV at ff_085C_1v98.
     - Removed by the offset store. Each X follower's DC offset is a figure
       of the iq bench (``x_offset_*_mv``); they sit at +1.7 mV (tt),
       +7.2 mV (ss) on the schematic, the same in all six followers.
     - Rows bp_offset_corners and lp_offset_corners.
   * - B4
     - serious
     - The boost averaged 4.35 mA (tt) and 7.66 mA (ff) because every mirror
       followed NB.
     - The boost charges NB, PB, NC and PC through copies of their own
       branches and a resistor kick, so no mirror carries more than its
       final current.
     - Row i_wake_mean at tt_027C_1v80; the wake bench prints the peak and
       mean supply from enable to ready.
   * - B5
     - minor
     - The sequencer drive sat in ``benches/fixture.sp``, so no deck ran
       before ``make``.
     - ``benches/seq_fixture.sp``, included only by the decks that run the
       sequencer.
     - The ac deck runs on a fresh clone before ``make``.
   * - P1
     - serious
     - The held gate droops over the receive window.
     - The preset line is held at VSS outside the boost slot and the preset
       switch is long (0.42/1), after 0.2 nA of leakage was seen at
       ff_085C_1v98. The receive window is not given by the specification,
       and a hold of more than the iq bench's 10 us is not simulated.
     - The iq bench stops if an output moves by more than 0.2 mV over its
       last 2 us, at every corner and sample. Scratch copies of the iq deck
       run to 1 ms (CI run of commit 0436744, no mismatch) gave a drift of
       about 5 mV/ms on BP and 10 mV/ms on LP at ff_085C_1v98 and under
       2 mV over the 1 ms at tt_027C_1v80; the datasheet gives the figures
       and tells the user to wake the filter again for a longer window. No
       row judges the hold.
   * - P2
     - serious
     - VH has no DC solution, so benches with an operating point start from
       an arbitrary correction.
     - The ac and noise benches close the store loops for their operating
       point and hold each VH in a bench source (``benches/store_hold.sp``).
       The supply bench wakes as the sequencer does.
     - Row bp_peak_gain and response_typ (peak -0.28 dB at tt_027C_1v80 as
       before the store); the op value was not compared with the end of a
       wake-up transient.
   * - P3
     - serious
     - The hold switch opens on the same PR edge that releases the node.
     - The hold switch is 0.42/0.5 with dummies of 0.42/0.25, so the
       half-charge dummies are drawable. The edges stay shared.
     - The iq bench prints the hold step over 100 ns after release
       (``hold_step_*_mv``), which enters the offset rows.
   * - P4
     - serious
     - The sense output may not reach the VH range at ff_085C_1v98.
     - Not changed; the correction range was not swept.
     - The iq bench prints the switch current left at release
       (``cal_residual_*_ua``), which shows a saturated loop, at every
       corner and at tt over the samples.
   * - P5
     - serious
     - The store loops' stability is not shown, and they are coupled
       through the filter.
     - A zero (60 kOhm in series with the 0.8 pF store) after a transient
       step showed ringing.
     - Row cal_loop_pm: the stab bench breaks each store at its sink's gate
       with the other store closed and prints both margins (61 to 74
       degrees at the three corners, extracted FDCCII). The store on LP is
       the weaker one.
   * - P6
     - serious
     - The settling budget is thin and the stretch row of 1.5 us is lost.
     - Release at cycle 60 instead of 48.
     - Rows wake_up and ready_after_settle at every corner, the crossings
       table, and the wake-up rows over the samples (``make mismatch`` on
       commit 0523cdc, SIGNOFF PASS: 1.72 us to 2.62 us over 30 samples and
       at least 326 ns of ready margin). The stretch row wake_up_fast is
       missed and noted by the run.
   * - P7
     - serious
     - The power-down state of the store is not defined.
     - PR is low in power-down (``ctl``), which turns the sense tails off,
       and PB at VDD turns the correction sources off; VH floats.
     - Row i_powerdown at ff_085C_1v98 and the crossings table.
   * - P8
     - serious
     - The supply margin is small.
     - The correction draws 2 x 7.5 uA; the sense amplifiers and the preset
       branch run only during precharge and boost.
     - Rows i_active and i_wake_mean at tt_027C_1v80.
   * - P9
     - minor
     - The store captures whatever flows during precharge, an input offset
       or a ring-down included.
     - Not changed. VIN must sit at VCM and be quiet during precharge; this
       is a condition of use.
     - Not tested.
   * - P10
     - minor
     - The correction devices load and add noise to the integrating nodes.
     - The sink is cascoded.
     - Rows bp_peak_gain and response_typ; the stretch row bp_noise was
       already missed before the store.
   * - T1
     - serious
     - With VIN on Y3, the band-pass peak at VBP is the ratio of the
       transconductances of the Y3/XP and Y4/XN pairs, where VIN on Y1 and
       Y4 made it exactly 1. A 1 % ratio error costs 0.086 dB.
     - The mapping stays, because the old one misses LP THD. Ten samples of
       the mismatch run then gave -0.61 dB at the worst code, so XR3D is 4 %
       longer and centres the peak over the codes (design failure "Band-pass
       peak of -0.607 dB over the mismatch run").
     - Row bp_peak_gain at every corner and code (-0.30 dB to +0.24 dB in
       the CI run of commit 0436744), and row bp_peak_gain_mismatch over the
       samples (``make mismatch`` on commit 0523cdc, circuits as in 0436744:
       -0.44 dB to +0.30 dB over 30 samples at 16 codes, SIGNOFF PASS).
   * - T2
     - serious
     - With VIN on Y3, the pairs of A carry the whole BP signal at f0, which
       could add distortion at VBP in the band of use.
     - Not changed. A scratch copy of the thd deck with a 1 MHz, 100 mV tone
       at ss_n40C_1v62 gave 0.31 mV of second harmonic at VBP against
       0.78 mV with VIN on Y1 and Y4 (schematic, not committed).
     - No row of the specification covers it.
   * - T3
     - minor
     - NBT, a half unit carrying 30 gates, ripples near f0, and the ripple
       turns differential in pairs that carry signal current.
     - Not changed. The same scratch run gave 0.5 mV of NBT ripple at 1 MHz.
     - Rows lp_thd and bp_peak_gain.
   * - T4
     - minor
     - The supply margin at tt_027C_1v80 shrinks by the 5 uA of NBT and the
       30 uA of its boost copies.
     - Half units for the steady branch.
     - Rows i_active and i_wake_mean at tt_027C_1v80.
   * - B6
     - serious
     - The mismatch run ran at tt_027C_1v80 only. Ten samples at
       ss_n40C_1v62 gave a wake-up of up to 3.14 us, ready up to 195 ns
       before both outputs had settled, a BP offset of up to 89 mV and an
       LP THD of up to -36.3 dBc.
     - The offset stores did not settle by release at ss (design failure
       "Offset stores unsettled at release at ss_n40C_1v62"). The hold
       switches are lvt with the amplifier output parked at VCM in hold,
       and the sense tail carries 4 uA.
     - Rows wake_up_mismatch_corners, ready_after_settle_mismatch_corners,
       bp_offset_mismatch_corners and lp_offset_mismatch_corners (10 samples
       at ss_n40C_1v62 and ff_085C_1v98), lp_thd_mismatch_slow (10 samples
       at ss_n40C_1v62), and ``make mismatch`` at every corner.
   * - B7
     - serious
     - CI took 50 min 40 s on an idle 8-core machine, 348 core-minutes.
     - The trim search runs its codes in one deck, the long transients stop
       once the figures are settled, and the sequencer runs on an
       event-driven clock. With the 30 sample runs added for B6, CI still
       takes 37 minutes and about 265 core-minutes, over the 30 minutes and
       200 core-minutes aimed at.
     - The CI time in the README.
   * - B8
     - moderate
     - The crossings ran no trim search at 27 C and 1.8 V.
     - The trim bench runs at fast transistors with high passives and at slow
       transistors with low passives.
     - Row f0_trimmed of the crossings table (``make crossings``).
   * - B9
     - moderate
     - f0 was taken at the VBP phase zero, 5 % under the peak, so no code
       trimmed ff_085C_1v98 within 1030 kHz.
     - f0 is the peak of |VBP/VIN|, with larger node padding.
     - Rows f0_trimmed, f0_drift and model_f0.

Later work, not built yet
-------------------------

The plan for the second Q setting and the automatic trim search had a review
of its own before any of it was built. Its findings stand in the plan, and
none of the rows that will cover them exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - To be covered by
   * - E1
     - serious
     - One comparator bit per decision finds only the boundary between two
       codes, so a part can end 3.7 % off.
     - The nearer code is chosen by magnitude.
     - Row cal_f0 at every corner, a logic-bench case near a boundary.
   * - E2
     - serious
     - VLP's own DC offset moves the null of the search by 5 % to 10 % of f0.
     - The decision uses VLP(T/4) - VLP(3T/4) on two capacitors and an
       auto-zeroed comparator.
     - Row cal_f0 over the mismatch samples.
   * - E3
     - serious
     - A CAL request during the precharge makes the store take the reference
       current for Z error.
     - CAL is taken only while ready is high, and QSEL changes wait for the
       search.
     - The logic bench, the offsets of the cal bench.
   * - E4
     - serious
     - An idle R2 string on C.X+ costs 0.2 dB to 0.4 dB of band-pass peak, and
       two R1 strings in series spread Q over the codes at Q = 2.
     - A switch at the X end of every idle string, and one string of 2 R for
       R1 at Q = 2.
     - Rows bp_peak_gain, q2_q and q2_peak at every code.
   * - E5
     - serious
     - A 200 mVpp square or a 200 mVpp tone at f0 at Q = 2 drives HP past the
       input range at ss_n40C_1v62.
     - The search runs at Q = 1 with a three-level reference of about
       100 mVpp, and a Q = 2 swing row at f0.
     - Rows q2_thd_f0 and cal_f0.
   * - E6
     - moderate
     - A 64 us whole-filter search at three corners would double the CI time.
     - The search is held to 32 us, with the full transistor search as a make
       target if CI would pass 30 minutes.
     - The CI time in the README.
   * - E7
     - moderate
     - At Q = 2 the wake-up is 2.9 us to 3.8 us after the present release.
     - Q = 2 has a READY count of its own and a wake-up row of 4 us.
     - Rows q2_ready_after_settle and q2_wake.
