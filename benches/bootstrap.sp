* bootstrap

.param vcm=0.9 tclk=38.46n
.param t0={11*tclk} tper={13*tclk}

* supplies and vcm
vsa sa 0 {vdd}
ra sa vdda 0.5
vsd sd 0 {vddd}
rd sd vddd 0.5
vcm scm 0 {vcm}
rcm scm cm 20

* smp tracks 1.5 cycles in 13 after the hold
vck ck0 0 pulse(0 {vddd} {t0} 0.3n 0.3n {1.5*tclk-0.3n} {tper})
rck ck0 ckin 100
xks ckin 0 0 vddd vddd smp sky130_fd_sc_hd__buf_2
xkr ckin 0 0 vddd vddd smpr sky130_fd_sc_hd__buf_2

* differential inputs +1.08, -1.08, +0.54, 0, -0.54, +1.08 V, changed mid-hold
vip sp 0 pwl(0 1.44 {t0+0.5*tper} 1.44 {t0+0.5*tper+1n} 0.36 {t0+1.5*tper} 0.36 {t0+1.5*tper+1n} 1.17
+ {t0+2.5*tper} 1.17 {t0+2.5*tper+1n} 0.9 {t0+3.5*tper} 0.9 {t0+3.5*tper+1n} 0.63
+ {t0+4.5*tper} 0.63 {t0+4.5*tper+1n} 1.44)
vin sn 0 pwl(0 0.36 {t0+0.5*tper} 0.36 {t0+0.5*tper+1n} 1.44 {t0+1.5*tper} 1.44 {t0+1.5*tper+1n} 0.63
+ {t0+2.5*tper} 0.63 {t0+2.5*tper+1n} 0.9 {t0+3.5*tper} 0.9 {t0+3.5*tper+1n} 1.17
+ {t0+4.5*tper} 1.17 {t0+4.5*tper+1n} 0.36)
rsp sp inp 50
rsn sn inn 50

* both switches on their arrays, comparator input, top-plate reset (off) and wiring
xbp inp topp smp vdda vddd 0 bootstrap
xbn inn topn smp vdda vddd 0 bootstrap
xap topp cm cm cm cm cm cm cm cm cm cm cm cdac
xan topn cm cm cm cm cm cm cm cm cm cm cm cdac
ccp topp 0 36f
ccn topn 0 36f
cwp topp 0 60f
cwn topn 0 60f
xrp topp cm rtoff vddd 0 top_reset
xrn topn cm rtoff vddd 0 top_reset
rrt rtoff 0 1k

* third switch for on-resistance
vcmr scmr 0 {vcm}
rcmr scmr cmr 20
vir sr 0 pwl(0 0.3 {t0+0.5*tper} 0.3 {t0+0.5*tper+1n} 0.6 {t0+1.5*tper} 0.6 {t0+1.5*tper+1n} 0.9
+ {t0+2.5*tper} 0.9 {t0+2.5*tper+1n} 1.2 {t0+3.5*tper} 1.2 {t0+3.5*tper+1n} 1.5)
rsr sr inr 50
xbr inr topr smpr vdda vddd 0 bootstrap
xar topr cmr cmr cmr cmr cmr cmr cmr cmr cmr cmr cmr cdac
ccr topr 0 36f
cwr topr 0 60f
xrr topr cmr rtoff vddd 0 top_reset
rsink topr 0 10k

* power-up with empty capacitors
.ic v(xbp.bt)=0 v(xbp.bb)=0 v(xbn.bt)=0 v(xbn.bb)=0 v(xbr.bt)=0 v(xbr.bb)=0
+ v(topp)=0 v(topn)=0 v(topr)=0

* gear, because with trap the time step collapses at the switch's turn-off edge
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(sp) v(sn) v(inp) v(inn) v(topp) v(topn) v(inr) v(topr) v(smp) v(smpr) v(vdda) v(vddd)
tran 20p 3.45u
let ok = 1
let lsb = 1.2/515
let tclk = 38.46e-9
let t0 = 11*tclk
let tper = 13*tclk

let vd_v = -1
meas tran vd_v find v(vddd) at=400n
if vd_v < 1.5
  echo "error: vddd measure did not run or vddd is low"
  let ok = 0
end
let hvd = vd_v/2

* held error after each sampling edge of the pair
let settle = 0
let k = 1
while k <= 6
  let tf = -1
  meas tran tf when v(smp)=$&hvd fall=$&k
  let tlo = t0 + (k - 1)*tper + 1.5*tclk
  if tf < tlo or tf > tlo + 3e-9
    echo "error: smp edge $&k missing or out of place"
    let ok = 0
  else
    let th = tf + 10e-9
    let hp = -9
    let hn = -9
    let xp = -9
    let xn = -9
    meas tran hp find v(topp) at=$&th
    meas tran hn find v(topn) at=$&th
    meas tran xp find v(sp) at=$&th
    meas tran xn find v(sn) at=$&th
    if hp < -1 or hn < -1 or xp < -1 or xn < -1
      echo "error: held voltage measure $&k did not run"
      let ok = 0
    else
      let err = abs((hp - hn) - (xp - xn))/lsb
      echo "sample $&k: input $&xp $&xn held $&hp $&hn error $&err LSB"
      if err > settle
        let settle = err
      end
    end
  end
  let k = k + 1
end

* on-resistance 1 ns before each sampling edge of the third switch
let ron = 0
let k = 1
while k <= 5
  let tf = -1
  meas tran tf when v(smpr)=$&hvd fall=$&k
  let tlo = t0 + (k - 1)*tper + 1.5*tclk
  if tf < tlo or tf > tlo + 3e-9
    echo "error: smpr edge $&k missing or out of place"
    let ok = 0
  else
    let tm = tf - 1e-9
    let va = -9
    let vb = -9
    meas tran va find v(inr) at=$&tm
    meas tran vb find v(topr) at=$&tm
    if va < -1 or vb < 0.1
      echo "error: on-resistance measure $&k did not run or the plate is low"
      let ok = 0
    else
      let r = (va - vb)/(vb/10e3)
      echo "input $&va: plate $&vb ron $&r ohm"
      if r < 1
        echo "error: on-resistance $&k is not positive"
        let ok = 0
      end
      if r > ron
        let ron = r
      end
    end
  end
  let k = k + 1
end

if ok > 0
  echo "ron_ohm = $&ron"
  echo "settle_lsb = $&settle"
else
  echo "error: no bootstrap figures"
end
rusage everything
.endc
.end
