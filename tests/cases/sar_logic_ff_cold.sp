sar_logic on the kit's transistor cells at ff, -40 C, vddd 1.98 V: fast and cold
* Hand-written test case; the circuit and the checks are in sar_logic_tran.inc (read its header).
* From the project's root, after `make logic`:  ngspice -b tests/cases/sar_logic_ff_cold.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.param vddd=1.98
.include sar_logic_tran.inc
.end
