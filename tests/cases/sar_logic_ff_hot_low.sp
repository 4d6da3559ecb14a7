sar_logic_ff_hot_low
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param vddd=1.62
.include sar_logic_tran.inc
.end
