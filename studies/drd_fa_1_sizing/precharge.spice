* Precharge width. The inputs of one code (a, b, ci as three digits) rise at
* tin while CLK is high, so the cell evaluates it. CLK falls at tfall and the
* inputs fall with it. After a low time w, from CLK's 50 % fall to its 50 %
* rise, CLK rises again, and the next code, every pair of the first swapped,
* rises once CLK is high. w passes when every output is under 0.1 x vdd at the
* instant CLK starts to rise, and the next evaluation is right: an output that
* should be high ends above 0.9 x vdd and one that should be low stays under
* 0.1 x vdd from then to the end, tnext after CLK's rise. w is searched from
* 0.1 ns to 1.5 ns: both ends first, then six halvings, one PRECHARGE line per
* code. The control block rewrites VCLK and VNEXT for every width; the width
* of 1 ns in them here only serves to read the timing.
.param cl=20f tr=0.083333n tclk=0.3n tin=0.4n tfall=2.4n tnext=3n

VCLK clk 0 PWL(0 0 {tclk} 0 {tclk+tr} {vdd} {tfall} {vdd} {tfall+tr} 0 {tfall+1n} 0 {tfall+1n+tr} {vdd})
VFIRST first 0 PWL(0 0 {tin} 0 {tin+tr} 1 {tfall} 1 {tfall+tr} 0)
VNEXT next 0 PWL(0 0 {tfall+1n+tr} 0 {tfall+1n+2*tr} 1 {tfall+1n+tr+tnext} 1)

* each rail: gain x first in series with gain x next, both set per code
EA a a_x first 0 0
EAX a_x 0 next 0 0
EAN a_n a_n_x first 0 0
EANX a_n_x 0 next 0 0
EB b b_x first 0 0
EBX b_x 0 next 0 0
EBN b_n b_n_x first 0 0
EBNX b_n_x 0 next 0 0
ECI ci ci_x first 0 0
ECIX ci_x 0 next 0 0
ECIN ci_n ci_n_x first 0 0
ECINX ci_n_x 0 next 0 0

.control
set num_threads=1
set precharge_codes = ( 000 111 )
setplot const
let vdd = @vdd[dc]
let clk_wave = @vclk[pwl]
let next_wave = @vnext[pwl]
let tc = clk_wave[2]
let tr = clk_wave[4] - clk_wave[2]
let tf = clk_wave[6]
let tn = next_wave[6] - next_wave[2]
let lo = 0.1e-9
let hi = 1.5e-9
let vlow = 0.1*vdd
let vhigh = 0.9*vdd
let halvings = 6
let place = vector(3)
echo PRECHARGE_BENCH vdd=$&vdd lo=$&lo hi=$&hi halvings=$&halvings

let i = 0
while i lt length(klist)
  foreach wtv $tlist
    foreach wpv $plist
      let lkv = klist[i]
      let lxv = xlist[i]
      alterparam lk = $&lkv
      alterparam lx = $&lxv
      alterparam wt = $wtv
      alterparam wpre = $wpv
      reset
      echo POINT lk=$&lkv lx=$&lxv wt=$wtv wpre=$wpv

      foreach code $precharge_codes
        let c = $code
        let dg = floor(c/10^(2-place)) - 10*floor(c/10^(3-place))
        let g_a = vdd*dg[0]
        let g_b = vdd*dg[1]
        let g_ci = vdd*dg[2]
        let g_a_n = vdd - g_a
        let g_b_n = vdd - g_b
        let g_ci_n = vdd - g_ci
        alter @ea[gain] = $&g_a
        alter @eax[gain] = $&g_a_n
        alter @ean[gain] = $&g_a_n
        alter @eanx[gain] = $&g_a
        alter @eb[gain] = $&g_b
        alter @ebx[gain] = $&g_b_n
        alter @ebn[gain] = $&g_b_n
        alter @ebnx[gain] = $&g_b
        alter @eci[gain] = $&g_ci
        alter @ecix[gain] = $&g_ci_n
        alter @ecin[gain] = $&g_ci_n
        alter @ecinx[gain] = $&g_ci
        * the next code's outputs
        let ones = 3 - dg[0] - dg[1] - dg[2]
        let x_co = ones gt 1.5
        let x_s = ones - 2*floor(ones/2)
        let x_con = 1 - x_co
        let x_sn = 1 - x_s

        * search: step 0 is lo, step 1 is hi, then the halvings
        let n = 0
        let steps = 0
        let good = lo
        let bad = hi
        while n lt halvings + 2
          if n eq 0
            let width = lo
          else
            if n eq 1
              let width = hi
            else
              let width = 0.5*(good + bad)
            end
          end
          let t_rise = tf + width
          let t_up = t_rise + tr
          let t_next = t_up + tr
          let ts = t_up + tn
          let te = ts - 1e-12
          let t_fall_end = tf + tr
          let t_clk_up = tc + tr
          alter @vclk[pwl] = [ 0 0 $&tc 0 $&t_clk_up $&vdd $&tf $&vdd $&t_fall_end 0 $&t_rise 0 $&t_up $&vdd ]
          alter @vnext[pwl] = [ 0 0 $&t_up 0 $&t_next 1 $&ts 1 ]
          tran 5p $&ts 0 20p
          meas tran b_co find v(co) at=$&t_rise
          meas tran b_con find v(co_n) at=$&t_rise
          meas tran b_s find v(s) at=$&t_rise
          meas tran b_sn find v(s_n) at=$&t_rise
          meas tran m_co max v(co) from=$&t_rise to=$&te
          meas tran m_con max v(co_n) from=$&t_rise to=$&te
          meas tran m_s max v(s) from=$&t_rise to=$&te
          meas tran m_sn max v(s_n) from=$&t_rise to=$&te
          meas tran e_co find v(co) at=$&te
          meas tran e_con find v(co_n) at=$&te
          meas tran e_s find v(s) at=$&te
          meas tran e_sn find v(s_n) at=$&te
          let low_before = (b_co lt vlow)*(b_con lt vlow)*(b_s lt vlow)*(b_sn lt vlow)
          let ok_co = x_co*(e_co gt vhigh) + (1 - x_co)*(m_co lt vlow)
          let ok_con = x_con*(e_con gt vhigh) + (1 - x_con)*(m_con lt vlow)
          let ok_s = x_s*(e_s gt vhigh) + (1 - x_s)*(m_s lt vlow)
          let ok_sn = x_sn*(e_sn gt vhigh) + (1 - x_sn)*(m_sn lt vlow)
          let ok = low_before*ok_co*ok_con*ok_s*ok_sn
          set okflag = "$&ok"
          destroy all
          setplot const
          let ok = $okflag
          if n eq 0
            let ok_lo = ok
          else
            if n eq 1
              let ok_hi = ok
              if ok_hi
                let good = hi
                let bad = lo
              end
              if ok_lo eq ok_hi
                break
              end
            else
              if ok
                let good = width
              else
                let bad = width
              end
              let steps = steps + 1
            end
          end
          let n = n + 1
        end
        echo PRECHARGE code=$code lo_ok=$&ok_lo hi_ok=$&ok_hi passing=$&good failing=$&bad steps=$&steps
      end
    end
  end
  let i = i + 1
end
echo BENCH_DONE
.endc
.end
