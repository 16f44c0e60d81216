source [file join [file dirname [info script]] lib signal.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
signal::check_log [file join $folder run.log]
