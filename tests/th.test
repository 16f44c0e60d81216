package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Element lines of a netlist text at its top level, or in one subcircuit, as name -> tokens with
# any trailing comment dropped. Control blocks are skipped. A name given twice fails.
proc elements {text {subckt ""}} {
    set current ""
    set control 0
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim [regsub {;.*$} $line {}]]
        if {[regexp -nocase {^\.control} $line]} {
            set control 1
        } elseif {[regexp -nocase {^\.endc} $line]} {
            set control 0
        } elseif {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        }
        if {$control || $current ne [string tolower $subckt] || $line eq "" || [string match {[*.+]*} $line]} continue
        set tokens [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $tokens 0]]
        if {[dict exists $found $name]} {
            error "$name is given twice"
        }
        dict set found $name $tokens
    }
    if {![dict size $found]} {
        error "no elements found[expr {$subckt eq "" ? "" : " in $subckt"}]"
    }
    return $found
}

# Lines of the copy that differ from the original of the same name. Exceptions map a name to
# the tokens that the copy gives it on purpose.
proc differences {copy original {exceptions {}}} {
    set found {}
    dict for {name tokens} $copy {
        if {[dict exists $exceptions $name]} {
            set expected [dict get $exceptions $name]
        } elseif {[dict exists $original $name]} {
            set expected [dict get $original $name]
        } else {
            lappend found "$name is not in the original"
            continue
        }
        if {$tokens ne $expected} {
            lappend found "$name: [join $tokens] against [join $expected]"
        }
    }
    return $found
}

# Values of .param assignments in a text, the last one of a name winning as in ngspice.
proc parameters {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            foreach {all name value} [regexp -all -inline {(\w+)=(\S+)} $assignments] {
                dict set found $name $value
            }
        }
    }
    return $found
}

set deck [text_of [file join $root benches th.sp]]
set vga [elements [text_of [file join $root circuits bloss_vga.spice]] bloss_vga]
set load [elements $deck vga_input]
set cascodes {
    xcasn_p {xcasn_p vdd vtrack drainp vss sg13_lv_nmos w=500u l=0.5u ng=25 as=98p ad=98p ps=529.8u pd=529.8u}
    xcasn_n {xcasn_n vdd vtrack drainn vss sg13_lv_nmos w=500u l=0.5u ng=25 as=98p ad=98p ps=529.8u pd=529.8u}
}

# VGA INPUT DEVICES

test load-1 {the copied input devices match the VGA, with only the cascode drains moved} -body {
    differences [dict filter $load key x*] $vga $cascodes
} -result {}

test load-8 {the copy has no other elements than devices and one gate source a code bit} -body {
    lsort [dict keys [dict filter $load script {name tokens} {expr {![string match x* $name]}}]]
} -result {bgate0 bgate1 bgate2}

test load-9 {each switched gate follows vtrack when its code pin is high, and vss otherwise} -body {
    lmap bit {0 1 2} {dict get $load bgate$bit}
} -result {{bgate0 gate0 vss v = v(vtrack)*u(v(g0) - 0.5*v(vdd))} {bgate1 gate1 vss v = v(vtrack)*u(v(g1) - 0.5*v(vdd))} {bgate2 gate2 vss v = v(vtrack)*u(v(g2) - 0.5*v(vdd))}}

test load-10 {the VGA still drives each switched gate from vtrack through two inverters} -body {
    lmap bit {0 1 2} {
        list [lrange [dict get $vga xinv${bit}_p] 1 3] [lrange [dict get $vga xdrv${bit}_p] 1 3] [lrange [dict get $vga xdrv${bit}_n] 1 3]
    }
} -result {{{code0 g0 vdd} {gate0 code0 vtrack} {gate0 code0 vss}} {{code1 g1 vdd} {gate1 code1 vtrack} {gate1 code1 vss}} {{code2 g2 vdd} {gate2 code2 vtrack} {gate2 code2 vss}}}

test load-2 {every VGA device on the pair's gates, sources or tap is in the copy} -body {
    set missing {}
    dict for {name tokens} $vga {
        set nodes [lrange $tokens 1 4]
        if {[llength [lsearch -all -inline -regexp $nodes {^(inp|inn|srcp|srcn|tap)$}]] && ![dict exists $load $name]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test load-3 {the cascode exception moves nothing but the drain} -body {
    set moved {}
    dict for {name tokens} $cascodes {
        set original [dict get $vga $name]
        lappend moved [expr {[lrange $tokens 2 end] eq [lrange $original 2 end]}] [lindex $original 1]
    }
    set moved
} -result {1 foldp 1 foldn}

test load-4 {a changed width in the copy is found} -body {
    set doctored $load
    dict set doctored xtail_p [regsub {w=\S+} [dict get $load xtail_p] {w=1u}]
    differences [dict filter $doctored key x*] $vga $cascodes
} -match glob -result {{xtail_p: * w=1u * against *}}

test load-5 {a device that the VGA lacks is found} -body {
    set doctored $load
    dict set doctored xextra {xextra srcp vss cparasitic c=1f}
    differences [dict filter $doctored key x*] $vga $cascodes
} -result {{xextra is not in the original}}

test load-6 {a subcircuit that is not there fails} -body {
    elements $deck vga_missing
} -returnCodes error -result {no elements found in vga_missing}

test load-7 {a name given twice fails} -body {
    elements "r1 a b 1k\nr1 a c 2k"
} -returnCodes error -result {r1 is given twice}

# SOURCE, TANK AND CLOCK

test frontend-1 {the source, tank and clock lines are those of the chain's benches} -body {
    set frontend [elements [text_of [file join $root benches lib frontend.sp]]]
    set lines [dict filter [elements $deck] key vs* r* cc* ltank ctank vck]
    list [lsort [dict keys $lines]] [differences $lines $frontend]
} -result {{ccn ccp ctank ltank rck rsn rsp vck vsn vsp vsup} {}}

test frontend-2 {the tank, clock and tone are those of the sfdr bench} -body {
    set chain [parameters [text_of [file join $root benches lib frontend.sp]]]
    set chain [dict merge $chain [parameters [text_of [file join $root benches sfdr.sp]]]]
    set own [parameters $deck]
    set found {}
    foreach name {ltank ctank ccouple fclk tck ain fin code nsamples tmax} {
        if {[dict get $own $name] ne [dict get $chain $name]} {
            lappend found "$name [dict get $own $name] against [dict get $chain $name]"
        }
    }
    set found
} -result {}

# WIRE LOADS

test wires-1 {the wire loads are the top level's estimates} -body {
    set top [elements [text_of [file join $root circuits bloss.spice]] bloss]
    set found {}
    dict for {name tokens} [dict filter [elements $deck] key xw*] {
        if {![dict exists $top $name]} {
            lappend found "$name is not in the top level"
        } elseif {[lindex $tokens end] ne [lindex [dict get $top $name] end] || [lindex $tokens 1] ne [lindex [dict get $top $name] 1]} {
            lappend found "$name: [join $tokens] against [join [dict get $top $name]]"
        }
    }
    set found
} -result {}

cleanupTests
