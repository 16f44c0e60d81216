package require Tcl 8.6
source [file join [file dirname [info script]] signal.tcl]

namespace eval decks {}

# A deck's body without its title line, with its includes made absolute so that it runs from
# any folder. Each pair of inserts names a line of the deck, trimmed, and the text to put before it.
proc decks::body {path {inserts {}}} {
    set folder [file dirname [file normalize $path]]
    set channel [open $path r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set body {}
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> include]} {
            set line ".include [file normalize [file join $folder $include]]"
        }
        foreach {anchor text} $inserts {
            if {[string trim $line] eq $anchor} {
                lappend body $text
                lappend found $anchor
            }
        }
        lappend body $line
    }
    foreach {anchor text} $inserts {
        if {$anchor ni $found} {
            error "$path has no line '$anchor' to insert before"
        }
    }
    return [join $body \n]
}

# The lines of an ngspice log that void its results.
proc decks::errors {text} {
    set pattern {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|Message: .*(failed to|cannot open|mismatched)}
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Write name.sp in folder from the header, the netlist and a body, run ngspice on it there,
# and fail on any error in its log. Returns the log's path.
proc decks::simulate {folder name title header netlist body} {
    file mkdir $folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel "* $title\n$header\n.include $netlist\n$body\n.end"
    close $channel
    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$name.sp' > '$name.log' 2>&1"} message]
    if {![file readable $log]} {
        error "ngspice in $folder left no log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set errors [errors $text]
    if {[llength $errors]} {
        error "ngspice in $folder: [lindex $errors 0]"
    }
    signal::check_log $log
    if {$status} {
        error "ngspice in $folder failed: $message"
    }
    return $log
}

# The one number that a log prints as "name = value". Fails when it is missing, printed twice
# or not a number.
proc decks::figure {log name} {
    set text [signal::read_text $log "simulation log"]
    set values [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $values] == 0} {
        error "$log prints no $name"
    }
    if {[llength $values] > 2} {
        error "$log prints $name more than once"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$log: $name is not a number ($value)"
    }
    return $value
}

# The header, the netlist and the folder that signoff gives a command bench.
proc decks::environment {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set: run this bench from signoff"
        }
    }
    set channel [open $env(SIGNOFF_HEADER) r]
    set header [read $channel]
    close $channel
    return [dict create header $header netlist [file normalize $env(SIGNOFF_NETLIST)] folder [file normalize $env(SIGNOFF_DIR)]]
}

package provide decks 1.0
