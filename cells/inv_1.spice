* inv_1: static inverter, Y = !A. nfet_01v8 and pfet_01v8 at L = 0.15 um.
* Sizes from the sizing study (studies/inv_1_sizing, fan-out-of-4 bench at tt and ss): the nfet at
* the nfet_01v8 floor, the pfet 1.00 um in all, as two fingers of 0.50 um (m = 2).
.subckt inv_1 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 m=2
.ends
