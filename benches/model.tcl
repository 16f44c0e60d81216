source [file join [file dirname [info script]] lib modelfit.tcl]

namespace eval model {
    variable amplitude 10e-3   ;# rfp minus rfn, peak, as in l1
    variable difference 0.0    ;# largest difference between the simulators, of full scale
}

# The model at every code in the l1 form, in Verilator, and at the top code in Icarus too, where
# the two must agree. Returns a dict of code -> figures.
proc model::codes {folder commands parameter_path run} {
    variable amplitude
    variable difference
    set figures {}
    set difference 0.0
    for {set code 0} {$code < 8} {incr code} {
        set simulators [expr {$code == 7 ? {verilator icarus} : {verilator}}]
        set tables {}
        foreach simulator $simulators {
            lappend tables {*}[modelfit::waveform [dict get $commands $simulator] [file join $folder $simulator code_$code] $parameter_path $code $amplitude $run]
        }
        lassign $tables verilator_data verilator_par icarus_data
        if {$icarus_data ne {}} {
            set difference [expr {max($difference, [modelfit::check_agreement $verilator_data $icarus_data 5])}]
            file delete $icarus_data
        }
        dict set figures $code [conversion::figures $verilator_data $verilator_par]
    }
    return $figures
}

proc model::main {} {
    set environment [decks::environment]
    dict with environment {}
    set parameter_path [file join $folder model.par]
    set fit [modelfit::fit_corner $folder $header $netlist $parameter_path]
    set parameters [modelfit::read_parameters $parameter_path]
    set commands [modelfit::build [file join $folder build]]
    set run [dict get $fit run]
    set codes [codes [file join $folder model] $commands $parameter_path $run]

    # MODEL AGAINST THE TRANSISTORS
    set gain [dict get $codes 7 gain_db]
    set chain [modelfit::chain [file join $folder chain] $header $netlist]
    set chain_gain [dict get $chain gain_db]
    set figures [dict create \
        gain_error_db [expr {abs($gain - $chain_gain)}] \
        gain_db $gain \
        chain_gain_db $chain_gain \
        output_offset_mv [dict get $codes 7 output_offset_mv] \
        chain_output_offset_mv [dict get $chain output_offset_mv]]
    set names {gain_error_db gain_db chain_gain_db output_offset_mv chain_output_offset_mv}

    # DATASHEET
    for {set code 0} {$code < 8} {incr code} {
        dict set figures gain_code${code}_db [dict get $codes $code gain_db]
        dict set figures highpass_code${code}_khz [expr {[dict get $parameters vga_highpass_$code] / 1e3}]
        lappend names gain_code${code}_db highpass_code${code}_khz
    }
    set front [modelfit::front_gain $parameters [dict get $run fin]]
    foreach code {0 7} {
        set point [modelfit::compression_point [dict get $parameters vga_cubic_$code] [dict get $parameters vga_quintic_$code] [dict get $parameters vga_limit_$code]]
        dict set figures input_p1db_code${code}_mv [expr {1e3 * $point / $front}]
        dict set figures vga_cubic_code${code}_per_v2 [dict get $parameters vga_cubic_$code]
        lappend names input_p1db_code${code}_mv vga_cubic_code${code}_per_v2
    }
    dict set figures buffer_gain_db [signal::db [dict get $parameters buffer_gain] 1.0]
    dict set figures track_pole_ghz [expr {[dict get $parameters track_pole] / 1e9}]
    dict set figures hold_gain_db [signal::db [dict get $parameters hold_gain] 1.0]
    dict set figures rank2_gain_db [signal::db [dict get $parameters rank2_gain] 1.0]
    dict set figures vga_pole_code0_mhz [expr {[dict get $parameters vga_pole_0] / 1e6}]
    dict set figures vga_pole_code7_mhz [expr {[dict get $parameters vga_pole_7] / 1e6}]
    lappend names buffer_gain_db track_pole_ghz hold_gain_db rank2_gain_db vga_pole_code0_mhz vga_pole_code7_mhz
    signal::report $figures $names
    puts [format "Icarus and Verilator differ by at most %.2g of full scale at code 7" $model::difference]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
