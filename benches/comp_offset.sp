* comp_offset

.param vcm=0.9 vx=0

vsa sa 0 {vdd}
ra sa vdda 0.5
vsd sd 0 {vddd}
rd sd vddd 0.5

vip sp 0 {vcm+vx/2}
vin sn 0 {vcm-vx/2}
rsp sp inp 100
rsn sn inn 100
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* one evaluation, read at 27 ns
vck ck0 0 pulse(0 {vddd} 10n 0.3n 0.3n 18.93n 38.46n)
rck ck0 ckin 100
xck ckin 0 0 vddd vddd clkc sky130_fd_sc_hd__clkbuf_4

xdut inp inn clkc outp outn vdda 0 comparator

xfp vddd outp vddd 0 0 vddd vddd qp sky130_fd_sc_hd__dfrtn_1
xfn vddd outn vddd 0 0 vddd vddd qn sky130_fd_sc_hd__dfrtn_1
clp outp 0 5f
cln outn 0 5f

.ic v(outp)=0 v(outn)={vdd}

.control
set num_threads=1
save v(outp) v(outn) v(vdda)
* bisection of the trip point
* the run keeps its mismatch sample across alterparam and reset, and transient noise is off
* the search state lives in the const plot, because each step's tran plot is destroyed once its
* decision is copied out
setplot const
let lo = -40m
let hi = 40m
let ok = 1
let nstep = 0
let x = 0
while nstep < 14
  if nstep = 0
    let x = lo
  end
  if nstep = 1
    let x = hi
  end
  if nstep > 1
    let x = (lo + hi)/2
  end
  alterparam vx = $&x
  reset
  tran 20p 28n
  * decision, -1 when unresolved, -2 when a measure did not run
  let dec = -2
  let vp = -1
  let vn = -1
  let va = -1
  meas tran vp find v(outp) at=27n
  meas tran vn find v(outn) at=27n
  meas tran va find v(vdda) at=27n
  if va > 0 and vp > -1 and vn > -1
    let dec = -1
    if vp > 0.9*va and vn < 0.1*va
      let dec = 1
    end
    if vp < 0.1*va and vn > 0.9*va
      let dec = 0
    end
  end
  set dstr = "$&dec"
  setplot const
  destroy all
  let d = $dstr
  * an answer still open at 27 ns past the first two steps means the input sits within a few
  * microvolts of the trip point, where a noiseless latch takes longest: that input is the offset
  if d = -1 and nstep > 1
    echo "step $&nstep at $&x V undecided at 27 ns: taken as the trip point"
    let lo = x
    let hi = x
    let nstep = 14
    break
  end
  if d < 0
    echo "error: step $&nstep at $&x V: outputs not resolved or a measure did not run"
    let ok = 0
    break
  end
  if nstep = 0 and d > 0
    echo "error: outp high at -40 mV: offset out of the search range or wrong sign"
    let ok = 0
    break
  end
  if nstep = 1 and d < 1
    echo "error: outp low at +40 mV: offset out of the search range or wrong sign"
    let ok = 0
    break
  end
  if nstep > 1
    if d > 0
      let hi = x
    else
      let lo = x
    end
  end
  let nstep = nstep + 1
end
if ok > 0 and nstep = 14
  let vos_mv = 1e3*(lo + hi)/2
  echo "vos_mv = $&vos_mv"
else
  echo "error: no offset figure"
end
rusage everything
.endc
.end
