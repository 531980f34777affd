* Static evaluation. CLK rises at tclk and stays high. The inputs of one code
* (a, b, ci as three digits) rise at tin, and at tswap every pair is swapped:
* the high rail falls as the low one rises, both crossing vdd/2 when v(swap)
* is 0.5. The adder is self-dual, so every output then changes, and the tree
* that now conducts must pull its node down against the node's keeper and
* cross-coupled pfet. One STATIC line per output: its level just before the
* swap and at the end, where it changed the time from the swap to its 50 %
* crossing, and where it settled the time to its last entry into the 10 % band
* of its new level.
.param cl=5f tr=0.083333n tclk=0.3n tin=0.4n tswap=2.4n tstop=7.4n

VCLK clk 0 PWL(0 0 {tclk} 0 {tclk+tr} {vdd})
VUP up 0 PWL(0 0 {tin} 0 {tin+tr} 1)
VSWAP swap 0 PWL(0 0 {tswap} 0 {tswap+tr} 1 {tstop} 1)

* each rail: gain x (up - swap) in series with gain x swap
EA a a_s up swap 0
EAS a_s 0 swap 0 0
EAN a_n a_n_s up swap 0
EANS a_n_s 0 swap 0 0
EB b b_s up swap 0
EBS b_s 0 swap 0 0
EBN b_n b_n_s up swap 0
EBNS b_n_s 0 swap 0 0
ECI ci ci_s up swap 0
ECIS ci_s 0 swap 0 0
ECIN ci_n ci_n_s up swap 0
ECINS ci_n_s 0 swap 0 0

.control
set num_threads=1
set static_codes = ( 000 001 010 011 100 101 110 111 )
setplot const
let vdd = @vdd[dc]
let swap_wave = @vswap[pwl]
let tw = swap_wave[2]
let ts = swap_wave[6]
let te = ts - 1e-12
let vmid = 0.5*vdd
let vlow = 0.1*vdd
let vhigh = 0.9*vdd
let place = vector(3)
echo STATIC_BENCH vdd=$&vdd tswap=$&tw tstop=$&ts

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

      foreach code $static_codes
        let c = $code
        let dg = floor(c/10^(2-place)) - 10*floor(c/10^(3-place))
        let g_a = vdd*dg[0]
        let g_b = vdd*dg[1]
        let g_ci = vdd*dg[2]
        let g_a_n = vdd - g_a
        let g_b_n = vdd - g_b
        let g_ci_n = vdd - g_ci
        alter @ea[gain] = $&g_a
        alter @eas[gain] = $&g_a_n
        alter @ean[gain] = $&g_a_n
        alter @eans[gain] = $&g_a
        alter @eb[gain] = $&g_b
        alter @ebs[gain] = $&g_b_n
        alter @ebn[gain] = $&g_b_n
        alter @ebns[gain] = $&g_b
        alter @eci[gain] = $&g_ci
        alter @ecis[gain] = $&g_ci_n
        alter @ecin[gain] = $&g_ci_n
        alter @ecins[gain] = $&g_ci

        tran 5p $&ts 0 20p
        foreach out co co_n s s_n
          meas tran before find v($out) at=$&tw
          meas tran after find v($out) at=$&te
          let rose = (before lt vmid)*(after gt vmid)
          let fell = (before gt vmid)*(after lt vmid)
          let changed = rose + fell
          let settled = rose*(after gt vhigh) + fell*(after lt vlow)
          if rose
            meas tran t50 trig v(swap) val=0.5 rise=1 targ v($out) val=$&vmid td=$&tw rise=1
          end
          if fell
            meas tran t50 trig v(swap) val=0.5 rise=1 targ v($out) val=$&vmid td=$&tw fall=1
          end
          * the band is entered only by an output that settles in it
          if settled
            if rose
              meas tran tband trig v(swap) val=0.5 rise=1 targ v($out) val=$&vhigh rise=last
            else
              meas tran tband trig v(swap) val=0.5 rise=1 targ v($out) val=$&vlow fall=last
            end
            echo STATIC code=$code out=$out before=$&before after=$&after changed=1 settled=1 t50=$&t50 tband=$&tband
          else
            if changed
              echo STATIC code=$code out=$out before=$&before after=$&after changed=1 settled=0 t50=$&t50
            else
              echo STATIC code=$code out=$out before=$&before after=$&after changed=0 settled=0
            end
          end
        end
        destroy all
        setplot const
      end
    end
  end
  let i = i + 1
end
echo BENCH_DONE
.endc
.end
