source [file join [file dirname [info script]] lib conversion.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
signal::check_log [file join $folder run.log]
set figures [conversion::figures [file join $folder l1.dat] [file join $folder l1.par]]
signal::report $figures {gain_db gain_read_db if_mhz input_mv output_offset_mv rf_drift_pct}
