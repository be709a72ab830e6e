* bench fixtures for the RUDDER-QUAD decks

* 10 uA into IBIAS from a PMOS mirror on VDD
.subckt ibias_source VDD OUT
* reference leg on its own supply, so that only the output leg counts in I(VDD)
VREF vref 0 {vdd}
IREF gate 0 10u
XMR gate gate vref vref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO OUT gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ibias_source

* next-stage loads on the outputs
.subckt out_loads VBP VLP IBP IHP VCM VSS
CBP VBP VSS 1p
CLP VLP VSS 1p
RBP IBP VCM 10k
RHP IHP VCM 10k
.ends out_loads

* mid-supply reference through 200 Ohm
.subckt vcm_source VCM VSS
VCMS vcms VSS {vdd/2}
RCMS vcms VCM 200
.ends vcm_source

* trim pins from a code 0 to 15
.subckt trim_pins T0 T1 T2 T3 VSS code=8
VT0 T0 VSS {vdd*(code-2*floor(code/2))}
VT1 T1 VSS {vdd*(floor(code/2)-2*floor(code/4))}
VT2 T2 VSS {vdd*(floor(code/4)-2*floor(code/8))}
VT3 T3 VSS {vdd*floor(code/8)}
.ends trim_pins
