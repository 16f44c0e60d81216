source [file join [file dirname [info script]] lib conversion.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
signal::check_log [file join $folder run.log]
set figures [conversion::figures [file join $folder l1.dat] [file join $folder l1.par]]
signal::report $figures {gain_db gain_read_db if_mhz input_mv output_offset_mv rf_drift_pct}

# GATE STRESS
# Bootstrap and rank-1 switch devices of each side, as gate, drain and source.
set nodes {vdd p1 p1b inp c1p gp boostp bottomp passgatep pulldownp inn c1n gn boostn bottomn passgaten pulldownn}
set devices {}
foreach side {p n} {
    set devices [dict merge $devices [string map [list @ $side] {
        switch@ {g@ c1@ in@}
        charge@ {g@ boost@ vdd}
        pass@ {passgate@ g@ boost@}
        lift@ {g@ bottom@ in@}
        reset@ {p1b bottom@ vss}
        passoff@ {p1 passgate@ vdd}
        passon@ {p1 passgate@ in@}
        cascode@ {vdd g@ pulldown@}
        off@ {p1b pulldown@ vss}
        dummy@ {p1 pulldown@ pulldown@}
        dummypass@ {p1b passgate@ passgate@}
    }]]
}
set stress [conversion::gate_stress [file join $folder stress.dat] [file join $folder l1.par] $nodes $devices]
signal::report $stress {gate_source_v gate_drain_v}
puts "gate stress set by [dict get $stress gate_source_v_device] (gate-source) and [dict get $stress gate_drain_v_device] (gate-drain)"
