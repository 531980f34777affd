* cpl_xor2_1 skew bench: true/complement output skew of the extracted cell in both legal states of B.
* Pair A switches (A rising as A_N falls, 20-80 % in 50 ps) twice with B low, then, 1 ns after B
* rises, twice with B high, each edge 1 ns after the last change. X and X_N each drive 9.2 fF,
* four kit inverters' input. For each A edge the skew is |d(X) - d(X_N)| from A's 50 % crossing,
* over the mean of the two delays. Figure: skew_pct, the largest of the four, in %.
Xdut A A_N B B_N VGND VGND VPWR VPWR X X_N targe_t8__cpl_xor2_1
Vdd VPWR 0 {vdd}
Vss VGND 0 0
Va A 0 PWL(0 0 200p 0 283.333p {vdd} 1200p {vdd} 1283.333p 0 3200p 0 3283.333p {vdd} 4200p {vdd} 4283.333p 0)
Van A_N 0 PWL(0 {vdd} 200p {vdd} 283.333p 0 1200p 0 1283.333p {vdd} 3200p {vdd} 3283.333p 0 4200p 0 4283.333p {vdd})
Vb B 0 PWL(0 0 2200p 0 2283.333p {vdd})
Vbn B_N 0 PWL(0 {vdd} 2200p {vdd} 2283.333p 0)
Cx X 0 9.2f
Cxn X_N 0 9.2f
.control
set num_threads=1
tran 0.5p 5.2n 0 1p
let half = v(VPWR)[0] / 2
meas tran dx1 trig v(A) val=$&half rise=1 targ v(X) val=$&half td=200p cross=1
meas tran dn1 trig v(A) val=$&half rise=1 targ v(X_N) val=$&half td=200p cross=1
meas tran dx2 trig v(A) val=$&half fall=1 targ v(X) val=$&half td=1200p cross=1
meas tran dn2 trig v(A) val=$&half fall=1 targ v(X_N) val=$&half td=1200p cross=1
meas tran dx3 trig v(A) val=$&half rise=2 targ v(X) val=$&half td=3200p cross=1
meas tran dn3 trig v(A) val=$&half rise=2 targ v(X_N) val=$&half td=3200p cross=1
meas tran dx4 trig v(A) val=$&half fall=2 targ v(X) val=$&half td=4200p cross=1
meas tran dn4 trig v(A) val=$&half fall=2 targ v(X_N) val=$&half td=4200p cross=1
let s1 = 200 * abs(dx1 - dn1) / (dx1 + dn1)
let s2 = 200 * abs(dx2 - dn2) / (dx2 + dn2)
let s3 = 200 * abs(dx3 - dn3) / (dx3 + dn3)
let s4 = 200 * abs(dx4 - dn4) / (dx4 + dn4)
let skew_pct = s1
if s2 gt skew_pct
  let skew_pct = s2
end
if s3 gt skew_pct
  let skew_pct = s3
end
if s4 gt skew_pct
  let skew_pct = s4
end
* a crossing taken before its input edge is a wrong window: no figure is printed then
let early = (dx1 lt 0) + (dn1 lt 0) + (dx2 lt 0) + (dn2 lt 0) + (dx3 lt 0) + (dn3 lt 0) + (dx4 lt 0) + (dn4 lt 0)
if early eq 0
  print skew_pct
else
  echo an output crossed before its input edge
end
.endc
.end
