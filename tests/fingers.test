package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout fingers.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc parameter {line key} {
    regexp "$key=(\\S+)" $line -> value
    fingers::number $value
}

# Three fingers of one NMOS, the middle one with drain and source the other way round, and a
# capacitor between them.
set netlist {.subckt cell a b c vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
C0 a vss 3f
X1 b g a vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=5u l=0.13u pre_layout=0
X2 c c vss vss cap_cmim l=10u w=10u
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
.ends}

test fingers-1 {three fingers become one device with their sums} -body {
    set merged [fingers::merge $netlist]
    set device [lsearch -inline [split $merged \n] {Xf1 *}]
    list [llength [lsearch -all [split $merged \n] {Xf*}]] \
        [near [parameter $device w] 15e-6 1e-12] [regexp {ng=3 } $device] \
        [near [parameter $device ad] 3e-12 1e-18] [near [parameter $device as] 6e-12 1e-18] \
        [near [parameter $device pd] 12e-6 1e-12] [near [parameter $device ps] 18e-6 1e-12]
} -result {2 1 1 1 1 1 1}

test fingers-2 {another length stays another device} -body {
    set merged [fingers::merge $netlist]
    set device [lsearch -inline [split $merged \n] {Xf2 *}]
    list [near [parameter $device w] 5e-6 1e-12] [regexp { l=0.5u } $device]
} -result {1 1}

test fingers-3 {capacitors, parasitics and the subcircuit lines are kept} -body {
    set lines [split [fingers::merge $netlist] \n]
    list [lindex $lines 0] [expr {"C0 a vss 3f" in $lines}] [expr {"X2 c c vss vss cap_cmim l=10u w=10u" in $lines}] [lindex $lines end]
} -result {{.subckt cell a b c vss} 1 1 .ends}

test fingers-4 {a garbled width fails} -body {
    fingers::merge "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5q l=0.13u"
} -returnCodes error -result {'5q' is not a number}

test fingers-5 {a device without junction areas fails} -body {
    fingers::merge "X0 a g b vss sg13_lv_nmos w=5u l=0.13u"
} -returnCodes error -result {X0: no ad}

cleanupTests
