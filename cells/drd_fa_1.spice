* drd_fa_1: dual-rail domino full adder on one supply. S = A^B^CI and CO = maj(A, B, CI) with
* their complements while CLK is high; all four outputs low while CLK is low.
* Each output has its own dynamic node, precharged by a clocked pfet and discharged by a footed
* nfet tree: dc (CO) and dcn (CO_N) from the majority of one rail of each pair, ds (S) from
* A.B.CI + CO_N.(A + B + CI) and dsn (S_N) from the same in the other rails with CO, so that each
* half of the cell reads one rail of every pair. The branches of one half share a clocked foot (f,
* or fn in the complement half) of two 0.58 um fingers. A path from one node's tree to the other's
* through f conducts only when both trees do, and then both nodes fall anyway. A cross-coupled pfet
* pair on each pair of nodes recharges one node when the other falls (static evaluation), and each
* node has a keeper from its own output. Tree nfets of 0.58 um (one finger in either template) and
* keeper and cross-coupled pfets of 0.42/0.50 um were chosen by simulating this schematic at tt and
* ss against the noise margin, floating pair, static evaluation and precharge width benches
* (studies/drd_fa_1_sizing).
.subckt drd_fa_1 A A_N B B_N CI CI_N CLK CO CO_N S S_N VGND VNB VPB VPWR
* CO: dc falls on A.B + A.CI + B.CI
XNC0 dc A x VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNC1 x B f VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNC2 x CI f VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNC3 dc B x3 VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNC4 x3 CI f VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
* S: ds falls on A.B.CI + CO_N.(A + B + CI)
XNS0 ds A y1 VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNS1 y1 B y2 VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNS2 y2 CI f VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNS3 ds CO_N w VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNS4 w A f VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNS5 w B f VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNS6 w CI f VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
* CO_N: dcn falls on A_N.B_N + A_N.CI_N + B_N.CI_N
XNC5 dcn A_N xn VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNC6 xn B_N fn VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNC7 xn CI_N fn VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNC8 dcn B_N x3n VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNC9 x3n CI_N fn VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
* S_N: dsn falls on A_N.B_N.CI_N + CO.(A_N + B_N + CI_N)
XNS7 dsn A_N y1n VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNS8 y1n B_N y2n VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNS9 y2n CI_N fn VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNS10 dsn CO wn VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNS11 wn A_N fn VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNS12 wn B_N fn VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
XNS13 wn CI_N fn VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1
* shared feet, two fingers each
XNF0 f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=2
XNF1 fn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=2
* precharge, cross-coupled pair and own-output keeper of each node
XPP0 dc CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XPX0 dc dcn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 m=1
XPK0 dc CO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 m=1
XPP1 dcn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XPX1 dcn dc VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 m=1
XPK1 dcn CO_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 m=1
XPP2 ds CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XPX2 ds dsn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 m=1
XPK2 ds S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 m=1
XPP3 dsn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XPX3 dsn ds VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 m=1
XPK3 dsn S_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 m=1
* output inverters
XNI0 CO dc VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=1
XPI0 CO dc VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
XNI1 CO_N dcn VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=1
XPI1 CO_N dcn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
XNI2 S ds VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=1
XPI2 S ds VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
XNI3 S_N dsn VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=1
XPI3 S_N dsn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
.ends
