* cpl_xor2_1: complementary pass-transistor XOR/XNOR, X = A^B and X_N = !X, from dual-rail inputs.
* nfet_01v8 and pfet_01v8 at L = 0.15 um. The pass nfets put A or A_N on the pass nodes q (A^B)
* and q_n, and the cross-coupled pfets lift the high pass node from vdd - Vt to vdd, so that no
* output inverter conducts at rest.
* Sizes chosen by simulating the schematic at tt and ss with four-inverter loads
* (studies/cpl_xor2_1_sizing): pass nfets at the nfet_01v8 floor, cross-coupled pfets one full
* P-band finger, and output inverters of nfet 0.50 um and pfet 0.84 um as two 0.42 um fingers (m = 2).
.subckt cpl_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XN0 q B_N A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XN1 q B A_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XN2 q_n B_N A_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XN3 q_n B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XP0 q q_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15 m=1
XP1 q_n q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15 m=1
XN4 X q_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 m=1
XP2 X q_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
XN5 X_N q VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 m=1
XP3 X_N q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
.ends
