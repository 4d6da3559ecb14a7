supply_bounce
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/weights.spice

.param vcm=0.9 tclk=38.4615n
.param bounce=0.1
.param x=0.85 lsb={1.2/wtotal}

* dithered inputs
.param step={lsb/8} first={1.2*x+step/2}
.param vd0={first} vd1={first+step} vd2={first+2*step} vd3={first+3*step}
.param vd4={first+4*step} vd5={first+5*step} vd6={first+6*step} vd7={first+7*step}

* supplies, vddd bouncing with clk
vsa sa 0 {vdd}
ra sa vdda 0.5
vsd sd 0 pulse({vddd-bounce/2} {vddd+bounce/2} 0 0.3n 0.3n {tclk/2-0.3n} {tclk})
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
vclk sck 0 pulse(0 {vddd} 0 0.3n 0.3n {tclk/2-0.3n} {tclk})
rclk sck clk 100
vrst srst 0 pwl(0 0 {1.3*tclk} 0 {1.3*tclk+0.3n} {vddd})
rrst srst rst_n 100

* inputs
vip sip 0 pwl(0 {vcm+vd0/2} {16*tclk} {vcm+vd0/2} {16*tclk+2n} {vcm+vd1/2}
+ {29*tclk} {vcm+vd1/2} {29*tclk+2n} {vcm+vd2/2} {42*tclk} {vcm+vd2/2} {42*tclk+2n} {vcm+vd3/2}
+ {55*tclk} {vcm+vd3/2} {55*tclk+2n} {vcm+vd4/2} {68*tclk} {vcm+vd4/2} {68*tclk+2n} {vcm+vd5/2}
+ {81*tclk} {vcm+vd5/2} {81*tclk+2n} {vcm+vd6/2} {94*tclk} {vcm+vd6/2} {94*tclk+2n} {vcm+vd7/2})
vin sin 0 pwl(0 {vcm-vd0/2} {16*tclk} {vcm-vd0/2} {16*tclk+2n} {vcm-vd1/2}
+ {29*tclk} {vcm-vd1/2} {29*tclk+2n} {vcm-vd2/2} {42*tclk} {vcm-vd2/2} {42*tclk+2n} {vcm-vd3/2}
+ {55*tclk} {vcm-vd3/2} {55*tclk+2n} {vcm-vd4/2} {68*tclk} {vcm-vd4/2} {68*tclk+2n} {vcm-vd5/2}
+ {81*tclk} {vcm-vd5/2} {81*tclk+2n} {vcm-vd6/2} {94*tclk} {vcm-vd6/2} {94*tclk+2n} {vcm-vd7/2})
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
save v(clk) v(vddd) v(xadc.smp) v(xadc.clkc) v(xadc.cmpp) v(xadc.cmpn) v(valid)
+ v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 0.5n 4520n
set wr_singlescale
set wr_vecnames
wrdata conversion.rec v(clk) v(vddd) v(xadc.smp) v(xadc.clkc) v(xadc.cmpp) v(xadc.cmpn) v(valid)
+ v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
rusage everything
.endc
.end
