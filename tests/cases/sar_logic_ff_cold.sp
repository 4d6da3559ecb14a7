sar_logic_ff_cold
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.param vddd=1.98
.include sar_logic_tran.inc
.end
