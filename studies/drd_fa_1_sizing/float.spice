* Floating pair. CLK rises at tclk and the two other pairs evaluate at tin,
* while one pair stays both low, so the nodes it leaves undecided float high
* on their keepers with both cross-coupled pfets off. After 100 ns (thold) one
* rail of the floating pair steps to 0.25 x vdd and is held to the end. One
* FLOAT line per state: every output's highest level from tclk to the end and
* its level at the end, and every dynamic node just before the step and at
* the end. run.py judges the outputs.
*
* A state is six digits, the rails A A_N B B_N CI CI_N: 0 stays low, 1 rises
* at tin, 2 stays low until thold and then carries the noise.
.param cl=5f tr=0.083333n tclk=0.3n tin=0.4n thold=100.4n tstop=105.4n

VCLK clk 0 PWL(0 0 {tclk} 0 {tclk+tr} {vdd})
VUP up 0 PWL(0 0 {tin} 0 {tin+tr} 1)
VSTEP step 0 PWL(0 0 {thold} 0 {thold+tr} 1 {tstop} 1)

* each rail: gain x up in series with gain x step, both set per state
EA a a_z up 0 0
EAZ a_z 0 step 0 0
EAN a_n a_n_z up 0 0
EANZ a_n_z 0 step 0 0
EB b b_z up 0 0
EBZ b_z 0 step 0 0
EBN b_n b_n_z up 0 0
EBNZ b_n_z 0 step 0 0
ECI ci ci_z up 0 0
ECIZ ci_z 0 step 0 0
ECIN ci_n ci_n_z up 0 0
ECINZ ci_n_z 0 step 0 0

.control
set num_threads=1
set float_states = ( 201010 021010 201001 021001 200110 020110 200101 020101
+ 102010 100210 102001 100201 012010 010210 012001 010201
+ 101020 101002 100120 100102 011020 011002 010120 010102 )
setplot const
let vdd = @vdd[dc]
let noise = 0.25*vdd
let clk_wave = @vclk[pwl]
let step_wave = @vstep[pwl]
let tc = clk_wave[2]
let th = step_wave[2]
let ts = step_wave[6]
let te = ts - 1e-12
let place = vector(6)
echo FLOAT_BENCH vdd=$&vdd noise=$&noise thold=$&th tstop=$&ts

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

      foreach code $float_states
        let c = $code
        let dg = floor(c/10^(5-place)) - 10*floor(c/10^(6-place))
        let g_a = vdd*(dg[0] eq 1)
        let z_a = noise*(dg[0] eq 2)
        let g_a_n = vdd*(dg[1] eq 1)
        let z_a_n = noise*(dg[1] eq 2)
        let g_b = vdd*(dg[2] eq 1)
        let z_b = noise*(dg[2] eq 2)
        let g_b_n = vdd*(dg[3] eq 1)
        let z_b_n = noise*(dg[3] eq 2)
        let g_ci = vdd*(dg[4] eq 1)
        let z_ci = noise*(dg[4] eq 2)
        let g_ci_n = vdd*(dg[5] eq 1)
        let z_ci_n = noise*(dg[5] eq 2)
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

        tran 10p $&ts 0 1n
        meas tran m_co max v(co) from=$&tc to=$&te
        meas tran m_co_n max v(co_n) from=$&tc to=$&te
        meas tran m_s max v(s) from=$&tc to=$&te
        meas tran m_s_n max v(s_n) from=$&tc to=$&te
        meas tran e_co find v(co) at=$&te
        meas tran e_co_n find v(co_n) at=$&te
        meas tran e_s find v(s) at=$&te
        meas tran e_s_n find v(s_n) at=$&te
        meas tran h_dc find v(xdut.dc) at=$&th
        meas tran h_dcn find v(xdut.dcn) at=$&th
        meas tran h_ds find v(xdut.ds) at=$&th
        meas tran h_dsn find v(xdut.dsn) at=$&th
        meas tran e_dc find v(xdut.dc) at=$&te
        meas tran e_dcn find v(xdut.dcn) at=$&te
        meas tran e_ds find v(xdut.ds) at=$&te
        meas tran e_dsn find v(xdut.dsn) at=$&te
        echo FLOAT code=$code m_co=$&m_co m_co_n=$&m_co_n m_s=$&m_s m_s_n=$&m_s_n e_co=$&e_co e_co_n=$&e_co_n e_s=$&e_s e_s_n=$&e_s_n h_dc=$&h_dc h_dcn=$&h_dcn h_ds=$&h_ds h_dsn=$&h_dsn e_dc=$&e_dc e_dcn=$&e_dcn e_ds=$&e_ds e_dsn=$&e_dsn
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
