* Bias distribution

* Unit devices, used with exactly these sizes in design/fdccii.sp:
*   NMOS unit  nfet_01v8 W=20 L=2 nf=2,   10 uA, gate NB
*   NMOS casc. nfet_01v8 W=20 L=1 nf=2,   10 uA, gate NC
*   PMOS unit  pfet_01v8 W=20 L=2 nf=2,   10 uA, gate PB
*   PMOS casc. pfet_01v8 W=20 L=1 nf=2,   10 uA, gate PC

.subckt bias IBIAS NB NBT NC PB PC IREP0 IREP1 IREP2 PDB BST VDD VSS

* power-down complement
XMIP PD PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMIN PD PDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter

* reference diode
XSW IBIAS PDB NB VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the IBIAS input in power-down
XND NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit

* wake-up boost
* While BST is high a resistor from VDD charges NB, and a bank of seven NMOS
* units joins XND, so NB settles a little under its final value at every
* corner. Copies of the PB, NC and PC branches, seven units each at the
* density of NB, charge those lines at the same time. No mirror then carries
* more than its final current. BST low cuts the bank and the copies off, and
* each line moves its last few tens of millivolts on its own.
XBIP BSTB BST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XBIN BSTB BST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XBK KICK BSTB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ kick switch, L = 1 um for the power-down leakage at ff
XRK KICK NB VSS sky130_fd_pr__res_high_po w=1 l=70 $ about 22 kOhm, NB peaks 7 mV under its final value at ff (18 kOhm reaches it)
CW_BSTB BSTB VSS 2f $ wire estimate
CW_KICK KICK VSS 2f $ wire estimate

* copy gates, on NB and PB during BST and held off otherwise
XSGN NB BST NBG VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDGN NBG BSTB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGP PB BST PBG VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUGP PBG BST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.5 um for the power-down leakage at ff
CW_NBG NBG VSS 3f $ wire estimate
CW_PBG PBG VSS 3f $ wire estimate

* NB bank
XSBN NB BST NBD VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the drain, so its drop leaves the bank current alone
XBN1 NBD NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBN2 NBD NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBN3 NBD NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBN4 NBD NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBN5 NBD NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBN6 NBD NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBN7 NBD NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
CW_NBD NBD VSS 2f $ wire estimate

* PB copy
XBNP1 PB NBG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNP2 PB NBG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNP3 PB NBG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNP4 PB NBG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNP5 PB NBG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNP6 PB NBG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNP7 PB NBG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XSBP PB BST PBD VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XSBN
XBPD1 PBD PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPD2 PBD PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPD3 PBD PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPD4 PBD PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPD5 PBD PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPD6 PBD PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPD7 PBD PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
CW_PBD PBD VSS 2f $ wire estimate

* NC copy
XBPN1 NC PBG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPN2 NC PBG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPN3 NC PBG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPN4 NC PBG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPN5 NC PBG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPN6 NC PBG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPN7 NC PBG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBRN NC NCR VSS sky130_fd_pr__res_high_po w=7 l=100 $ XRN over seven
XSBC NCR BST NCLB VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ at the low end, where it still has 0.9 V of drive at ss; wide for 2% of XBRN
XBNN1 NCLB NCLB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNN2 NCLB NCLB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNN3 NCLB NCLB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNN4 NCLB NCLB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNN5 NCLB NCLB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNN6 NCLB NCLB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNN7 NCLB NCLB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
CW_NCR NCR VSS 2f $ wire estimate
CW_NCLB NCLB VSS 2f $ wire estimate

* PC copy
XBNC1 PC NBG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNC2 PC NBG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNC3 PC NBG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNC4 PC NBG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNC5 PC NBG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNC6 PC NBG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNC7 PC NBG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XSBQ PC BST PCR VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XSBC
XBRP PCHB PCR VSS sky130_fd_pr__res_high_po w=7 l=90 $ XRP over seven
XBPP1 PCHB PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPP2 PCHB PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPP3 PCHB PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPP4 PCHB PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPP5 PCHB PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPP6 PCHB PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPP7 PCHB PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
CW_PCR PCR VSS 2f $ wire estimate
CW_PCHB PCHB VSS 2f $ wire estimate

* tail gate line of the FDCCII input pairs
* The pair tails near the low end of the signal swing pull signal current
* into their gate line through Cgd. On NB that current moved every mirror
* in the filter (LP THD at ss). On a line of their own it moves the tails
* alone, and every node A has as many tails above as below, so it cancels.
XTP NTS PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half PMOS unit, 5 uA for the supply budget
XTC NBT PC NTS VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half PMOS cascode unit
XTD NBT NBT VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half NMOS unit, so NBT sits at the unit density
CW_NTS NTS VSS 2f $ wire estimate

* NBT boost, three PMOS units into three NMOS units during BST
XBPT1 NBT PBG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPT2 NBT PBG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XBPT3 NBT PBG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XSBT NBT BST NBTD VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XSBN
XBNT1 NBTD NBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNT2 NBTD NBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XBNT3 NBTD NBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
CW_NBTD NBTD VSS 2f $ wire estimate

* PMOS unit gate
XNP PB NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit

* NMOS cascode gate, one unit VGS plus 10 uA through 32 kOhm
XPN NC PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XRN NC NCL VSS sky130_fd_pr__res_high_po w=1 l=100 $ cascoded drain at about 0.3 V, out of triode for output resistance
XNN NCL NCL VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit

* PMOS cascode gate, one unit VSG plus 10 uA through 29 kOhm
XPP PCH PCH VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit
XRP PCH PC VSS sky130_fd_pr__res_high_po w=1 l=90 $ cascoded drain about 0.35 V below VDD, for output resistance
XNC PC NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit

* replica references, 30 uA each, cascoded
XIN01 SI0 NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XIN02 SI0 NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XIN03 SI0 NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XIC01 IREP0 NC SI0 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XIC02 IREP0 NC SI0 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XIC03 IREP0 NC SI0 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
CW_SI0 SI0 VSS 2f $ wire estimate
XIN11 SI1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XIN12 SI1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XIN13 SI1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XIC11 IREP1 NC SI1 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XIC12 IREP1 NC SI1 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XIC13 IREP1 NC SI1 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
CW_SI1 SI1 VSS 2f $ wire estimate
XIN21 SI2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XIN22 SI2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XIN23 SI2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XIC21 IREP2 NC SI2 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XIC22 IREP2 NC SI2 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XIC23 IREP2 NC SI2 VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
CW_SI2 SI2 VSS 2f $ wire estimate

* power-down pulls
XUPB PB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS lines to VDD
XUPC PC PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS lines to VDD
XDNB NB PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS lines to VSS
XDNC NC PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS lines to VSS
XDNT NBT PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS lines to VSS

* wire estimates
CW_NB NB VSS 5f $ wire estimate
CW_NBT NBT VSS 5f $ wire estimate
CW_NC NC VSS 5f $ wire estimate
CW_PB PB VSS 5f $ wire estimate
CW_PC PC VSS 5f $ wire estimate
CW_NCL NCL VSS 2f $ wire estimate
CW_PCH PCH VSS 2f $ wire estimate
.ends bias
