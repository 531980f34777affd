* tap_1 rails bench: the DC current between VPWR and VGND through the extracted tap cell.
* A tap ties the nwell to VPWR and the substrate to VGND and must join nothing else: any path
* between the rails shows here as current. Figure: leak_na, in nA.
Xdut VGND VPWR targe_t7__tap_1
Vdd VPWR 0 {vdd}
Vss VGND 0 0
.control
set num_threads=1
op
let leak_na = abs(i(Vdd)) * 1e9
print leak_na
.endc
.end
