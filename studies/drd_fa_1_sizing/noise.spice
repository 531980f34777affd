* Keeper noise margin. CLK rises at tclk, and at tin every rail that evaluates
* rises to vdd. The idle rail of one pair sits at the DC level of VNZ for the
* whole run while its partner rises. A level passes when every output that
* should stay low stays under 0.1 x vdd from tclk to the end, and every output
* that should be high ends above 0.9 x vdd. The level is searched from 0 to
* vdd: both ends first, then six halvings, one NOISE line per search.
*
* A state is ten digits: the rails A A_N B B_N CI CI_N (0 stays low, 1 rises,
* 2 the idle rail at the noise level), then the outputs CO CO_N S S_N that the
* state gives with the idle rail low. The list holds every state in which
* the idle rail at vdd would change an output, so each node is met with its
* partner node low and with it high.
*
* Run with -D pair=N (0 for the A pair, 1 for B, 2 for CI): the deck searches
* only the states whose idle rail is in that pair.
.param cl=5f tr=0.083333n tclk=0.3n tin=0.4n tstop=4.4n

VCLK clk 0 PWL(0 0 {tclk} 0 {tclk+tr} {vdd})
VUP up 0 PWL(0 0 {tin} 0 {tin+tr} 1 {tstop} 1)
VNZ nz 0 0

* each rail: gain x up in series with gain x nz, both set per state
EA a a_z up 0 0
EAZ a_z 0 nz 0 0
EAN a_n a_n_z up 0 0
EANZ a_n_z 0 nz 0 0
EB b b_z up 0 0
EBZ b_z 0 nz 0 0
EBN b_n b_n_z up 0 0
EBNZ b_n_z 0 nz 0 0
ECI ci ci_z up 0 0
ECIZ ci_z 0 nz 0 0
ECIN ci_n ci_n_z up 0 0
ECINZ ci_n_z 0 nz 0 0

.control
set num_threads=1
set noise_states = ( 2110101001 2110010110 2110000000 2101100110 2101010101 2101000100 2100100000 2100010100
+ 1210101010 1210011001 1210001000 1201101001 1201010110 1201000000 1200101000 1200010000
+ 1021101001 1021010110 1021000000 0121100110 0121010101 0121000100 0021100000 0021010100
+ 1012101010 1012011001 1012001000 0112101001 0112010110 0112000000 0012101000 0012010000
+ 1010211001 1001210110 1000210000 0110210110 0101210101 0100210100 0010210000 0001210100
+ 1010121010 1001121001 1000121000 0110121001 0101120110 0100120000 0010121000 0001120000 )
setplot const
let vdd = @vdd[dc]
let clk_wave = @vclk[pwl]
let up_wave = @vup[pwl]
let tc = clk_wave[2]
let ts = up_wave[6]
let te = ts - 1e-12
let vlow = 0.1*vdd
let vhigh = 0.9*vdd
let lo = 0
let hi = vdd
let halvings = 6
let place = vector(10)
echo NOISE_BENCH vdd=$&vdd lo=$&lo hi=$&hi halvings=$&halvings pair=$pair tstop=$&ts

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

      foreach code $noise_states
        let c = $code
        let dg = floor(c/10^(9-place)) - 10*floor(c/10^(10-place))
        let idle_at = vecmax((dg eq 2)*place)
        if floor(idle_at/2) eq $pair
          * rails
          let g_a = vdd*(dg[0] eq 1)
          let z_a = dg[0] eq 2
          let g_a_n = vdd*(dg[1] eq 1)
          let z_a_n = dg[1] eq 2
          let g_b = vdd*(dg[2] eq 1)
          let z_b = dg[2] eq 2
          let g_b_n = vdd*(dg[3] eq 1)
          let z_b_n = dg[3] eq 2
          let g_ci = vdd*(dg[4] eq 1)
          let z_ci = dg[4] eq 2
          let g_ci_n = vdd*(dg[5] eq 1)
          let z_ci_n = dg[5] eq 2
          alter @ea[gain] = $&g_a
          alter @eaz[gain] = $&z_a
          alter @ean[gain] = $&g_a_n
          alter @eanz[gain] = $&z_a_n
          alter @eb[gain] = $&g_b
          alter @ebz[gain] = $&z_b
          alter @ebn[gain] = $&g_b_n
          alter @ebnz[gain] = $&z_b_n
          alter @eci[gain] = $&g_ci
          alter @eciz[gain] = $&z_ci
          alter @ecin[gain] = $&g_ci_n
          alter @ecinz[gain] = $&z_ci_n
          if idle_at eq 0
            set idle = a
          end
          if idle_at eq 1
            set idle = a_n
          end
          if idle_at eq 2
            set idle = b
          end
          if idle_at eq 3
            set idle = b_n
          end
          if idle_at eq 4
            set idle = ci
          end
          if idle_at eq 5
            set idle = ci_n
          end

          * search: step 0 is lo, step 1 is hi, then the halvings
          let n = 0
          let steps = 0
          let good = lo
          let bad = hi
          let idle_low = 0
          while n lt halvings + 2
            if n eq 0
              let level = lo
            else
              if n eq 1
                let level = hi
              else
                let level = 0.5*(good + bad)
              end
            end
            alter vnz dc = $&level
            tran 10p $&ts 0 50p
            meas tran m_co max v(co) from=$&tc to=$&te
            meas tran m_con max v(co_n) from=$&tc to=$&te
            meas tran m_s max v(s) from=$&tc to=$&te
            meas tran m_sn max v(s_n) from=$&tc to=$&te
            meas tran e_co find v(co) at=$&te
            meas tran e_con find v(co_n) at=$&te
            meas tran e_s find v(s) at=$&te
            meas tran e_sn find v(s_n) at=$&te
            meas tran e_idle find v($idle) at=$&te
            let ok_co = (dg[6] eq 1)*(e_co gt vhigh) + (dg[6] eq 0)*(m_co lt vlow)
            let ok_con = (dg[7] eq 1)*(e_con gt vhigh) + (dg[7] eq 0)*(m_con lt vlow)
            let ok_s = (dg[8] eq 1)*(e_s gt vhigh) + (dg[8] eq 0)*(m_s lt vlow)
            let ok_sn = (dg[9] eq 1)*(e_sn gt vhigh) + (dg[9] eq 0)*(m_sn lt vlow)
            let ok = ok_co*ok_con*ok_s*ok_sn
            * the verdict crosses destroy all as a shell variable
            set okflag = "$&ok"
            set idleflag = "$&e_idle"
            destroy all
            setplot const
            let ok = $okflag
            if n eq 0
              let ok_lo = ok
              let idle_low = $idleflag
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
                  let good = level
                else
                  let bad = level
                end
                let steps = steps + 1
              end
            end
            let n = n + 1
          end
          echo NOISE code=$code rail=$idle lo_ok=$&ok_lo hi_ok=$&ok_hi passing=$&good failing=$&bad steps=$&steps idle_low=$&idle_low
        end
      end
    end
  end
  let i = i + 1
end
echo BENCH_DONE
.endc
.end
