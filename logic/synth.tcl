yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set avoid {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe_* sky130_fd_sc_hd__clkdlybuf* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal*}
set dont_use {}
foreach pattern $avoid { lappend dont_use -dont_use $pattern }

read_liberty -lib $liberty
read_slang -D SYNTHESIS --top sar_logic rtl/sar_logic.sv
hierarchy -check -top sar_logic
synth -top sar_logic -flatten

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys rename -hide w:*
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec build/logic/sar_logic.syn.v
