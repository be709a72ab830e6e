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

Figures of the CI run of commit 2e529fe on a fresh clone (`.ci/run` with an
empty HOME, 6 minutes 4 seconds): `signoff run signoff/fdccii.toml` ended
SIGNOFF PASS, and `signoff run signoff/rudder_quad.toml` ended SIGNOFF OPEN
with the three planted faults of the whole filter caught. The one open row
is lp_thd_mismatch_slow, the LP THD over the 10 samples at ss_n40C_1v62,
which misses -46 dBc in sample 8 after three recorded attempts (its entry in
`signoff/pending`, the records in `doc/records/` and the design failure
"LP THD past -46 dBc in a mismatch sample at ss_n40C_1v62" in
`doc/failures.rst`). Every row of the whole filter ran on the extracted
FDCCII (capacitance only); the bias, trim, precharge and control blocks are
schematic. "worst figure" is the run nearest its limit (or furthest past it),
"at" is its corner, and the rows with samples take the fixed-seed mismatch
run: 30 samples at tt_027C_1v80, and 10 samples at ss_n40C_1v62 and
ff_085C_1v98 for the rows whose names end in `_corners` or `_slow`. Two
stretch rows are missed and only noted by the run: wake_up_fast and
bp_noise. The band-pass f0 of f0_trimmed, f0_drift and model_f0 is the
frequency of the peak of |VBP/VIN|. The datasheet is `doc/datasheet.rst`.

Every row below is met on this seed, but not every one with room for
another draw of the same size: over the samples, x_iq_mismatch, bp_offset
and lp_offset sit 2.95, 3.19 and 3.35 sigma from their limits at
tt_027C_1v80, the offsets at ss_n40C_1v62 2.7 to 2.9 sigma, the 30 samples
of `make mismatch` put the wake-up and ready after settle at ss_n40C_1v62
3.1 and 2.8 sigma from theirs, and both ends of the trim range 2.6 sigma
from the limits of f0_trimmed. These stand open as sigma_margins in
`signoff/pending`.

| row | worst figure | limit | at | over all runs | status |
| --- | --- | --- | --- | --- | --- |
| f0_trimmed | 1011.424 kHz | at least 970, at most 1030 | ss_n40C_1v62 | 995.91 to 1011.4 (3 runs) | met |
| f0_drift | 1039.814 kHz | at least 920, at most 1080 | ss_n40C_1v62 temp=-40 vdd=1.98 | 967.07 to 1039.8 (12 runs) | met |
| bp_peak_gain | 0.263817 dB | at least -0.6, at most 0.6 | ff_085C_1v98 | -0.25887 to 0.26382 (48 runs) | met |
| wake_up | 2.45024 us | at most 3 | ss_n40C_1v62 | 2.3598 to 2.4502 (3 runs) | met |
| x_iq_corners | 2.78647 % | at most 25 | ff_085C_1v98 | 0.11125 to 2.7865 (3 runs) | met |
| x_iq_mismatch | 23.1152 % | at most 25 | tt_027C_1v80 sample 21 | 4.495 to 23.115 (30 runs) | met |
| lp_thd | -50.2767 dBc | at most -46 | ss_n40C_1v62 | -76.275 to -50.277 (3 runs) | met |
| i_active | 978.448 uA | at most 1000 | tt_027C_1v80 |  | met |
| i_powerdown | 0.169563 uA | at most 1 | ff_085C_1v98 |  | met |
| ready_cycles | 94.3251 cycles | at most 96 | tt_027C_1v80 | 94.325 to 94.325 (3 runs) | met |
| ready_after_settle | 497.423 ns | at least 0 | ss_n40C_1v62 | 497.42 to 587.89 (3 runs) | met |
| response_typ | 0.490318 dB | at most 1 | tt_027C_1v80 |  | met |
| tone_bp | -0.2765 dB | at least -1.5, at most 1.5 | ff_085C_1v98 | -0.2765 to 0.1693 (3 runs) | met |
| x_loop_pm | 61.4578 deg | at least 60 | ff_085C_1v98 | 61.458 to 77.169 (3 runs) | met |
| bias_loop_pm | 63.9557 deg | at least 60 | ff_085C_1v98 | 63.956 to 81.302 (3 runs) | met |
| bias_startup | 1.95797 us | at most 5 | ff_085C_1v98 | 1.9097 to 1.958 (3 runs) | met |
| model_f0 | 1.20861 % | at least -3, at most 3 | ss_n40C_1v62 | 1.0392 to 1.2086 (3 runs) | met |
| seq_bench | 0  | at most 0 | tt_027C_1v80 |  | met |
| seq_reset | 0  | at most 0 | tt_027C_1v80 |  | met |
| flow_violations | 0  | at most 0 | tt_027C_1v80 |  | met |
| flow_setup_slack | 23.08 ns | at least 0 | tt_027C_1v80 |  | met |
| flow_hold_slack | 0.15 ns | at least 0 | tt_027C_1v80 |  | met |
| wake_up_fast | 2.45024 us | at most 1.5 | ss_n40C_1v62 | 2.3598 to 2.4502 (3 runs) | missed (stretch) |
| bp_noise | 1071.32 uV | at most 150 | ff_085C_1v98 | 931.82 to 1071.3 (3 runs) | missed (stretch) |
| overload_recovery | 1.93555 us | at most 3 | ss_n40C_1v62 | 1.3867 to 1.9356 (3 runs) | met |
| bp_offset | 29.5725 mV | at least -50, at most 50 | tt_027C_1v80 sample 18 | -25.558 to 29.573 (30 runs) | met |
| lp_offset | 24.7683 mV | at least -50, at most 50 | tt_027C_1v80 sample 25 | -24.643 to 24.768 (30 runs) | met |
| lp_thd_mismatch | -65.7984 dBc | at most -46 | tt_027C_1v80 sample 26 | -76.503 to -65.798 (30 runs) | met |
| bp_offset_corners | 10.9225 mV | at least -50, at most 50 | ff_085C_1v98 | 1.9195 to 10.922 (3 runs) | met |
| lp_offset_corners | 12.9074 mV | at least -50, at most 50 | ss_n40C_1v62 | -6.2888 to 12.907 (3 runs) | met |
| i_wake_mean | 937.695 uA | at most 1000 | tt_027C_1v80 |  | met |
| cal_loop_pm | 60.6335 deg | at least 60 | ff_085C_1v98 | 60.633 to 62.679 (3 runs) | met |
| wake_up_mismatch_corners | 2.80177 us | at most 3 | ss_n40C_1v62 sample 2 | 2.3098 to 2.8018 (20 runs) | met |
| ready_after_settle_mismatch_corners | 145.89 ns | at least 0 | ss_n40C_1v62 sample 2 | 145.89 to 637.86 (20 runs) | met |
| bp_offset_mismatch_corners | -28.7329 mV | at least -50, at most 50 | ss_n40C_1v62 sample 2 | -28.733 to 23 (20 runs) | met |
| lp_offset_mismatch_corners | 31.8348 mV | at least -50, at most 50 | ss_n40C_1v62 sample 3 | -22.958 to 31.835 (20 runs) | met |
| lp_thd_mismatch_slow | -44.6321 dBc | at most -46 | ss_n40C_1v62 sample 8 | -52.356 to -44.632 (10 runs) | missed |
| z_gain_error (signoff/fdccii.toml) | 0.902288 % | at least -1, at most 1 | ss_n40C_1v62 | 0.80752 to 0.90229 (6 runs) | met |

overload_recovery is the time after a 5-cycle rail-to-rail burst at 1 MHz,
with a 5 mV threshold shift of each sign on cell C's input pair, from the
end of the burst until both outputs are within 2 mV. Other overloads were
not simulated, and the figure holds for that burst alone.

The rows of `signoff/mismatch/mismatch.toml` repeat the wake-up, the trim
search or the band-pass peak at every code in each of 30 samples at each of
the three corners, and run outside CI. Their state is in the section on
`make mismatch` below.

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

`.ci/run` installs pytest and calls `make test`. On a fresh clone of commit
2e529fe with an empty HOME it took 6 minutes 4 seconds on this 8-core
machine, with nothing else running (2026-12-26): 4 minutes 56 seconds for
the rows of the whole filter, 41 seconds for its planted faults and the rest
for the build, the tests and the FDCCII's own configuration. Its simulation
runs add up to about 40 core-minutes: thd 7.6 (43 runs), trim 7.1 (15),
iq 6.1 (33), wake 5.2 (23), ac 2.6, model 2.4, stab 1.9, overload 1.7,
tone 1.6, startup 0.9, noise 0.6, flow 0.5, supply 0.3, seqbench 0.1, the
planted faults 1.2 and the FDCCII's own rows 0.1. Each run is counted from
the first file of its folder to its last write under `build/signoff/*/`.
That is within the 30 minutes and the 200 core-minutes that CI aims at, so
on a 2-core machine it would take about 20 minutes. The CI run of commit
4e9b3a5 took 25 minutes 20 seconds and about 179 core-minutes with the same
rows, samples and corners in an earlier session; no run of that commit was
repeated on this machine, so how much of the difference is the machine
was not measured.

Longer sweeps are make targets outside CI: `make mismatch` (the rows over
the mismatch run that repeat the wake-up, the band-pass peak at every code or
the trim search, at every corner), `make crossings` (the shortest bench of
each block at the crossings of the ranges, and the trim search at the two
crossings of passives against transistors at 27 C and 1.8 V,
`doc/crossings.rst`) and `make -f model/Makefile f0-codes` (the model's f0
at every code and corner). `python3 scripts/datasheet_plots.py
build/signoff/rudder_quad` draws the datasheet's curves from a sign-off run's
decks; it needs matplotlib, which CI does not install.

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until then
the run ends SIGNOFF OPEN. `signoff/pending` lists every figure that is not
met and every part that is not built yet, with its reason, and `make pending`
prints it.

### make mismatch

`make mismatch` runs `signoff/mismatch/mismatch.toml`: the wake-up and ready
after settle, the band-pass peak at every code and the trimmed tone, each over
30 fixed-seed samples at each of the three corners (FDCCII extracted, the
other blocks schematic). It ran whole on a clean clone of commit be18722 with
this machine's 8 cores (`make mismatch`, 108 minutes of wall time and about
860 core-minutes: ac 505, tone 252, wake 104; single runs of other benches
ran beside it for part of that time) and ended SIGNOFF PASS:

| row | worst figure | limit | at | over all runs | status |
| --- | --- | --- | --- | --- | --- |
| wake_up_mismatch | 2.7734 us | at most 3 | ss_n40C_1v62 sample 2 | 1.9515 to 2.7734 (90 runs) | met |
| ready_after_settle_mismatch | 174.22 ns | at least 0 | ss_n40C_1v62 sample 2 | 174.22 to 996.11 (90 runs) | met |
| bp_peak_gain_mismatch | -0.38006 dB | at least -0.6, at most 0.6 | ss_n40C_1v62 sample 11 | -0.38006 to 0.33422 (90 runs x 16 codes) | met |
| tone_bp_mismatch | -0.3173 dB | at least -1.5, at most 1.5 | ff_085C_1v98 sample 24 | -0.3173 to 0.2272 (90 runs) | met |

Over the samples of each corner, the band-pass peak is at least 6.3 sigma
from its limits (ss_n40C_1v62, code 15) and the tone at least 21.9 sigma.
The wake-up and ready after settle are 9.2 and 8.4 sigma from their limits
at tt_027C_1v80 and 13.2 and 12.0 at ff_085C_1v98, but only 3.1 and 2.8 at
ss_n40C_1v62 (sigma 0.185 us), and the output offsets that the wake bench
prints have a sigma of 14 mV to 17 mV at every corner: both stand open as
sigma_margins in `signoff/pending`.

The row f0_trimmed_mismatch was added after that run, and the tone bench of
`make mismatch` was run again for it on the circuits of commit 19e7e69, which
take f0 at the band-pass peak and re-centre the trim range (`signoff sim
signoff/mismatch/mismatch.toml tone --samples 30 -j 8` at each corner, FDCCII
extracted, the other blocks schematic; the wake and ac benches of `make
mismatch` were not run again):

| row | worst figure | limit | at | over all runs | status |
| --- | --- | --- | --- | --- | --- |
| f0_trimmed_mismatch | 972.14 kHz | at least 970, at most 1030 | ss_n40C_1v62 sample 17 | 972.14 to 1020.5 (90 runs) | met |
| tone_bp_mismatch | -0.331 dB | at least -1.5, at most 1.5 | ff_085C_1v98 sample 24 | -0.331 to 0.284 (90 runs) | met |

Over the samples, f0 at code 0 at ss_n40C_1v62 has a mean of 1009.6 kHz and
a sigma of 15.1 kHz, and at code 15 at ff_085C_1v98 993.9 kHz and 14.0 kHz,
so both ends of the trim range are 2.6 sigma from the limits of
f0_trimmed. That stands open under sigma_margins in `signoff/pending`.

The wake-up, ready and band-pass peak rows of the first table are those of
commit be18722. Since then the wake deck went from 7 us to 6 us (figures
within 5 ns and 0.08 mV over ten samples at ss_n40C_1v62 and ff_085C_1v98)
and commit 19e7e69 added 0.15 pF to each integrating node. Those rows were
not run again over 30 samples; CI's own rows repeat the wake-up over 10
samples at ss_n40C_1v62 and ff_085C_1v98.

## Documents

- `doc/fdccii.rst`: the FDCCII cell, its sizes and its stack table per corner
- `doc/design_review.rst`: the findings of the design review and what covers each
- `doc/failures.rst`: design failures, each with its cause and fix
- `doc/crossings.rst`: the shortest bench of each block at the crossings of the ranges
- `model/README.md`: the real-number model of the filter and its bench
