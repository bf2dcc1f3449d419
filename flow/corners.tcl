# ==========================================================================
# flow/corners.tcl: worst path of each check at each corner, routed design
# ==========================================================================

# ---- design: the flow's final database, its SDC (with the derate) and its extraction ----
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# ---- report ----
set_cmd_units -time ns
set rpt $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $rpt w]
foreach {check corner delay} {setup slow max  hold fast min  setup fast max  hold slow min} {
    set f [open $rpt a]
    puts $f "==== $check $corner"
    close $f
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 >> $rpt
}
