* drd_fa_1 sizing, slow corner: ss models, 1.60 V, 100 C
.include ../../build/models/ss.spice
.temp 100
.param vdd=1.60
.include ../../build/studies/drd_fa_1_sizing/drd_fa_1.spice
.include dut.spice
