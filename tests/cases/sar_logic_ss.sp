sar_logic_ss
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vddd=1.62
.include sar_logic_tran.inc
.end
