* cpl_xor2_1 for the comparison tests: complementary pass-transistor XOR/XNOR, X = A^B, X_N = !X.
* The two halves are sized apart, so that a test can tell X from X_N as well as a rising edge from
* a falling one.
.subckt cpl_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XN0 q B_N A VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 m=1
XN1 q B A_N VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 m=1
XN2 q_n B_N A_N VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 m=1
XN3 q_n B A VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 m=1
XP0 q q_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XP1 q_n q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XN4 X q_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XP2 X q_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 m=1
XN5 X_N q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XP3 X_N q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 m=1
.ends
