# FLOOR PLAN
# The positive half lies at x < 0 and the negative half is its mirror image, so a
# side is drawn in u, the distance from the axis, with x = side * u. Rows from the
# bottom: C1 array and boost capacitors, NMOS, a channel of Metal4 tracks, PMOS,
# C2 array and bias filter. The NMOS row reaches the tracks on Metal3 and
# everything above the channel on Metal5, so the two never cross.

# The folder is emptied first, because load would pick up the last run's cell.
set out build/layout
file delete -force $out
file mkdir $out
cd $out

drc off
units microns
snap internal
load bloss_th
cellname delete "(UNNAMED)"
box 0 0 0 0

set nmos_y 57.0      ;# bottom of the NMOS row
set track_y 71.5     ;# centre of the lowest track
set edge 96.0        ;# outer end of the port tracks

# Tracks from the bottom, 1 um apart. The c1 tracks sit at the bottom with an
# empty track either side to cut their wiring capacitance, and the phases start
# more than 8 um above them, beyond the reach of Magic's sidewall coupling.
# Side nets share a height with their mirror. levelp and leveln flank pbias with
# an empty track beyond, so both see the same neighbours and neither runs next to
# a phase.
set track_order {
    vss - {c1p} - {c1n} - {inp inn} {gp gn} {bottomp bottomn} {boostp boostn}
    {pulldownp pulldownn} {passgatep passgaten} - p1 p1b p2b ib vdd -
    levelp pbias leveln - {outp outn} p2
}
set k 0
foreach group $track_order {
    foreach net $group { set track($net) [expr {$track_y + $k}] }
    incr k
}
set pmos_y [expr {$track_y + $k + 0.5}]   ;# bottom of the PMOS row
set top_y [expr {$pmos_y + 13.0}]         ;# bottom of the C2 array and the filter capacitor

# HELPERS
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    set a [grid [expr {min($x0, $x1)}]]
    set b [grid [expr {min($y0, $y1)}]]
    set c [grid [expr {max($x0, $x1)}]]
    set d [grid [expr {max($y0, $y1)}]]
    box $a $b $c $d
    paint $layer
}

# rectangle in u on the current side
proc urect {layer u0 y0 u1 y1} {
    global side
    rect $layer [expr {$side * $u0}] $y0 [expr {$side * $u1}] $y1
}

# square contact centred on (u, y)
proc ucut {layer u y {size 0.2}} {
    set h [expr {$size / 2.0}]
    urect $layer [expr {$u - $h}] [expr {$y - $h}] [expr {$u + $h}] [expr {$y + $h}]
}

# taps onto a track, which spans them
proc tap {net x} {
    global taps
    lappend taps($net) $x
}

# Metal3 up to a track
proc rise {net u y {from m2}} {
    global track side
    set t $track($net)
    if {$from eq "m2"} { ucut via2 $u $y }
    urect m3 [expr {$u - 0.15}] [expr {$y - 0.15}] [expr {$u + 0.15}] [expr {$t + 0.2}]
    ucut via3 $u $t
    tap $net [expr {$side * $u}]
}

# Metal2 to Metal5 down to a track
proc fall {net u y} {
    global track side
    set t $track($net)
    ucut via2 $u $y
    ucut via3 $u $y
    ucut via4 $u $y
    urect m3 [expr {$u - 0.15}] [expr {$y - 0.25}] [expr {$u + 0.15}] [expr {$y + 0.25}]
    urect m4 [expr {$u - 0.15}] [expr {$y - 0.25}] [expr {$u + 0.15}] [expr {$y + 0.25}]
    urect m5 [expr {$u - 0.15}] [expr {$y + 0.15}] [expr {$u + 0.15}] [expr {$t - 0.2}]
    ucut via4 $u $t
    tap $net [expr {$side * $u}]
}

# Metal5 down to a track
proc drop {net u y} {
    global track side
    set t $track($net)
    urect m5 [expr {$u - 0.15}] $y [expr {$u + 0.15}] [expr {$t - 0.2}]
    ucut via4 $u $t
    tap $net [expr {$side * $u}]
}

# generated cell centred on (x, y)
proc place {generator name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [grid [expr {$x - $w / 2.0}]] [grid [expr {$y - $h / 2.0}]]
    select clear
}

# Transistor in its own guard ring, inner edge at u = left, returning its outer edge.
# The generator's w is one finger. Even strips, the outer ones, take the source.
# Bulk, gate, drain and source leave on four columns from the ring's inner side.
proc mos {name type finger l nf left bottom dir drain gate source bulk} {
    global side
    # Generator geometry, measured on its cells: the strips are l + 0.38 um apart,
    # the ring's contacts lie 0.51 um beyond the outer strips and 0.59 um beyond
    # the finger ends, and the cell reaches 0.46 um beyond them.
    set pitch [expr {$l + 0.38}]
    set rx [expr {$nf * $pitch / 2.0 + 0.51}]
    set hw [expr {$rx + 0.46}]
    set hh [expr {$finger / 2.0 + 1.05}]
    set uc [expr {$left + $hw}]
    set cy [expr {$bottom + $hh}]
    place sg13_lv_$type $name [expr {$side * $uc}] $cy w $finger l $l nf $nf \
        guard 1 conn_gates 1 viasrc 0 viadrn 0

    set ring [expr {$uc - $rx}]
    set ub $ring
    set ug [expr {$ring + 0.7}]
    set ud [expr {$ring + 1.4}]
    set us [expr {$ring + 2.1}]
    set reach [expr {$dir eq "up" ? "rise" : "fall"}]

    # drain and source straps
    foreach {net col yc parity} [list $drain $ud [expr {$cy + 0.55}] 1 $source $us [expr {$cy - 0.55}] 0] {
        set lo $col
        set hi $col
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set u [expr {$uc + ($k - $nf / 2.0) * $pitch}]
            ucut via1 $u $yc
            set lo [expr {min($lo, $u)}]
            set hi [expr {max($hi, $u)}]
        }
        urect m2 [expr {$lo - 0.15}] [expr {$yc - 0.15}] [expr {$hi + 0.15}] [expr {$yc + 0.15}]
        $reach $net $col $yc
    }

    # gate from the bar on the channel side. The far bar is filled out too, because
    # the generator's single-finger gate pad is under the Metal2 minimum area.
    set span [expr {max($nf * $pitch / 2.0, 0.3)}]
    set yg [expr {$cy + $finger / 2.0 + 0.22}]
    set yfar [expr {$cy - $finger / 2.0 - 0.22}]
    if {$dir ne "up"} { lassign [list $yfar $yg] yg yfar }
    urect m2 [expr {min($uc - $span, $ug - 0.15)}] [expr {$yg - 0.145}] \
        [expr {max($uc + $span, $ug + 0.15)}] [expr {$yg + 0.145}]
    urect m2 [expr {$uc - $span}] [expr {$yfar - 0.145}] [expr {$uc + $span}] [expr {$yfar + 0.145}]
    $reach $gate $ug $yg

    # bulk from the ring
    urect m1 [expr {$ub - 0.15}] [expr {$cy - 0.3}] [expr {$ub + 0.15}] [expr {$cy + 0.3}]
    ucut via1 $ub $cy
    urect m2 [expr {$ub - 0.15}] [expr {$cy - 0.3}] [expr {$ub + 0.15}] [expr {$cy + 0.3}]
    $reach $bulk $ub $cy

    return [expr {max($uc + $hw, $us + 0.15)}]
}

# Metal3 up to a Metal5 pad
proc up_to_m5 {u y} {
    ucut via3 $u $y
    ucut via4 $u $y
    urect m3 [expr {$u - 0.15}] [expr {$y - 0.25}] [expr {$u + 0.15}] [expr {$y + 0.25}]
    urect m4 [expr {$u - 0.25}] [expr {$y - 0.25}] [expr {$u + 0.25}] [expr {$y + 0.25}]
}

# Common-centroid MIM array of 4 rows by 6 columns. The outer ring is dummies with
# both plates on vss. The inner 2 by 4 is a checkerboard of the two sides, which
# the mirror swaps. Top plates meet on a TopMetal2 line per side and row, and the
# lines of a side join on a TopMetal2 collector at u = collect. Units stand gap
# apart. A dummy is a unit unless a ring width is given, which then sets the
# dummies' size across the ring.
proc mim_array {tag w l gap bottom collect {ring ""}} {
    set across_x [expr {$ring eq "" ? $w : $ring}]
    set across_y [expr {$ring eq "" ? $l : $ring}]
    set widths [list $across_x $w $w $w $w $across_x]
    set heights [list $across_y $l $l $across_y]

    # unit centres
    set x(0) 0.0
    for {set c 1} {$c < 6} {incr c} {
        set before [expr {$c - 1}]
        set x($c) [expr {$x($before) + ([lindex $widths $before] + [lindex $widths $c]) / 2.0 + $gap}]
    }
    set shift [expr {($x(0) + $x(5)) / 2.0}]
    for {set c 0} {$c < 6} {incr c} { set x($c) [expr {$x($c) - $shift}] }
    set y(0) [expr {$bottom + ($across_y + 1.2) / 2.0}]
    for {set r 1} {$r < 4} {incr r} {
        set before [expr {$r - 1}]
        set y($r) [expr {$y($before) + ([lindex $heights $before] + [lindex $heights $r]) / 2.0 + $gap}]
    }
    foreach c {0 1 2 3 4 5} { set uw($c) [lindex $widths $c] }
    foreach r {0 1 2 3} { set ul($r) [lindex $heights $r] }
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            place cap_cmim ${tag}_${r}_${c} $x($c) $y($r) w $uw($c) l $ul($r)
        }
    }

    # bottom plate bridges
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 5} {incr c} {
            set c1 [expr {$c + 1}]
            rect m5 [expr {$x($c) + ($uw($c) + 1.2) / 2.0}] [expr {$y($r) - 1.0}] \
                [expr {$x($c1) - ($uw($c1) + 1.2) / 2.0}] [expr {$y($r) + 1.0}]
        }
    }
    for {set r 0} {$r < 3} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            set r1 [expr {$r + 1}]
            rect m5 [expr {$x($c) - 1.0}] [expr {$y($r) + ($ul($r) + 1.2) / 2.0}] \
                [expr {$x($c) + 1.0}] [expr {$y($r1) - ($ul($r1) + 1.2) / 2.0}]
        }
    }

    # dummy top plate ring
    foreach r {0 3} {
        for {set c 0} {$c < 5} {incr c} {
            set c1 [expr {$c + 1}]
            rect m6 [expr {$x($c) + ($uw($c) - 0.4) / 2.0}] [expr {$y($r) - 2.0}] \
                [expr {$x($c1) - ($uw($c1) - 0.4) / 2.0}] [expr {$y($r) + 2.0}]
        }
    }
    foreach c {0 5} {
        for {set r 0} {$r < 3} {incr r} {
            set r1 [expr {$r + 1}]
            rect m6 [expr {$x($c) - 2.0}] [expr {$y($r) + ($ul($r) - 0.4) / 2.0}] \
                [expr {$x($c) + 2.0}] [expr {$y($r1) - ($ul($r1) - 0.4) / 2.0}]
        }
    }

    # side lines, positive above the row's centre
    set lines {}
    foreach r {1 2} {
        set units(p) {}
        set units(n) {}
        for {set c 1} {$c <= 4} {incr c} {
            if {($r + $c) % 2 == 0} { lappend units(p) $x($c) } else { lappend units(n) $x($c) }
        }
        set yp [expr {$y($r) + 2.5}]
        set yn [expr {$y($r) - 2.5}]
        rect m7 [expr {-$collect - 1.0}] [expr {$yp - 1.0}] [expr {[lindex $units(p) end] + 1.0}] [expr {$yp + 1.0}]
        rect m7 [expr {[lindex $units(n) 0] - 1.0}] [expr {$yn - 1.0}] [expr {$collect + 1.0}] [expr {$yn + 1.0}]
        foreach xu $units(p) {
            rect via6 [expr {$xu - 0.95}] [expr {$yp - 0.95}] [expr {$xu + 0.95}] [expr {$yp + 0.95}]
        }
        foreach xu $units(n) {
            rect via6 [expr {$xu - 0.95}] [expr {$yn - 0.95}] [expr {$xu + 0.95}] [expr {$yn + 0.95}]
        }
        lappend lines $yp $yn
    }
    return [list [array get x] [array get y] $lines]
}

# TopMetal2 down to a Metal5 pad
proc m7_to_m5 {u y} {
    ucut via6 $u $y 1.9
    ucut via5 $u $y 0.62
    urect m5 [expr {$u - 0.5}] [expr {$y - 0.5}] [expr {$u + 0.5}] [expr {$y + 0.5}]
}

set taps(p2) {0}   ;# p2 has no load here, only its port

# C1 ARRAY
# Collectors and vss tabs leave from the top corners, nearest the switch drains
# and the follower gates and away from the phases.
set c1 [mim_array c1 11.15 11.15 1.85 0.0 37.0]
array set c1y [lindex $c1 1]
foreach {side net} {-1 c1p 1 c1n} {
    lassign [lindex $c1 2] pos1 neg1 pos2 neg2
    set low [expr {min($pos1, $neg1, $pos2, $neg2)}]
    set top [expr {$c1y(3) + 12.35 / 2.0}]
    urect m7 36.0 [expr {$low - 1.0}] 38.0 55.45              ;# collector, equal on both sides
    m7_to_m5 37.0 54.5
    up_to_m5 37.0 54.5
    rise $net 37.0 54.5 m3
    urect m5 30.0 [expr {$top - 1.0}] 35.0 56.0               ;# vss tab off the corner dummy
    urect m6 31.0 [expr {$top - 2.0}] 33.0 56.0               ;# dummy top plates to vss
    ucut via5 32.0 55.0 0.62
    up_to_m5 34.0 55.0
    rise vss 34.0 55.0 m3
}

# BOOST CAPACITORS
foreach {side suffix} {-1 p 1 n} {
    place cap_cmim xcboost$suffix [expr {$side * 54.5}] 38.5 w 25.8 l 25.8   ;# under its switch
    urect m5 41.5 51.0 43.5 56.0                               ;# bottom plate tab
    up_to_m5 42.5 55.0
    rise bottom$suffix 42.5 55.0 m3
    urect m6 44.5 50.0 46.5 56.0                               ;# top plate tab
    ucut via5 45.5 55.0 0.62
    urect m5 45.0 54.5 46.0 55.5
    up_to_m5 45.5 55.0
    rise boost$suffix 45.5 55.0 m3
}

# RANK-2 FOLLOWERS
# Interdigitated across the axis, each unit in its own n-well because the bulk is
# the source. The outer unit of a side is its own and the inner one the other
# side's, so the mirror swaps them.
set fpitch 7.54
foreach {side own other} {-1 p n 1 n p} {
    foreach {u s} [list [expr {0.5 * $fpitch}] $other [expr {1.5 * $fpitch}] $own] {
        set left [expr {$u - 2.67}]
        set name xfollower${s}[expr {$s eq $own ? 1 : 2}]
        mos $name pmos 10 0.3 5 $left $nmos_y up vss c1$s level$s level$s
    }
}

# RANK-1 SWITCH AND BOOTSTRAP, NMOS
foreach {side s} {-1 p 1 n} {
    set u 47.5
    set u [expr {[mos xswitch$s nmos 5 0.13 11 $u $nmos_y up c1$s g$s in$s vss] + 1.6}]   ;# nearest the C1 drop
    set u [expr {[mos xlift$s nmos 5 0.13 4 $u $nmos_y up bottom$s g$s in$s vss] + 1.6}]    ;# shares inp and gp with the switch
    set u [expr {[mos xpasson$s nmos 2 0.13 1 $u $nmos_y up passgate$s p1 in$s vss] + 1.6}]
    set u [expr {[mos xreset$s nmos 4 0.13 1 $u $nmos_y up bottom$s p1b vss vss] + 1.6}]
    set u [expr {[mos xcascode$s nmos 5 0.13 4 $u $nmos_y up g$s vdd pulldown$s vss] + 1.6}]
    set u [expr {[mos xoff$s nmos 5 0.13 4 $u $nmos_y up pulldown$s p1b vss vss] + 1.6}]
    set u [expr {[mos xdummy$s nmos 7 0.13 2 $u $nmos_y up pulldown$s p1 pulldown$s vss] + 1.6}]
}

# RANK-2 SOURCES
# Interdigitated in one vdd n-well. A side's outer and inner units are its own.
set spitch 13.14
foreach {side own other} {-1 p n 1 n p} {
    foreach {u s index} [list [expr {0.5 * $spitch}] $own 1 [expr {1.5 * $spitch}] $other 2 [expr {2.5 * $spitch}] $own 3] {
        mos xsource${s}${index} pmos 6 0.3 15 [expr {$u - 6.07}] $pmos_y down level$s pbias vdd vdd
    }
}
rect nwell -39.5 [expr {$pmos_y + 0.2}] 39.5 [expr {$pmos_y + 7.9}]   ;# the shared well

# BIAS DIODE
set side -1
mos xdiode pmos 6 0.3 3 41.0 $pmos_y down ib ib vdd vdd   ;# beside the sources it mirrors

# BOOTSTRAP AND RANK-2 SWITCH, PMOS
foreach {side s} {-1 p 1 n} {
    set u 61.0
    set u [expr {[mos xcharge$s pmos 8 0.13 1 $u $pmos_y down boost$s g$s vdd boost$s] + 2.2}]   ;# above its boost capacitor
    set u [expr {[mos xpass$s pmos 5 0.13 2 $u $pmos_y down g$s passgate$s boost$s boost$s] + 2.2}]
    set u [expr {[mos xpassoff$s pmos 6 0.13 1 $u $pmos_y down passgate$s p1 vdd vdd] + 2.2}]
    set u [expr {[mos xdummypass$s pmos 6 0.13 1 $u $pmos_y down passgate$s p1b passgate$s vdd] + 2.2}]
    set u [expr {[mos xswitch2$s pmos 5 0.13 4 $u $pmos_y down out$s p2b level$s vdd] + 2.2}]
}

# C2 ARRAY
# The dummy ring is 6 um across, because dummies of the full unit size would not
# fit the area. The inner units still see a dummy edge at the same gap.
set c2 [mim_array c2 16.32 20.32 1.87 $top_y 56.5 6.0]
array set c2x [lindex $c2 0]
foreach {side net} {-1 outp 1 outn} {
    lassign [lindex $c2 2] pos1 neg1 pos2 neg2
    set low [expr {min($pos1, $neg1, $pos2, $neg2)}]
    set high [expr {max($pos1, $neg1, $pos2, $neg2)}]
    urect m7 55.5 [expr {$low - 1.0}] 57.5 [expr {$high + 1.0}]  ;# collector, equal on both sides
    m7_to_m5 56.5 $low
    drop $net 56.5 $low
    set y [expr {$top_y - 2.5}]
    urect m5 30.0 $y 56.0 [expr {$top_y + 0.3}]                 ;# vss tab under the corner dummy
    urect m6 [expr {$c2x(5) - 1.0}] $y [expr {$c2x(5) + 1.0}] [expr {$top_y + 1.5}]   ;# dummy top plates to vss
    ucut via5 $c2x(5) [expr {$y + 1.0}] 0.62
    drop vss 55.5 [expr {$y + 0.15}]
}

# BIAS FILTER CAPACITOR
foreach side {-1 1} {
    set y [expr {$top_y + 8.1}]
    place cap_cmim xcfilter[expr {$side < 0 ? 1 : 2}] [expr {$side * 77.6}] $y w 30 l 15   ;# a half a side
    urect m6 56.5 [expr {$y - 2.1}] 63.5 [expr {$y - 0.1}]      ;# top plate tab
    ucut via5 57.5 [expr {$y - 1.1}] 0.62
    urect m5 57.0 [expr {$y - 1.6}] 58.0 [expr {$y - 0.6}]
    drop pbias 57.5 [expr {$y - 1.1}]                           ;# beside out on both sides
    urect m5 59.2 [expr {$y + 2.9}] 62.5 [expr {$y + 4.9}]      ;# bottom plate tab
    drop vdd 59.5 [expr {$y + 2.9}]
}

# BIAS RESISTOR
set side -1
set y [expr {$top_y + 28.45}]
place rppd xfilter -50.0 $y w 0.5 l 38 bar 0   ;# upright beside C2, between its collector and the array
set r2 [expr {$y - 20.45 + 1.21}]
set r1 [expr {$y - 20.45 + 39.69}]
foreach {y net u} [list $r1 ib 58.5 $r2 pbias 57.5] {
    urect m2 49.82 [expr {$y - 0.25}] 50.18 [expr {$y + 0.25}]   ;# the cell's own pad is under the minimum area
    ucut via2 50.0 $y
    ucut via3 50.0 $y
    urect m3 49.85 [expr {$y - 0.25}] 50.15 [expr {$y + 0.25}]
    urect m4 49.75 [expr {$y - 0.25}] [expr {$u + 0.25}] [expr {$y + 0.25}]
    ucut via4 $u $y
    drop $net $u [expr {$y + 0.25}]
}

# ring to the C2 array's vss plates
set y [expr {$top_y + 25.0}]
urect m1 49.04 [expr {$y - 0.3}] 49.34 [expr {$y + 0.3}]
ucut via1 49.19 $y
ucut via2 49.19 $y
ucut via3 49.19 $y
urect m2 49.04 [expr {$y - 0.3}] 49.34 [expr {$y + 0.3}]
urect m3 49.04 [expr {$y - 0.3}] 49.34 [expr {$y + 0.3}]
urect m4 45.0 [expr {$y - 0.25}] 49.34 [expr {$y + 0.25}]
urect m5 43.0 [expr {$y - 1.0}] 45.7 [expr {$y + 1.0}]
ucut via4 45.2 $y

# TRACKS
set shared {vdd vss p1 p1b p2 p2b ib pbias c1p c1n levelp leveln}
foreach {net xs} [array get taps] {
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {$net in $shared} {
        set lo [expr {min($lo, -1.0)}]
        set hi [expr {max($hi, 1.0)}]
    }
    if {$net in {inp outp}} { set lo [expr {-$edge}] }
    if {$net in {inn outn}} { set hi $edge }
    set t $track($net)
    rect m4 [expr {$lo - 0.3}] [expr {$t - 0.2}] [expr {$hi + 0.3}] [expr {$t + 0.2}]
}

# LABELS
# Shared ports sit on the axis and side ports at the outer ends.
set ports {vdd vss inp inn outp outn p1 p1b p2 p2b ib}
set index 1
foreach net $ports {
    set t $track($net)
    switch $net {
        inp - outp { set x [expr {-$edge + 0.5}] }
        inn - outn { set x [expr {$edge - 0.5}] }
        default { set x 0.0 }
    }
    box [grid [expr {$x - 0.2}]] [grid [expr {$t - 0.2}]] [grid [expr {$x + 0.2}]] [grid [expr {$t + 0.2}]]
    label $net c metal4
    select area label
    port make $index
    select clear
    incr index
}
foreach net {c1p c1n gp gn boostp boostn bottomp bottomn passgatep passgaten pulldownp pulldownn levelp leveln pbias} {
    set xs $taps($net)
    set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set t $track($net)
    box [grid [expr {$x - 0.2}]] [grid [expr {$t - 0.2}]] [grid [expr {$x + 0.2}]] [grid [expr {$t + 0.2}]]
    label $net c metal4
}

# SAVE
select top cell
writeall force
gds write bloss_th
quit -noprompt
