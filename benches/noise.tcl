source [file join [file dirname [info script]] lib folding.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
signal::check_log [file join $folder run.log]
set figures [folding::figures $folder]
signal::report $figures {input_nv track_nv ktc1_nv rank2_nv vga_nv servo_nv track_pole_ghz switch_pole_ghz c1_ff c2_ff}
