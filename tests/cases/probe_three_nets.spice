* fdccii, extracted, with a device that lost its bulk
.subckt fdccii Y1 XP VDD VSS
X0 spxp gap VDD sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=6.6 as=3.6 ps=13.2 w=24 l=0.5
.ends
