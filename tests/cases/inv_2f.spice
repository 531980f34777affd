* inv_2f: an inverter with two fingers in each band, the nfet at 0.42 um and the pfet at 0.45 um.
* In t7 the plan gives the pfet one finger while the nfet keeps two.
.subckt inv_2f A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.45 l=0.15 m=2
.ends
