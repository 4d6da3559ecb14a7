power
.include $ROOT/spice/sar_adc.spice

.param vcm=0.9 tclk=38.4615n

* supplies
vsa sa 0 {vdd}
ra sa vdda 0.5
vsd sd 0 {vddd}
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

* -1 dBFS sine near the band edge
vip sip 0 sin({vcm} 0.535 0.98meg)
vin sin 0 sin({vcm} -0.535 0.98meg)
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
save v(vdda) v(vddd) v(vrefh) v(vrefl) v(vcm) i(vsa) i(vsd) i(vrh) i(vrl) i(vcmsrc) v(xadc.smp)
tran 0.5n 2010n

* two conversions after the first, within 0.1 % of four
let tstart = 26*38.4615e-9
let tstop = 52*38.4615e-9
let pin_vdda = -v(vdda)*i(vsa)
let pin_vddd = -v(vddd)*i(vsd)
let pin_vrefh = -v(vrefh)*i(vrh)
let pin_vrefl = -v(vrefl)*i(vrl)
let pin_vcm = -v(vcm)*i(vcmsrc)
meas tran p_vdda avg pin_vdda from=$&tstart to=$&tstop
meas tran p_vddd avg pin_vddd from=$&tstart to=$&tstop
meas tran p_vrefh avg pin_vrefh from=$&tstart to=$&tstop
meas tran p_vrefl avg pin_vrefl from=$&tstart to=$&tstop
meas tran p_vcm avg pin_vcm from=$&tstart to=$&tstop
let vdda_uw = p_vdda*1e6
let vddd_uw = p_vddd*1e6
let vrefh_uw = p_vrefh*1e6
let vrefl_uw = p_vrefl*1e6
let vcm_uw = p_vcm*1e6
let total_uw = vdda_uw + vddd_uw + vrefh_uw + vrefl_uw + vcm_uw
print vdda_uw vddd_uw vrefh_uw vrefl_uw vcm_uw total_uw
rusage everything
.endc
.end
