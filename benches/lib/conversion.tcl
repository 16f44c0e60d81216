package require Tcl 8.6
source [file join [file dirname [info script]] signal.tcl]

namespace eval conversion {
    variable read_early 0.3e-9   ;# read this long before the clock falls, late in the rank-2 hold
    variable fit_step 0.25e-9    ;# grid for the output fits, well above the VGA pole
    variable image_order 4       ;# held images and clock harmonics fitted beside the IF
}

# The IF that the carrier lands on: its distance to the nearest clock harmonic.
proc conversion::alias {carrier rate} {
    return [expr {abs($carrier - round($carrier / $rate) * $rate)}]
}

# The output read once a clock period late in the rank-2 hold, count reads from the first
# clock period that starts at or after start. Returns {times values}.
proc conversion::reads {times output tck rate start count} {
    variable read_early
    set period [expr {1.0 / $rate}]
    set first [expr {int(ceil(($start - $tck) / $period - 1e-6))}]
    set read_times {}
    set reads {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$tck + ($first + $k) * $period + $period / 2.0 - $read_early}]
        lappend read_times $t
        lappend reads [signal::value_at $times $output $t]
    }
    return [list $read_times $reads]
}

# Figures of one l1-type run: a dict of gain_db, gain_read_db, if_mhz, input_mv,
# output_offset_mv, output_start_mv, rf_drift_pct. output_start_mv is the differential output at
# the first point of the record, the operating point before the clock runs.
# Columns of the data: time, rfp, rfn, ifp, ifn.
proc conversion::figures {data_path parameter_path} {
    variable fit_step
    variable image_order
    set run [signal::read_parameters $parameter_path {fclk fin tck tstart nwin}]
    dict with run {}
    lassign [signal::read_table $data_path 5] times rfp rfn ifp ifn
    signal::check_times $times
    set period [expr {1.0 / $fclk}]
    set count [expr {int(round($nwin))}]
    set tend [expr {$tstart + $count * $period}]
    if {$count < 4} {
        error "a window of $count clock periods is too short"
    }
    if {[lindex $times 0] > $tstart || [lindex $times end] < $tend} {
        error "the record does not cover the window $tstart to $tend"
    }
    set ifreq [alias $fin $fclk]

    # INPUT AMPLITUDE
    set input_times {}
    set input {}
    set early_times {}
    set early {}
    set late_times {}
    set late {}
    set middle [expr {($tstart + $tend) / 2.0}]
    foreach t $times p $rfp n $rfn {
        if {$t < $tstart || $t > $tend} continue
        set v [expr {$p - $n}]
        lappend input_times $t
        lappend input $v
        if {$t < $middle} {
            lappend early_times $t
            lappend early $v
        } else {
            lappend late_times $t
            lappend late $v
        }
    }
    set amplitude_in [signal::tone_amplitude $input_times $input $fin]
    set amplitude_early [signal::tone_amplitude $early_times $early $fin]
    set amplitude_late [signal::tone_amplitude $late_times $late $fin]

    # CONTINUOUS OUTPUT
    set output [signal::difference $ifp $ifn]
    set points [expr {int(floor(($tend - $tstart) / $fit_step)) + 1}]
    set grid {}
    for {set k 0} {$k < $points} {incr k} {
        lappend grid [expr {$tstart + $k * $fit_step}]
    }
    set held [signal::resample $times $output $tstart $fit_step $points]
    set fit [signal::fit_tones $grid $held [signal::held_tones $ifreq $fclk $image_order]]
    set amplitude_out [lindex [dict get $fit amplitudes] 0]
    set measured [signal::held_frequency $grid $held $fclk 1e6 [expr {$fclk / 2.0 - 1e6}] $image_order]

    # ONCE-A-PERIOD READS
    lassign [reads $times $output $tck $fclk $tstart $count] read_times reads
    set amplitude_read [signal::tone_amplitude $read_times $reads $ifreq]

    return [dict create \
        gain_db [signal::db $amplitude_out $amplitude_in] \
        gain_read_db [signal::db $amplitude_read $amplitude_in] \
        if_mhz [expr {$measured / 1e6}] \
        input_mv [expr {$amplitude_in * 1e3}] \
        output_offset_mv [expr {[dict get $fit dc] * 1e3}] \
        output_start_mv [expr {([lindex $ifp 0] - [lindex $ifn 0]) * 1e3}] \
        rf_drift_pct [expr {100.0 * ($amplitude_late - $amplitude_early) / $amplitude_in}]]
}

# SFDR of an sfdr run: nsamples reads of a coherent tone. Columns: time, ifp, ifn.
proc conversion::sfdr {data_path parameter_path} {
    set run [signal::read_parameters $parameter_path {fclk fin tck tstart nsamples}]
    dict with run {}
    lassign [signal::read_table $data_path 3] times ifp ifn
    signal::check_times $times
    set count [expr {int(round($nsamples))}]
    set cycles [expr {[alias $fin $fclk] / $fclk * $count}]
    set bin [expr {int(round($cycles))}]
    if {abs($cycles - $bin) > 1e-6 || $bin < 1} {
        error "the tone is not coherent: [format %.6f $cycles] cycles in $count samples"
    }
    lassign [reads $times [signal::difference $ifp $ifn] $tck $fclk $tstart $count] read_times samples
    set amplitude [signal::tone_amplitude $read_times $samples [alias $fin $fclk]]
    return [dict create sfdr_db [signal::sfdr_db $samples $bin] output_mv [expr {$amplitude * 1e3}]]
}

# Largest gate-source and gate-drain voltage over the window of an l1-type run, across devices
# given as a dict of name -> {gate drain source}. The data columns are time and then the nodes
# named in order; vss is ground. Returns a dict of gate_source_v, gate_drain_v and the devices
# that set them.
proc conversion::gate_stress {data_path parameter_path nodes devices} {
    set run [signal::read_parameters $parameter_path {fclk tstart nwin}]
    dict with run {}
    set columns [signal::read_table $data_path [expr {[llength $nodes] + 1}]]
    set times [lindex $columns 0]
    signal::check_times $times
    set tend [expr {$tstart + round($nwin) / $fclk}]
    if {[lindex $times 0] > $tstart || [lindex $times end] < $tend} {
        error "the record does not cover the window $tstart to $tend"
    }
    set voltage [dict create vss [lrepeat [llength $times] 0.0]]
    foreach node $nodes column [lrange $columns 1 end] {
        dict set voltage $node $column
    }
    set worst [dict create gate_source_v -Inf gate_drain_v -Inf]
    dict for {device terminals} $devices {
        foreach terminal $terminals {
            if {![dict exists $voltage $terminal]} {
                error "device $device: no node $terminal in the data"
            }
        }
        lassign $terminals gate drain source
        foreach figure {gate_source_v gate_drain_v} other [list $source $drain] {
            set most 0.0
            foreach t $times g [dict get $voltage $gate] x [dict get $voltage $other] {
                if {$t >= $tstart && $t <= $tend && abs($g - $x) > $most} {
                    set most [expr {abs($g - $x)}]
                }
            }
            if {$most > [dict get $worst $figure]} {
                dict set worst $figure $most
                dict set worst ${figure}_device $device
            }
        }
    }
    return $worst
}

package provide conversion 1.0
