# Timing of the routed sequencer at the slow and fast Liberty corners
define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
set_cmd_units -time ns -capacitance pF

# Constraints as read, and what they leave out
write_sdc -no_timestamp $::env(TIMING_DIR)/constraints.sdc
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks \
  > $::env(TIMING_DIR)/check_setup.rpt

# Worst path of each group
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -digits 3 -format full_clock_expanded \
    > $::env(TIMING_DIR)/${corner}_setup.rpt
  report_checks -corner $corner -path_delay min -digits 3 -format full_clock_expanded \
    > $::env(TIMING_DIR)/${corner}_hold.rpt
}
