* Evaluation delay. The inputs of one code (a, b, ci as three digits) rise at
* tin while CLK is low, and CLK rises at tclk. One DELAY line per output: its
* level as CLK starts to rise, its highest level after that, its level at the
* end and, where it rose, the time from CLK's 50 % rise to its own 50 % rise.
.param cl=5f tr=0.083333n tin=0.2n tclk=0.5n tstop=2.5n

VCLK clk 0 PWL(0 0 {tclk} 0 {tclk+tr} {vdd} {tstop} {vdd})
VUP up 0 PWL(0 0 {tin} 0 {tin+tr} 1)

EA a 0 up 0 0
EAN a_n 0 up 0 0
EB b 0 up 0 0
EBN b_n 0 up 0 0
ECI ci 0 up 0 0
ECIN ci_n 0 up 0 0

.control
set num_threads=1
set delay_codes = ( 000 001 010 011 100 101 110 111 )
setplot const
let vdd = @vdd[dc]
let clk_wave = @vclk[pwl]
let tc = clk_wave[2]
let ts = clk_wave[6]
let te = ts - 1e-12
let vmid = 0.5*vdd
let place = vector(3)
echo DELAY_BENCH vdd=$&vdd tclk=$&tc tstop=$&ts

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

      foreach code $delay_codes
        let c = $code
        let dg = floor(c/10^(2-place)) - 10*floor(c/10^(3-place))
        let g_a = vdd*dg[0]
        let g_b = vdd*dg[1]
        let g_ci = vdd*dg[2]
        let g_a_n = vdd - g_a
        let g_b_n = vdd - g_b
        let g_ci_n = vdd - g_ci
        alter @ea[gain] = $&g_a
        alter @ean[gain] = $&g_a_n
        alter @eb[gain] = $&g_b
        alter @ebn[gain] = $&g_b_n
        alter @eci[gain] = $&g_ci
        alter @ecin[gain] = $&g_ci_n

        tran 1p $&ts 0 5p
        foreach out co co_n s s_n
          meas tran before find v($out) at=$&tc
          meas tran after find v($out) at=$&te
          meas tran peak max v($out) from=$&tc to=$&te
          let rose = after gt vmid
          if rose
            meas tran delay trig v(clk) val=$&vmid rise=1 targ v($out) val=$&vmid rise=1
            echo DELAY code=$code out=$out before=$&before peak=$&peak after=$&after rose=1 delay=$&delay
          else
            echo DELAY code=$code out=$out before=$&before peak=$&peak after=$&after rose=0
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
