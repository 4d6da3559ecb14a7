sar_logic_tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vddd=1.8
.include sar_logic_tran.inc
.end
