* inv_1, the study's schematic: one nfet_01v8 finger, one pfet_01v8 finger,
* L = 0.15 um. Port order as the kit's sky130_fd_sc_hd__inv_1.
* wn, wp (um) have no usable default on purpose: every instance sets them.
.subckt inv_1 A VGND VNB VPB VPWR Y wn=0 wp=0
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends
