* Fan-out-of-4 bench. The corner deck sets vdd and includes the models,
* inv_1.spice and the kit's hd library before this file.
*
* Input: one ideal straight ramp, 0 to vdd in 83.333 ps, so 20-80 % is 50 ps
* at any vdd. Rising edge at 200 ps, falling edge at 1200 ps; 1 ns apart,
* so each edge settles before the next.
*
* Two independent benches share that source through 0 V sense sources:
*   ours : inv_1 (wn, wp) driving 4 identical inv_1 (their outputs open)
*   ref  : the kit's sky130_fd_sc_hd__inv_1 driving 4 of itself
* The sense sources give the charge into each driver's input (input
* capacitance) and into each load group (the equivalent FO4 capacitor).
*
* wn, wp start at the floors; sweep.spice replaces them at every point.
.param wn=0.42 wp=0.42

VDD vpwr 0 {vdd}
VIN in 0 PWL(0 0 200p 0 283.333p {vdd} 1200p {vdd} 1283.333p 0)

* ours
VSA in a 0
XDUT a 0 0 vpwr vpwr y inv_1 wn={wn} wp={wp}
VSY y yl 0
XL1 yl 0 0 vpwr vpwr yl1 inv_1 wn={wn} wp={wp}
XL2 yl 0 0 vpwr vpwr yl2 inv_1 wn={wn} wp={wp}
XL3 yl 0 0 vpwr vpwr yl3 inv_1 wn={wn} wp={wp}
XL4 yl 0 0 vpwr vpwr yl4 inv_1 wn={wn} wp={wp}

* ref: the kit's cell as its library netlist has it
VSAH in ah 0
XHD ah 0 0 vpwr vpwr yh sky130_fd_sc_hd__inv_1
VSYH yh yhl 0
XHL1 yhl 0 0 vpwr vpwr yhl1 sky130_fd_sc_hd__inv_1
XHL2 yhl 0 0 vpwr vpwr yhl2 sky130_fd_sc_hd__inv_1
XHL3 yhl 0 0 vpwr vpwr yhl3 sky130_fd_sc_hd__inv_1
XHL4 yhl 0 0 vpwr vpwr yhl4 sky130_fd_sc_hd__inv_1

* 1 ps print step and 1 ps largest internal step
.tran 1p 2.2n 0 1p
