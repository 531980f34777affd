* drd_fa_1 proxy: a dual-rail domino full adder schematic with estimated wiring and diffusion
* S = A ^ B ^ CI, CO = maj(A, B, CI), each output low during precharge (CLK low)
.subckt drd_fa_proxy A A_N B B_N CI CI_N CLK S S_N CO CO_N VGND VNB VPB VPWR

* foot, shared by both trees
Xfoot foot CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.318 pd=2.93 as=0.318 ps=2.93 w=1.2 l=0.15

* sum tree
Xs_a1 s_a1 A foot VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xs_a0 s_a0 A_N foot VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xs_x1a s_x1 B_N s_a1 VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xs_x0a s_x0 B s_a1 VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xs_x1b s_x1 B s_a0 VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xs_x0b s_x0 B_N s_a0 VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xs_t1 dyn_s CI_N s_x1 VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xs_f1 dyn_s_n CI s_x1 VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xs_t0 dyn_s CI s_x0 VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xs_f0 dyn_s_n CI_N s_x0 VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15

* carry tree
Xc_a1 c_a1 A foot VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xc_a0 c_a0 A_N foot VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xc_t1 dyn_co B c_a1 VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xc_m1 c_m B_N c_a1 VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xc_m0 c_m B c_a0 VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xc_f0 dyn_co_n B_N c_a0 VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xc_t dyn_co CI c_m VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Xc_f dyn_co_n CI_N c_m VNB sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15

* precharge
Xpre_s dyn_s CLK VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.159 pd=1.73 as=0.159 ps=1.73 w=0.6 l=0.15
Xpre_s_n dyn_s_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.159 pd=1.73 as=0.159 ps=1.73 w=0.6 l=0.15
Xpre_co dyn_co CLK VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.159 pd=1.73 as=0.159 ps=1.73 w=0.6 l=0.15
Xpre_co_n dyn_co_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.159 pd=1.73 as=0.159 ps=1.73 w=0.6 l=0.15

* cross-coupled pairs
Xcross_s dyn_s dyn_s_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
Xcross_s_n dyn_s_n dyn_s VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
Xcross_co dyn_co dyn_co_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
Xcross_co_n dyn_co_n dyn_co VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15

* keepers
Xkeep_s dyn_s S VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.5
Xkeep_s_n dyn_s_n S_N VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.5
Xkeep_co dyn_co CO VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.5
Xkeep_co_n dyn_co_n CO_N VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.5

* output inverters
Xout_s_p S dyn_s VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
Xout_s_n S dyn_s VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1325 pd=1.53 as=0.1325 ps=1.53 w=0.5 l=0.15
Xout_sn_p S_N dyn_s_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
Xout_sn_n S_N dyn_s_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1325 pd=1.53 as=0.1325 ps=1.53 w=0.5 l=0.15
Xout_co_p CO dyn_co VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
Xout_co_n CO dyn_co VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1325 pd=1.53 as=0.1325 ps=1.53 w=0.5 l=0.15
Xout_con_p CO_N dyn_co_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
Xout_con_n CO_N dyn_co_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1325 pd=1.53 as=0.1325 ps=1.53 w=0.5 l=0.15

* wiring
Cw0 foot VGND 3.542e-16
Cw1 s_a1 VGND 2.125e-16
Cw2 s_a0 VGND 2.125e-16
Cw3 s_x1 VGND 2.833e-16
Cw4 s_x0 VGND 2.833e-16
Cw5 c_a1 VGND 2.125e-16
Cw6 c_a0 VGND 2.125e-16
Cw7 c_m VGND 2.833e-16
Cw8 dyn_s VGND 7.491e-16
Cw9 dyn_s_n VGND 7.491e-16
Cw10 dyn_co VGND 7.491e-16
Cw11 dyn_co_n VGND 7.491e-16
Cw12 S VGND 2.733e-16
Cw13 S_N VGND 2.733e-16
Cw14 CO VGND 2.733e-16
Cw15 CO_N VGND 2.733e-16
.ends drd_fa_proxy
