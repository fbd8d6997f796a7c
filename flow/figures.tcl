# ============================================================================
# figures.tcl   slack or power of the routed kunar_digital at one corner
# ============================================================================

set corner $::env(KUNAR_CORNER)
set libraries [dict create \
    slow    $::env(SLOW_LIB_FILES) \
    fast    $::env(FAST_LIB_FILES) \
    typical $::env(LIB_FILES)]

read_db $::env(RESULTS_DIR)/6_final.odb
foreach library [dict get $libraries $corner] {
    read_liberty $library
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

if {$corner ne "typical"} {
    read_sdc $::env(SDC_FILE)
    set_propagated_clock [all_clocks]
    read_spef $::env(RESULTS_DIR)/6_final.spef

    report_checks -path_delay max -group_path_count 3 -digits 4
    report_checks -path_delay min -group_path_count 3 -digits 4
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    exit
}

# ----------------------------------------------------------------------------
# Power at 5 MHz
# ----------------------------------------------------------------------------

# The decisions are random from sample to sample, so each toggles on half the
# cycles. EN, RST_N and RATE hold still while the converter runs.
create_clock -name clk -period 200.0 [get_ports CLK]
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set decisions [get_ports {S1[*] S2[*] S3[*] S4[*] S5[*] S6[*] F[*]}]
set_power_activity -input_ports $decisions -activity 0.5 -clock clk
set_power_activity -input_ports [get_ports {EN RST_N RATE}] -activity 0.0

report_power -digits 6
