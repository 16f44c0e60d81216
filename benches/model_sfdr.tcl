source [file join [file dirname [info script]] lib modelfit.tcl]

namespace eval model_sfdr {
    variable code 0
    variable samples 4096
    variable jitter 2e-12      ;# rms
    variable seed 1
    variable nsettle 6
    variable gain_amplitude 10e-3 ;# rfp minus rfn, peak, as in l1
    # Each band's carrier and the IF bin of its coherent tone. Both bins are odd, so prime to
    # the 4096 reads, and every read falls on its own phase of the tone.
    variable bands {
        l1 {carrier 1575.42e6 bin 1057}
        l2c {carrier 1227.6e6 bin 1885}
    }
}

# The model read once a period at a coherent tone near the band's carrier, in the given
# simulators, which must agree. Writes NAME.dat (time, ifp, ifn) of the first simulator and
# NAME.par in folder and returns their paths.
proc model_sfdr::reads {folder name commands simulators parameter_path run carrier bin} {
    variable code
    variable samples
    variable jitter
    variable seed
    variable nsettle
    set fclk [dict get $run fclk]
    set tck [dict get $run tck]
    set harmonic [expr {round($carrier / $fclk)}]
    set fin [expr {$fclk * ($harmonic + double($bin) / $samples)}]
    set tstart [expr {$tck + $nsettle / $fclk}]
    set tables {}
    # The first simulator's table keeps the plain name, which make plots reads.
    foreach simulator $simulators {
        set data [file join $folder [expr {$simulator eq [lindex $simulators 0] ? "$name.dat" : "${name}_$simulator.dat"}]]
        modelfit::simulate [dict get $commands $simulator] [file join $folder ${name}_$simulator.log] [dict create \
            parameters $parameter_path mode reads out $data code $code amplitude $modelfit::sfdr_amplitude \
            frequency $fin fclk $fclk tck $tck start $tstart count $samples \
            read_early $conversion::read_early jitter $jitter seed $seed]
        lappend tables $data
    }
    if {[llength $tables] > 1} {
        puts [format "%s: Icarus and Verilator differ by at most %.2g of full scale" $name [modelfit::check_agreement {*}$tables 3]]
        file delete {*}[lrange $tables 1 end]
    }
    set parameter_file [file join $folder $name.par]
    set channel [open $parameter_file w]
    foreach parameter {fclk fin tck tstart} {
        puts $channel [format "%s = %.12e" $parameter [set $parameter]]
    }
    puts $channel "nsamples = $samples"
    close $channel
    return [list [lindex $tables 0] $parameter_file]
}

proc model_sfdr::main {} {
    variable bands
    variable gain_amplitude
    set environment [decks::environment]
    dict with environment {}
    set parameter_path [file join $folder model.par]
    set fit [modelfit::fit_corner $folder $header $netlist $parameter_path]
    set commands [modelfit::build [file join $folder build]]
    set run [dict get $fit run]

    # SFDR
    # The L1 tone in both simulators, the L2C tone in Verilator alone.
    lassign [reads $folder sfdr $commands {verilator icarus} $parameter_path $run [dict get $bands l1 carrier] [dict get $bands l1 bin]] data parameter_file
    set figures [conversion::sfdr $data $parameter_file]
    lassign [reads $folder sfdr_l2c $commands {verilator} $parameter_path $run [dict get $bands l2c carrier] [dict get $bands l2c bin]] data parameter_file
    set l2c [conversion::sfdr $data $parameter_file]
    dict set figures sfdr_l2c_db [dict get $l2c sfdr_db]
    dict set figures output_l2c_mv [dict get $l2c output_mv]

    # TOP-CODE GAIN
    # In the l1 form at each band's carrier, the window of the front-end run
    foreach band {l1 l2c} figure {gain_db gain_l2c_db} {
        set carrier_run [dict replace $run fin [dict get $bands $band carrier]]
        lassign [modelfit::waveform [dict get $commands verilator] [file join $folder gain_$band] $parameter_path 7 $gain_amplitude $carrier_run] data parameter_file
        dict set figures $figure [dict get [conversion::figures $data $parameter_file] gain_db]
    }
    dict set figures wake_us [expr {1e6 * [dict get $fit parameters wake_time]}]
    signal::report $figures {sfdr_db output_mv sfdr_l2c_db output_l2c_mv gain_db gain_l2c_db wake_us}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model_sfdr::main message]} {
        puts stderr "model_sfdr: $message"
        exit 1
    }
}
