# DESIGN
read_liberty $::env(LIBERTY_FILE)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design sequencer
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# ACTIVITY
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD_FILE)
report_activity_annotation

# REPORT
report_power -digits 6
