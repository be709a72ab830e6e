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
| `fdccii` | `design/fdccii.sp`, `layout/fdccii.py` | three lvt input pairs, class-AB X+ and X- followers with cascodes, resistor level shift biased by a replica, cascoded Z+ and Z- copies; drawn, 132 x 281 um |
| `bias` | `design/bias.sp` | cascode mirrors from IBIAS, power-down that opens IBIAS, wake-up boost through copies of each bias branch |
| `rtrim` | `design/rtrim.sp` | tapped res_high_po string, R = 40 kOhm x (0.76 + 0.032 code) with its switch, lvt switches at the VCM end |
| `pchg` | `design/pchg.sp` | precharge of node BP and node LP to VCM, and an offset store on each: sense amplifier, held correction sink, preset |
| `ctl` | `design/ctl.sp` | buffers and the 4-to-16 trim decoder |
| `rudder_quad` | `design/rudder_quad.sp` | the top |
| `rudder_seq` | `rtl/rudder_seq.sv` | wake-up sequencer |

## Results

Figures of the last whole `signoff run signoff/rudder_quad.toml` on the
design of commit 0768284 (verdict SIGNOFF OPEN, 11.4 minutes with `-j 7`).
Every transistor figure comes from the schematic netlist with estimated wire
loads; nothing is drawn or extracted yet. "worst figure" is the run nearest its
limit (or furthest past it), "at" is its corner, and the mismatch rows take 30 fixed-seed
samples at tt_027C_1v80. Two stretch rows are missed and only noted by the
run: wake_up_fast (2.46 us at ss_n40C_1v62 against 1.5 us) and bp_noise
(922 uV to 1066 uV against 150 uV). The open rows are those of
`signoff/pending`.

| row | worst figure | limit | at | source | over all runs | status |
| --- | --- | --- | --- | --- | --- | --- |
| f0_trimmed | 987 kHz | at least 970, at most 1030 | ss_n40C_1v62 | schematic, ss_n40C_1v62 | 987.03 to 1001.9 (3 runs) | met |
| f0_drift | 959.1 kHz | at least 920, at most 1080 | ss_n40C_1v62 | schematic, ss_n40C_1v62 | 959.06 to 1027.7 (12 runs) | met |
| bp_peak_gain | -0.3106 dB | at least -0.6, at most 0.6 | ss_n40C_1v62 | schematic, ss_n40C_1v62 | -0.31063 to -0.28167 (3 runs) | met |
| wake_up | 2.455 us | at most 3 | ss_n40C_1v62 | schematic, ss_n40C_1v62 | 0.98701 to 2.4554 (3 runs) | met |
| x_iq_corners | 2.565 % | at most 25 | ss_n40C_1v62 | schematic, ss_n40C_1v62 | 0.098889 to 2.5653 (3 runs) | met |
| x_iq_mismatch | 23.11 % | at most 25 | tt_027C_1v80 | schematic, tt_027C_1v80 | 5.2668 to 23.106 (30 runs) | met |
| lp_thd | -50.68 dBc | at most -46 | ss_n40C_1v62 | schematic, ss_n40C_1v62 | -58.412 to -50.683 (3 runs) | met |
| i_active | 968.9 uA | at most 1000 | tt_027C_1v80 | schematic, tt_027C_1v80 |  | met |
| i_powerdown | 0.1675 uA | at most 1 | ff_085C_1v98 | schematic, ff_085C_1v98 |  | met |
| ready_cycles | 94.33 cycles | at most 96 | tt_027C_1v80 | schematic, tt_027C_1v80 | 94.324 to 94.325 (3 runs) | met |
| ready_after_settle | 492.2 ns | at least 0 | ss_n40C_1v62 | schematic, ss_n40C_1v62 | 492.24 to 1960.6 (3 runs) | met |
| response_typ | 0.6318 dB | at most 1 | tt_027C_1v80 | schematic, tt_027C_1v80 |  | met |
| tone_bp | -0.6945 dB | at least -1.5, at most 1.5 | ff_085C_1v98 | schematic, ff_085C_1v98 | -0.6945 to -0.1017 (3 runs) | met |
| x_loop_pm | 65.42 deg | at least 60 | ff_085C_1v98 | schematic, ff_085C_1v98 | 65.421 to 80.891 (3 runs) | met |
| bias_loop_pm | 66.68 deg | at least 60 | ff_085C_1v98 | schematic, ff_085C_1v98 | 66.681 to 82.658 (3 runs) | met |
| bias_startup | 1.71 us | at most 5 | ss_n40C_1v62 | schematic, ss_n40C_1v62 | 0.82079 to 1.7105 (3 runs) | met |
| model_f0 | not built |  |  | - |  | open (pending) |
| seq_bench | not built |  |  | - |  | open (pending) |
| seq_reset | 0 | at most 0 | tt_027C_1v80 | sequencer RTL, Icarus |  | met |
| flow_violations | 0 | at most 0 | tt_027C_1v80 | sequencer, OpenROAD flow |  | met |
| flow_setup_slack | 23.1 ns | at least 0 | tt_027C_1v80 | sequencer, OpenROAD flow |  | met |
| flow_hold_slack | 0.15 ns | at least 0 | tt_027C_1v80 | sequencer, OpenROAD flow |  | met |
| bp_offset | 194.5 mV | at least -50, at most 50 | tt_027C_1v80 | schematic, tt_027C_1v80 | -135.74 to 194.46 (30 runs) | missed (pending) |
| lp_offset | -285.9 mV | at least -50, at most 50 | tt_027C_1v80 | schematic, tt_027C_1v80 | -285.89 to 276.87 (30 runs) | missed (pending) |
| overload_recovery | 1.654 us | at most 3 | ss_n40C_1v62 | schematic, ss_n40C_1v62 | 1.5173 to 1.6545 (3 runs) | met |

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
empty HOME it took 10 minutes 24 seconds on this 8-core machine (2026-12-25,
commit 86b6782, verdict SIGNOFF OPEN), within the 30 minutes that CI aims at.

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until then
the run ends SIGNOFF OPEN, and `signoff/pending` lists every figure that is not
met and every part that is not built yet, with its reason.

## Documents

- `doc/fdccii.rst`: the FDCCII cell, its sizes and its stack table per corner
- `doc/design_review.rst`: the findings of the design review and what covers each
- `doc/failures.rst`: design failures, each with its cause and fix
- `doc/crossings.rst`: the shortest bench of each block at the crossings of the ranges
- `model/README.md`: the real-number model of the filter and its bench
