# Sequencer to sky130_fd_sc_hd cells for the transistor-level benches
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv
yosys synth -flatten -top sequencer
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr build/sequencer/sequencer_hd.v
