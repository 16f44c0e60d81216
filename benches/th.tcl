source [file join [file dirname [info script]] lib conversion.tcl]

# The rank-2 output, read at the same point of the hold as the IF in the sfdr bench.
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
signal::check_log [file join $folder run.log]
set figures [conversion::sfdr [file join $folder rank2.dat] [file join $folder sfdr.par]]
signal::report $figures {sfdr_db output_mv}
