# RUDDER-QUAD

RUDDER-QUAD is a duty-cycled continuous-time biquad for the receive path of an
ultrasonic time-of-flight sensor, on SKY130 at 1.8 V (1.62 V to 1.98 V, -40 C
to 85 C). It gives a 1.0 MHz band-pass with Q = 1 and the matching low-pass.
The chip powers the filter only around each ping, so its headline figure is a
wake-up of at most 3 us from enable to settled outputs.

The filter is the three-FDCCII biquad with four grounded resistors and two
grounded capacitors. Each FDCCII has class-AB X followers whose gate level
shift is a poly resistor carrying a current set by a full-size replica of the
output stage, so the quiescent current follows process and temperature and
returns quickly after power-down. A SystemVerilog sequencer on the chip's
32 MHz clock boosts the bias, precharges both capacitors, releases them and
raises `ready` once both outputs have settled. During the precharge an offset
store on each integrating node measures the current that the Z outputs would
leave on it and holds a correction current from the release on, so the
outputs start at their final DC level in every sample of the mismatch run.

## Block diagram

```
             +--------------------------------------------+
  VIN ------>| A   X+ = VIN - BP -----------> B.Y1          |
             |     X- = BP ---R3--- VCM, ---Riso------------------> VBP
             |     Z- ------------------------------------------> IBP
             |                                            |
             | B   X+ = HP ---R1(code)--- VCM             |
             |     Z+ ---> node BP ---C1--- VSS           |
             |     X- = -HP ---R4--- VCM                  |
             |     Z- ------------------------------------------> IHP
             |                                            |
             | C   X+ = BP ---R2(code)--- VCM             |
             |     Z+ ---> node LP ---C2--- VSS           |
             |     X- = LP ---Riso--------------------------------> VLP
             |                                            |
             | bias (IBIAS, boost)   rtrim x2 (T0..T3)    |
             | pchg (BP, LP to VCM,  ctl (EN BOOST PRE)   |
             |  offset store each)                        |
             +--------------------------------------------+
  ENABLE --> rudder_seq (32 MHz) --> EN BOOST PRE, ready
```

| block | file | contents |
|---|---|---|
| `fdccii` | `design/fdccii.sp`, `layout/fdccii.py` | three lvt input pairs, class-AB X+ and X- followers with cascodes, resistor level shift biased by a replica, cascoded Z+ and Z- copies; drawn, 132 x 297 um |
| `bias` | `design/bias.sp` | cascode mirrors from IBIAS, a gate line of its own (NBT) for the input pair tails, power-down that opens IBIAS, wake-up boost through copies of each bias branch |
| `rtrim` | `design/rtrim.sp` | tapped res_high_po string, R = 40 kOhm x (0.76 + 0.032 code) with its switch, lvt switches at the VCM end |
| `pchg` | `design/pchg.sp` | precharge of node BP and node LP to VCM, and an offset store on each: sense amplifier, held correction sink, preset |
| `ctl` | `design/ctl.sp` | buffers and the 4-to-16 trim decoder |
| `rudder_quad` | `design/rudder_quad.sp` | the top |
| `rudder_seq` | `rtl/rudder_seq.sv` | wake-up sequencer |

## Results

Figures of the CI run of commit 934cc02 on a fresh clone (`.ci/run`, 36
minutes; its figures are the same, to the last digit, as those of the CI run
of commit 0436744, which has the same circuits): `signoff run
signoff/fdccii.toml` ended SIGNOFF PASS and
`signoff run signoff/rudder_quad.toml` ended SIGNOFF PASS, with the four
planted faults caught. Every row of the whole filter ran on the extracted
FDCCII (capacitance only); the bias, trim, precharge and control blocks are
schematic. "worst figure" is the run nearest its limit (or furthest past it),
"at" is its corner, and the mismatch rows take 30 fixed-seed samples at
tt_027C_1v80. Two stretch rows are missed and only noted by the run:
wake_up_fast and bp_noise. The four rows of
`signoff/mismatch/mismatch.toml`, which repeat the wake-up or the trim
search in each sample and so run outside CI, ended SIGNOFF PASS in a whole
run of `make mismatch` on commit 0523cdc (circuits as in 0436744; FDCCII
extracted, the other blocks schematic; 66 minutes on 8 cores, shared with
the crossings run and the model records); they are the
last four rows of the table. The datasheet is `doc/datasheet.rst`.

| row | worst figure | limit | at | over all runs | status |
| --- | --- | --- | --- | --- | --- |
| f0_trimmed | 976.24 kHz | at least 970, at most 1030 | ss_n40C_1v62 | 976.24 to 1012 (3 runs) | met |
| f0_drift | 944.15 kHz | at least 920, at most 1080 | ss_n40C_1v62 temp=85 vdd=1.62 | 944.15 to 1040.6 (12 runs) | met |
| bp_peak_gain | -0.29633 dB | at least -0.6, at most 0.6 | ff_085C_1v98 | -0.29633 to 0.24407 (48 runs) | met |
| wake_up | 2.4047 us | at most 3 | ff_085C_1v98 | 2.2525 to 2.4047 (3 runs) | met |
| x_iq_corners | 2.8575 % | at most 25 | ff_085C_1v98 | 0.16407 to 2.8575 (3 runs) | met |
| x_iq_mismatch | 23.115 % | at most 25 | tt_027C_1v80 sample 21 | 4.5659 to 23.115 (30 runs) | met |
| lp_thd | -51.115 dBc | at most -46 | ss_n40C_1v62 | -77.632 to -51.115 (3 runs) | met |
| i_active | 978.4 uA | at most 1000 | tt_027C_1v80 |  | met |
| i_powerdown | 0.16897 uA | at most 1 | ff_085C_1v98 |  | met |
| ready_cycles | 94.325 cycles | at most 96 | tt_027C_1v80 | 94.324 to 94.325 (3 runs) | met |
| ready_after_settle | 542.9 ns | at least 0 | ff_085C_1v98 | 542.9 to 695.16 (3 runs) | met |
| response_typ | 0.66397 dB | at most 1 | tt_027C_1v80 |  | met |
| tone_bp | -0.2854 dB | at least -1.5, at most 1.5 | ff_085C_1v98 | -0.2854 to 0.159 (3 runs) | met |
| x_loop_pm | 61.385 deg | at least 60 | ff_085C_1v98 | 61.385 to 77.163 (3 runs) | met |
| bias_loop_pm | 63.978 deg | at least 60 | ff_085C_1v98 | 63.978 to 81.297 (3 runs) | met |
| bias_startup | 1.6211 us | at most 5 | ss_n40C_1v62 | 1.0535 to 1.6211 (3 runs) | met |
| model_f0 | 1.9546 % | at least -3, at most 3 | ss_n40C_1v62 | 1.6826 to 1.9546 (3 runs) | met |
| seq_bench | 0  | at most 0 | tt_027C_1v80 |  | met |
| seq_reset | 0  | at most 0 | tt_027C_1v80 |  | met |
| flow_violations | 0  | at most 0 | tt_027C_1v80 |  | met |
| flow_setup_slack | 23.08 ns | at least 0 | tt_027C_1v80 |  | met |
| flow_hold_slack | 0.15 ns | at least 0 | tt_027C_1v80 |  | met |
| wake_up_fast | 2.4047 us | at most 1.5 | ff_085C_1v98 | 2.2525 to 2.4047 (3 runs) | missed (stretch) |
| bp_noise | 1076.6 uV | at most 150 | ff_085C_1v98 | 935.96 to 1076.6 (3 runs) | missed (stretch) |
| bp_offset | -29.636 mV | at least -50, at most 50 | tt_027C_1v80 sample 27 | -29.636 to 27.19 (30 runs) | met |
| lp_offset | -26.004 mV | at least -50, at most 50 | tt_027C_1v80 sample 26 | -26.004 to 17.97 (30 runs) | met |
| lp_thd_mismatch | -66.476 dBc | at most -46 | tt_027C_1v80 sample 26 | -77.452 to -66.476 (30 runs) | met |
| bp_offset_corners | 11.335 mV | at least -50, at most 50 | ss_n40C_1v62 | 2.2388 to 11.335 (3 runs) | met |
| lp_offset_corners | -13.831 mV | at least -50, at most 50 | ff_085C_1v98 | -13.831 to 2.9472 (3 runs) | met |
| i_wake_mean | 933.72 uA | at most 1000 | tt_027C_1v80 |  | met |
| cal_loop_pm | 61.202 deg | at least 60 | ss_n40C_1v62 | 61.202 to 64.058 (3 runs) | met |
| overload_recovery | 1.852 us | at most 3 | ss_n40C_1v62 | 1.2869 to 1.852 (3 runs) | met |
| z_gain_error (signoff/fdccii.toml) | 0.90229 % | at least -1, at most 1 | ss_n40C_1v62 | 0.80752 to 0.90229 (6 runs) | met |
| wake_up_mismatch (make mismatch) | 2.6213 us | at most 3 | tt_027C_1v80 sample 7 | 1.7157 to 2.6213 (30 runs) | met |
| ready_after_settle_mismatch (make mismatch) | 326.36 ns | at least 0 | tt_027C_1v80 sample 7 | 326.36 to 1232 (30 runs) | met |
| bp_peak_gain_mismatch (make mismatch) | -0.44065 dB | at least -0.6, at most 0.6 | tt_027C_1v80 sample 9 | -0.44065 to 0.30179 (30 runs, 16 codes each) | met |
| tone_bp_mismatch (make mismatch) | -0.1996 dB | at least -1.5, at most 1.5 | tt_027C_1v80 sample 9 | -0.1996 to 0 (10 runs) | met |

## Set-up

You need the tools of this machine on PATH: `signoff` (the project's
sign-off command, required), ngspice, Icarus Verilog, Verilator, Yosys,
OpenROAD-flow-scripts (found at `/opt/orfs/flow`) and the sky130A kit (found at
`/opt/pdk`), and Python 3 with pytest.

Run the main job, the whole filter at typical with its table of rows:

    make -j4

Run the tests as CI does (build, the project's own tests, `signoff run` on
every configuration in `signoff/`, then the open items):

    make test

`.ci/run` installs pytest and calls `make test`. On a fresh clone with an
empty HOME it took 35 minutes 44 seconds on this 8-core machine with nothing
else running (2026-12-25, commit 934cc02, verdicts SIGNOFF PASS for the
FDCCII and for the whole filter, and an empty pending list), a little over
the 30 minutes that CI aims at. Longer sweeps are
make targets outside CI: `make mismatch` (the rows over the mismatch run that
repeat the wake-up or the trim search), `make crossings` (the shortest bench
of each block at the crossings of the ranges, `doc/crossings.rst`) and
`make -f model/Makefile f0-codes` (the model's f0 at every code and corner).
`python3 scripts/datasheet_plots.py build/signoff/rudder_quad` draws the
datasheet's curves from a sign-off run's decks; it needs matplotlib, which CI
does not install.

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until then
the run ends SIGNOFF OPEN. `signoff/pending` lists every figure that is not
met and every part that is not built yet, with its reason; it is empty now,
and `make pending` says so.

## Documents

- `doc/fdccii.rst`: the FDCCII cell, its sizes and its stack table per corner
- `doc/design_review.rst`: the findings of the design review and what covers each
- `doc/failures.rst`: design failures, each with its cause and fix
- `doc/crossings.rst`: the shortest bench of each block at the crossings of the ranges
- `model/README.md`: the real-number model of the filter and its bench
