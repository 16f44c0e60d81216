package require Tcl 8.6
source [file join [file dirname [info script]] signal.tcl]

namespace eval folding {
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1.0)}]
}

# A two-column ngspice file (frequency, value) as two lists.
proc folding::read_curve {path} {
    lassign [signal::read_table $path 2] frequencies values
    signal::check_times $frequencies
    return [list $frequencies $values]
}

proc folding::same_grid {first second what} {
    if {[llength $first] != [llength $second]} {
        error "$what: the sweeps have [llength $first] and [llength $second] points"
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-6 * max(abs($a), 1.0)} {
            error "$what: the sweeps part at $a and $b Hz"
        }
    }
}

# Frequency where a falling power response first crosses one half: the track pole.
proc folding::half_power {frequencies response} {
    set previous_f {}
    set previous_r {}
    foreach f $frequencies r $response {
        if {$previous_f ne {} && $previous_r >= 0.5 && $r < 0.5} {
            return [expr {$previous_f + ($f - $previous_f) * ($previous_r - 0.5) / ($previous_r - $r)}]
        }
        set previous_f $f
        set previous_r $r
    }
    error "the track response never falls to half power within the sweep"
}

# Aliases of a one-pole density beyond the last swept one, in closed form: two aliases per
# clock period, each density / (1 + (f / pole)^2).
proc folding::one_pole_tail {density pole last rate} {
    variable pi
    return [expr {2.0 / $rate * $density * $pole * ($pi / 2.0 - atan($last / $pole))}]
}

# Folded density of a sampled one-pole white noise, summed over every alias.
proc folding::one_pole_folded {density pole frequency rate} {
    variable pi
    set a [expr {2.0 * $pi * $pole / $rate}]
    return [expr {$density * $pi * $pole / $rate * sinh($a) / (cosh($a) - cos(2.0 * $pi * $frequency / $rate))}]
}

# Integral of a density over a sweep by the trapezoid rule.
proc folding::integrate {frequencies density} {
    set sum 0.0
    set previous_f {}
    foreach f $frequencies d $density {
        if {$previous_f ne {}} {
            set sum [expr {$sum + 0.5 * ($d + $previous_d) * ($f - $previous_f)}]
        }
        set previous_f $f
        set previous_d $d
    }
    return $sum
}

# Input-referred noise figures of one noise run, from the files the deck wrote in folder.
# Densities are differential, in V^2/Hz until the last step.
proc folding::figures {folder} {
    variable boltzmann
    variable pi
    set run [signal::read_parameters [file join $folder noise.par] {kelvin g1 g2 gvga fif fclk vga_total vga_input servo_total c1 c2 valid}]
    dict with run {}
    if {$valid != 1} {
        error "the noise run did not finish"
    }

    # TRACKING PATH, FOLDED
    # The buffer output noise is folded through the switch's response, whose own pole sets
    # the closed-form tail. The whole track pole, from the buffer input, sets the sweep's reach.
    set frequencies {}
    set folded 0.0
    foreach sweep {1 2} {
        lassign [signal::read_table [file join $folder noise_track$sweep.dat] 3] track_f track full
        signal::check_times $track_f
        lassign [read_curve [file join $folder noise_buffer$sweep.dat]] buffer_f buffer
        same_grid $track_f $buffer_f "track response and buffer noise, sweep $sweep"
        foreach f $track_f h $track g $full v $buffer {
            set folded [expr {$folded + $v * $v * $h}]
            lappend frequencies $f
            lappend switch_responses $h
            lappend full_responses $g
        }
        lappend last_f [lindex $track_f end]
        lappend last_v [lindex $buffer end]
    }
    set order [lsort -real -indices $frequencies]
    set sorted [lmap i $order {lindex $frequencies $i}]
    set switch_pole [half_power $sorted [lmap i $order {lindex $switch_responses $i}]]
    set low [lindex $full_responses [lindex $order 0]]
    set pole [half_power $sorted [lmap i $order {expr {[lindex $full_responses $i] / $low}}]]
    set last [expr {max([lindex $last_f 0], [lindex $last_f 1])}]
    if {$last < 8.0 * $pole} {
        error "the alias sum stops at [format %.3g $last] Hz, under eight times the track pole"
    }
    set flat [expr {max([lindex $last_v 0], [lindex $last_v 1]) ** 2}]
    set folded [expr {$folded + [one_pole_tail $flat $switch_pole $last $fclk]}]

    # SAMPLED NOISE OF EACH RANK
    set ktc1 [expr {4.0 * $boltzmann * $kelvin / ($c1 * $fclk)}]
    lassign [read_curve [file join $folder noise_follow.dat]] follow_f follow
    lassign [read_curve [file join $folder noise_c1.dat]] c1_f at_c1
    lassign [read_curve [file join $folder noise_c2.dat]] c2_f at_c2
    same_grid $follow_f $c1_f "rank-2 response and noise at C1"
    same_grid $follow_f $c2_f "rank-2 response and noise at C2"
    set own {}
    foreach h $follow a $at_c1 b $at_c2 {
        lappend own [expr {max(0.0, $b * $b - $h * $a * $a)}]
    }
    set rank2 [expr {2.0 * [integrate $follow_f $own] / $fclk + 4.0 * $boltzmann * $kelvin / ($c2 * $fclk)}]

    # VGA AT THE IF
    # The VGA's own noise is not held, so it is referred through the hold's sinc at the IF too.
    set vga [expr {max(0.0, $vga_total ** 2 - ($gvga * $vga_input) ** 2) / $gvga ** 2}]
    set hold [expr {sin($pi * $fif / $fclk) / ($pi * $fif / $fclk)}]

    # REFERRED TO THE BUFFER INPUT
    set track_in [expr {$folded / $g1 ** 2}]
    set ktc1_in [expr {$ktc1 / $g1 ** 2}]
    set rank2_in [expr {$rank2 / ($g1 * $g2) ** 2}]
    set vga_in [expr {$vga / ($g1 * $g2 * $hold) ** 2}]
    set servo [expr {($servo_total / $gvga) ** 2}]
    if {$servo > $vga} {
        error "the servo's share of the VGA noise, $servo_total V/rtHz at the output, exceeds the VGA's own"
    }
    set servo_in [expr {$servo / ($g1 * $g2 * $hold) ** 2}]
    set total [expr {$track_in + $ktc1_in + $rank2_in + $vga_in}]
    return [dict create \
        input_nv [expr {sqrt($total) * 1e9}] \
        track_nv [expr {sqrt($track_in) * 1e9}] \
        ktc1_nv [expr {sqrt($ktc1_in) * 1e9}] \
        rank2_nv [expr {sqrt($rank2_in) * 1e9}] \
        vga_nv [expr {sqrt($vga_in) * 1e9}] \
        servo_nv [expr {sqrt($servo_in) * 1e9}] \
        track_pole_ghz [expr {$pole / 1e9}] \
        switch_pole_ghz [expr {$switch_pole / 1e9}] \
        c1_ff [expr {$c1 * 1e15}] \
        c2_ff [expr {$c2 * 1e15}]]
}

package provide folding 1.0
