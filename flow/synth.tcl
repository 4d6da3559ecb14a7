set lib $::env(LIBERTY)
set out build/logic
# no low-power or probe cells
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

# kit cells as black boxes
yosys read_liberty -lib $lib
yosys read_slang -D SYNTHESIS -I rtl rtl/sar_logic.sv
yosys hierarchy -check -top sar_logic
yosys synth -top sar_logic -flatten
# async-reset flip-flops
yosys dfflibmap -liberty $lib -dont_use {sky130_fd_sc_hd__lpflow_*}
yosys opt_clean
yosys abc -liberty $lib {*}$dont_use
yosys opt_clean -purge
# tie cells and port buffers
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge
# clkc drives the comparator clock (tens of fF), so it is forced onto and2_4 and the build stops
# if abc made it with any other gate
yosys select -assert-count 1 w:clkc %ci1:+\[X\] c:* %i t:sky130_fd_sc_hd__and2_* %i
yosys chtype -set sky130_fd_sc_hd__and2_4 w:clkc %ci1:+\[X\] c:* %i
# no latches or generic cells
yosys select -assert-none {t:$*}
yosys select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlrt* t:sky130_fd_sc_hd__dlrb* t:sky130_fd_sc_hd__*dlclkp*
# window delay chain intact
yosys select -assert-count 5 t:sky130_fd_sc_hd__dlygate4sd1_1
yosys check -assert
yosys select sar_logic
yosys tee -o $out/sar_logic.stat stat -liberty $lib
yosys write_json -selected $out/sar_logic.json
yosys write_verilog -noattr $out/sar_logic.v
