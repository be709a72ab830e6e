* RUDDER-QUAD biquad top
.subckt rudder_quad VDD VSS VIN VCM IBIAS EN BOOST PRE T0 T1 T2 T3 VBP VLP IBP IHP

* control buffers and trim decoder
XCTL EN BOOST PRE T0 T1 T2 T3 PDB BST PR PRB
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15
+ VDD VSS ctl

* bias distribution
XBIAS IBIAS NB NBT NC PB PC IREP0 IREP1 IREP2 PDB BST VDD VSS bias

* cell A: notch on X+, band-pass on X-
* VIN enters on Y3, so that the Y1/Y2 and Y3/XP pairs see only BP below f0
* and their tails stay matched to the tail-error followers.
XA VCM BP VIN VCM NOTCH ABP VCM IBP VCM VDD VSS NB NBT NC PB PC IREP0 PDB fdccii

* cell B: high-pass into R1, its copy integrated on C1
XB NOTCH LP VCM VCM HP HPN BP IHP VCM VDD VSS NB NBT NC PB PC IREP1 PDB fdccii

* cell C: two followers, band-pass into R2 and low-pass out
XC VCM VCM BP LP BPC CLP LP VCM VCM VDD VSS NB NBT NC PB PC IREP2 PDB fdccii

* trimmed R1 and R2
XR1 HP VCM
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15
+ VDD VSS rtrim
XR2 BPC VCM
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15
+ VDD VSS rtrim

* output loads R3 and R4, 40 kOhm of high_po
XR3 ABP VCM VSS sky130_fd_pr__res_high_po w=1 l=122

* output isolation: the 1 pF pin loads put a pole inside the X- loops of A and C
XRIA ABP VBP VSS sky130_fd_pr__res_high_po w=1 l=12 $ about 4 kOhm: hides 1 pF above 40 MHz, 1.4 degrees at 1 MHz
XRIC CLP VLP VSS sky130_fd_pr__res_high_po w=1 l=12 $ same as XRIA
CW13 ABP VSS 5f $ wire estimate
CW14 CLP VSS 5f $ wire estimate
XR4 HPN VCM VSS sky130_fd_pr__res_high_po w=1 l=122

* integrating capacitors
XC1 BP VSS sky130_fd_pr__cap_mim_m3_1 w=41.87 l=41.87 $ XCN counts in node BP, so C1 is smaller than C2
XC2 LP VSS sky130_fd_pr__cap_mim_m3_1 w=43.20 l=43.20 $ with the padding and X-node loads each node acts as about 4.2 pF (ctot of the ac bench's equations)

* node padding, set from the trim bench at the three corners
XC1P BP VSS sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4 $ centres the trim range: f0 over the mismatch run at ss code 0 and ff code 15 equally far, in sigma, inside 970 to 1030 kHz
XC2P LP VSS sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4 $ same as XC1P

* X-node current cancellation
* The Z outputs of B and C also copy the current into their X nodes' own
* capacitance (Cc, junctions, gates), about 0.3 pF each, which gives both
* integrators a phase lead of 4 degrees and costs 0.7 dB of BP peak. XCN feeds
* -HP into node BP, which cancels both leads at once to first order.
XCN HPN BP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ set from the ac bench at tt: 13 um gave 0.91 dB response error with Cc of 8.5 um

* precharge of BP and LP to VCM
XPCHG BP LP VCM PR PRB BST NB NC PB PC VDD VSS pchg

* estimated wire loads
CW1 VIN VSS 10f
CW2 VCM VSS 30f
CW3 NOTCH VSS 10f
CW4 HP VSS 15f
CW5 HPN VSS 10f
CW6 BPC VSS 15f
CW7 BP VSS 20f
CW8 LP VSS 20f
CW9 VBP VSS 10f
CW10 VLP VSS 10f
CW11 IBP VSS 5f
CW12 IHP VSS 5f
.ends rudder_quad
