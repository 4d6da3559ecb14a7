* comp_decision: comparator decision time at 0.59 mV overdrive, 0.9 V common mode
*
* Figure: t_ns, from clkc rising through half of vddd to the later of the two latched outputs
* crossing half of vdda (outp rising, outn falling), at a differential input of +0.59 mV
* (a quarter LSB). The output latch starts from the opposite decision: a first evaluation at
* -0.59 mV must leave outp low and outn high, then the input steps to +0.59 mV during the reset
* phase and the second evaluation must toggle both outputs. A wrong side in either evaluation,
* an output that does not toggle, or a measure that did not run prints no figure.
*
* Fixture: each input from its source through 100 ohm (the sampling switch) onto about 5 pF of
* top-plate array (one kit MIM capacitor, 50 um x 50 um) to vss, so kickback is real; clkc from a
* kit clock buffer on vddd whose input comes from a 0.3 ns-edge pulse through 100 ohm; supplies
* through 0.5 ohm; each output loaded by the D pin of one negative-edge flop on vddd plus 5 fF.
* Clock: 26 MHz, 19.23 ns high (evaluate) and 19.23 ns low (reset).
*
* Figures on the cell's own nodes: node_peak_v, the highest level any node of the cell reaches over
* the run, edge kicks included; and held_margin_mv, the margin to an allowance of 10 mV above vdda
* left by the highest node of the cell 0.15 ns before each of the four clock edges of the run (the
* end of each reset and evaluation half-cycle). A node driven to the rail reads 10 mV (the solver's
* own tolerance is about 2 mV at 1.98 V); a node left floating above vdda reads negative, since it
* keeps its edge kick for the rest of the half-cycle. A missing node or a failed measure prints
* neither figure.

.param vcm=0.9 vov=0.59m

* supplies through 0.5 ohm
vsa sa 0 {vdd}
ra sa vdda 0.5
vsd sd 0 {vddd}
rd sd vddd 0.5

* inputs: -vov for the first decision, +vov from 35 ns (reset phase) for the measured one
vip sp 0 pwl(0 {vcm-vov/2} 35n {vcm-vov/2} 36n {vcm+vov/2})
vin sn 0 pwl(0 {vcm+vov/2} 35n {vcm+vov/2} 36n {vcm-vov/2})
rsp sp inp 100
rsn sn inn 100
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* clock: pulse through 100 ohm into a kit clock buffer on vddd; rises at 10 ns and 48.46 ns
vck ck0 0 pulse(0 {vddd} 10n 0.3n 0.3n 18.93n 38.46n)
rck ck0 ckin 100
xck ckin 0 0 vddd vddd clkc sky130_fd_sc_hd__clkbuf_4

* device under test
xdut inp inn clkc outp outn vdda 0 comparator

* loads: the logic's input cell (D of a negative-edge flop, clock and reset held high) plus 5 fF
xfp vddd outp vddd 0 0 vddd vddd qp sky130_fd_sc_hd__dfrtn_1
xfn vddd outn vddd 0 0 vddd vddd qn sky130_fd_sc_hd__dfrtn_1
clp outp 0 5f
cln outn 0 5f

* the output latch starts at the opposite decision (outp low, outn high)
.ic v(outp)=0 v(outn)={vdd}

.control
set num_threads=1
save v(inp) v(inn) v(clkc) v(outp) v(outn) v(vdda) v(vddd)
save v(xdut.dp) v(xdut.dn) v(xdut.lp) v(xdut.ln) v(xdut.sp) v(xdut.sn) v(xdut.tail)
tran 10p 68n
let ok = 1
* rails as simulated (vdda and vddd are set by the corner)
meas tran va_v find v(vdda) at=45n
meas tran vd_v find v(vddd) at=45n
if length(va_v) < 1 or length(vd_v) < 1
  echo "error: rail measures did not run"
  let ok = 0
end
let hva = va_v/2
let hvd = vd_v/2
* first evaluation (-vov): outp must end low and outn high
meas tran p1 find v(outp) at=28n
meas tran n1 find v(outn) at=28n
* second evaluation (+vov): outp must end high and outn low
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

* nodes of the cell: peak over the run, and margin to vdda at the end of each half-cycle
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
.endc
.end
