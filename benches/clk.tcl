source [file join [file dirname [info script]] lib phases.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
signal::check_log [file join $folder run.log]
set figures [phases::figures [file join $folder clk.dat] [file join $folder clk.par]]

# The order count goes out first, so that a run that loses a phase still reports it.
signal::report $figures order_errors
foreach fault [dict get $figures faults] {
    puts $fault
}
set missing {}
foreach name {gap_p1_p2_ns gap_p2_p1_ns rank2_window_ns above_vdd_mv below_vss_mv} {
    if {[dict exists $figures $name]} {
        signal::report $figures $name
    } else {
        lappend missing $name
    }
}
puts [format "phase crossings at half the supply, switch thresholds %.3f V (rank 1) and %.3f V (rank 2)" \
    [dict get $figures vth_rank1] [dict get $figures vth_rank2]]
if {[llength $missing]} {
    puts stderr "no period gives [join $missing {, }]"
    exit 1
}
