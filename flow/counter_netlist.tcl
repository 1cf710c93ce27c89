# Gate netlist of freq_counter on sky130hd at tt, for the transistor decks
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set json [lindex $argv 0]
set verilog [lindex $argv 1]

read_liberty -lib $liberty
read_slang rtl/freq_counter.sv --top freq_counter
synth -top freq_counter -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *probe* -dont_use *lpflow* -dont_use *clkdlybuf* -dont_use *dlygate*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $liberty
check -assert
write_json $json
write_verilog -noattr -noexpr $verilog
