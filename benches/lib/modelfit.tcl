package require Tcl 8.6
source [file join [file dirname [info script]] conversion.tcl]
source [file join [file dirname [info script]] decks.tcl]

namespace eval modelfit {
    variable pi [expr {acos(-1.0)}]
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable settle 1e-9       ;# left out of the tone fits after each phase edge
    variable margin 0.05e-9    ;# left out before each phase edge
    variable grid_step 10e-12  ;# uniform grid of the tone fits
    variable output_step 10e-12 ;# grid of the model's output in the l1 form
    variable compressed 1.5    ;# dB below the small-signal line where the transfer fit stops
    variable harmonic_step 20e-12 ;# grid of the harmonic fits at the IF
    variable sfdr_amplitude 100e-3 ;# rfp minus rfn, peak, of the model's SFDR rows
    variable agreement 1e-9    ;# largest difference between the simulators, of full scale
    variable window 8          ;# clock periods of the front-end and chain runs
    variable wake_offset_mv -14 ;# at the VGA input, the 3-sigma offset of the slower polarity
    variable front_names {buffer_gain track_pole hold_gain sample_delay transfer_delay rank2_gain rank2_offset wake_time}
    variable code_names {vga_gain vga_pole vga_cubic vga_quintic vga_limit vga_offset vga_highpass}
}

# Every name that the model's parameter file must hold, once each.
proc modelfit::parameter_names {} {
    variable front_names
    variable code_names
    set names $front_names
    foreach name $code_names {
        for {set code 0} {$code < 8} {incr code} {
            lappend names ${name}_$code
        }
    }
    return $names
}

# EDGES AND WINDOWS

# Times at which values cross level in the given direction (rise or fall), interpolated.
proc modelfit::crossings {times values level direction} {
    set found {}
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$previous_t ne {}} {
            set up [expr {$previous_v < $level && $v >= $level}]
            set down [expr {$previous_v >= $level && $v < $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend found [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# Level halfway between the least and the most of values: a logic threshold that needs no supply.
proc modelfit::midlevel {values} {
    return [expr {([tcl::mathfunc::min {*}$values] + [tcl::mathfunc::max {*}$values]) / 2.0}]
}

# Each interval from an opening edge to the next closing edge, trimmed by settle after the
# one and margin before the other, kept when it lies wholly inside start to stop.
proc modelfit::windows {openings closings start stop settle margin} {
    set windows {}
    foreach opening $openings {
        set closing {}
        foreach candidate $closings {
            if {$candidate > $opening} {
                set closing $candidate
                break
            }
        }
        if {$closing eq {} || $opening < $start || $closing > $stop} continue
        set low [expr {$opening + $settle}]
        set high [expr {$closing - $margin}]
        if {$high > $low} {
            lappend windows [list $low $high]
        }
    }
    return $windows
}

# The points of a record that fall inside the windows. Returns {times values}.
proc modelfit::select {times values windows} {
    set kept_times {}
    set kept {}
    set index 0
    set count [llength $windows]
    foreach t $times v $values {
        while {$index < $count && $t > [lindex $windows $index 1]} {
            incr index
        }
        if {$index == $count} break
        if {$t >= [lindex $windows $index 0]} {
            lappend kept_times $t
            lappend kept $v
        }
    }
    if {[llength $kept_times] < 10} {
        error "the windows hold [llength $kept_times] points, too few to fit"
    }
    return [list $kept_times $kept]
}

# Amplitude of the tone at frequency over the windows of a record.
proc modelfit::windowed_amplitude {times values windows frequency} {
    lassign [select $times $values $windows] kept_times kept
    return [signal::tone_amplitude $kept_times $kept $frequency]
}

# Each edge less the clock edge before it (or at it), the clock's edges lying at
# first + k / rate. Returns the mean.
proc modelfit::mean_delay {edges first rate} {
    if {[llength $edges] == 0} {
        error "no edges to time"
    }
    set period [expr {1.0 / $rate}]
    set sum 0.0
    foreach edge $edges {
        set k [expr {floor(($edge - $first) / $period + 1e-9)}]
        set sum [expr {$sum + $edge - ($first + $k * $period)}]
    }
    return [expr {$sum / [llength $edges]}]
}

# Each edge less the last of the earlier edges before it. Returns the mean.
proc modelfit::mean_lag {edges earlier} {
    set sum 0.0
    set count 0
    foreach edge $edges {
        set before {}
        foreach candidate $earlier {
            if {$candidate < $edge} {
                set before $candidate
            }
        }
        if {$before eq {}} continue
        set sum [expr {$sum + $edge - $before}]
        incr count
    }
    if {$count == 0} {
        error "no edge follows an earlier one"
    }
    return [expr {$sum / $count}]
}

# ONE POLE

# Corner of a one-pole low-pass whose magnitude at frequency is ratio.
proc modelfit::pole {ratio frequency} {
    if {$ratio <= 0.0 || $ratio >= 1.0} {
        error "a one-pole magnitude lies between 0 and 1, not [format %.6g $ratio]"
    }
    return [expr {$frequency / sqrt(1.0 / ($ratio * $ratio) - 1.0)}]
}

# TRANSFER

# Least-squares fit of y = a1 x + a3 x^3 + a5 x^5 to the odd part of a transfer curve, over
# 0 < x <= limit, in relative error. The curve is read at -x by interpolation, so the sweep must cover both signs.
# Returns {a1 a3 a5}.
proc modelfit::odd_fit {inputs outputs limit} {
    set order [lsort -real -indices $inputs]
    set sorted_x [lmap i $order {lindex $inputs $i}]
    set sorted_y [lmap i $order {lindex $outputs $i}]
    set rows {}
    foreach x $sorted_x y $sorted_y {
        if {$x <= 0.0 || $x > $limit} continue
        if {-$x < [lindex $sorted_x 0]} continue
        set odd [expr {($y - [signal::value_at $sorted_x $sorted_y [expr {-$x}]]) / 2.0}]
        lappend rows [list [expr {$x / $limit}] $odd]
    }
    if {[llength $rows] < 6} {
        error "[llength $rows] points of the transfer lie within 0 to $limit V, too few for the fit"
    }
    # The fit is of y / x in powers of x / limit, so that the small inputs, where the chain
    # works, weigh as much as the compressed end, and the three columns are of one size.
    set normal [lrepeat 3 [lrepeat 3 0.0]]
    set right {0.0 0.0 0.0}
    foreach row $rows {
        lassign $row u odd
        set y [expr {$odd / $u}]
        set basis [list 1.0 [expr {$u ** 2}] [expr {$u ** 4}]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * $y}]
        }
    }
    lassign [signal::solve $normal $right] b1 b3 b5
    return [list [expr {$b1 / $limit}] [expr {$b3 / $limit ** 3}] [expr {$b5 / $limit ** 5}]]
}

# The model's VGA input stage: x + cubic x^3 + quintic x^5, with x held within +-limit.
proc modelfit::compress {x cubic quintic limit} {
    set x [expr {max(-$limit, min($limit, $x))}]
    return [expr {$x * (1.0 + $x * $x * ($cubic + $x * $x * $quintic))}]
}

# A transfer curve of one code as the model takes it: the offset at zero input, and the
# normalised odd-order terms fitted up to the input where the odd part falls compressed dB below
# its small-signal line (or the end of the sweep). The limit is cut back to where the fitted
# polynomial stops rising. Returns a dict of offset, slope, cubic, quintic, limit.
proc modelfit::transfer {inputs outputs} {
    variable compressed
    set order [lsort -real -indices $inputs]
    set sorted_x [lmap i $order {lindex $inputs $i}]
    set sorted_y [lmap i $order {lindex $outputs $i}]
    set low [lindex $sorted_x 0]
    set high [lindex $sorted_x end]
    if {$low >= 0.0 || $high <= 0.0} {
        error "the sweep from $low to $high V does not cross zero"
    }
    set offset [signal::value_at $sorted_x $sorted_y 0.0]
    set reach [expr {min(-$low, $high)}]

    # small-signal slope from the central points
    set small [expr {$reach / 100.0}]
    set slope [expr {([signal::value_at $sorted_x $sorted_y $small] - [signal::value_at $sorted_x $sorted_y [expr {-$small}]]) / (2.0 * $small)}]
    if {$slope <= 0.0} {
        error "the transfer does not rise through zero (slope $slope)"
    }

    set floor [expr {10.0 ** (-$compressed / 20.0)}]
    set limit $reach
    foreach x $sorted_x y $sorted_y {
        if {$x <= $small} continue
        set odd [expr {($y - [signal::value_at $sorted_x $sorted_y [expr {-$x}]]) / 2.0}]
        if {$odd < $floor * $slope * $x} {
            set limit $x
            break
        }
    }
    lassign [odd_fit $sorted_x $sorted_y $limit] a1 a3 a5
    set cubic [expr {$a3 / $a1}]
    set quintic [expr {$a5 / $a1}]
    return [dict create offset $offset slope $slope cubic $cubic quintic $quintic \
        limit [rising_limit $cubic $quintic $limit] reach $limit]
}

# The limit cut back to where x + cubic x^3 + quintic x^5 stops rising.
proc modelfit::rising_limit {cubic quintic limit} {
    set steps 1000
    for {set k 1} {$k <= $steps} {incr k} {
        set x [expr {$limit * $k / $steps}]
        if {1.0 + 3.0 * $cubic * $x * $x + 5.0 * $quintic * $x ** 4 <= 0.0} {
            set limit [expr {$limit * ($k - 1) / $steps}]
            break
        }
    }
    if {$limit <= 0.0} {
        error "the fitted transfer falls from zero input on"
    }
    return $limit
}

# HARMONICS AT THE IF

# Odd harmonics of a VGA driven by a sine at frequency, over whole periods from start. The
# output's harmonics are referred back through the model's one-pole at each harmonic, and the
# VGA's excess phase at the fundamental is taken as a delay and removed from each harmonic.
# The model's stage is static, so its harmonics lie in phase with the drive or against it,
# while the VGA's third at code 0 lies nearly in quadrature. Each harmonic therefore keeps its
# magnitude, which sets the spurs, and takes the sign of its in-phase part. Returns a dict of
# amplitude (input, peak), third and fifth (signed ratios to the fundamental).
proc modelfit::harmonics {times input output frequency pole start periods} {
    variable harmonic_step
    set points [expr {int(round($periods / $frequency / $harmonic_step))}]
    if {$points < 100} {
        error "[format %.3g $periods] periods at [format %.4g $frequency] Hz give $points points, too few for the harmonic fit"
    }
    set step [expr {$periods / $frequency / $points}]
    set grid {}
    for {set k 0} {$k < $points} {incr k} {
        lappend grid [expr {$start + $k * $step}]
    }
    set input [signal::resample $times $input $start $step $points]
    set output [signal::resample $times $output $start $step $points]
    set tones [lmap k {1 2 3 4 5} {expr {$k * $frequency}}]
    set drive [signal::fit_tones $grid $input [lrange $tones 0 0]]
    set response [signal::fit_tones $grid $output $tones]
    set amplitudes [dict get $response amplitudes]
    set phases [dict get $response phases]
    set fundamental [expr {[lindex $amplitudes 0] * hypot(1.0, $frequency / $pole)}]
    set shift [expr {[lindex $phases 0] + atan($frequency / $pole)}]
    set ratios {}
    foreach k {3 5} {
        set magnitude [expr {[lindex $amplitudes $k-1] * hypot(1.0, $k * $frequency / $pole)}]
        set phase [expr {[lindex $phases $k-1] + atan($k * $frequency / $pole) - $k * $shift}]
        lappend ratios [expr {(cos($phase) < 0.0 ? -$magnitude : $magnitude) / $fundamental}]
    }
    return [dict create amplitude [lindex [dict get $drive amplitudes] 0] third [lindex $ratios 0] fifth [lindex $ratios 1]]
}

# Cubic and quintic terms of x + cubic x^3 + quintic x^5 whose third and fifth harmonics, as
# ratios to the fundamental, are those given for a sine of the given amplitude.
proc modelfit::odd_terms {amplitude third fifth} {
    set denominator [expr {1.0 - 3.0 * $third + 5.0 * $fifth}]
    if {$amplitude <= 0.0 || $denominator <= 0.0} {
        error "harmonics [format %.3g $third] and [format %.3g $fifth] at [format %.3g $amplitude] V fit no rising stage"
    }
    set lift [expr {1.0 / $denominator}]
    return [list [expr {4.0 * ($third - 5.0 * $fifth) * $lift / $amplitude ** 2}] [expr {16.0 * $fifth * $lift / $amplitude ** 4}]]
}

# Fundamental of the model's VGA input stage driven by a sine of the given amplitude,
# over the amplitude: 1 for a linear stage.
proc modelfit::fundamental_ratio {amplitude cubic quintic limit} {
    variable pi
    set points 512
    set sum 0.0
    for {set n 0} {$n < $points} {incr n} {
        set phase [expr {2.0 * $pi * ($n + 0.5) / $points}]
        set sum [expr {$sum + [compress [expr {$amplitude * sin($phase)}] $cubic $quintic $limit] * sin($phase)}]
    }
    return [expr {2.0 * $sum / $points / $amplitude}]
}

# Sine amplitude at the VGA input at which the model's fundamental first falls 1 dB.
proc modelfit::compression_point {cubic quintic limit} {
    set target [expr {10.0 ** (-1.0 / 20.0)}]
    set low [expr {$limit * 1e-3}]
    if {[fundamental_ratio $low $cubic $quintic $limit] <= $target} {
        error "the stage is compressed by 1 dB already at [format %.3g $low] V"
    }
    set high $low
    while {[fundamental_ratio $high $cubic $quintic $limit] > $target} {
        set low $high
        set high [expr {$high * 1.25}]
        if {$high > 1e3 * $limit} {
            error "the stage does not compress by 1 dB"
        }
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[fundamental_ratio $middle $cubic $quintic $limit] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The model's gain from rfp minus rfn to the VGA input, at the carrier.
proc modelfit::front_gain {parameters carrier} {
    set pole [dict get $parameters track_pole]
    return [expr {[dict get $parameters buffer_gain] / hypot(1.0, $carrier / $pole) * [dict get $parameters hold_gain] * [dict get $parameters rank2_gain]}]
}

# FRONT END

# Fits of the buffer, rank 1 and rank 2 from the front-end run. Columns of the data:
# time, rfp, rfn, bp, bn, c1p, c1n, tp, tn, p1, p2b. The parameters are those of l1.par.
# The buffer gain is taken in rank 1's hold, where the buffer drives no C1, and the track pole
# from C1 while it tracks. The held level at the instant rank 2 copies it differs from the
# tracked one by charge injection and by the carrier that reaches C1 through the open switch,
# so that ratio is fitted on its own (hold_gain). Every gain is referred to rfp minus rfn over
# the whole window, as the l1 gain is.
proc modelfit::frontend {data_path parameter_path} {
    variable settle
    variable margin
    variable grid_step
    set run [signal::read_parameters $parameter_path {fclk fin tck tstart nwin}]
    dict with run {}
    lassign [signal::read_table $data_path 11] times rfp rfn bp bn c1p c1n tp tn p1 p2b
    signal::check_times $times
    set count [expr {int(round($nwin))}]
    set tend [expr {$tstart + $count / $fclk}]
    if {[lindex $times 0] > $tstart || [lindex $times end] < $tend} {
        error "the record does not cover the window $tstart to $tend"
    }
    set ifreq [conversion::alias $fin $fclk]
    set input [signal::difference $rfp $rfn]
    set buffer [signal::difference $bp $bn]
    set rank1 [signal::difference $c1p $c1n]
    set rank2 [signal::difference $tp $tn]

    # PHASES
    set p1_level [midlevel $p1]
    set p2b_level [midlevel $p2b]
    set p1_rises [crossings $times $p1 $p1_level rise]
    set p1_falls [crossings $times $p1 $p1_level fall]
    set copies {}
    foreach edge [crossings $times $p2b $p2b_level rise] {
        if {$edge >= $tstart && $edge <= $tend} {
            lappend copies $edge
        }
    }
    set track [windows $p1_rises $p1_falls $tstart $tend $settle $margin]
    set hold [windows $p1_falls $p1_rises $tstart $tend $settle $margin]
    if {[llength $track] < 4 || [llength $hold] < 4 || [llength $copies] < 4} {
        error "the window holds [llength $track] track windows, [llength $hold] hold windows and [llength $copies] rank-2 copies, too few"
    }
    set falls {}
    foreach edge $p1_falls {
        if {$edge >= $tstart && $edge <= $tend} {
            lappend falls $edge
        }
    }
    set p2b_falls {}
    foreach edge [crossings $times $p2b $p2b_level fall] {
        if {$edge >= $tstart && $edge <= $tend} {
            lappend p2b_falls $edge
        }
    }

    # BUFFER AND TRACK
    # On a uniform grid, because the solver's steps crowd at the clock edges and would weigh
    # those parts of the record more.
    set points [expr {int(floor(($tend - $tstart) / $grid_step)) + 1}]
    set grid {}
    for {set k 0} {$k < $points} {incr k} {
        lappend grid [expr {$tstart + $k * $grid_step}]
    }
    set input [signal::resample $times $input $tstart $grid_step $points]
    set buffer [signal::resample $times $buffer $tstart $grid_step $points]
    set tracking [signal::resample $times $rank1 $tstart $grid_step $points]
    set input_amplitude [signal::tone_amplitude $grid $input $fin]
    set buffer_gain [expr {[windowed_amplitude $grid $buffer $hold $fin] / [windowed_amplitude $grid $input $hold $fin]}]
    set tracked [windowed_amplitude $grid $tracking $track $fin]
    set response [expr {$tracked / [windowed_amplitude $grid $input $track $fin] / $buffer_gain}]
    set track_pole [pole $response $fin]

    # HELD LEVELS
    set copied [lmap t $copies {signal::value_at $times $rank1 $t}]
    set copy_amplitude [signal::tone_amplitude $copies $copied $ifreq]
    lassign [conversion::reads $times $rank2 $tck $fclk $tstart $count] read_times reads
    set fit [signal::fit_tones $read_times $reads [list $ifreq]]
    set rank2_amplitude [lindex [dict get $fit amplitudes] 0]

    # RANK-2 LEVEL
    set sum 0.0
    foreach p [signal::resample $times $tp $tstart $grid_step $points] n [signal::resample $times $tn $tstart $grid_step $points] {
        set sum [expr {$sum + ($p + $n) / 2.0}]
    }

    return [dict create \
        buffer_gain [expr {$tracked / $response / $input_amplitude}] \
        unloaded_gain $buffer_gain \
        track_pole $track_pole \
        hold_gain [expr {$copy_amplitude / $tracked}] \
        rank2_gain [expr {$rank2_amplitude / $copy_amplitude}] \
        rank2_offset [dict get $fit dc] \
        sample_delay [mean_delay $falls [expr {$tck + 0.5 / $fclk}] $fclk] \
        transfer_delay [mean_lag $p2b_falls $p1_falls] \
        rank2_level [expr {$sum / $points}] \
        front_gain [expr {$rank2_amplitude / $input_amplitude}]]
}

# VGA

# The transfer over both signs from a sweep up from zero input. The lower half is the odd
# mirror of the upper about the output at zero input, which the model's stage, with no even
# terms, cannot tell from a swept one. Returns {inputs outputs}, rising.
proc modelfit::mirror {inputs outputs} {
    set count [llength $inputs]
    if {$count < 2 || [llength $outputs] != $count} {
        error "a transfer sweep of $count inputs and [llength $outputs] outputs is no sweep"
    }
    set first [lindex $inputs 0]
    set last [lindex $inputs end]
    if {$last <= 0.0 || abs($first) > 1e-6 * $last} {
        error "the transfer sweep runs from $first to $last V, not up from zero input"
    }
    signal::check_times $inputs
    set centre [lindex $outputs 0]
    set mirrored_x {}
    set mirrored_y {}
    for {set k [expr {$count - 1}]} {$k > 0} {incr k -1} {
        lappend mirrored_x [expr {-[lindex $inputs $k]}]
        lappend mirrored_y [expr {2.0 * $centre - [lindex $outputs $k]}]
    }
    return [list [concat $mirrored_x $inputs] [concat $mirrored_y $outputs]]
}

# Fits of every code from the VGA deck's tables. vga_ac.dat: frequency, frequency again, and
# the gain of codes 0 to 7, from below the servo's corner up to the IF. vga_transfer.dat, the
# sweep up from zero input with the servos held: the swept source, the VGA input, and the
# output of codes 0 to 7.
# vga_tran.dat: time, and the input and output of each code in turn, driven by a sine at the
# IF, with its run in vga_tran.par. The gain, the servo's corner and the pole come from
# modelfit::band, whose pole gives the gain at the IF exactly. The offset and the limit come
# from the transfer, and the odd terms from the harmonics at the IF, because the DC transfer
# overstates the third-order term (note 'Model: the VGA's transfer and its odd terms').
proc modelfit::vga {ac_path transfer_path tran_path tran_parameter_path ifreq} {
    set ac [signal::read_table $ac_path 10]
    set frequencies [lindex $ac 0]
    set transfer_table [signal::read_table $transfer_path 10]

    set run [signal::read_parameters $tran_parameter_path {fif if_level if_settle if_periods}]
    if {abs([dict get $run fif] - $ifreq) > 1e-6 * $ifreq} {
        error "$tran_parameter_path drives the VGA at [dict get $run fif] Hz, not at the IF $ifreq Hz"
    }
    set tran [signal::read_table $tran_path 17]
    set times [lindex $tran 0]
    signal::check_times $times
    set start [expr {[dict get $run if_settle] / $ifreq}]
    set periods [dict get $run if_periods]
    set stop [expr {$start + $periods / $ifreq}]
    if {[lindex $times end] < $stop * (1.0 - 1e-9)} {
        error "$tran_path ends at [lindex $times end] s, before the harmonic window ends at $stop s"
    }

    set fits {}
    for {set code 0} {$code < 8} {incr code} {
        set gains [lindex $ac [expr {$code + 2}]]
        if {[catch {band $frequencies $gains $ifreq} band]} {
            error "$ac_path, code $code: $band"
        }
        set pole [dict get $band pole]
        lassign [mirror [lindex $transfer_table 1] [lindex $transfer_table [expr {$code + 2}]]] inputs outputs
        set shape [transfer $inputs $outputs]
        set tones [harmonics $times [lindex $tran [expr {2 * $code + 1}]] [lindex $tran [expr {2 * $code + 2}]] $ifreq $pole $start $periods]
        lassign [odd_terms [dict get $tones amplitude] [dict get $tones third] [dict get $tones fifth]] cubic quintic

        dict set fits $code [dict create \
            gain [dict get $band gain] \
            if_gain [lindex $gains end] \
            pole $pole \
            cubic $cubic \
            quintic $quintic \
            limit [rising_limit $cubic $quintic [dict get $shape reach]] \
            offset [dict get $shape offset] \
            slope [dict get $shape slope] \
            highpass [dict get $band highpass] \
            if_amplitude [dict get $tones amplitude] \
            third_db [signal::db [expr {abs([dict get $tones third])}] 1.0] \
            dc_cubic [dict get $shape cubic]]
    }
    return $fits
}

# OFFSET SERVO

# Mid-band gain, high-pass corner and low-pass pole of a band-pass VGA from the magnitude of an
# AC sweep that starts below the servo's corner and ends at the IF. The gain is read at the
# sweep point nearest the middle of the band with both corners taken out, the pole gives the
# gain at the IF exactly, and the corner is the mean, on a log scale, of the first-order
# corners that the points on the high-pass skirt give. A response that does not fall below
# 0.9 of the mid-band gain at the sweep's low end has no corner and fails. Returns a dict of
# gain, highpass, pole.
proc modelfit::band {frequencies gains ifreq} {
    set count [llength $frequencies]
    if {$count < 4 || [llength $gains] != $count} {
        error "a sweep of $count points is too short for the servo's corner"
    }
    if {abs([lindex $frequencies end] - $ifreq) > 1e-6 * $ifreq} {
        error "the sweep ends at [lindex $frequencies end] Hz, not at the IF $ifreq Hz"
    }
    set gain [tcl::mathfunc::max {*}$gains]
    set highpass 0.0
    set pole Inf
    for {set pass 0} {$pass < 20} {incr pass} {
        set skirt {}
        foreach f $frequencies g $gains {
            set share [expr {$g * hypot(1.0, $f / $pole) / $gain}]
            if {$share < 0.9 && $share > 0.05 && $f < $ifreq / 10.0} {
                lappend skirt [expr {log($f * sqrt(1.0 / ($share * $share) - 1.0))}]
            }
        }
        if {[llength $skirt] == 0} {
            error "the VGA's response does not fall below 0.9 of its mid-band gain down to [format %.3g [lindex $frequencies 0]] Hz: no servo corner"
        }
        set highpass [expr {exp([tcl::mathop::+ {*}$skirt] / [llength $skirt])}]
        set pole [pole [expr {[lindex $gains end] * hypot(1.0, $highpass / $ifreq) / $gain}] $ifreq]
        set middle [expr {sqrt($highpass * $pole)}]
        set nearest 0
        for {set k 1} {$k < $count} {incr k} {
            if {abs(log([lindex $frequencies $k] / $middle)) < abs(log([lindex $frequencies $nearest] / $middle))} {
                set nearest $k
            }
        }
        set f [lindex $frequencies $nearest]
        set gain [expr {[lindex $gains $nearest] * hypot(1.0, $highpass / $f) * hypot(1.0, $f / $pole)}]
    }
    return [dict create gain $gain highpass $highpass pole $pole]
}

# PARAMETER FILE

# The model's parameters from the front-end and VGA fits, as a dict in file order.
proc modelfit::parameters {front vga} {
    variable front_names
    set parameters {}
    foreach name $front_names {
        dict set parameters $name [dict get $front $name]
    }
    foreach {name key} {vga_gain gain vga_pole pole vga_cubic cubic vga_quintic quintic vga_limit limit vga_offset offset vga_highpass highpass} {
        for {set code 0} {$code < 8} {incr code} {
            dict set parameters ${name}_$code [dict get $vga $code $key]
        }
    }
    return $parameters
}

proc modelfit::write_parameters {path parameters} {
    set names [parameter_names]
    if {[lsort [dict keys $parameters]] ne [lsort $names]} {
        error "the parameters are not the model's set"
    }
    set channel [open $path w]
    foreach name $names {
        puts $channel [format "%s %.12e" $name [dict get $parameters $name]]
    }
    close $channel
}

# A parameter file as a dict. Every name of the model once, each with one number, and no other.
proc modelfit::read_parameters {path} {
    set names [parameter_names]
    set words [signal::read_parameters $path $names]
    set parameters {}
    foreach {name value} $words {
        if {$name ni $names} {
            error "$path: $name is no parameter of the model"
        }
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path: $name is not a number"
        }
        dict set parameters $name $value
    }
    return $parameters
}

# MODEL RUNS

# Build the model in Icarus and in Verilator under folder. Returns a dict of simulator -> command.
proc modelfit::build {folder} {
    variable root
    file mkdir $folder
    set sources [list [file join $root model bloss.sv] [file join $root model bloss_tb.sv]]
    set icarus [file join $folder bloss.vvp]
    set verilator [file join $folder verilator]
    foreach {simulator command} [list \
        icarus [list iverilog -g2012 -o $icarus {*}$sources] \
        verilator [list verilator --binary --sched-zero-delay -j 1 --top-module bloss_tb --Mdir $verilator -o bloss_tb {*}$sources]] {
        set log [file join $folder $simulator.build.log]
        if {[catch {exec -ignorestderr {*}$command > $log 2>@1} message]} {
            error "$simulator build failed ($log): $message"
        }
    }
    return [dict create icarus [list vvp -n $icarus] verilator [list [file join $verilator bloss_tb]]]
}

# One run of the model with plusargs from a dict. Fails on a non-zero exit or a fatal message.
proc modelfit::simulate {command log arguments} {
    set plusargs {}
    dict for {name value} $arguments {
        lappend plusargs +$name=$value
    }
    set status [catch {exec -ignorestderr {*}$command {*}$plusargs > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(FATAL|%Fatal|%Error|ERROR).*$} $text line]} {
        error "model run ([file tail $log]): [string trim $line]"
    }
    if {$status} {
        error "model run ([file tail $log]) failed: $message"
    }
}

# A model run in the l1 form: the table l1.dat and l1.par of conversion::figures in folder.
proc modelfit::waveform {command folder parameter_path code amplitude run} {
    variable output_step
    dict with run {}
    file mkdir $folder
    set tend [expr {$tstart + round($nwin) / $fclk}]
    simulate $command [file join $folder model.log] [dict create \
        parameters $parameter_path mode wave out [file join $folder l1.dat] code $code \
        amplitude $amplitude frequency $fin fclk $fclk tck $tck start $tstart \
        stop [expr {$tend + 0.2e-9}] step $output_step]
    set channel [open [file join $folder l1.par] w]
    foreach name {fclk fin tck tstart nwin} {
        puts $channel [format "%s = %.12e" $name [set $name]]
    }
    close $channel
    return [list [file join $folder l1.dat] [file join $folder l1.par]]
}

# Largest difference between two tables of numbers, over the largest magnitude in them.
proc modelfit::table_difference {first second columns} {
    set a [signal::read_table $first $columns]
    set b [signal::read_table $second $columns]
    if {[llength [lindex $a 0]] != [llength [lindex $b 0]]} {
        error "$first and $second differ in length"
    }
    set scale 0.0
    set worst 0.0
    foreach column_a [lrange $a 1 end] column_b [lrange $b 1 end] {
        foreach x $column_a y $column_b {
            set scale [expr {max($scale, abs($x), abs($y))}]
            set worst [expr {max($worst, abs($x - $y))}]
        }
    }
    foreach x [lindex $a 0] y [lindex $b 0] {
        if {abs($x - $y) > 1e-15 + 1e-12 * abs($x)} {
            error "$first and $second differ in time at $x"
        }
    }
    return [expr {$scale > 0.0 ? $worst / $scale : $worst}]
}

# Both simulators must write the same table.
proc modelfit::check_agreement {first second columns} {
    variable agreement
    set difference [table_difference $first $second $columns]
    if {$difference > $agreement} {
        error "Icarus and Verilator differ by [format %.3g $difference] of full scale ($first, $second)"
    }
    return $difference
}

# CORNER FIT

# The l1 deck at the top code: the transistor chain that the model is compared with.
proc modelfit::chain {folder header netlist} {
    variable root
    variable window
    set body "[decks::body [file join $root benches l1.sp]]\n.param code=7 offset_mv=0 nwin=$window"
    decks::simulate $folder l1 "Bloss L1 conversion, the chain that the model is compared with" $header $netlist $body
    return [conversion::figures [file join $folder l1.dat] [file join $folder l1.par]]
}

# The VGA deck at the rank-2 level, with code 0 driven at the IF as the SFDR rows drive it.
proc modelfit::vga_body {level ifreq drive} {
    variable root
    return "[decks::body [file join $root benches model vga.sp]]\n.param vin_cm=[format %.6f $level] fif=[format %.10e $ifreq] if_level=[format %.6e $drive]"
}

# The wake-up time: the longest from en rising to a settled differential output in the wake
# deck of the bias and the VGA, with the integrator started at each rail.
proc modelfit::wake {folder header netlist} {
    variable root
    variable wake_offset_mv
    set longest 0.0
    foreach rail {0 1} {
        set run_folder [file join $folder rail_$rail]
        set body "[decks::body [file join $root benches servo_wake.sp]]\n.param vint_start=$rail offset_mv=$wake_offset_mv"
        set log [decks::simulate $run_folder servo_wake "Bloss VGA wake-up for the model" $header $netlist $body]
        set longest [expr {max($longest, 1e-6 * [decks::figure $log wake_offset_settle_us])}]
    }
    return $longest
}

# Run the front end at the top code and the VGA at every code at the corner, under folder, and
# fit the model. Returns a dict of front, vga, parameters (written to parameter_path) and run
# (the front end's run parameters, those of l1.par).
proc modelfit::fit_corner {folder header netlist parameter_path} {
    variable root
    variable sfdr_amplitude
    variable window
    set front_folder [file join $folder frontend]
    decks::simulate $front_folder frontend "Bloss front end for the model" $header $netlist "[decks::body [file join $root benches model frontend.sp]]\n.param nwin=$window"
    set run [signal::read_parameters [file join $front_folder frontend.par] {fclk fin tck tstart nwin}]
    set front [frontend [file join $front_folder frontend.dat] [file join $front_folder frontend.par]]

    set ifreq [conversion::alias [dict get $run fin] [dict get $run fclk]]
    set vga_folder [file join $folder vga]
    set drive [expr {$sfdr_amplitude * [dict get $front front_gain]}]
    decks::simulate $vga_folder vga "Bloss VGA at every code for the model" $header $netlist [vga_body [dict get $front rank2_level] $ifreq $drive]
    set vga [vga [file join $vga_folder vga_ac.dat] [file join $vga_folder vga_transfer.dat] [file join $vga_folder vga_tran.dat] [file join $vga_folder vga_tran.par] $ifreq]

    dict set front wake_time [wake [file join $folder wake] $header $netlist]
    set parameters [parameters $front $vga]
    write_parameters $parameter_path $parameters
    return [dict create front $front vga $vga parameters $parameters run $run]
}

package provide modelfit 1.0
