* cpl_xor2_1 sizing, typical corner: tt models, 1.80 V, 25 C
.include ../../build/models/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.param vdd=1.80
.include cpl_xor2_1.spice
.include bench.spice
.include lists.spice
.include sweep.spice
.end
