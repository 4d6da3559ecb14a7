conversion
.include $ROOT/spice/sar_adc.spice

.param vcm=0.9 tclk=38.4615n
.param x1=-0.8 x2=0.13 x3=0.8
.param vd1={1.2*x1} vd2={1.2*x2} vd3={1.2*x3}

* supplies and ground through 0.5 ohm
vsa sa 0 {vdd}
ra sa vdda 0.5
vsd sd 0 {vddd}
rd sd vddd 0.5
rg vss 0 0.5

* references and vcm through 20 ohm
vrh srh 0 1.5
rrh srh vrefh 20
vrl srl 0 0.3
rrl srl vrefl 20
vcmsrc scm 0 {vcm}
rcm scm vcm 20

* clock and reset through 100 ohm, 0.3 ns edges
vclk sck 0 pulse(0 {vddd} 0 0.3n 0.3n {tclk/2-0.3n} {tclk})
rclk sck clk 100
vrst srst 0 pwl(0 0 {1.3*tclk} 0 {1.3*tclk+0.3n} {vddd})
rrst srst rst_n 100

* three inputs, each changed 1.5 T after the previous sampling instant
vip sip 0 pwl(0 {vcm+vd1/2} {16*tclk} {vcm+vd1/2} {16*tclk+2n} {vcm+vd2/2}
+ {29*tclk} {vcm+vd2/2} {29*tclk+2n} {vcm+vd3/2})
vin sin 0 pwl(0 {vcm-vd1/2} {16*tclk} {vcm-vd1/2} {16*tclk+2n} {vcm-vd2/2}
+ {29*tclk} {vcm-vd2/2} {29*tclk+2n} {vcm-vd3/2})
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

* trtol=1 keeps the time step fine enough for the kit's flip-flops, and KLU pays for the
* extra time points
.option klu trtol=1
.control
set num_threads=1
save v(clk) v(vddd) v(xadc.smp) v(xadc.clkc) v(xadc.cmpp) v(xadc.cmpn) v(valid)
+ v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xadc.topp) v(xadc.topn)
tran 0.5n 2010n
set wr_singlescale
set wr_vecnames
wrdata conversion.rec v(clk) v(vddd) v(xadc.smp) v(xadc.clkc) v(xadc.cmpp) v(xadc.cmpn) v(valid)
+ v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
rusage everything
.endc
.end
