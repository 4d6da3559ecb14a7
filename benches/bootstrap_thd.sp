* bootstrap distortion

.param vcm=0.9 tclk=38.46n
.param t0={11*tclk} tper={13*tclk}
.param fin={31/(64*tper)} amp=0.535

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

* -1 dBFS at 31/64 of the sample rate
vip sp 0 sin({vcm} {amp} {fin})
vin sn 0 sin({vcm} {-amp} {fin})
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

* power-up with empty capacitors
.ic v(xbp.bt)=0 v(xbp.bb)=0 v(xbn.bt)=0 v(xbn.bb)=0 v(topp)=0 v(topn)=0

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(topp) v(topn) v(smp) v(vddd)
tran 0.2n 33.43u
let ok = 1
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

* meas rounds its result to seven digits, so the difference is measured rather than each plate
let held_v = v(topp) - v(topn)

* the first two samples after power-up are dropped
let count = 64
let skip = 2
let held = vector(count)
let k = 1
while k <= count + skip
  let tf = -1
  let tr = -1
  let nr = k + 1
  meas tran tf when v(smp)=$&hvd fall=$&k
  meas tran tr when v(smp)=$&hvd rise=$&nr
  let tlo = t0 + (k - 1)*tper + 1.5*tclk
  if tf < tlo or tf > tlo + 3e-9 or tr < tlo + tper - 1.5*tclk or tr > tlo + tper - 1.5*tclk + 3e-9
    echo "error: smp edges of sample $&k missing or out of place"
    let ok = 0
  else
    let th = tr - 2e-9
    let hd = -9
    meas tran hd find held_v at=$&th
    if hd < -5
      echo "error: held voltage measure $&k did not run"
      let ok = 0
    else
      if k > skip
        let held[k - skip - 1] = hd
      end
    end
  end
  let k = k + 1
end

* the record only when every sample was read
if ok > 0
  let index = vector(count)
  setscale index
  set wr_vecnames
  wrdata bootstrap_thd.dat held
else
  echo "error: no held samples written"
end
rusage everything
.endc
.end
