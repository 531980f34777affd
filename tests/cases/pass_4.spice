* pass_4: four nfet pass gates in series in one N strip, A to C through Z, B and Y, each gate
* under its own select S0 to S3. Every region is a signal, so no region reaches a rail.
.subckt pass_4 A B C S0 S1 S2 S3 VNB Y Z
XN0 Z S0 A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XN1 B S1 Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XN2 Y S2 B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XN3 C S3 Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
