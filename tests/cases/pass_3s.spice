* pass_3s: three nfet pass gates in series in one N strip, A to C through Z and Y. The outer two
* are under select S and the middle one under T, so S's gates cannot meet in the channel's poly row.
.subckt pass_3s A C S T VNB Y Z
XN0 Z S A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XN1 Y T Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XN2 C S Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
