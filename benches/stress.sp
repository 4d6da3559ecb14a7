stress
.include $ROOT/spice/sar_adc.spice

.param vcm=0.9 tclk=38.4615n

* supplies
* vddd sits 50 mV low, so that its bounce peaks at the highest rail; both sources stand 1 mV
* under it because current flowing back lifts each rail by about 0.5 mV
vsa sa 0 {vdd-0.001}
ra sa vdda 0.5
vsd sd 0 pulse({vddd-0.101} {vddd-0.001} 0 0.3n 0.3n {tclk/2-0.3n} {tclk})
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

* power-up state
.ic v(xadc.topp)=0 v(xadc.topn)=0 v(xadc.cmpp)=0 v(xadc.cmpn)=0
.ic v(xadc.xbootp.bt)=0 v(xadc.xbootp.bb)=0 v(xadc.xbootp.g)=0
.ic v(xadc.xbootn.bt)=0 v(xadc.xbootn.bb)=0 v(xadc.xbootn.g)=0

.option klu trtol=1
.control
set num_threads=1
tran 0.5n 1577n
rusage everything
.endc

* reference inverters, rails and transistor checks
.include $ROOT/build/stress/checks.inc
.end
