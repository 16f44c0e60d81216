source [file join [file dirname [info script]] lib conversion.tcl]
source [file join [file dirname [info script]] lib decks.tcl]

namespace eval mismatch {
    variable benches [file dirname [file normalize [info script]]]
    variable record {.param code=7 nsettle=2 nwin=4}   ;# shortest record within the bounds, doc/runs/convergence.md
    variable servo_gain 100.0   ;# least DC loop gain of the offset servo, the bound of servo_dc_gain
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
    return [decks::body [file join $benches l1.sp] [list .control $record]]
}

proc mismatch::simulate {folder header netlist} {
    decks::simulate $folder l1 "Bloss L1 conversion, mismatch record" $header $netlist [body]
    return [conversion::figures [file join $folder l1.dat] [file join $folder l1.par]]
}

proc mismatch::main {} {
    set environment [decks::environment]
    dict with environment {}
    set nominal_header [nominal_header $header]
    set sample [simulate [file join $folder sample] $header $netlist]
    set nominal [simulate [file join $folder nominal] $nominal_header $netlist]

    # OUTPUT OFFSET
    # The servo settles in the operating point, on the chain's offset with C1 at the buffer's
    # level. The clocked window adds the sampling offsets, which the servo has no time to follow
    # in a short record. In steady state its DC loop gain divides them.
    variable servo_gain
    set start [dict get $sample output_start_mv]
    set clocked [dict get $sample output_offset_mv]
    set figures [dict create \
        gain_dev_db [expr {[dict get $sample gain_db] - [dict get $nominal gain_db]}] \
        gain_sample_db [dict get $sample gain_db] \
        gain_nominal_db [dict get $nominal gain_db] \
        output_offset_mv [expr {$start + ($clocked - $start) / $servo_gain}] \
        output_offset_start_mv $start \
        output_offset_clocked_mv $clocked]
    signal::report $figures {gain_dev_db gain_sample_db gain_nominal_db output_offset_mv output_offset_start_mv output_offset_clocked_mv}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch mismatch::main message]} {
        puts stderr "mismatch: $message"
        exit 1
    }
}
