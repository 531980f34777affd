* tap_1: the well tap. The n-tap joins the nwell to VPWR and the p-tap the substrate to VGND;
* neither is a device, so the schematic holds no instance.
.subckt tap_1 VGND VPWR
.ends
