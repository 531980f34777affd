* The sweep and its measurements; included last by every corner deck.
* Every figure is echoed as one line that run.py reads:
*   REFREST, REFEDGE  the kit's sky130_fd_sc_hd__xor2_1 (one run)
*   POINT             one set of widths, followed by its REST and EDGE lines
*   REST              one legal state at rest, point i of the DC sweep
*                     (A = i mod 2, B = i div 2): the outputs, the pass nodes,
*                     the supply current and the current into each input rail
*   EDGE              one input edge: 50 % delays of X and X_N from the
*                     switching pair, their 20-80 % slews, the levels 10 ps
*                     before the next edge, and the charge into each rail and
*                     each load group over the edge's 1 ns
* The lists of widths (um) are set before this file: lists.spice for the
* sweep, or the t7 plan's one point that run.py writes. p1list and p2list are
* the output pfet's finger widths at one and at two fingers (mlist).
.control
set num_threads=1
echo LISTS pass $passlist x $xlist n $nlist m $mlist p1 $p1list p2 $p2list

* ref
op
let vdd = v(vpwr)
dc va 0 $&vdd $&vdd vb 0 $&vdd $&vdd
foreach i 0 1 2 3
  let vx = v(xh)[$i]
  let isup = -i(vref)[$i]
  let ia = i(vsah)[$i]
  let ib = i(vsbh)[$i]
  echo REFREST i=$i vx=$&vx isup=$&isup ia=$&ia ib=$&ib
end
run
let vdd = v(vpwr)[0]
let vh = 0.5*vdd
let v20 = 0.2*vdd
let v80 = 0.8*vdd
meas tran sin trig v(a) val=$&v20 rise=1 targ v(a) val=$&v80 rise=1
echo SLEWIN vdd=$&vdd slew_in=$&sin
foreach k 1 2 3 4 5 6 7 8
  if $k = 1 | $k = 3 | $k = 6 | $k = 8
    set inp = a
  else
    set inp = b
  end
  let t0 = $k*1e-9 - 0.52e-9
  let t1 = t0 + 1e-9
  let te = t0 + 1e-9 - 0.01e-9
  meas tran dx trig v($inp) val=$&vh td=$&t0 cross=1 targ v(xh) val=$&vh td=$&t0 cross=1
  meas tran sx trig v(xh) val=$&v20 td=$&t0 cross=1 targ v(xh) val=$&v80 td=$&t0 cross=1
  meas tran ex find v(xh) at=$&te
  meas tran qa integ i(vsah) from=$&t0 to=$&t1
  meas tran qb integ i(vsbh) from=$&t0 to=$&t1
  meas tran qx integ i(vsxh) from=$&t0 to=$&t1
  echo REFEDGE k=$k in=$inp dx=$&dx sx=$&sx ex=$&ex qa=$&qa qb=$&qb qx=$&qx
end

foreach wpassv $passlist
  alterparam wpass=$wpassv
  foreach wxv $xlist
    alterparam wx=$wxv
    foreach wnv $nlist
      alterparam wn=$wnv
      foreach mpv $mlist
        alterparam mp=$mpv
        if $mpv = 1
          set plist = ( $p1list )
        else
          set plist = ( $p2list )
        end
        foreach wpfv $plist
          alterparam wpf=$wpfv
          reset
          echo POINT wpass=$wpassv wx=$wxv wn=$wnv wpf=$wpfv mp=$mpv

          op
          let vdd = v(vpwr)
          dc va 0 $&vdd $&vdd vb 0 $&vdd $&vdd
          foreach i 0 1 2 3
            let vx = v(x)[$i]
            let vxn = v(x_n)[$i]
            let vq = v(xdut.q)[$i]
            let vqn = v(xdut.q_n)[$i]
            let isup = -i(vdut)[$i]
            let ia = i(vsa)[$i]
            let ian = i(vsan)[$i]
            let ib = i(vsb)[$i]
            let ibn = i(vsbn)[$i]
            echo REST i=$i vx=$&vx vxn=$&vxn vq=$&vq vqn=$&vqn isup=$&isup ia=$&ia ian=$&ian ib=$&ib ibn=$&ibn
          end

          run
          let vdd = v(vpwr)[0]
          let vh = 0.5*vdd
          let v20 = 0.2*vdd
          let v80 = 0.8*vdd
          foreach k 1 2 3 4 5 6 7 8
            if $k = 1 | $k = 3 | $k = 6 | $k = 8
              set inp = a
            else
              set inp = b
            end
            let t0 = $k*1e-9 - 0.52e-9
            let t1 = t0 + 1e-9
            let te = t0 + 1e-9 - 0.01e-9
            meas tran dx trig v($inp) val=$&vh td=$&t0 cross=1 targ v(x) val=$&vh td=$&t0 cross=1
            meas tran dxn trig v($inp) val=$&vh td=$&t0 cross=1 targ v(x_n) val=$&vh td=$&t0 cross=1
            meas tran sx trig v(x) val=$&v20 td=$&t0 cross=1 targ v(x) val=$&v80 td=$&t0 cross=1
            meas tran sxn trig v(x_n) val=$&v20 td=$&t0 cross=1 targ v(x_n) val=$&v80 td=$&t0 cross=1
            meas tran ex find v(x) at=$&te
            meas tran exn find v(x_n) at=$&te
            meas tran eq find v(xdut.q) at=$&te
            meas tran eqn find v(xdut.q_n) at=$&te
            meas tran qa integ i(vsa) from=$&t0 to=$&t1
            meas tran qan integ i(vsan) from=$&t0 to=$&t1
            meas tran qb integ i(vsb) from=$&t0 to=$&t1
            meas tran qbn integ i(vsbn) from=$&t0 to=$&t1
            meas tran qx integ i(vsx) from=$&t0 to=$&t1
            meas tran qxn integ i(vsxn) from=$&t0 to=$&t1
            echo EDGE k=$k in=$inp dx=$&dx dxn=$&dxn sx=$&sx sxn=$&sxn ex=$&ex exn=$&exn eq=$&eq eqn=$&eqn qa=$&qa qan=$&qan qb=$&qb qbn=$&qbn qx=$&qx qxn=$&qxn
          end
        end
      end
    end
  end
end
echo SWEEP_DONE
.endc
