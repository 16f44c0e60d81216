package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches mismatch.tcl]

proc lines_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string trimright $text \n]
}

test header-1 {the nominal header differs from the sample's in exactly the mismatch sections and the seed} -body {
    set sample [split [lines_of [file join $here cases header_sample.spice]] \n]
    set nominal [split [mismatch::nominal_header [join $sample \n]] \n]
    set changed {}
    foreach before $sample after $nominal {
        if {$before ne $after} {
            lappend changed [list $before $after]
        }
    }
    set kinds {}
    foreach pair $changed {
        lassign $pair before after
        if {[string match {.lib *_mismatch} $before] && $after eq [string range $before 0 end-9]} {
            lappend kinds section
        } elseif {$before eq ".option seed=3 method=gear reltol=1e-4 vntol=1e-7" && $after eq ".option method=gear reltol=1e-4 vntol=1e-7"} {
            lappend kinds seed
        } else {
            lappend kinds "unexpected: $before -> $after"
        }
    }
    list [llength $sample] [llength $nominal] [lsort $kinds]
} -result {11 11 {section section section section section seed}}

test header-2 {the tolerance stays on the nominal header's option line} -body {
    set nominal [mismatch::nominal_header [lines_of [file join $here cases header_sample.spice]]]
    regexp -line {^\.option .*reltol=1e-4 vntol=1e-7$} $nominal
} -result 1

test header-3 {a header with no mismatch section is refused} -body {
    mismatch::nominal_header [lines_of [file join $here cases header_typical.spice]]
} -returnCodes error -match glob -result {*no _mismatch section*}

test header-4 {a header with no seed is refused} -body {
    mismatch::nominal_header [lines_of [file join $here cases header_no_seed.spice]]
} -returnCodes error -match glob -result {*0 seeds, not one}

test body-1 {the short record replaces the window and keeps the deck's includes reachable} -body {
    set body [mismatch::body]
    set includes [regexp -all -inline -line {^\.include (\S+)$} $body]
    set reachable 1
    foreach {line path} $includes {
        if {![file exists $path]} { set reachable 0 }
    }
    list [expr {[llength $includes] / 2}] $reachable [regexp -line {^\.param code=7 nsettle=2 nwin=4$} $body]
} -result {2 1 1}

test main-1 {without signoff's environment the bench fails} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    set code [catch mismatch::main message]
    array set env $saved
    list $code $message
} -match glob -result {1 {SIGNOFF_HEADER is not set*}}

cleanupTests
