* pass_1: one nfet pass gate, the input A on its drain and the output Y on its source, under G.
.subckt pass_1 A G VGND VNB VPB VPWR Y
XN0 A G Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
