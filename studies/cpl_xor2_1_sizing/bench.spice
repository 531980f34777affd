* Dual-rail bench. The corner deck sets vdd and includes the models, the study's
* cpl_xor2_1 and the kit's hd library before this file.
*
* Inputs: one ideal straight ramp per pair, 0 to vdd in 83.333 ps (20-80 % is
* 50 ps at any vdd). The complement rail is vdd less the ramp, so A rises as
* A_N falls and both cross vdd/2 together. Eight input edges, 1 ns apart, the
* first at 0.5 ns; they visit every legal state and switch each pair both ways
* with the other pair held at 0 and at 1:
*   edge   1    2    3    4    5    6    7    8
*   pair   A+   B+   A-   B-   B+   A+   B-   A-
*   after  10   11   01   00   01   11   10   00   (A B)
*
* ours : cpl_xor2_1 on its own supply VDUT, X and X_N each driving four of the
*        kit's sky130_fd_sc_hd__inv_1 (their outputs open)
* ref  : the kit's sky130_fd_sc_hd__xor2_1 on VREF, driven from A and B alone,
*        X driving four of the kit's inv_1
* 0 V sense sources give the charge into each input rail and each load group.
* The states at rest are a DC sweep of VA and VB over 0 and vdd; EAN and EBN
* follow them, so every point of it is a legal state.
.param wpass=0.42 wx=0.42 wn=0.42 wpf=0.50 mp=2

VDD vpwr 0 {vdd}
VDUT vdut 0 {vdd}
VREF vref 0 {vdd}

VA a 0 PWL(0 0 0.5n 0 0.583333n {vdd} 2.5n {vdd} 2.583333n 0 5.5n 0 5.583333n {vdd} 7.5n {vdd} 7.583333n 0)
VB b 0 PWL(0 0 1.5n 0 1.583333n {vdd} 3.5n {vdd} 3.583333n 0 4.5n 0 4.583333n {vdd} 6.5n {vdd} 6.583333n 0)
EAN a_n 0 vpwr a 1
EBN b_n 0 vpwr b 1

* ours
VSA a ad 0
VSAN a_n and 0
VSB b bd 0
VSBN b_n bnd 0
XDUT ad and bd bnd 0 0 vdut vdut x x_n cpl_xor2_1 wpass={wpass} wx={wx} wn={wn} wpf={wpf} mp={mp}
VSX x xl 0
XLX1 xl 0 0 vpwr vpwr xl1 sky130_fd_sc_hd__inv_1
XLX2 xl 0 0 vpwr vpwr xl2 sky130_fd_sc_hd__inv_1
XLX3 xl 0 0 vpwr vpwr xl3 sky130_fd_sc_hd__inv_1
XLX4 xl 0 0 vpwr vpwr xl4 sky130_fd_sc_hd__inv_1
VSXN x_n xnl 0
XLN1 xnl 0 0 vpwr vpwr xnl1 sky130_fd_sc_hd__inv_1
XLN2 xnl 0 0 vpwr vpwr xnl2 sky130_fd_sc_hd__inv_1
XLN3 xnl 0 0 vpwr vpwr xnl3 sky130_fd_sc_hd__inv_1
XLN4 xnl 0 0 vpwr vpwr xnl4 sky130_fd_sc_hd__inv_1

* ref: the kit's cell as its library netlist has it
VSAH a ah 0
VSBH b bh 0
XHD ah bh 0 0 vref vref xh sky130_fd_sc_hd__xor2_1
VSXH xh xhl 0
XHL1 xhl 0 0 vpwr vpwr xhl1 sky130_fd_sc_hd__inv_1
XHL2 xhl 0 0 vpwr vpwr xhl2 sky130_fd_sc_hd__inv_1
XHL3 xhl 0 0 vpwr vpwr xhl3 sky130_fd_sc_hd__inv_1
XHL4 xhl 0 0 vpwr vpwr xhl4 sky130_fd_sc_hd__inv_1

* 1 ps print step and 1 ps largest internal step
.tran 1p 8.5n 0 1p
