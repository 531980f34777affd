* The sweep and its measurements; included last by tt.spice and ss.spice.
* Every figure is echoed as one line that run.py reads:
*   REF    the kit's sky130_fd_sc_hd__inv_1 in the same bench (one run)
*   RESULT inv_1 at one (wn, wp) point
* Delays: 50 % of the input to 50 % of the output; tfall is the output's
* fall (input rising). Slews: the output's 20-80 %. cin: charge into the
* driver's input over one input edge / vdd (its FO4 load switching, so the
* gate-drain overlap counts as the cell sees it). cload: the same for the
* four loads together, the equivalent FO4 capacitor.
* Widths in um. wp above 1.00 does not fit the P band: those points only
* locate the equal-delay width.
.control
set num_threads=1
set wnlist = ( 0.42 0.52 0.65 )
set wplist = ( 0.42 0.50 0.60 0.70 0.80 0.90 1.00 1.20 1.40 1.60 1.80 2.00 )
echo LISTS wn $wnlist wp $wplist

run
let vdd = v(vpwr)[0]
let vh = 0.5*vdd
let v20 = 0.2*vdd
let v80 = 0.8*vdd
meas tran sin trig v(in) val=$&v20 rise=1 targ v(in) val=$&v80 rise=1
meas tran tf trig v(in) val=$&vh rise=1 targ v(yh) val=$&vh fall=1
meas tran tr trig v(in) val=$&vh fall=1 targ v(yh) val=$&vh rise=1
meas tran sf trig v(yh) val=$&v80 fall=1 targ v(yh) val=$&v20 fall=1
meas tran sr trig v(yh) val=$&v20 rise=1 targ v(yh) val=$&v80 rise=1
meas tran qar integ i(vsah) from=200p to=1200p
meas tran qaf integ i(vsah) from=1200p to=2200p
meas tran qyf integ i(vsyh) from=200p to=1200p
meas tran qyr integ i(vsyh) from=1200p to=2200p
let cinr = qar/vdd
let cinf = -qaf/vdd
let clr = qyr/vdd
let clf = -qyf/vdd
echo REF vdd=$&vdd slew_in=$&sin tfall=$&tf trise=$&tr sfall=$&sf srise=$&sr cin_r=$&cinr cin_f=$&cinf cload_r=$&clr cload_f=$&clf

foreach wnv $wnlist
  alterparam wn=$wnv
  foreach wpv $wplist
    alterparam wp=$wpv
    reset
    run
    let vdd = v(vpwr)[0]
    let vh = 0.5*vdd
    let v20 = 0.2*vdd
    let v80 = 0.8*vdd
    meas tran tf trig v(in) val=$&vh rise=1 targ v(y) val=$&vh fall=1
    meas tran tr trig v(in) val=$&vh fall=1 targ v(y) val=$&vh rise=1
    meas tran sf trig v(y) val=$&v80 fall=1 targ v(y) val=$&v20 fall=1
    meas tran sr trig v(y) val=$&v20 rise=1 targ v(y) val=$&v80 rise=1
    meas tran qar integ i(vsa) from=200p to=1200p
    meas tran qaf integ i(vsa) from=1200p to=2200p
    meas tran qyf integ i(vsy) from=200p to=1200p
    meas tran qyr integ i(vsy) from=1200p to=2200p
    let cinr = qar/vdd
    let cinf = -qaf/vdd
    let clr = qyr/vdd
    let clf = -qyf/vdd
    echo RESULT wn=$wnv wp=$wpv tfall=$&tf trise=$&tr sfall=$&sf srise=$&sr cin_r=$&cinr cin_f=$&cinf cload_r=$&clr cload_f=$&clf
  end
end
echo SWEEP_DONE
.endc
