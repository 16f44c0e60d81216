package require Tcl 8.6

namespace eval fingers {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

proc fingers::number {text} {
    variable scale
    if {[string is double -strict $text]} {
        return $text
    }
    set suffix [string index $text end]
    set mantissa [string range $text 0 end-1]
    if {![dict exists $scale $suffix] || ![string is double -strict $mantissa]} {
        error "'$text' is not a number"
    }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

# Magic extracts every finger of a generated MOS as its own device. Fingers that share gate,
# bulk, length and the pair of diffusion nets become one device with w summed, ng the finger
# count and the junction areas and perimeters summed, the same circuit as the schematic writes
# it, which simulates about twice as fast. Every other line is kept.
proc fingers::merge {text} {
    variable models
    set lines {}
    set devices [dict create]
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]] || [lindex $words 5] ni $models} {
            lappend lines [list text $line]
            continue
        }
        lassign $words name drain gate source bulk model
        set values [dict create ng 1 pre_layout 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
                error "$name: '$word' is not a parameter"
            }
            dict set values $key $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} {
                error "$name: no $key"
            }
        }
        if {$drain > $source} {
            lassign [list $source $drain] drain source
            set values [dict merge $values [dict create \
                ad [dict get $values as] as [dict get $values ad] \
                pd [dict get $values ps] ps [dict get $values pd]]]
        }
        set key [list $drain $gate $source $bulk $model [dict get $values l] [dict get $values pre_layout]]
        if {![dict exists $devices $key]} {
            lappend lines [list device $key]
            dict set devices $key [dict create w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        dict with devices $key {
            set w [expr {$w + [number [dict get $values w]]}]
            set ng [expr {$ng + [dict get $values ng]}]
            foreach junction {ad as pd ps} {
                set $junction [expr {[set $junction] + [number [dict get $values $junction]]}]
            }
        }
    }

    set out {}
    set index 0
    foreach entry $lines {
        lassign $entry kind body
        if {$kind eq "text"} {
            lappend out $body
            continue
        }
        lassign $body drain gate source bulk model length layout
        dict with devices $body {
            lappend out [format "Xf%d %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu pre_layout=%s" \
                [incr index] $drain $gate $source $bulk $model [expr {$w * 1e6}] $length $ng \
                [expr {$ad * 1e12}] [expr {$as * 1e12}] [expr {$pd * 1e6}] [expr {$ps * 1e6}] $layout]
        }
    }
    return [join $out \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv source target
    if {$source eq "" || $target eq ""} {
        puts stderr "usage: tclsh layout/fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set channel [open $target w]
    puts -nonewline $channel [fingers::merge $text]
    close $channel
}
