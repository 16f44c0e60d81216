source [file join [file dirname [info script]] .. lib conversion.tcl]
source [file join [file dirname [info script]] .. lib folding.tcl]

# Tables for the datasheet's plots, from the run folders of a sign-off run:
#   tclsh plotdata.tcl sfdr RUN OUT       spectrum of the reads of an sfdr or model_sfdr run
#   tclsh plotdata.tcl noise RUN OUT      tracking-path noise at each alias, input-referred

# Bin frequency (MHz) and power below the signal bin (dB), one line a bin, DC left out.
proc spectrum_table {samples rate signal_bin} {
    set powers [signal::bin_powers $samples]
    set count [llength $samples]
    set carrier [lindex $powers $signal_bin]
    set lines {}
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        set power [expr {max([lindex $powers $bin], 1e-30 * $carrier)}]
        lappend lines [format "%.6f %.3f" [expr {$bin * $rate / $count / 1e6}] [expr {10.0 * log10($power / $carrier)}]]
    }
    return $lines
}

proc sfdr_table {folder} {
    set run [signal::read_parameters [file join $folder sfdr.par] {fclk fin tck tstart nsamples}]
    dict with run {}
    lassign [signal::read_table [file join $folder sfdr.dat] 3] times ifp ifn
    signal::check_times $times
    set count [expr {int(round($nsamples))}]
    lassign [conversion::reads $times [signal::difference $ifp $ifn] $tck $fclk $tstart $count] - samples
    set bin [expr {int(round([conversion::alias $fin $fclk] / $fclk * $count))}]
    return [spectrum_table $samples $fclk $bin]
}

# Alias frequency (GHz), the density that reaches C1 from there referred to the buffer input
# (nV/rtHz), and the running sum of those powers up to that alias, as a root (nV/rtHz).
proc noise_table {folder} {
    set run [signal::read_parameters [file join $folder noise.par] {g1}]
    set g1 [dict get $run g1]
    set points {}
    foreach sweep {1 2} {
        lassign [signal::read_table [file join $folder noise_track$sweep.dat] 3] frequencies track -
        lassign [folding::read_curve [file join $folder noise_buffer$sweep.dat]] buffer_f buffer
        folding::same_grid $frequencies $buffer_f "track response and buffer noise, sweep $sweep"
        foreach f $frequencies h $track v $buffer {
            lappend points [list $f [expr {$v * $v * $h / ($g1 * $g1)}]]
        }
    }
    set lines {}
    set sum 0.0
    foreach point [lsort -real -index 0 $points] {
        lassign $point f power
        set sum [expr {$sum + $power}]
        lappend lines [format "%.6f %.4f %.4f" [expr {$f / 1e9}] [expr {sqrt($power) * 1e9}] [expr {sqrt($sum) * 1e9}]]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv kind folder output
    switch -- $kind {
        sfdr { set lines [sfdr_table $folder] }
        noise { set lines [noise_table $folder] }
        default { error "unknown plot table '$kind': sfdr or noise" }
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
}
