* The cell on its own supply with a capacitor of cl on each output. The sizes
* are parameters of the schematic that run.py writes from cells/drd_fa_1.spice.
VDD vpwr 0 {vdd}
XDUT a a_n b b_n ci ci_n clk co co_n s s_n 0 0 vpwr vpwr drd_fa_1
+ wt={wt} wpre={wpre} wk={wk} lk={lk} wx={wx} lx={lx} wn={wn} wp={wp} mp={mp}
CCO co 0 {cl}
CCON co_n 0 {cl}
CS s 0 {cl}
CSN s_n 0 {cl}
