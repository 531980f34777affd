* cpl_xor2_1, the study's schematic: the cell's ten devices at L = 0.15 um with the widths as
* parameters (um). wpass: the four pass nfets; wx: the two cross-coupled pfets; wn: each output
* inverter's nfet; wpf and mp: each output inverter's pfet, mp fingers of wpf.
* No usable default on purpose: every instance sets them.
.subckt cpl_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N wpass=0 wx=0 wn=0 wpf=0 mp=1
XN0 q B_N A VNB sky130_fd_pr__nfet_01v8 w={wpass} l=0.15
XN1 q B A_N VNB sky130_fd_pr__nfet_01v8 w={wpass} l=0.15
XN2 q_n B_N A_N VNB sky130_fd_pr__nfet_01v8 w={wpass} l=0.15
XN3 q_n B A VNB sky130_fd_pr__nfet_01v8 w={wpass} l=0.15
XP0 q q_n VPWR VPB sky130_fd_pr__pfet_01v8 w={wx} l=0.15
XP1 q_n q VPWR VPB sky130_fd_pr__pfet_01v8 w={wx} l=0.15
XN4 X q_n VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP2 X q_n VPWR VPB sky130_fd_pr__pfet_01v8 w={wpf} l=0.15 m={mp}
XN5 X_N q VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP3 X_N q VPWR VPB sky130_fd_pr__pfet_01v8 w={wpf} l=0.15 m={mp}
.ends
