stress
.include $ROOT/spice/sar_adc.spice

.param vcm=0.9 tclk=38.4615n

* supplies
* vddd sits 50 mV low, so that its bounce peaks at the highest rail
vsa sa 0 {vdd}
ra sa vdda 0.5
vsd sd 0 pulse({vddd-0.1} {vddd} 0 0.3n 0.3n {tclk/2-0.3n} {tclk})
rd sd vddd 0.5
rg vss 0 0.5

* references and vcm
vrh srh 0 1.5
rrh srh vrefh 20
vrl srl 0 0.3
rrl srl vrefl 20
vcmsrc scm 0 {vcm}
rcm scm vcm 20

* clock and reset
vclk sck 0 pulse(0 {vddd-0.05} 0 0.3n 0.3n {tclk/2-0.3n} {tclk})
rclk sck clk 100
vrst srst 0 pwl(0 0 {1.3*tclk} 0 {1.3*tclk+0.3n} {vddd-0.05})
rrst srst rst_n 100

* inputs between the extremes
* two conversions and the third sample take each side both ways between 0.3 and 1.5 V, and
* return every plate from vrefl and from vrefh
vip sip 0 pwl(0 1.5 {16*tclk} 1.5 {16*tclk+2n} 0.3 {29*tclk} 0.3 {29*tclk+2n} 1.5)
vin sin 0 pwl(0 0.3 {16*tclk} 0.3 {16*tclk+2n} 1.5 {29*tclk} 1.5 {29*tclk+2n} 0.3)
rip sip vinp 50
rin sin vinn 50

xadc vinp vinn vrefh vrefl vcm clk rst_n
+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vdda vddd vss sar_adc

* output loads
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

* reference inverters on the clock's edges and on a pair line's
xrefa clk vss vss vdda vdda refa sky130_fd_sc_hd__clkinv_1
xrefd clk vss vss vddd vddd refd sky130_fd_sc_hd__clkinv_1
xrefp xadc.ph0 vss vss vddd vddd refp sky130_fd_sc_hd__clkinv_1
crefa refa 0 5f
crefd refd 0 5f
crefp refp 0 5f

* power-up state
.ic v(xadc.topp)=0 v(xadc.topn)=0 v(xadc.cmpp)=0 v(xadc.cmpn)=0
.ic v(xadc.xbootp.bt)=0 v(xadc.xbootp.bb)=0 v(xadc.xbootp.g)=0
.ic v(xadc.xbootn.bt)=0 v(xadc.xbootn.bb)=0 v(xadc.xbootn.g)=0

.save v(clk) v(vdda) v(vddd) v(vss) v(refa) v(refd) v(xadc.ph0) v(refp)
.option klu trtol=1
.control
set num_threads=1
tran 0.5n 1577n
let fixture1 = vecmax(v(vdda) - v(vss))
echo "rail vdda $&fixture1" > stress.dev
let fixture2 = vecmax(v(vddd) - v(vss))
echo "rail vddd $&fixture2" >> stress.dev
let fixture3 = vecmax(abs(v(clk) - v(vdda)))
echo "ref refa gs_p $&fixture3" >> stress.dev
let fixture4 = vecmax(abs(v(clk) - v(refa)))
echo "ref refa gd $&fixture4" >> stress.dev
let fixture5 = vecmax(abs(v(refa) - v(vdda)))
echo "ref refa ds_p $&fixture5" >> stress.dev
let fixture6 = vecmax(abs(v(clk) - v(vss)))
echo "ref refa gs_n $&fixture6" >> stress.dev
let fixture7 = vecmax(abs(v(refa) - v(vss)))
echo "ref refa ds_n $&fixture7" >> stress.dev
let fixture8 = vecmax(abs(v(clk) - v(vddd)))
echo "ref refd gs_p $&fixture8" >> stress.dev
let fixture9 = vecmax(abs(v(clk) - v(refd)))
echo "ref refd gd $&fixture9" >> stress.dev
let fixture10 = vecmax(abs(v(refd) - v(vddd)))
echo "ref refd ds_p $&fixture10" >> stress.dev
let fixture11 = vecmax(abs(v(refd) - v(vss)))
echo "ref refd ds_n $&fixture11" >> stress.dev
let fixture12 = vecmax(abs(v(xadc.ph0) - v(vss)))
echo "ref refp gs_n $&fixture12" >> stress.dev
let fixture13 = vecmax(abs(v(xadc.ph0) - v(vddd)))
echo "ref refp gs_p $&fixture13" >> stress.dev
let fixture14 = vecmax(abs(v(xadc.ph0) - v(refp)))
echo "ref refp gd $&fixture14" >> stress.dev
let fixture15 = vecmax(abs(v(refp) - v(vss)))
echo "ref refp ds_n $&fixture15" >> stress.dev
let fixture16 = vecmax(abs(v(refp) - v(vddd)))
echo "ref refp ds_p $&fixture16" >> stress.dev
rusage everything
.endc

* transistor checks
.include $ROOT/build/stress/checks.inc
.end
