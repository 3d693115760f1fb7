# Seacap sequencer timing at both corners

# Read both corners' libraries
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

# Read the final layout and its extracted parasitics
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Apply the derate here too, so that the figures do not rest on the SDC that the flow wrote
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Print the worst slack of each corner in ns
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    foreach {kind check} {setup max hold min} {
        set slack [sta::worst_slack_scene $scene $check]
        puts "timing: $corner ${kind}_slack_ns [format %.4f [expr {$slack * 1e9}]]"
    }
    report_checks -path_delay min_max -scenes $corner -digits 3
}
