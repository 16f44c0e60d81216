source [file join [file dirname [info script]] lib conversion.tcl]

namespace eval mismatch {
    variable benches [file dirname [file normalize [info script]]]
    variable record {.param code=7 nsettle=6 nwin=8}
}

# The typical header of a mismatch sample: the kit's _mismatch sections and the seed taken out,
# the tolerance on the same .option line kept.
proc mismatch::nominal_header {text} {
    set lines {}
    set sections 0
    set seeds 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.lib\s} $line] && [regsub {_mismatch(\s*)$} $line {\1} line]} {
            incr sections
        }
        if {[regexp -nocase {^\.option\s} $line] && [regsub {\s+seed=\d+} $line {} line]} {
            incr seeds
        }
        lappend lines $line
    }
    if {$sections == 0} {
        error "the header loads no _mismatch section, so it is no mismatch sample"
    }
    if {$seeds != 1} {
        error "the header carries $seeds seeds, not one"
    }
    return [join $lines \n]
}

# The l1 deck, short record, with its includes made absolute so it runs from any folder.
proc mismatch::body {} {
    variable benches
    variable record
    set channel [open [file join $benches l1.sp] r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set body {}
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            set line ".include [file normalize [file join $benches $path]]"
        }
        if {[string trim $line] eq ".control"} {
            lappend body $record
        }
        lappend body $line
    }
    return [join $body \n]
}

proc mismatch::simulate {folder header netlist} {
    file mkdir $folder
    set deck [file join $folder l1.sp]
    set channel [open $deck w]
    puts $channel "* Bloss L1 conversion, mismatch record\n$header\n.include $netlist\n[body]\n.end"
    close $channel
    set log [file join $folder l1.log]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b l1.sp > l1.log 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|error:)|simulation\(s\) aborted|Timestep too small} $line]} {
            error "ngspice in $folder: [string trim $line]"
        }
    }
    signal::check_log $log
    if {$status} {
        error "ngspice in $folder failed: $message"
    }
    return [conversion::figures [file join $folder l1.dat] [file join $folder l1.par]]
}

proc mismatch::main {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set: run this bench from signoff"
        }
    }
    set channel [open $env(SIGNOFF_HEADER) r]
    set sample_header [read $channel]
    close $channel
    set nominal_header [nominal_header $sample_header]
    set sample [simulate [file join $env(SIGNOFF_DIR) sample] $sample_header $env(SIGNOFF_NETLIST)]
    set nominal [simulate [file join $env(SIGNOFF_DIR) nominal] $nominal_header $env(SIGNOFF_NETLIST)]
    set figures [dict create \
        gain_dev_db [expr {[dict get $sample gain_db] - [dict get $nominal gain_db]}] \
        gain_sample_db [dict get $sample gain_db] \
        gain_nominal_db [dict get $nominal gain_db] \
        output_offset_mv [dict get $sample output_offset_mv]]
    signal::report $figures {gain_dev_db gain_sample_db gain_nominal_db output_offset_mv}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch mismatch::main message]} {
        puts stderr "mismatch: $message"
        exit 1
    }
}
