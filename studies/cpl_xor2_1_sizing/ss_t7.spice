* cpl_xor2_1 sizing, the t7 plan of one point: ss models, 1.60 V, 100 C
.include ../../build/models/ss.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 100
.param vdd=1.60
.include ../../build/studies/cpl_xor2_1_sizing/t7_cell.spice
.include bench.spice
.include ../../build/studies/cpl_xor2_1_sizing/t7_lists.spice
.include sweep.spice
.end
