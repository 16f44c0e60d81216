package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib modelfit.tcl]
source [file join $here .. benches model.tcl]
source [file join $here .. benches model_sfdr.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

set scratch [makeDirectory model_scratch]
set pi [expr {acos(-1.0)}]

# ONE POLE

test pole-1 {the corner of a one-pole from its magnitude} -body {
    set ratio [expr {1.0 / hypot(1.0, 1575.42e6 / 4.5e9)}]
    near [modelfit::pole $ratio 1575.42e6] 4.5e9 1.0
} -result 1

test pole-2 {a magnitude of 1 or more is no one-pole} -body {
    modelfit::pole 1.02 1575.42e6
} -returnCodes error -match glob -result {*between 0 and 1*}

test pole-3 {a magnitude of 0 or less is no one-pole} -body {
    modelfit::pole 0.0 1575.42e6
} -returnCodes error -match glob -result {*between 0 and 1*}

# EDGES AND WINDOWS

test crossings-1 {a rise and a fall are told apart and placed by interpolation} -body {
    set times {0 1 2 3 4 5}
    set values {0 0 1.2 1.2 0 0}
    list [modelfit::crossings $times $values 0.6 rise] [modelfit::crossings $times $values 0.6 fall]
} -result {1.5 3.5}

test windows-1 {track and hold windows are the two sides of the same edges} -body {
    set openings {1.0 11.0 21.0}
    set closings {5.0 15.0 25.0}
    list [modelfit::windows $openings $closings 0.0 30.0 0.5 0.1] [modelfit::windows $closings $openings 0.0 30.0 0.5 0.1]
} -result {{{1.5 4.9} {11.5 14.9} {21.5 24.9}} {{5.5 10.9} {15.5 20.9}}}

test windows-2 {a window that leaves the record is dropped} -body {
    modelfit::windows {1.0 11.0 21.0} {5.0 15.0 25.0} 2.0 20.0 0.5 0.1
} -result {{11.5 14.9}}

test delay-1 {edges timed from the clock edge before each} -body {
    set edges [lmap k {0 1 2 3} {expr {1e-9 + (0.5 + $k) / 60e6 + 0.28e-9}}]
    near [modelfit::mean_delay $edges [expr {1e-9 + 0.5 / 60e6}] 60e6] 0.28e-9 1e-15
} -result 1

test lag-1 {each edge from the last earlier edge, not the next one} -body {
    near [modelfit::mean_lag {1.7 11.7 21.7} {1.0 11.0 21.0 31.0}] 0.7 1e-12
} -result 1

# TRANSFER AND COMPRESSION

proc cubic_sweep {gain cubic offset even reversed} {
    set inputs {}
    set outputs {}
    for {set k -600} {$k <= 600} {incr k} {
        set x [expr {$k * 1e-3}]
        lappend inputs $x
        lappend outputs [expr {$gain * ($x + $cubic * $x ** 3) + $offset + $even * $x * $x}]
    }
    if {$reversed} {
        return [list [lreverse $inputs] [lreverse $outputs]]
    }
    return [list $inputs $outputs]
}

test transfer-1 {a cubic with an offset and an even term gives back its cubic term and offset} -body {
    lassign [cubic_sweep 30.0 -2.0 0.004 0.5 0] inputs outputs
    set fit [modelfit::transfer $inputs $outputs]
    list [near [dict get $fit cubic] -2.0 1e-6] [near [dict get $fit quintic] 0.0 1e-5] \
        [near [dict get $fit offset] 0.004 1e-12] [near [dict get $fit slope] 30.0 0.01]
} -result {1 1 1 1}

test transfer-2 {a sweep written from the top down gives the same fit} -body {
    lassign [cubic_sweep 30.0 -2.0 0.004 0.5 1] inputs outputs
    set fit [modelfit::transfer $inputs $outputs]
    list [near [dict get $fit cubic] -2.0 1e-6] [near [dict get $fit offset] 0.004 1e-12]
} -result {1 1}

test transfer-3 {the fit stops where the curve is 1.5 dB compressed} -body {
    # 1 - 2 x^2 = 10^(-1.5/20) at x = 0.2816 V
    lassign [cubic_sweep 30.0 -2.0 0.0 0.0 0] inputs outputs
    near [dict get [modelfit::transfer $inputs $outputs] limit] 0.2816 0.0015
} -result 1

test transfer-4 {a sweep that does not cross zero fails} -body {
    modelfit::transfer {0.1 0.2 0.3} {1 2 3}
} -returnCodes error -match glob -result {*does not cross zero*}

test transfer-5 {a falling transfer fails} -body {
    lassign [cubic_sweep -30.0 0.0 0.0 0.0 0] inputs outputs
    modelfit::transfer $inputs $outputs
} -returnCodes error -match glob -result {*does not rise*}

test compression-1 {the 1 dB point of a pure cubic} -body {
    # A^2 = 4/3 (1 - 10^(-1/20)) / 100
    near [modelfit::compression_point -100.0 0.0 0.05] 0.038078 2e-5
} -result 1

test compression-2 {a stage that only clips compresses where the fundamental of the clipped sine falls 1 dB} -body {
    set point [modelfit::compression_point 0.0 0.0 0.1]
    list [near [modelfit::fundamental_ratio $point 0.0 0.0 0.1] [expr {10 ** (-1 / 20.0)}] 1e-9] [expr {$point > 0.1 && $point < 0.2}]
} -result {1 1}

# HARMONICS AT THE IF

# A VGA driven by amplitude cos(w t + 0.4) at 15.42 MHz: gain 3 times x + cubic x^3 + quintic x^5,
# an even term and an offset, behind a one-pole at pole and a delay of 1.3 ns, sampled on a
# 20 ps grid for two periods. The third harmonic can be turned by twist (rad) against the
# static stage's. Columns: times input output.
proc synthetic_if {amplitude cubic quintic pole {twist 0.0}} {
    global pi
    set f 15.42e6
    set c1 [expr {$amplitude + 0.75 * $cubic * $amplitude ** 3 + 0.625 * $quintic * $amplitude ** 5}]
    set c3 [expr {0.25 * $cubic * $amplitude ** 3 + 0.3125 * $quintic * $amplitude ** 5}]
    set c5 [expr {0.0625 * $quintic * $amplitude ** 5}]
    set times {}
    set input {}
    set output {}
    for {set n 0} {$n <= 6486} {incr n} {
        set t [expr {$n * 20e-12}]
        set phase [expr {2.0 * $pi * $f * $t + 0.4}]
        set late [expr {2.0 * $pi * $f * ($t - 1.3e-9) + 0.4}]
        set y 0.002
        foreach k {1 3 5} c [list $c1 $c3 $c5] turn [list 0.0 $twist 0.0] {
            set y [expr {$y + 3.0 * $c / hypot(1.0, $k * $f / $pole) * cos($k * $late - atan($k * $f / $pole) + $turn)}]
        }
        set y [expr {$y + 0.01 * cos(2.0 * $late)}]
        lappend times $t
        lappend input [expr {$amplitude * cos($phase)}]
        lappend output $y
    }
    return [list $times $input $output]
}

test harmonics-1 {the odd terms come back through the pole and the delay} -body {
    lassign [synthetic_if 0.08 -3.0 -40.0 60e6] times input output
    set tones [modelfit::harmonics $times $input $output 15.42e6 60e6 [expr {1.0 / 15.42e6}] 1]
    lassign [modelfit::odd_terms [dict get $tones amplitude] [dict get $tones third] [dict get $tones fifth]] cubic quintic
    list [near [dict get $tones amplitude] 0.08 1e-6] [near $cubic -3.0 0.01] [near $quintic -40.0 1.0]
} -result {1 1 1}

test harmonics-2 {an expanding stage gives a positive cubic term, a compressing one a negative} -body {
    set signs {}
    foreach cubic {2.0 -2.0} {
        lassign [synthetic_if 0.08 $cubic 0.0 60e6] times input output
        set tones [modelfit::harmonics $times $input $output 15.42e6 60e6 [expr {1.0 / 15.42e6}] 1]
        lappend signs [expr {[dict get $tones third] > 0}] \
            [near [lindex [modelfit::odd_terms [dict get $tones amplitude] [dict get $tones third] [dict get $tones fifth]] 0] $cubic 0.01]
    }
    set signs
} -result {1 1 0 1}

test harmonics-6 {a third turned near quadrature keeps its magnitude and the sign of its in-phase part} -body {
    set found {}
    foreach twist {1.2 -1.9} {
        lassign [synthetic_if 0.08 -3.0 0.0 60e6 $twist] times input output
        set tones [modelfit::harmonics $times $input $output 15.42e6 60e6 [expr {1.0 / 15.42e6}] 1]
        lappend found [near [dict get $tones third] [expr {(cos($twist) > 0 ? -1 : 1) * 0.25 * 3.0 * 0.08 ** 2 / (1.0 - 0.75 * 3.0 * 0.08 ** 2)}] 1e-5]
    }
    set found
} -result {1 1}

test harmonics-3 {without the pole taken out the third harmonic reads low} -body {
    lassign [synthetic_if 0.08 -3.0 0.0 60e6] times input output
    set right [dict get [modelfit::harmonics $times $input $output 15.42e6 60e6 [expr {1.0 / 15.42e6}] 1] third]
    set wrong [dict get [modelfit::harmonics $times $input $output 15.42e6 1e12 [expr {1.0 / 15.42e6}] 1] third]
    expr {abs($wrong) < 0.9 * abs($right)}
} -result 1

test harmonics-4 {a window too short for the fit fails} -body {
    lassign [synthetic_if 0.08 -3.0 0.0 60e6] times input output
    modelfit::harmonics $times $input $output 15.42e6 60e6 0.0 0.01
} -returnCodes error -match glob -result {*too few for the harmonic fit}

test harmonics-5 {a window beyond the record fails} -body {
    lassign [synthetic_if 0.08 -3.0 0.0 60e6] times input output
    modelfit::harmonics $times $input $output 15.42e6 60e6 [expr {1.0 / 15.42e6}] 2
} -returnCodes error -match glob -result {*outside the record*}

test odd-terms-1 {harmonics that no rising stage gives fail} -body {
    modelfit::odd_terms 0.08 0.5 0.0
} -returnCodes error -match glob -result {*fit no rising stage}

# Magnitude of a VGA of mid-band gain 30 (or gain) with a first-order high-pass at corner and a one-pole
# at 60 MHz, swept from 1 kHz at ten points a decade and last at the IF.
proc band_sweep {corner {gain 30.0}} {
    set frequencies {}
    set gains {}
    for {set k 0} {$k < 40} {incr k} {
        lappend frequencies [expr {1e3 * 10 ** ($k / 10.0)}]
    }
    lappend frequencies 15.42e6
    foreach f $frequencies {
        set highpass [expr {$corner > 0 ? ($f / $corner) / hypot(1.0, $f / $corner) : 1.0}]
        lappend gains [expr {$gain * $highpass / hypot(1.0, $f / 60e6)}]
    }
    return [list $frequencies $gains]
}

test mirror-1 {the lower half is the upper turned about the output at zero input} -body {
    lassign [modelfit::mirror {0.0 0.1 0.2} {0.01 0.31 0.6}] inputs outputs
    list $inputs [lmap y $outputs {format %.6f $y}]
} -result {{-0.2 -0.1 0.0 0.1 0.2} {-0.580000 -0.290000 0.010000 0.310000 0.600000}}

test mirror-2 {the upper half of an odd stage with an offset gives the fit of the whole sweep} -body {
    lassign [cubic_sweep 30.0 -2.0 0.004 0.0 0] inputs outputs
    lassign [modelfit::mirror [lrange $inputs 600 end] [lrange $outputs 600 end]] inputs outputs
    set fit [modelfit::transfer $inputs $outputs]
    list [near [dict get $fit cubic] -2.0 1e-6] [near [dict get $fit offset] 0.004 1e-12] [near [dict get $fit slope] 30.0 0.01]
} -result {1 1 1}

test mirror-3 {a sweep that does not start at zero input, or runs down, fails} -body {
    list [catch {modelfit::mirror {0.1 0.2 0.3} {1 2 3}} message] $message \
        [catch {modelfit::mirror {0.0 -0.1 -0.2} {0 -1 -2}} message] $message
} -match glob -result {1 {*not up from zero input} 1 {*not up from zero input}}

test mirror-4 {a sweep with fewer outputs than inputs fails} -body {
    modelfit::mirror {0.0 0.1 0.2} {0.0 1.0}
} -returnCodes error -match glob -result {*is no sweep}

# The VGA deck's tables for eight codes: gain 3 with a 60 MHz pole and a servo corner of
# 20 + 5 k kHz at code k, cubic -3 per V^2 at the IF and -5 per V^2 in the DC sweep, driven at
# 80 mV. The DC sweep runs up from zero only, as the deck's does.
proc synthetic_vga {folder frequency} {
    file mkdir $folder
    set columns {}
    for {set code 0} {$code < 8} {incr code} {
        lassign [band_sweep [expr {20e3 + 5e3 * $code}] 3.0] frequencies gains
        lappend columns $gains
    }
    set rows {}
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set f [lindex $frequencies $index]
        lappend rows "$f $f [lmap column $columns {lindex $column $index}]"
    }
    write_rows [file join $folder vga_ac.dat] $rows
    set rows {}
    for {set k 0} {$k <= 600} {incr k} {
        set x [expr {$k * 1e-3}]
        set y [expr {3.0 * ($x - 5.0 * $x ** 3) + 0.004}]
        lappend rows "$x $x [lrepeat 8 $y]"
    }
    write_rows [file join $folder vga_transfer.dat] $rows
    lassign [synthetic_if 0.08 -3.0 0.0 60e6] times input output
    set rows {}
    foreach t $times x $input y $output {
        lappend rows "$t [string repeat "$x $y " 8]"
    }
    write_rows [file join $folder vga_tran.dat] $rows
    write_rows [file join $folder vga_tran.par] [list "fif = $frequency" {if_level = 0.08} {if_settle = 1} {if_periods = 1}]
}

proc vga_tables {folder} {
    lmap name {ac.dat transfer.dat tran.dat tran.par} {file join $folder vga_$name}
}

test vga-1 {the odd terms come from the IF, the offset and the reach from the DC sweep, the corner per code} -body {
    set folder [file join $scratch vga]
    synthetic_vga $folder 15.42e6
    set fits [modelfit::vga {*}[vga_tables $folder] 15.42e6]
    set fit [dict get $fits 5]
    # The DC curve is 1.5 dB down at 0.1781 V, where 1 - 5 x^2 = 10^(-1.5/20).
    list [near [dict get $fit cubic] -3.0 0.01] [near [dict get $fit offset] 0.004 1e-9] [near [dict get $fit pole] 60e6 0.3e6] \
        [near [dict get $fit limit] 0.1781 0.0015] [near [dict get $fit gain] 3.0 1e-3] \
        [near [dict get $fit highpass] 45e3 225.0] [near [dict get $fits 0 highpass] 20e3 100.0] [near [dict get $fits 7 highpass] 55e3 275.0]
} -result {1 1 1 1 1 1 1 1}

test vga-2 {a transient at another frequency than the IF fails} -body {
    set folder [file join $scratch vga_other]
    synthetic_vga $folder 27.6e6
    modelfit::vga {*}[vga_tables $folder] 15.42e6
} -returnCodes error -match glob -result {*not at the IF*}

test vga-3 {a missing transient or transfer fails} -body {
    set folder [file join $scratch vga_missing]
    synthetic_vga $folder 15.42e6
    file delete [file join $folder vga_tran.dat]
    set first [list [catch {modelfit::vga {*}[vga_tables $folder] 15.42e6} message] $message]
    synthetic_vga $folder 15.42e6
    file delete [file join $folder vga_transfer.dat]
    concat $first [catch {modelfit::vga {*}[vga_tables $folder] 15.42e6} message] $message
} -match glob -result {1 {no data file*vga_tran.dat} 1 no data file*vga_transfer.dat}

test vga-4 {a code whose response has no servo corner fails, and names the code} -body {
    set folder [file join $scratch vga_flat]
    synthetic_vga $folder 15.42e6
    lassign [band_sweep 0 3.0] frequencies gains
    set channel [open [file join $folder vga_ac.dat]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows [lmap line $lines g $gains {join [lreplace $line 5 5 $g]}]
    write_rows [file join $folder vga_ac.dat] $rows
    modelfit::vga {*}[vga_tables $folder] 15.42e6
} -returnCodes error -match glob -result {*code 3: *no servo corner}

# FRONT END

# A chain run as the fit reads it: the buffer at gain 0.8 with a one-pole track of 5 GHz into
# C1, which holds 1.05 times the tracked level and then creeps up by 1 % a nanosecond, rank 2
# copying C1 with gain 0.9 while p2b is low, p1 high from 1 ns after each clock rise to 0.28 ns
# after each fall, and p2b low from 0.69 ns to 8.35 ns after each p1 fall.
proc synthetic_chain {path} {
    global pi
    set fclk 60e6
    set fin 1575.42e6
    set period [expr {1.0 / $fclk}]
    set tck 1e-9
    set amplitude 0.01
    set ratio [expr {$fin / 5e9}]
    set magnitude [expr {1.0 / hypot(1.0, $ratio)}]
    set lag [expr {atan($ratio)}]
    set rows {}
    set held 0.0
    set copied 0.0
    set held_at 0.0
    for {set n 0} {$n <= 18500} {incr n} {
        set t [expr {$n * 20e-12}]
        set k [expr {floor(($t - $tck) / $period)}]
        set phase [expr {$t - $tck - $k * $period}]
        set rise 1e-9
        set fall [expr {$period / 2.0 + 0.28e-9}]
        set tracking [expr {$phase >= $rise && $phase < $fall}]
        set since_fall [expr {$phase >= $fall ? $phase - $fall : $phase + $period - $fall}]
        set copying [expr {$since_fall >= 0.69e-9 && $since_fall < 8.35e-9}]
        set input [expr {$amplitude * sin(2.0 * $pi * $fin * $t)}]
        set buffer [expr {0.8 * $input}]
        set steady [expr {0.8 * $magnitude * $amplitude * sin(2.0 * $pi * $fin * $t - $lag)}]
        if {$tracking} {
            set rank1 $steady
            set held [expr {1.05 * $steady}]
            set held_at $t
        } else {
            set rank1 [expr {$held * (1.0 + 1e7 * ($t - $held_at))}]
        }
        if {$copying} {
            set copied [expr {0.9 * $rank1}]
        }
        set p1 [expr {$tracking ? 1.2 : 0.0}]
        set p2b [expr {$copying ? 0.0 : 1.2}]
        lappend rows [format "%.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e" $t \
            [expr {$input / 2}] [expr {-$input / 2}] [expr {$buffer / 2}] [expr {-$buffer / 2}] \
            [expr {$rank1 / 2 + 0.3}] [expr {-$rank1 / 2 + 0.3}] [expr {$copied / 2 + 0.8}] [expr {-$copied / 2 + 0.8}] $p1 $p2b]
    }
    write_rows $path $rows
}

test frontend-1 {buffer gain, track pole, hold gain read at the rank-2 copy, and rank-2 gain} -setup {
    set data [file join $scratch frontend.dat]
    set parameters [file join $scratch frontend.par]
    synthetic_chain $data
    write_rows $parameters {{fclk = 6e7} {fin = 1.57542e9} {tck = 1e-9} {tstart = 1.01e-7} {nwin = 16}}
} -body {
    set front [modelfit::frontend $data $parameters]
    # The copy is read as p2b rises, 8.35 ns after p1 falls, where C1 has crept up by 8.35 %.
    list [near [dict get $front unloaded_gain] 0.8 1e-3] [near [dict get $front buffer_gain] 0.8 2e-3] \
        [near [dict get $front track_pole] 5e9 0.1e9] [near [dict get $front hold_gain] [expr {1.05 * 1.0835}] 0.01] \
        [near [dict get $front rank2_gain] 0.9 0.005] [near [dict get $front rank2_level] 0.8 1e-9] \
        [near [dict get $front sample_delay] 0.28e-9 0.02e-9] [near [dict get $front transfer_delay] 0.69e-9 0.02e-9]
} -result {1 1 1 1 1 1 1 1}

# OFFSET SERVO

test band-1 {gain, corner and pole of a band-pass VGA, at two corners} -body {
    set found {}
    foreach corner {20e3 250e3} {
        lassign [band_sweep $corner] frequencies gains
        set fit [modelfit::band $frequencies $gains 15.42e6]
        lappend found [near [dict get $fit gain] 30.0 0.01] [near [dict get $fit highpass] $corner [expr {0.005 * $corner}]] \
            [near [dict get $fit pole] 60e6 0.3e6]
    }
    set found
} -result {1 1 1 1 1 1}

test band-2 {a VGA without a servo has no corner, and the fit fails} -body {
    lassign [band_sweep 0] frequencies gains
    modelfit::band $frequencies $gains 15.42e6
} -returnCodes error -match glob -result {*no servo corner}

test band-3 {a sweep that does not end at the IF fails} -body {
    lassign [band_sweep 20e3] frequencies gains
    modelfit::band [lrange $frequencies 0 end-1] [lrange $gains 0 end-1] 15.42e6
} -returnCodes error -match glob -result {*not at the IF*}

# PARAMETER FILE

test parameters-1 {what is written is read back} -body {
    set path [file join $scratch written.par]
    set parameters [modelfit::read_parameters [file join $here cases model_closed_form.par]]
    dict set parameters track_pole 4.567e9
    modelfit::write_parameters $path $parameters
    set back [modelfit::read_parameters $path]
    list [dict size $back] [near [dict get $back track_pole] 4.567e9 1.0] [near [dict get $back vga_gain_7] 30.0 1e-9]
} -result {64 1 1}

test parameters-2 {a missing file fails} -body {
    modelfit::read_parameters [file join $scratch none.par]
} -returnCodes error -match glob -result {no parameter file*}

test parameters-3 {a file without one of the names fails} -body {
    modelfit::read_parameters [file join $here cases model_missing.par]
} -returnCodes error -match glob -result {*names no vga_pole_3}

test parameters-4 {a garbled value fails} -body {
    modelfit::read_parameters [file join $here cases model_garbled.par]
} -returnCodes error -match glob -result {*vga_limit_5 is not a number}

test parameters-5 {a name given twice fails} -body {
    modelfit::read_parameters [file join $here cases model_twice.par]
} -returnCodes error -match glob -result {*names vga_pole_2 twice}

test parameters-6 {a set short of a name is not written} -body {
    set parameters [modelfit::read_parameters [file join $here cases model_closed_form.par]]
    modelfit::write_parameters [file join $scratch short.par] [dict remove $parameters hold_gain]
} -returnCodes error -match glob -result {*not the model's set}

# SIMULATOR AGREEMENT

test agreement-1 {tables that differ beyond rounding fail, in both orders} -body {
    set first [file join $scratch first.dat]
    set second [file join $scratch second.dat]
    write_rows $first {{0 0.5 -0.5} {1 0.25 -0.25}}
    write_rows $second {{0 0.5 -0.5} {1 0.2500001 -0.2500001}}
    list [catch {modelfit::check_agreement $first $second 3}] [catch {modelfit::check_agreement $second $first 3}] \
        [modelfit::check_agreement $first $first 3]
} -result {1 1 0.0}

# THE MODEL IN ICARUS

set icarus [file join $scratch bloss.vvp]
exec iverilog -g2012 -o $icarus [file join $here .. model bloss.sv] [file join $here .. model bloss_tb.sv]

proc closed_form_gain {parameters code} {
    global pi
    set fin 1575.42e6
    set fclk 60e6
    set ifreq [conversion::alias $fin $fclk]
    set x [expr {$pi * $ifreq / $fclk}]
    set front [modelfit::front_gain $parameters $fin]
    set vga [expr {[dict get $parameters vga_gain_$code] / hypot(1.0, $ifreq / [dict get $parameters vga_pole_$code])}]
    return [signal::db [expr {$front * $vga * sin($x) / $x}] 1.0]
}

test icarus-1 {the model's IF gain is the product of its gains, the hold's sinc and the VGA pole} -body {
    set path [file join $here cases model_closed_form.par]
    set parameters [modelfit::read_parameters $path]
    set run {fclk 60e6 fin 1575.42e6 tck 1e-9 tstart 1.01e-7 nwin 8}
    set figures {}
    foreach code {7 1} {
        lassign [modelfit::waveform [list vvp -n $icarus] [file join $scratch code_$code] $path $code 10e-3 $run] data parameter_file
        set measured [conversion::figures $data $parameter_file]
        lappend figures [near [dict get $measured gain_db] [closed_form_gain $parameters $code] 0.01] \
            [near [dict get $measured output_offset_mv] 5.0 0.01]
    }
    set figures
} -result {1 1 1 1}

test icarus-2 {a parameter file short of a name stops the model} -body {
    modelfit::waveform [list vvp -n $icarus] [file join $scratch missing] [file join $here cases model_missing.par] 7 10e-3 \
        {fclk 60e6 fin 1575.42e6 tck 1e-9 tstart 1.01e-7 nwin 8}
} -returnCodes error -match glob -result {*names no vga_pole_3*}

test icarus-3 {a garbled parameter file stops the model} -body {
    modelfit::waveform [list vvp -n $icarus] [file join $scratch garbled] [file join $here cases model_garbled.par] 7 10e-3 \
        {fclk 60e6 fin 1575.42e6 tck 1e-9 tstart 1.01e-7 nwin 8}
} -returnCodes error -match glob -result {*garbled line at vga_limit_5*}

test icarus-4 {a parameter file with a name twice stops the model} -body {
    modelfit::waveform [list vvp -n $icarus] [file join $scratch twice] [file join $here cases model_twice.par] 7 10e-3 \
        {fclk 60e6 fin 1575.42e6 tck 1e-9 tstart 1.01e-7 nwin 8}
} -returnCodes error -match glob -result {*vga_pole_2 is given twice*}

# en low from 0.5 to 1 us with a wake-up time of 2 us: the output is zero from 0.5 to 3 us and
# carries the same IF swing before and after.
proc swing {times values from to} {
    set largest 0.0
    foreach t $times v $values {
        if {$t >= $from && $t < $to} {
            set largest [expr {max($largest, abs($v))}]
        }
    }
    return $largest
}

test enable-1 {with en low and for the wake-up time after it rises the output is zero, and the swing returns after} -body {
    set data [file join $scratch sleep.dat]
    modelfit::simulate [list vvp -n $icarus] [file join $scratch sleep.log] [dict create \
        parameters [file join $here cases model_closed_form.par] mode wave out $data code 7 \
        amplitude 10e-3 frequency 1575.42e6 fclk 60e6 tck 1e-9 start 0.1e-6 stop 3.6e-6 step 0.5e-9 \
        sleep_from 0.5e-6 sleep_until 1e-6]
    lassign [signal::read_table $data 5] times rfp rfn ifp ifn
    set before [swing $times $ifp 0.2e-6 0.5e-6]
    set after [swing $times $ifp 3.2e-6 3.6e-6]
    list [expr {$before > 0.05}] [swing $times $ifp 0.5e-6 3e-6] [near [expr {$after / $before}] 1.0 0.02]
} -result {1 0.0 1}

test enable-2 {a power-down window with one end only stops the model} -body {
    modelfit::simulate [list vvp -n $icarus] [file join $scratch sleep_half.log] [dict create \
        parameters [file join $here cases model_closed_form.par] mode wave out [file join $scratch sleep_half.dat] code 7 \
        amplitude 10e-3 frequency 1575.42e6 fclk 60e6 tck 1e-9 start 0.1e-6 stop 0.2e-6 step 1e-9 sleep_from 0.5e-6]
} -returnCodes error -match glob -result {*go together*}

# Reads at the top code with and without jitter. The VGA output at each read is the last
# sample's level within 1 %, so the difference of the two runs is the slope of the held carrier
# times each draw: rms = gain * front * amplitude * 2 pi fin * sigma / sqrt(2).
proc jitter_reads {name sigma seed} {
    global icarus here scratch
    set data [file join $scratch $name.dat]
    modelfit::simulate [list vvp -n $icarus] [file join $scratch $name.log] [dict create \
        parameters [file join $here cases model_closed_form.par] mode reads out $data code 7 \
        amplitude 0.1 frequency 1575.42e6 fclk 60e6 tck 1e-9 start 1.01e-7 count 1024 \
        read_early 0.3e-9 jitter $sigma seed $seed]
    return [lindex [signal::read_table $data 3] 1]
}

test jitter-1 {the clock jitter's rms is the sigma given, and a seed repeats its draws} -body {
    global pi
    set clean [jitter_reads clean 0 1]
    set first [jitter_reads first 2e-12 1]
    set again [jitter_reads again 2e-12 1]
    set other [jitter_reads other 2e-12 2]
    set sum 0.0
    foreach a $first b $clean {
        set sum [expr {$sum + (2.0 * ($a - $b)) ** 2}]
    }
    set rms [expr {sqrt($sum / [llength $clean])}]
    set parameters [modelfit::read_parameters [file join $here cases model_closed_form.par]]
    set expected [expr {30.0 * [modelfit::front_gain $parameters 1575.42e6] * 0.1 * 2.0 * $pi * 1575.42e6 * 2e-12 / sqrt(2.0)}]
    list [near [expr {$rms / $expected}] 1.0 0.1] [expr {$first eq $again}] [expr {$first ne $other}]
} -result {1 1 1}

# The servo at 100 kHz on every code: the output offset is gone, and a carrier 100 kHz above
# the 26th clock harmonic reads 3 dB down against the model without it. The reads begin 20 us
# in, twelve time constants of the corner after the tone starts.
proc servo_reads {name parameter_file} {
    global icarus here scratch
    set data [file join $scratch $name.dat]
    modelfit::simulate [list vvp -n $icarus] [file join $scratch $name.log] [dict create \
        parameters [file join $here cases $parameter_file] mode reads out $data code 7 \
        amplitude 0.01 frequency [expr {26 * 60e6 + 100e3}] fclk 60e6 tck 1e-9 start 20e-6 count 1200 \
        read_early 0.3e-9 jitter 0 seed 1]
    lassign [signal::read_table $data 3] times ifp ifn
    set fit [signal::fit_tones $times [signal::difference $ifp $ifn] {100e3}]
    return [list [lindex [dict get $fit amplitudes] 0] [dict get $fit dc]]
}

test servo-1 {the servo's corner takes the output offset away and the tone at its corner 3 dB down} -body {
    lassign [servo_reads plain model_closed_form.par] plain_amplitude plain_offset
    lassign [servo_reads servo model_servo.par] servo_amplitude servo_offset
    list [near [expr {$servo_amplitude / $plain_amplitude}] [expr {sqrt(0.5)}] 0.005] \
        [near $plain_offset 5e-3 0.2e-3] [near $servo_offset 0.0 0.05e-3]
} -result {1 1 1}

test servo-3 {the offset of the clocked ranks appears at the output and decays with the corner, the VGA's own does not} -body {
    # rank2_offset 1 mV at gain 30 and vga_offset 5 mV, corner 100 kHz, no carrier
    set path [file join $scratch servo_offset.par]
    set parameters [modelfit::read_parameters [file join $here cases model_servo.par]]
    dict set parameters rank2_offset 1e-3
    modelfit::write_parameters $path $parameters
    set data [file join $scratch servo_offset.dat]
    modelfit::simulate [list vvp -n $icarus] [file join $scratch servo_offset.log] [dict create \
        parameters $path mode reads out $data code 7 amplitude 0.0 frequency 1575.42e6 fclk 60e6 \
        tck 1e-9 start 0.2e-6 count 301 read_early 0.3e-9 jitter 0 seed 1]
    lassign [signal::read_table $data 3] times ifp ifn
    set first [expr {[lindex $ifp 0] - [lindex $ifn 0]}]
    set last [expr {[lindex $ifp end] - [lindex $ifn end]}]
    # The first rank-2 step falls within the first clock period, near 10 ns.
    set expected [expr {30e-3 * exp(-2.0 * $pi * 1e5 * ([lindex $times 0] - 10e-9))}]
    list [near $first $expected 0.3e-3] [near [expr {$last / $first}] [expr {exp(-2.0 * $pi * 1e5 * ([lindex $times end] - [lindex $times 0]))}] 1e-3]
} -result {1 1}

test servo-2 {a corner at the VGA pole stops the model} -setup {
    set path [file join $scratch servo_pole.par]
    set parameters [modelfit::read_parameters [file join $here cases model_closed_form.par]]
    dict set parameters vga_highpass_3 [dict get $parameters vga_pole_3]
    modelfit::write_parameters $path $parameters
} -body {
    modelfit::waveform [list vvp -n $icarus] [file join $scratch servo_pole] $path 7 10e-3 \
        {fclk 60e6 fin 1575.42e6 tck 1e-9 tstart 1.01e-7 nwin 8}
} -returnCodes error -match glob -result {*code 3 needs a high-pass corner*}

test l2c-1 {the L2C tone is coherent with the 4096 reads, and its reads carry the closed-form gain at 27.6 MHz} -body {
    set folder [file join $scratch l2c]
    file mkdir $folder
    set path [file join $here cases model_closed_form.par]
    set run {fclk 60e6 fin 1575.42e6 tck 1e-9 tstart 1.01e-7 nwin 8}
    lassign [model_sfdr::reads $folder l2c [dict create icarus [list vvp -n $icarus]] {icarus} $path $run 1227.6e6 1885] data parameter_file
    set figures [conversion::sfdr $data $parameter_file]
    set fin [dict get [signal::read_parameters $parameter_file {fclk fin tck tstart nsamples}] fin]
    # Once-a-period reads late in the hold carry no hold sinc, and the VGA has settled by then.
    set parameters [modelfit::read_parameters $path]
    set expected [expr {1e3 * 0.1 * [modelfit::front_gain $parameters $fin] * 2.0}]
    list [near $fin 1227.6123046875e6 1.0] [near [dict get $figures output_mv] $expected [expr {0.01 * $expected}]] \
        [expr {[dict get $figures sfdr_db] > 30}]
} -result {1 1 1}

# BENCHES

test main-1 {without signoff's environment the benches fail} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    set codes [list [catch model::main message] [catch model_sfdr::main other]]
    array set env $saved
    list {*}$codes $message
} -match glob -result {1 1 {SIGNOFF_HEADER is not set*}}

test figure-1 {one printed figure is read, and a missing, repeated or garbled one fails} -body {
    set log [file join $scratch figure.log]
    set channel [open $log w]
    puts $channel "Note: text\nwake_offset_settle_us = 1.25\nwake_acquire_us = 1.5\ntwice = 1\ntwice = 2\nbad = nan"
    close $channel
    list [decks::figure $log wake_offset_settle_us] [decks::figure $log wake_acquire_us] \
        [catch {decks::figure $log wake} m1] $m1 [catch {decks::figure $log twice} m2] [catch {decks::figure $log bad} m3] \
        [catch {decks::figure [file join $scratch none.log] x} m4] $m4
} -match glob -result {1.25 1.5 1 {*prints no wake} 1 1 1 {no simulation log *}}

test body-1 {an insert goes before its line, includes become absolute, and a missing line fails} -body {
    set body [decks::body [file join $here .. benches l1.sp] {.control {.param nwin=8}}]
    set lines [split $body \n]
    set insert [lsearch -exact $lines {.param nwin=8}]
    set control [lsearch -exact $lines {.control}]
    set front [decks::body [file join $here .. benches model frontend.sp]]
    set include [lindex [split $front \n] [lsearch -glob [split $front \n] {.include *}]]
    list [expr {$insert >= 0 && $insert + 1 == $control}] [file exists [lindex $include 1]] \
        [catch {decks::body [file join $here .. benches l1.sp] {nosuchline {* text}}} message] $message
} -match glob -result {1 1 1 {*has no line 'nosuchline'*}}

removeDirectory model_scratch
cleanupTests
