# RUDDER-QUAD real-number model

`rudder_quad_rnm.sv` models the filter in SystemVerilog with `real` signals, so
that you can run a chip-level bench around the IP without a circuit simulator.
It compiles in Icarus Verilog (`iverilog -g2012`) and lints in Verilator.

The model integrates the voltages of node BP and node LP, each as a deviation
from VCM, in fixed steps of `STEP_NS` (1 ns by default) with Heun's method.
Its equations are those of the three cells of `design/rudder_quad.sp`:

- cell A gives NOTCH = av (vin - bp),
- cell B drives HP = av (NOTCH - lp) into R(code) + rx and copies that current,
  times ai, into C_BP,
- cell C drives av bp into R(code) + rx and copies that current, times ai,
  into C_LP,
- the outputs are vbp = vcm + av bp and vlp = vcm + av lp.

Every X stage follows its inputs by the delay `x_delay_ns`, which stands for
the phase lag of the FDCCII voltage gain at 1 MHz. Without that delay the
equations give

| quantity | value |
|---|---|
| f0 | av ai / (2 pi (R + rx) sqrt(C_BP C_LP)) |
| Q | sqrt(C_BP / C_LP) / av |
| band-pass gain at f0 | av |
| low-pass gain at DC | av^2 |

The model holds these in `f0_hz`, `q`, `gain_bp` and `gain_lp` for the present
trim code, and prints them for code 8 when it starts. The delay moves the
peak of |vbp/vin| a little, and the frequency of that peak is the f0 that
the model bench compares with the transistors.

## Ports

| port | type | function |
|---|---|---|
| `vin` | input real | filter input (V) |
| `vcm` | input real | mid-supply reference (V) |
| `en` | input | enable, high for active |
| `boost` | input | bias boost of the wake-up |
| `pre` | input | precharge of both integrating nodes |
| `trim` | input [3:0] | trim code of R1 and R2 |
| `vbp` | output real | band-pass output (V) |
| `vlp` | output real | low-pass output (V) |

Both outputs sit at `vcm` while `en` is low and until `en` has been high for
the wake-up delay. After that, both nodes are held at VCM while `pre` or
`boost` is high, and the filter runs once both are low. The trim code must be
known once the model is awake, or the simulation stops.

## Parameter file

The model reads its parameters from the file named by the plusarg
`+rudder_quad_params=FILE`, or else by the parameter `PARAM_FILE`. Each line
is `name = number`, and a line that starts with `#` is a comment. The
simulation stops with `$fatal` if the file is missing, if a line is garbled, if
a name is unknown or given twice, or if any value is missing, so the model
never runs on defaults.

| name | unit | measured by the model bench |
|---|---|---|
| `r_code_0` to `r_code_15` | Ohm | one `rtrim` between VCM and a test source, DC, switch pins driven to VDD and VSS as `ctl` drives them |
| `c_bp_f`, `c_lp_f` | F | Im(Y)/w of node BP and node LP at 1 MHz, from the admittance matrix of both nodes of the whole filter held in precharge with its offset stores frozen |
| `av` | | magnitude of the open X+ voltage gain of a test cell at 1 MHz |
| `ai` | | in-phase part of the Z+ current gain of the test cell at 1 MHz |
| `rx_ohm` | Ohm | real part of the X+ impedance of the test cell at 1 MHz |
| `x_delay_ns` | ns | phase lag of the open X+ voltage gain at 1 MHz, as a delay |
| `t_wake_us` | us | `t_start_us` of `benches/startup.sp`, the bias and replica start-up |

The current gain and the X resistance are taken in phase because the
quadrature part of the Z current is the X-node capacitance, which the node
admittance already counts.

## Model bench

The command bench `model` (`scripts/model.py`) measures the parameters on the
transistors at the corner that signoff gives it, writes
`rudder_quad_rnm.params` into its run folder and runs
`tb_rudder_quad_rnm.sv` in Icarus. The bench drives EN, BOOST and PRE with the
cycle counts of the sequencer and starts a step or a tone once the model is
awake. The script finds the frequency of the peak of |vbp/vin| at code 8
from tones, each step a parabola in log f through three of them, and takes Q
from the curvature of that peak. It then runs `benches/ac.sp` at code 8 on
the same header and netlist, takes the peak of its band-pass response on the
deck's 200 points a decade in the same way, and prints

    f0_err_pct = (f0_model_khz / f0_transistor_khz - 1) * 100

which the row `model_f0` holds to +/-3 %. The model's f0 comes from R, C and
the cell figures alone, never from the whole filter's response. The ac deck
runs from a copy of its text with the band-pass peak sweep over every code cut
out, because that sweep takes minutes and gives no figure that this bench
reads.

You can run the bench at one corner as follows:

    signoff sim signoff/rudder_quad.toml model --corner tt_027C_1v80 --samples 0 --out build/model_work/tt

The bench takes about six minutes, most of it in the start-up transient.

## Checks and records

`model/Makefile` is included by no other Makefile. Run it from the project
root:

| command | what it does |
|---|---|
| `make -f model/Makefile model-lint` | compiles the model and its bench in Icarus and lints both in Verilator |
| `make -f model/Makefile model-test` | runs the lint, then `tests/test_model.py` |
| `make -f model/Makefile f0-codes` | runs the model bench at every corner, then prints the model's f0 and Q at every trim code from each corner's parameters |

The record takes about half an hour, so it stays out of CI. You can choose the
corners with `CORNERS=...` and the folder with `MODEL_WORK=...`.

## Limits of the model

The output isolation resistors XRIA and XRIC with the load on each pin form a
pole that the model leaves out, because the load belongs to the bench. With
the 1 pF of `benches/fixture.sp` it lags vbp by about 1.4 degrees at 1 MHz.
The gains are their values at 1 MHz, so the low-pass DC gain reads a few
hundredths of a dB under that of the transistors. The model has no noise,
offset, distortion or supply current, and it does not follow the outputs
through the wake-up transient.

## Recorded f0 against the code

The last record was made with `make -f model/Makefile f0-codes` at the three
corners on the circuits of commit 19e7e69, one corner to each run. The model
bench printed f0_err_pct = 1.04 %, 1.21 % and 1.12 % at code 8 at
tt_027C_1v80, ss_n40C_1v62 and ff_085C_1v98. The figures are the model's
band-pass f0 in kHz, the frequency of the peak of |vbp/vin|.

| code | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 |
|---|---|---|---|
| 0 | 1283.2 | 1038.8 | 1620.2 |
| 1 | 1229.5 | 995.8 | 1552.5 |
| 2 | 1180.1 | 956.3 | 1490.3 |
| 3 | 1134.6 | 919.7 | 1432.9 |
| 4 | 1092.4 | 885.9 | 1379.7 |
| 5 | 1053.2 | 854.4 | 1330.4 |
| 6 | 1016.8 | 825.1 | 1284.4 |
| 7 | 982.8 | 797.8 | 1241.6 |
| 8 | 951.0 | 772.2 | 1201.5 |
| 9 | 921.2 | 748.2 | 1163.9 |
| 10 | 893.2 | 725.6 | 1128.6 |
| 11 | 866.8 | 704.4 | 1095.3 |
| 12 | 842.0 | 684.4 | 1064.0 |
| 13 | 818.5 | 665.5 | 1034.4 |
| 14 | 796.4 | 647.6 | 1006.4 |
| 15 | 775.4 | 630.6 | 979.9 |

Q stays between 1.004 and 1.024 over every code and corner. At the code
that the trim search picks, `signoff sim` runs of the trim bench on the same
circuits (FDCCII extracted) gave 1006.3 kHz at tt_027C_1v80 (code 6),
1011.4 kHz at ss_n40C_1v62 (code 0) and 995.9 kHz at ff_085C_1v98
(code 15); the model is 1.04 % above, 2.71 % above and 1.61 % below them,
inside the specification's 3 %. The model was not compared with the
transistors at the other codes. The LP distortion against amplitude is not
modelled, because the model has no distortion; it is not recorded.
