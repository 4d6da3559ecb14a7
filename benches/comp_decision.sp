* comp_decision

.param vcm=0.9 vov=0.59m

* supplies through 0.5 ohm
vsa sa 0 {vdd}
ra sa vdda 0.5
vsd sd 0 {vddd}
rd sd vddd 0.5

* inputs, -vov then +vov from 35 ns
vip sp 0 pwl(0 {vcm-vov/2} 35n {vcm-vov/2} 36n {vcm+vov/2})
vin sn 0 pwl(0 {vcm+vov/2} 35n {vcm+vov/2} 36n {vcm-vov/2})
rsp sp inp 100
rsn sn inn 100
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* clock through a kit buffer
vck ck0 0 pulse(0 {vddd} 10n 0.3n 0.3n 18.93n 38.46n)
rck ck0 ckin 100
xck ckin 0 0 vddd vddd clkc sky130_fd_sc_hd__clkbuf_4

* device under test
xdut inp inn clkc outp outn vdda 0 comparator

* flop d pin and 5 fF loads
xfp vddd outp vddd 0 0 vddd vddd qp sky130_fd_sc_hd__dfrtn_1
xfn vddd outn vddd 0 0 vddd vddd qn sky130_fd_sc_hd__dfrtn_1
clp outp 0 5f
cln outn 0 5f

* the output latch starts at the opposite decision, so the measured one must toggle it
.ic v(outp)=0 v(outn)={vdd}

.control
set num_threads=1
save v(inp) v(inn) v(clkc) v(outp) v(outn) v(vdda) v(vddd)
save v(xdut.dp) v(xdut.dn) v(xdut.lp) v(xdut.ln) v(xdut.sp) v(xdut.sn) v(xdut.tail)
tran 10p 68n
let ok = 1
* rails as simulated
meas tran va_v find v(vdda) at=45n
meas tran vd_v find v(vddd) at=45n
if length(va_v) < 1 or length(vd_v) < 1
  echo "error: rail measures did not run"
  let ok = 0
end
let hva = va_v/2
let hvd = vd_v/2
* first evaluation at -vov
meas tran p1 find v(outp) at=28n
meas tran n1 find v(outn) at=28n
* second evaluation at +vov
meas tran p2 find v(outp) at=67n
meas tran n2 find v(outn) at=67n
let t_ck = -1
let t_p = -1
let t_n = -1
meas tran t_ck when v(clkc)=$&hvd rise=2
meas tran t_p when v(outp)=$&hva rise=1 td=40n
meas tran t_n when v(outn)=$&hva fall=1 td=40n
if p1 > 0.1*va_v or n1 < 0.9*va_v
  echo "error: first evaluation (-0.59 mV) did not leave outp low and outn high"
  let ok = 0
end
if p2 < 0.9*va_v or n2 > 0.1*va_v
  echo "error: second evaluation (+0.59 mV) did not set outp high and outn low"
  let ok = 0
end
if t_ck < 40n or t_p < t_ck or t_n < t_ck
  echo "error: a crossing measure did not run or came before the clock edge"
  let ok = 0
end
if ok > 0
  let tdec = (t_p > t_n ? t_p : t_n) - t_ck
  let t_ns = tdec*1e9
  echo "t_ns = $&t_ns"
else
  echo "error: no decision time figure"
end

* node peaks and held levels
* every node is read 0.15 ns before each clock edge, with a 10 mV allowance above vdda, so a
* driven node reads about 10 mV and one left floating with its edge kick reads negative
let nodes_ok = 1
let node_peak = -100
let held_min = 1e3
foreach node xdut.dp xdut.dn xdut.lp xdut.ln xdut.sp xdut.sn xdut.tail outp outn
  let pk = -100
  meas tran pk max v($node) from=0 to=68n
  if pk < -50
    let nodes_ok = 0
  end
  if pk > node_peak
    let node_peak = pk
  end
  foreach tend 9.85n 29.08n 48.31n 67.54n
    let vh = -100
    let vr = -100
    meas tran vh find v($node) at=$tend
    meas tran vr find v(vdda) at=$tend
    if vh < -50 or vr < -50
      let nodes_ok = 0
    end
    let mg = vr - vh
    if mg < held_min
      let held_min = mg
    end
  end
end
if nodes_ok > 0
  let held_margin_mv = 10 + held_min*1e3
  echo "node_peak_v = $&node_peak"
  echo "held_margin_mv = $&held_margin_mv"
else
  echo "error: a node measure did not run, no node figures"
end
rusage everything
.endc
.end
