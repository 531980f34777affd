# cpl_xor2_1 as the comparison tests read it; cells/cpl_xor2_1.toml is the cell's own source.
name = "cpl_xor2_1"
kind = "cpl"
kit_peer = "sky130_fd_sc_hd__xor2_1"
function = { X = "(A&!A_N&!B&B_N)|(!A&A_N&B&!B_N)", X_N = "(A&!A_N&B&!B_N)|(!A&A_N&!B&B_N)" }
legal = "(A^A_N) & (B^B_N)"

[ports]
A = "input"
A_N = "input"
B = "input"
B_N = "input"
VGND = "ground"
VNB = "pwell"
VPB = "nwell"
VPWR = "power"
X = "output"
X_N = "output"
