* trimmed integrator resistor

* Unit resistor for every trimmed and fixed filter resistor:
*   sky130_fd_pr__res_high_po w=1.41 l=4.35, 1.28 kOhm at tt and 27 C.
* R(code) = 23.5 units + code units, plus one switch of about a quarter unit
* at tt. A fixed 40 kOhm resistor built to track it is 31.25 units (31 in
* series and four in parallel).
*
* The switches see VCM on both sides and their gates sit at VDD or VSS, so
* they carry no current from a supply. In power-down ctl keeps the code and
* the string simply ties the FDCCII X node to VCM, where the X stage is
* already cut off by its own standard-threshold devices.
*
* The NMOS is a lvt device in p-substrate with its body at VSS. Tap-side
* diffusions are the shared inner strips of the fingered layout (ad, pd) to
* halve the junction capacitance that loads the string.
*
* Every off switch between A and the selected tap hangs its overlap and
* junction capacitance on the signal path, and there are as many of them as
* the code. That lead lowers the band-pass peak by an amount that grows with
* the code, so the switches are kept small. Ron then no longer vanishes
* against a unit and is taken out of the fixed part instead.

.subckt rtrim A B S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 VDD VSS

* fixed part, 23.5 units
XRF1 A f1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF2 f1 f2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF3 f2 f3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF4 f3 f4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF5 f4 f5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF6 f5 f6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF7 f6 f7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF8 f7 f8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF9 f8 f9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF10 f9 f10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF11 f10 f11 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF12 f11 f12 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF13 f12 f13 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF14 f13 f14 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF15 f14 f15 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF16 f15 f16 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF17 f16 f17 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF18 f17 f18 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF19 f18 f19 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF20 f19 f20 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF21 f20 f21 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF22 f21 f22 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRF23 f22 f23 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35

* half a unit, two in parallel
XRH1 f23 t0 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35 $ the switch adds about a quarter unit more
XRH2 f23 t0 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35

* trim segments, one unit each
XRS1 t0 t1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRS2 t1 t2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRS3 t2 t3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRS4 t3 t4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRS5 t4 t5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRS6 t5 t6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRS7 t6 t7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRS8 t7 t8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRS9 t8 t9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRS10 t9 t10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRS11 t10 t11 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRS12 t11 t12 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRS13 t12 t13 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRS14 t13 t14 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRS15 t14 t15 VSS sky130_fd_pr__res_high_po w=1.41 l=4.35

* tap switches to VCM
XMN0 t0 S0 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16 $ 2 fingers of 7.5, tap on the inner strip; Ron 0.34 kOhm at tt, 0.74 kOhm at ss, -40 C, 1.62 V; 180 um cost 0.3 dB of peak at code 15
XMP0 t0 SB0 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16 $ 2 fingers of 2, keeps the NMOS to PMOS ratio of 4.5
XMN1 t1 S1 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP1 t1 SB1 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMN2 t2 S2 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP2 t2 SB2 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMN3 t3 S3 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP3 t3 SB3 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMN4 t4 S4 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP4 t4 SB4 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMN5 t5 S5 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP5 t5 SB5 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMN6 t6 S6 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP6 t6 SB6 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMN7 t7 S7 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP7 t7 SB7 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMN8 t8 S8 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP8 t8 SB8 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMN9 t9 S9 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP9 t9 SB9 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMN10 t10 S10 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP10 t10 SB10 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMN11 t11 S11 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP11 t11 SB11 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMN12 t12 S12 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP12 t12 SB12 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMN13 t13 S13 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP13 t13 SB13 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMN14 t14 S14 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP14 t14 SB14 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMN15 t15 S15 B VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.35 ad=2.175 pd=15.58 as=4.35 ps=31.16
XMP15 t15 SB15 B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 pd=4.58 as=1.16 ps=9.16

* wire estimate, tap to switch
CW0 t0 VSS 2f
CW1 t1 VSS 2f
CW2 t2 VSS 2f
CW3 t3 VSS 2f
CW4 t4 VSS 2f
CW5 t5 VSS 2f
CW6 t6 VSS 2f
CW7 t7 VSS 2f
CW8 t8 VSS 2f
CW9 t9 VSS 2f
CW10 t10 VSS 2f
CW11 t11 VSS 2f
CW12 t12 VSS 2f
CW13 t13 VSS 2f
CW14 t14 VSS 2f
CW15 t15 VSS 2f

.ends
