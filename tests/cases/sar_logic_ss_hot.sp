sar_logic on the kit's transistor cells at ss, 85 C, vddd 1.62 V: slow and hot
* Hand-written test case; the circuit and the checks are in sar_logic_tran.inc (read its header).
* From the project's root, after `make logic`:  ngspice -b tests/cases/sar_logic_ss_hot.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85
.param vddd=1.62
.include sar_logic_tran.inc
.end
