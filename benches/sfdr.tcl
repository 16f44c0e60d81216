source [file join [file dirname [info script]] lib conversion.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
signal::check_log [file join $folder run.log]
set figures [conversion::sfdr [file join $folder sfdr.dat] [file join $folder sfdr.par]]
signal::report $figures {sfdr_db output_mv}
