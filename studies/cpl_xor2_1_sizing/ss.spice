* cpl_xor2_1 sizing, slow corner: ss models, 1.60 V, 100 C
.include ../../build/models/ss.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 100
.param vdd=1.60
.include cpl_xor2_1.spice
.include bench.spice
.include lists.spice
.include sweep.spice
.end
