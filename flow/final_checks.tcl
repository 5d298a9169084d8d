# ------------------------------------------------------------------------------
# final_checks.tcl  -  constraint check beside the final report
# ------------------------------------------------------------------------------
sta::redirect_file_begin $::env(REPORTS_DIR)/6_check_setup.rpt
check_setup -verbose
sta::redirect_file_end
