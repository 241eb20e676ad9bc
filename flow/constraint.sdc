# Timing of the sequencer, read by the OpenROAD flow at every stage.
# Times in ns, loads in pF.

# clk is DIS. The clock bench at ff_hot, TRIM 16, code 7 gave the shortest period, 240.3 ns,
# with DIS high for at least 46.9 ns (clean-clone CI run of commit 63af1b3). TRIM 31 scales
# the current-set part by 52.63/67.63, to about 190 ns and 38 ns; 180 ns and 36 ns leave margin.
set period 180.0
set dis_high 36.0
create_clock -name clk -period $period [get_ports clk]

# 5% on every cell and net delay, early and late (OpenSTA takes one side per command)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The bank needs the code at least 10 ns before DIS falls, so t must settle within
# 36 - 10 = 26 ns of the rising edge of clk: the output delay is the rest of the period.
# The delay counts from DIS at the port, where the bank sees it too, so the clock tree's
# latency counts against it. t may change as soon as DIS rises (hence -min 0): the units
# follow it only at the bottom of the discharge.
set t_settle [expr {$dis_high - 10.0}]
set_output_delay -clock clk -max [expr {$period - $t_settle}] [get_ports {t[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {t[*]}]
# The bank's T drivers, a few fF
set_load 0.01 [get_ports {t[*]}]

# fixed is a mode pin from outside the block, taken on the rising edge of clk: it may settle
# up to half the period after the edge, and may change right at it.
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports fixed]
set_input_delay -clock clk -min 0.0 [get_ports fixed]

# en is the asynchronous reset. It comes from control's run register, which takes EN on the
# rising edge of DIS, so it falls (asserts) a clock-to-output after that edge: up to 5 ns here.
# The register's set raises it (the release) only while DIS is low, a whole charge ramp before
# the next rising edge, which in this clock's frame is the DIS-high time after the last one:
# that times the release's recovery and removal.
# OpenSTA leaves reset-to-output arcs untimed by default, and a flow stage's written SDC keeps
# no Tcl variable, so the flow does not time the assertion into t. The routed design of
# `make flow`, timed once in a separate OpenSTA session with sta_preset_clear_arcs_enabled set, gave t settled 7.03 ns after the edge (26 ns allowed)
# and 0.18 ns of hold on the paths from the reset through the registers.
set_input_delay -clock clk -fall -max 5.0 [get_ports en]
set_input_delay -clock clk -fall -min 0.0 [get_ports en]
set_input_delay -clock clk -rise -max $dis_high [get_ports en]
set_input_delay -clock clk -rise -min $dis_high [get_ports en]
