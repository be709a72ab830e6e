* integrator precharge and offset store

* The Z outputs of cells B and C do not copy their X currents exactly, and
* the error current of each, integrated on BP or LP, moves the outputs by
* hundreds of millivolts in the mismatch run. While PR is high both nodes are
* held at VCM, so their precharge switches carry exactly that error current.
* A small loop per node senses it across Rs and sets a correction current
* into the node, which is held on CH when PR falls.
*
* The precharge channels see VCM on one side and a 4 pF node on the other, and
* their gates sit at VDD or VSS, so no supply current passes an lvt channel.
* PR is held low in power-down. Half-size dummies on the node side take back
* the channel charge of the main devices at release, each driven by the
* opposite phase.

.subckt pchg_store NODE VCM PR PRB BST BSTN VPS NB NC PB PC VDD VSS

* precharge switch, node to VCM through the sense resistor
* 5/0.35 each gives about 2 kOhm near VCM at ss, -40 C, 1.62 V
XMN NODE PR SNS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 ad=1.45 pd=10.58 as=1.45 ps=10.58
XMP NODE PRB SNS VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 pd=10.58 as=1.45 ps=10.58
XDN NODE PRB NODE VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.35 ad=0.725 pd=5.58 as=0.725 ps=5.58
XDP NODE PR NODE VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 ad=0.725 pd=5.58 as=0.725 ps=5.58
XRS SNS VCM VSS sky130_fd_pr__res_high_po w=1 l=60 $ 20 kOhm, 20 mV per uA of error against about 2 mV of sense offset
XRB SNS BST VCM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts Rs in the boost slot, so the node reaches VCM fast

* correction current, a fixed source against a sink set by VH
XCS CSP PB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ three quarters of the PMOS unit, 7.5 uA covers the Z error of every sample
XCC NODE PC CSP VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS cascode unit, keeps the node impedance high
XCN NODE NC CKD VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ NMOS cascode unit; without it the sink costs 0.14 dB of BP peak
XCK CKD VH CKS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ correction sink, wide so that 15 uA still leaves it saturated under the cascode at ss
XRK CKS VSS VSS sky130_fd_pr__res_high_po w=1 l=22.5 $ 7.5 kOhm: about 65 uS, so a 1 mV hold step moves the node current by only 65 nA; 15 kOhm put 0.2 V on it at 13.5 uA and drove the sink into triode at ss

* sense amplifier, on only while PR is high
XTS TLS NB VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 uA, so that OA slews CH at 5 V/us after the boost; 2 uA left two samples of ten unsettled at ss
XTW TAIL PR TLB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch, PR
XTB TLB BSTN TLS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch, off while the preset holds VH
XSA DA SNS SA VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um2 for about 1 mV of offset sigma, long for gain
XSB OA VCM SB VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XSA
XRDA SA TAIL VSS sky130_fd_pr__res_high_po w=1 l=26 $ about 8.7 kOhm, holds gm near 45 uS at 6 uA, for the loop phase margin
XRDB SB TAIL VSS sky130_fd_pr__res_high_po w=1 l=26 $ matches XRDA
XLA DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps DA above the tail at ss, long for gain
XLB OA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XLA

* hold switch and store
* VH sits near 0.8 V, where a standard-threshold pair of switches has a
* dead band at ss, -40 C and 1.62 V (about 1.5 MOhm at 0.85 V), so the pair is
* lvt. In hold OA is parked at VCM, because an lvt PMOS with OA at VDD would
* leak about 20 nA into CH at ff and 85 C.
XHN OA PR VH VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lvt pair, at most about 40 kOhm over VH of 0.45 V to 1.1 V at ss
XHP OA PRB VH VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lvt pair, see XHN
XHDN VH PRB VH VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-charge dummy
XHDP VH PR VH VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-charge dummy
XPK OA PRB VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks OA at VCM in hold, so neither hold switch sees VDD
XCH VH CHZ sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ about 1.15 pF; 0.8 pF with the 4 uA tail left the LP store 54.5 degrees at ff
XRZ CHZ VSS VSS sky130_fd_pr__res_high_po w=1 l=180 $ 60 kOhm, a zero near 15 Mrad/s against ringing; carries no current in hold

* preset to zero correction during the boost slot
XPS VPS BST VH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: with VPS clamped it leaks about 1 pA at ff and 85 C, where 1/0.15 leaked 0.2 nA
.ends pchg_store

.subckt pchg BP LP VCM PR PRB BST NB NC PB PC VDD VSS

* preset level, a copy of the correction pair at balance, on only during BST
XQS QSP PB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of XCS
XQC QCD PC QSP VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of XCC
XQE QCD BST VPS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the branch outside the boost slot
XQN VPS NC QKD VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of XCN
XQK QKD VPS QKS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XCK, gate on the cascode drain
XQR QKS VSS VSS sky130_fd_pr__res_high_po w=1 l=22.5 $ copy of XRK
XVC VPS BSTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds VPS at VSS outside the boost slot, so the preset switch sees no gate drive

* boost complement for the sense tails
XIBP BSTN BST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L of 0.25 um against leakage at ff
XIBN BSTN BST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* one store for each integrating node
XSB BP VCM PR PRB BST BSTN VPS NB NC PB PC VDD VSS pchg_store
XSL LP VCM PR PRB BST BSTN VPS NB NC PB PC VDD VSS pchg_store
.ends pchg
