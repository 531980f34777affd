* cpl_xor2_1 sizing, the t7 plan of one point: tt models, 1.80 V, 25 C
.include ../../build/models/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.param vdd=1.80
.include ../../build/studies/cpl_xor2_1_sizing/t7_cell.spice
.include bench.spice
.include ../../build/studies/cpl_xor2_1_sizing/t7_lists.spice
.include sweep.spice
.end
