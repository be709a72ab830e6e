* FDCCII cell

* Unit devices shared with the bias block (design/bias.sp):
*   NMOS unit  nfet_01v8 W=20 L=2 nf=2,   10 uA, gate NB (input pair tails NBT)
*   NMOS casc. nfet_01v8 W=20 L=1 nf=2,   10 uA, gate NC
*   PMOS unit  pfet_01v8 W=20 L=2 nf=2,   10 uA, gate PB
*   PMOS casc. pfet_01v8 W=20 L=1 nf=2,   10 uA, gate PC
* A 20 uA or 30 uA branch repeats the unit instead of widening it. The
* fingers are written as drawn, because the model bins by finger width and
* a unit of one 20 um finger carries a few percent more or less than the
* drawn unit.

.subckt fdccii Y1 Y2 Y3 Y4 XP XN ZP ZN VCM VDD VSS NB NBT NC PB PC IREP PDB

* power-down complement
XMIP PD PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter
XMIN PD PDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter

* input pair 1 (Y1 to node A+, Y2 to node A-)
XM1A GAP Y1 S1A VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ weak inversion keeps VGS low at ss
XM1B GAN Y2 S1B VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches M1A
XR1D S1A S1B VSS sky130_fd_pr__res_high_po w=1 l=60 $ degeneration, no DC current at balance
XT1A S1A NBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit tail, also the power-down device
XT1B S1B NBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit tail

* input pair 2 (Y3 to node A+, XP side to VDD)
XM2A GAP Y3 S2A VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches M1A
XM2X DP XP S2X VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ feedback input of the X+ loop
XR2D S2A S2X VSS sky130_fd_pr__res_high_po w=1 l=60 $ same as R1D so that the gains match
XT2A S2A NBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit tail
XT2X S2X NBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit tail

XDP DP DP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the drain at the level of node A+, one third of MPXP

* input pair 3 (Y4 to node A-, XN side to VDD)
XM3B GAN Y4 S3B VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches M1A
XM3X DN XN S3X VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ feedback input of the X- loop
XR3D S3B S3X VSS sky130_fd_pr__res_high_po w=1 l=62.5 $ 4 % over R1D: the X- gain of the Y1/Y2 difference is 3 % high, which lifts the VBP peak by 0.25 dB to centre its code-dependent loss
XT3B S3B NBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit tail
XT3X S3X NBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit tail

* node A+ tail error cancellation
* Each tail's current moves with its drain voltage. Two matched followers on
* Y2 and XP, each on its own unit tail, load node A+ through a mirror,
* so that the tail errors cancel at node A+ for every input level.
XQPY QP Y2 SQPY VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches M1A
XQPX QP XP SQPX VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches M1A
XTQPY SQPY NBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XTQPX SQPX NBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XQDP1 QP QP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ mirror diode, PMOS unit size; lvt puts QP near node A+, so XQPY's tail sees the Vds of M1A's
XQDP2 QP QP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ mirror diode
XUQP QP PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror off in power-down

* node A- tail error cancellation
* Each tail's current moves with its drain voltage. Two matched followers on
* Y1 and XN, each on its own unit tail, load node A- through a mirror,
* so that the tail errors cancel at node A- for every input level.
XQNY QN Y1 SQNY VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches M1A
XQNX QN XN SQNX VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches M1A
XTQNY SQNY NBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XTQNX SQNX NBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XQDN1 QN QN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ mirror diode, PMOS unit size; lvt puts QN near node A-, so XQNY's tail sees the Vds of M1B's
XQDN2 QN QN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ mirror diode
XUQN QN PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror off in power-down

* XP output stage and its ZP copy
XMPXP SPXP GAP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12 um2 for Iq matching
XCPXP1 XP PC SPXP VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit, three for 30 uA
XCPXP2 XP PC SPXP VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCPXP3 XP PC SPXP VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCNXP1 XP NC SNXP VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit, three for 30 uA
XCNXP2 XP NC SNXP VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XCNXP3 XP NC SNXP VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XMNXP SNXP GBP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2 for Iq matching
XMPZP SPZP GAP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copy of MPXP
XCPZP1 ZP PC SPZP VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCPZP2 ZP PC SPZP VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCPZP3 ZP PC SPZP VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCNZP1 ZP NC SNZP VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XCNZP2 ZP NC SNZP VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XCNZP3 ZP NC SNZP VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XMNZP SNZP GBP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of MNXP

* XP level shift
XSXP GAP N VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Ils source, wide for 0.2 V headroom at ff
XRLSP GAP LSP VSS sky130_fd_pr__res_high_po w=1 l=390 $ Rls, shift 0.2 V (ss) to 1.1 V (ff) at about 5 uA, for the supply budget
XWP LSP PDB GBP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens Rls in power-down
XKXP GBP M SKXP VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Ils sink
XRKXP SKXP VSS VSS sky130_fd_pr__res_high_po w=1 l=30 $ source degeneration, 50 mV at 5 uA: cuts the sink's share of Iq mismatch by about 2; 20 kOhm slowed the wake-up
XCLSP GAP GBP sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ ties gate B to gate A at high frequency

* XP loop compensation through a common-gate buffer
XLBP GAP QP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ mirror output, node A load, lvt as its diode
XLCP GAP QP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ mirror output, node A load, lvt as its diode
XLDP GAP PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit, feeds the buffer
XBGP GAP NCF CCP VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ common-gate buffer, lvt so that its tail keeps 0.3 V, gate on the filtered NCF
XBTP CCP NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XCCP XP CCP sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75 $ Cc, 60 degrees at ff into the isolated 1 pF pins on the extraction; 7 um without the isolation gave 24

* quiet gate bias of both common-gate buffers
* The output cascodes couple the X swing into the shared NC line. A buffer
* gate that follows NC at 150 MHz lifts the X loop gain back above one at
* ss with low passives, so both gates sit behind a low-pass from NC.
XRNCF NC NCF VSS sky130_fd_pr__res_high_po w=1 l=90 $ about 30 kOhm, carries no DC current
XCNCF VSS NCF VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit as gate capacitor, about 0.35 pF, so the corner is near 15 MHz

* XP power-down
XUAP GAP PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate A pull-up
XDBP GBP PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate B pull-down

* XN output stage and its ZN copy
XMPXN SPXN GAN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12 um2 for Iq matching
XCPXN1 XN PC SPXN VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit, three for 30 uA
XCPXN2 XN PC SPXN VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCPXN3 XN PC SPXN VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCNXN1 XN NC SNXN VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit, three for 30 uA
XCNXN2 XN NC SNXN VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XCNXN3 XN NC SNXN VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XMNXN SNXN GBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2 for Iq matching
XMPZN SPZN GAN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copy of MPXN
XCPZN1 ZN PC SPZN VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCPZN2 ZN PC SPZN VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCPZN3 ZN PC SPZN VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCNZN1 ZN NC SNZN VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XCNZN2 ZN NC SNZN VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XCNZN3 ZN NC SNZN VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XMNZN SNZN GBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of MNXN

* XN level shift
XSXN GAN N VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Ils source, wide for 0.2 V headroom at ff
XRLSN GAN LSN VSS sky130_fd_pr__res_high_po w=1 l=390 $ Rls, shift 0.2 V (ss) to 1.1 V (ff) at about 5 uA, for the supply budget
XWN LSN PDB GBN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens Rls in power-down
XKXN GBN M SKXN VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Ils sink
XRKXN SKXN VSS VSS sky130_fd_pr__res_high_po w=1 l=30 $ source degeneration, 50 mV at 5 uA: cuts the sink's share of Iq mismatch by about 2; 20 kOhm slowed the wake-up
XCLSN GAN GBN sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ ties gate B to gate A at high frequency

* XN loop compensation through a common-gate buffer
XLBN GAN QN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ mirror output, node A load, lvt as its diode
XLCN GAN QN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ mirror output, node A load, lvt as its diode
XLDN GAN PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS unit, feeds the buffer
XBGN GAN NCF CCN VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ common-gate buffer, lvt so that its tail keeps 0.3 V, gate on the filtered NCF
XBTN CCN NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS unit
XCCN XN CCN sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75 $ Cc, 60 degrees at ff into the isolated 1 pF pins on the extraction; 7 um without the isolation gave 24

* XN power-down
XUAN GAN PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate A pull-up
XDBN GBN PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate B pull-down


XDN DN DN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the drain at the level of node A-

* replica output stage, diode through its cascode, IREP drawn out of it
XMPR SPR IREP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as MPX
XCPR1 IREP PC SPR VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCPR2 IREP PC SPR VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCPR3 IREP PC SPR VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XSR IREP N VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Ils source, same as SPX
XRLR IREP LSR VSS sky130_fd_pr__res_high_po w=1 l=390 $ same as RLSX
XWR LSR PDB BR VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as WX
XKR BR M SKR VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Ils sink, same as KX
XRKR SKR VSS VSS sky130_fd_pr__res_high_po w=1 l=30 $ source degeneration, 50 mV at 5 uA: cuts the sink's share of Iq mismatch by about 2; 20 kOhm slowed the wake-up

* replica comparator: copy of MPR against MNR at node N
XMPC SPC IREP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copy of MPR
XCPC1 N PC SPC VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCPC2 N PC SPC VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCPC3 N PC SPC VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ PMOS cascode unit
XCNR1 N NC SNR VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XCNR2 N NC SNR VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XCNR3 N NC SNR VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit
XMNR SNR BR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as MNX
XCMR N CMR sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Miller compensation of the replica loop; 32 um with no zero settled too slowly at ss
XRZR CMR BR VSS sky130_fd_pr__res_high_po w=1 l=30 $ nulling resistor, 10 kOhm against 1/gm of MNR near 2.5 kOhm; 8 kOhm left 57 degrees at ff on the extraction

* anti-latch: the replica loop has a second DC state with N near VSS, Ils too
* large for the sink, IREP near VDD and the replica off. Only there is IREP
* more than one threshold above N; XAL then pulls N up. At tt_027C_1v80 its
* Vgs in normal operation is 0.5 V (IREP 1.24 V, N 0.74 V); its leakage into
* node N was not measured.
XAL VDD IREP N VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak and long, so that it stays off at a Vgs of 0.5 V

* Ils sink reference
XSM M N VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as SPX
XKM M M SKM VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode, same as KX
XRKM SKM VSS VSS sky130_fd_pr__res_high_po w=1 l=30 $ source degeneration, 50 mV at 5 uA: cuts the sink's share of Iq mismatch by about 2; 20 kOhm slowed the wake-up

* replica loop start-up
* Leaving power-down, N must fall from VDD by up to 1.1 V through the Miller
* capacitor, which takes 3 us at ss. XSTK pulls N down once after each
* power-down, until a copy of the Ils source carries more than XSDN (about
* 0.6 uA). The kick waits for NC and is latched off, because a second one starts a limit cycle
* with the replica loop.
XSDP STGB N VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of XSM, senses Ils
XSDN STGB NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/16 of the NMOS unit, half the Ils of ss
XSPD STGB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sense low in power-down
XKS KEN PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arms the kick in power-down
XKC KEN STGB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the kick once Ils flows
XKIP KENB KEN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch inverter
XKIN KENB KEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch inverter
XKHP KEN KENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, XKC overrides it
XKHN KEN KENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, XKS overrides it
XSTK N KEN SKK VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick on N, over the 30 uA of XMPC at ss
XSTE SKK NC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick waits for the cascode bias, the last line to settle

* replica power-down
XUN N PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ils sources off
XUR IREP PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate pull-up
XDBR BR PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate pull-down
XDM M PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ils sinks off

.ends fdccii
