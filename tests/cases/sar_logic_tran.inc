* run from a folder whose .spiceinit sets ngbehavior=hsa and ng_nomodcheck, because ngspice
* otherwise spends minutes expanding this netlist
.include ../../build/logic/sar_logic.spice

* settled transient
* trtol=1, because at the default of 7 a flip-flop at ss, 85 C, 1.62 V took a D that rose 2.7 ns
* after its clock edge, and KLU more than pays for the extra time points
.option klu trtol=1

* supply, clock and reset
* reset is released at 3.3 T, so the hold ends and smp rises on the rising edge at 15 T
vsup vddd_src 0 {vddd}
rsup vddd_src vddd 0.5
vclk clk_src 0 pulse(0 {vddd} 0 0.3n 0.3n 18.9308n 38.4615n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 126.923n 0 127.223n {vddd})
rrst rst_src rst_n 100

* comparator answers, 3 ns into cycles 2 to 12
*   cmp_p  1 0 1 1 0 0 1 1 1 1 1
*   cmp_n  0 1 0 0 0 1 0 1 0 0 0
* the fifth answer is undecided and the eighth invalid, both reading 0, and with the weights
* 1 2 3 4 8 16 32 64 128 256 the code is 719
vcp cp_src 0 pwl(0 0 656.846n 0 657.146n {vddd} 695.308n {vddd} 695.608n 0 733.769n 0
+ 734.069n {vddd} 810.692n {vddd} 810.992n 0 887.615n 0 887.915n {vddd} 1079.923n {vddd} 1080.223n 0)
rcp cp_src cmp_p 100
vcn cn_src 0 pwl(0 0 695.308n 0 695.608n {vddd} 733.769n {vddd} 734.069n 0 849.154n 0
+ 849.454n {vddd} 887.615n {vddd} 887.915n 0 926.077n 0 926.377n {vddd} 964.538n {vddd} 964.838n 0)
rcn cn_src cmp_n 100

xdut clk rst_n cmp_p cmp_n smp clkc rtop ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ pl9 pl8 pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2
+ dout1 dout0 valid vddd 0 sar_logic

* output loads
csmp smp 0 5f
cclkc clkc 0 5f
crtop rtop 0 5f
cph9 ph9 0 5f
cph8 ph8 0 5f
cph7 ph7 0 5f
cph6 ph6 0 5f
cph5 ph5 0 5f
cph4 ph4 0 5f
cph3 ph3 0 5f
cph2 ph2 0 5f
cph1 ph1 0 5f
cph0 ph0 0 5f
cpl9 pl9 0 5f
cpl8 pl8 0 5f
cpl7 pl7 0 5f
cpl6 pl6 0 5f
cpl5 pl5 0 5f
cpl4 pl4 0 5f
cpl3 pl3 0 5f
cpl2 pl2 0 5f
cpl1 pl1 0 5f
cpl0 pl0 0 5f
cd10 dout10 0 5f
cd9 dout9 0 5f
cd8 dout8 0 5f
cd7 dout7 0 5f
cd6 dout6 0 5f
cd5 dout5 0 5f
cd4 dout4 0 5f
cd3 dout3 0 5f
cd2 dout2 0 5f
cd1 dout1 0 5f
cd0 dout0 0 5f
cvalid valid 0 5f

.save v(clk) v(clk_src) v(smp) v(clkc) v(rtop) v(valid) v(vddd_src) i(vsup) i(vclk)
+ v(ph9) v(ph8) v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0)
+ v(pl9) v(pl8) v(pl7) v(pl6) v(pl5) v(pl4) v(pl3) v(pl2) v(pl1) v(pl0)
+ v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1)
+ v(dout0)

.control
set num_threads=1
tran 0.5n 1125n
let T = 38.4615e-9
let e = 0.15e-9
let vdd = v(vddd_src)[0]
let fails = 0

* smp edges at 15 T and 16.5 T
let sn = v(smp) / vdd
let t_smp_r = -100
let t_smp_f = -100
meas tran t_smp_r when sn=0.5 rise=1
meas tran t_smp_f when sn=0.5 fall=1
let smp_rise_ns = (t_smp_r - 15 * T - e) * 1e9
let smp_fall_ns = (t_smp_f - 16.5 * T - e) * 1e9
if t_smp_r < -50 | smp_rise_ns < 0 | smp_rise_ns > 2
  echo FAIL smp does not rise within 2 ns of E11
  let fails = fails + 1
end
if t_smp_f < -50 | smp_fall_ns < 0 | smp_fall_ns > 2
  echo FAIL smp does not fall within 2 ns of the falling edge of cycle 1
  let fails = fails + 1
end

* clkc pulses in cycles 2 to 12
let cn = v(clkc) / vdd
let clkc_hold = -100
let t_c1 = -100
let t_c11 = -100
let clkc_after = -100
meas tran clkc_hold max cn from=0 to=653n
meas tran t_c1 when cn=0.5 rise=1
meas tran t_c11 when cn=0.5 rise=11
meas tran clkc_after max cn from=1060n to=1125n
let clkc_first_ns = (t_c1 - 17 * T - e) * 1e9
let clkc_last_ns = (t_c11 - 27 * T - e) * 1e9
if clkc_hold > 0.1 | clkc_after > 0.1 | clkc_hold < -50 | clkc_after < -50
  echo FAIL clkc pulses outside cycles 2 .. 12
  let fails = fails + 1
end
if t_c1 < -50 | t_c11 < -50 | clkc_first_ns < 0 | clkc_first_ns > 1 | clkc_last_ns < 0 | clkc_last_ns > 1
  echo FAIL clkc pulses 1 and 11 are not within 1 ns of the rising edges of cycles 2 and 12
  let fails = fails + 1
end

* pair i moves at (26.5 - i) T
let move_worst_ns = 0
let move_best_ns = 100
let wrong_worst = 0
let at_end_low = 0
let back_worst = 0
foreach i 9 8 7 6 5 4 3 2 1 0
  let pn = v(pl$i) / vdd
  let hn = v(ph$i) / vdd
  let t_mv = -100
  let w_max = -100
  let rest_max = -100
  let end_lo = -100
  if $i = 9 | $i = 7 | $i = 6 | $i = 3 | $i = 1 | $i = 0
    meas tran t_mv when pn=0.5 rise=1
    meas tran w_max max hn from=0 to=1125n
    meas tran end_lo find hn at=1050n
  else
    meas tran t_mv when hn=0.5 rise=1
    meas tran w_max max pn from=0 to=1125n
    meas tran end_lo find pn at=1050n
  end
  let both = pn + hn
  meas tran rest_max max both from=1065n to=1125n
  let dt = (t_mv - (26.5 - $i) * T - e) * 1e9
  echo pair_move_ns_$i = $&dt
  if dt > move_worst_ns
    let move_worst_ns = dt
  end
  if dt < move_best_ns
    let move_best_ns = dt
  end
  if w_max > wrong_worst
    let wrong_worst = w_max
  end
  if rest_max > back_worst
    let back_worst = rest_max
  end
  if t_mv < -50 | dt < 0 | dt > 4 | w_max < -50 | end_lo < -50 | end_lo > 0.05 | rest_max < -50
    echo FAIL pair $i: move at $&dt ns after its falling edge, other side max $&w_max
    let fails = fails + 1
  end
end
if wrong_worst > 0.1 | back_worst > 0.1
  echo FAIL a pair output rose above 10 % of the supply on its wrong side, or was not back at vcm
  let fails = fails + 1
end

* top plates held in the low phase of cycle 12, from 27.5 T to 28 T
let rn = v(rtop) / vdd
let rt_before = -100
let rt_during = -100
let rt_after = -100
meas tran rt_before max rn from=700n to=1050n
meas tran rt_during find rn at=1070n
meas tran rt_after max rn from=1085n to=1125n
if rt_before < -50 | rt_during < -50 | rt_after < -50 | rt_before > 0.1 | rt_during < 0.9 | rt_after > 0.1
  echo FAIL rtop is not high in the low phase of cycle 12 alone
  let fails = fails + 1
end

* dout and valid at 28 T
let valid_before = -100
let valid_after = -100
meas tran valid_before max v(valid) from=0 to=1076n
meas tran valid_after find v(valid) at=1085n
let code = 0
let bitw = 1
foreach b 0 1 2 3 4 5 6 7 8 9 10
  let bv = -100
  meas tran bv find v(dout$b) at=1085n
  if bv < -50
    let fails = fails + 1
  end
  if bv > vdd / 2
    let code = code + bitw
  end
  let bitw = bitw * 2
end
if valid_before > 0.1 * vdd | valid_before < -50 | valid_after < 0.9 * vdd
  echo FAIL valid is not low before 28 T and high after it
  let fails = fails + 1
end
if code <> 719
  echo FAIL dout $&code, expected 719
  let fails = fails + 1
end

* power in hold and conversion
let i_hold = -100
let i_conv = -100
let p_clk = -100
meas tran i_hold avg i(vsup) from=153.846n to=576.923n
meas tran i_conv avg i(vsup) from=576.923n to=1076.923n
let pclkinst = -v(clk_src) * i(vclk)
meas tran p_clk avg pclkinst from=576.923n to=1076.923n
let p_vddd_uw = -i_conv * vdd * 1e6
let p_hold_uw = -i_hold * vdd * 1e6
let p_clk_uw = p_clk * 1e6
let p_total_uw = p_vddd_uw + p_clk_uw
if i_conv < -50 | i_hold < -50 | p_clk < -50 | p_vddd_uw <= 0 | p_clk_uw <= 0
  echo FAIL power measures
  let fails = fails + 1
end

echo smp_rise_ns = $&smp_rise_ns
echo smp_fall_ns = $&smp_fall_ns
echo clkc_first_ns = $&clkc_first_ns
echo clkc_last_ns = $&clkc_last_ns
echo pair_move_ns_min = $&move_best_ns
echo pair_move_ns_max = $&move_worst_ns
echo wrong_side_max_v = $&wrong_worst
echo code = $&code
echo p_vddd_conv_uw = $&p_vddd_uw
echo p_vddd_hold_uw = $&p_hold_uw
echo p_clk_source_uw = $&p_clk_uw
echo p_logic_and_clock_uw = $&p_total_uw
rusage everything
if fails = 0
  echo sar_logic_tran: PASS
else
  echo sar_logic_tran: FAIL $&fails
end
.endc
