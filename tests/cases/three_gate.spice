* three_gate: the pull-down stack of a three-input NAND, one N strip of three nfets in series.
* The two inner regions join only neighbouring fingers, so they carry no contact.
.subckt three_gate A B C VGND VNB Y
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XN2 n2 B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XN3 Y C n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
