source [file join [file dirname [info script]] lib modelfit.tcl]

namespace eval model_sfdr {
    variable code 0
    variable amplitude 100e-3  ;# rfp minus rfn, peak
    variable samples 4096
    variable bin 1057          ;# of the IF, coherent
    variable jitter 2e-12      ;# rms
    variable seed 1
    variable nsettle 6
}

# The model read once a period in both simulators. Writes sfdr.dat (time, ifp, ifn) and
# sfdr.par in folder and returns their paths.
proc model_sfdr::reads {folder commands parameter_path run} {
    variable code
    variable amplitude
    variable samples
    variable bin
    variable jitter
    variable seed
    variable nsettle
    set fclk [dict get $run fclk]
    set tck [dict get $run tck]
    set harmonic [expr {round([dict get $run fin] / $fclk)}]
    set fin [expr {$fclk * ($harmonic + double($bin) / $samples)}]
    set tstart [expr {$tck + $nsettle / $fclk}]
    set tables {}
    foreach simulator {verilator icarus} {
        set data [file join $folder [expr {$simulator eq "verilator" ? "sfdr.dat" : "sfdr_icarus.dat"}]]
        modelfit::simulate [dict get $commands $simulator] [file join $folder $simulator.log] [dict create \
            parameters $parameter_path mode reads out $data code $code amplitude $amplitude \
            frequency $fin fclk $fclk tck $tck start $tstart count $samples \
            read_early $conversion::read_early jitter $jitter seed $seed]
        lappend tables $data
    }
    puts [format "Icarus and Verilator differ by at most %.2g of full scale" [modelfit::check_agreement {*}$tables 3]]
    file delete [lindex $tables 1]
    set parameter_file [file join $folder sfdr.par]
    set channel [open $parameter_file w]
    foreach name {fclk fin tck tstart} {
        puts $channel [format "%s = %.12e" $name [set $name]]
    }
    puts $channel "nsamples = $samples"
    close $channel
    return [list [lindex $tables 0] $parameter_file]
}

proc model_sfdr::main {} {
    set environment [decks::environment]
    dict with environment {}
    set parameter_path [file join $folder model.par]
    set fit [modelfit::fit_corner $folder $header $netlist $parameter_path]
    set commands [modelfit::build [file join $folder build]]
    lassign [reads $folder $commands $parameter_path [dict get $fit run]] data parameter_file
    signal::report [conversion::sfdr $data $parameter_file] {sfdr_db output_mv}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model_sfdr::main message]} {
        puts stderr "model_sfdr: $message"
        exit 1
    }
}
