# pass_1: a single pass gate whose input sits on the nfet's drain.
name = "pass_1"
kind = "pass"

[ports]
A = "input"
G = "input"
VGND = "ground"
VNB = "pwell"
VPB = "nwell"
VPWR = "power"
Y = "output"
