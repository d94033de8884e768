# Constraints of the sequencer qtc_seq

# Clocks
create_clock -name clk -period 10.0 [get_ports clk]

# DISC and BELOW come from comparators and each clocks one flop (HIT and the end of the width).
# They are clocks of their own so that those flops and their paths to OUT and RELEASE are timed.
# Their 10 ns period bears only on HIT's path back to itself.
create_clock -name disc -period 10.0 [get_ports disc]
create_clock -name below -period 10.0 [get_ports below]

# 5% derates on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Crossings between clk and the comparator clocks. HIT and OUT enter two-flop synchronisers, and
# READY, ARM and the clears of HIT and the end flop reach flops whose edges can come at any time.
# Each crossing is bounded to one clock period of data path, with no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks {disc below}] -to [get_clocks clk]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks {disc below}]
set_false_path -hold -from [get_clocks {disc below}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {disc below}]

# Asynchronous inputs. TEST and STROBE enter synchronisers. RST_N clears every flop at once, and
# its release needs no synchroniser because the reset state holds itself until HIT, TEST or STROBE
# come through theirs. Each input gets clk only so that its paths start somewhere, and is then
# bounded like a crossing.
set asynchronous [get_ports {rst_n test strobe}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Outputs drive the analog switches, not registers, so they have no hold check. OUT and RELEASE
# start the conversion straight from DISC, and OUT ends straight from BELOW, so those paths add
# to the time pick-off and to the width and get 2 ns from the pin. Paths from clk get half a period.
set_max_delay 2.0 -from [get_clocks disc] -to [get_ports {out release_cint}]
set_max_delay 2.0 -from [get_clocks below] -to [get_ports out]
set_max_delay 5.0 -from [get_clocks clk] -to [all_outputs]
