# amp_cal routed timing

# Load the routed block
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Extract each corner at its own RC extreme
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
foreach {corner extreme} {slow max fast min} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules.$extreme.calibre
    write_spef $::env(RESULTS_DIR)/final_$corner.spef
}
foreach corner {slow fast} {
    read_spef -corner $corner $::env(RESULTS_DIR)/final_$corner.spef
}

# Report
check_setup -verbose
foreach corner {slow fast} {
    report_checks -scenes $corner -path_delay max -format full_clock -digits 3
    report_checks -scenes $corner -path_delay min -format full_clock -digits 3
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
