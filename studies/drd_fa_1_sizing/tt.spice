* drd_fa_1 sizing, typical corner: tt models, 1.80 V, 25 C
.include ../../build/models/tt.spice
.temp 25
.param vdd=1.80
.include ../../build/studies/drd_fa_1_sizing/drd_fa_1.spice
.include dut.spice
