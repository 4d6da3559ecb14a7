* comp_noise

.param vcm=0.9 ckv1=0 rhold=1e12 vhold=0

vsa sa 0 {vdd}
ra sa vdda 0.5
vsd sd 0 {vddd}
rd sd vddd 0.5

* inputs at vcm, vid as test source
vcm cm 0 {vcm}
vid sp cm dc 0 ac 1
rsp sp inp 100
rsn cm inn 100
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* clock, held high for the noise
vck ck0 0 pulse({ckv1} {vddd} 10n 0.3n 0.3n 18.93n 38.46n)
rck ck0 ckin 100
xck ckin 0 0 vddd vddd clkc sky130_fd_sc_hd__clkbuf_4

xdut inp inn clkc outp outn vdda 0 comparator

xfp vddd outp vddd 0 0 vddd vddd qp sky130_fd_sc_hd__dfrtn_1
xfn vddd outn vddd 0 0 vddd vddd qn sky130_fd_sc_hd__dfrtn_1
clp outp 0 5f
cln outn 0 5f

* integrating node hold
* two 1 kH inductors hold the integrating nodes at the transient's mean common mode, because the
* integration phase has no dc operating point otherwise (noiseless, open at every frequency of
* interest, and left open in the transient by rhold)
vhx hx 0 {vhold}
rhx hx hy {rhold}
lhp hy xdut.dp 1k
lhn hy xdut.dn 1k

.ic v(outp)=0 v(outn)={vdd}

* KLU stays off because it breaks .noise
.control
set num_threads=1
save v(clkc) v(vdda) v(vddd) v(xdut.dp) v(xdut.dn) v(xdut.lp) v(xdut.ln)
* integration time and common mode
* results pass between plots as shell variables, because vectors stay in the plot that made them
tran 5p 25n
let ok = 1
let va_v = -1
let vd_v = -1
meas tran va_v find v(vdda) at=9n
meas tran vd_v find v(vddd) at=9n
let hvd = vd_v/2
let lend = 0.95*va_v
let cmx = (v(xdut.dp) + v(xdut.dn))/2
let cml = (v(xdut.lp) + v(xdut.ln))/2
let t_ck = -1
let t_end = -1
meas tran t_ck when v(clkc)=$&hvd rise=1
meas tran t_end when cml=$&lend fall=1 td=10n
let tint = t_end - t_ck
if va_v < 0 or vd_v < 0 or t_ck < 9n or tint < 1p
  echo "error: the integration time was not measured"
  let ok = 0
end
let vxm = -1
if ok > 0
  meas tran vxm avg cmx from=$&t_ck to=$&t_end
end
if vxm < 0
  echo "error: the integrating nodes' mean common mode was not measured"
  let ok = 0
end
let fstop = 1/(2*tint)
let tint_ps = tint*1e12
echo "integration: $&tint_ps ps, mean common mode of the integrating nodes $&vxm V"
set ok1 = "$&ok"
set vxs = "$&vxm"
set vds = "$&vd_v"
set fstops = "$&fstop"
set ok2 = 0
if $ok1 > 0
  * linearised integration phase
  alterparam ckv1 = $vds
  alterparam rhold = 1
  alterparam vhold = $vxs
  reset
  op
  let vck_op = v(clkc)
  let vx_op = v(xdut.dp)
  let vt_op = v(xdut.tail)
  echo "operating point: clkc $&vck_op V, integrating nodes $&vx_op V, tail $&vt_op V"
  if vck_op > 0.9*$vds and abs(vx_op - $vxs) < 1m
    set ok2 = 1
  else
    echo "error: the linearised operating point is not the integration phase"
  end
end
if $ok2 > 0
  * input-referred noise
  * integrated from 1 kHz to 1/(2T), the noise bandwidth of integrating for T, with the source
  * resistors' noise in and the regeneration phase's out
  ac dec 20 1k $fstops
  let h2 = mag((v(xdut.dp) - v(xdut.dn))/(v(inp) - v(inn)))^2
  set acplot = $curplot
  noise v(xdut.dp,xdut.dn) vid dec 20 1k $fstops
  setplot noise1
  let s_in = onoise_spectrum^2/{$acplot}.h2
  let f = real(frequency)
  let n = length(f)
  let df = f[1,n-1] - f[0,n-2]
  let sm = (s_in[1,n-1] + s_in[0,n-2])/2
  let var = mean(df*sm)*(n-1)
  let vn_mv = 1e3*sqrt(var)
  let h_lf = sqrt({$acplot}.h2[0])
  let s_hf = sqrt(s_in[n-1])*1e9
  echo "gain to the integrating nodes at 1 kHz: $&h_lf; input-referred density at 1/(2T): $&s_hf nV/rtHz"
  let nl1 = length(s_in)
  let nl2 = length({$acplot}.h2)
  echo "points $&nl1 $&nl2 var $&var"
  if nl1 = nl2 and var > 0
    echo "vn_mv = $&vn_mv"
  else
    echo "error: the noise and gain sweeps do not match"
  end
else
  echo "error: no noise figure"
end
rusage everything
.endc
.end
