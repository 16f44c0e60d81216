package require csv
source [file join [file dirname [info script]] figures.tcl]

# Tables of a whole sign-off run, for the README and the design notes.
# With -crossings, the record of the crossings run (make crossings) instead.
set mode sign-off
if {[lindex $argv 0] eq "-crossings"} {
    set mode crossings
    set argv [lrange $argv 1 end]
}
lassign $argv folder record th_folder

# Rows of a run, from its values.csv
proc read_values {table} {
    if {![file readable $table]} {
        error "no sign-off figures at $table: run signoff first"
    }
    set channel [open $table r]
    set header [csv::split [gets $channel]]
    if {$header ne {row where value unit netlist}} {
        error "$table has columns $header"
    }
    set values [dict create]
    while {[gets $channel line] >= 0} {
        lassign [csv::split $line] row where value unit netlist
        dict set values $row $where [list $value $unit $netlist]
    }
    close $channel
    return $values
}

# A figure that a post script or deck printed, from one run folder's logs.
proc printed {folder bench run name} {
    set figures [run_figures [file join $folder spec $bench $run]]
    if {![dict exists $figures $name]} {
        error "no $name in the $bench run $run"
    }
    return [format %.2f [dict get $figures $name]]
}

proc value {values row where} {
    if {![dict exists $values $row $where]} {
        error "the run has no $row at $where"
    }
    return [format %.2f [lindex [dict get $values $row $where] 0]]
}

if {[catch {exec git rev-parse --short HEAD} commit]} {
    set commit "an unknown commit"
}

# CROSSINGS

# Bench and corner names and [[spec]] rows of a configuration
proc read_config {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set benches {}
    set corners {}
    set rows {}
    set table ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            if {$table eq "spec"} {
                lappend rows [dict create at {}]
            }
            continue
        }
        if {[string match {[[]*} $line]} {
            set table ""
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        if {$table eq "bench" && $key eq "name"} {
            lappend benches [string trim $value {"}]
        }
        if {$table eq "corner" && $key eq "name"} {
            lappend corners [string trim $value {"}]
        }
        if {$table eq "spec"} {
            if {$key eq "at"} {
                set pairs [dict create]
                foreach {- name values} [regexp -all -inline {(\w+)\s*=\s*(\[[^]]*\]|[^,{}]+)} $value] {
                    dict set pairs $name [string map {, " "} [string trim $values {[] }]]
                }
                set value $pairs
            } else {
                set value [string trim $value {"}]
            }
            set row [lindex $rows end]
            dict set row $key $value
            lset rows end $row
        }
    }
    return [list $benches $corners $rows]
}

# A run folder's name split into its corner and its conditions (code_7_offset_mv_0)
proc split_run {run corners} {
    foreach corner [lsort -decreasing -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} $corners] {
        if {$run eq $corner || [string match "${corner}_*" $run]} {
            set conditions {}
            foreach {- name value} [regexp -all -inline {([a-z][a-z_]*?)_(-?[0-9.]+)(?:_|$)} [string range $run [string length $corner]+1 end]] {
                lappend conditions $name [format %g $value]
            }
            return [list $corner $conditions]
        }
    }
    return {}
}

# Limits of the rows that judge a figure at these conditions
proc limits {rows figure conditions} {
    set found {}
    foreach row $rows {
        if {[dict get $row figure] ne $figure} continue
        set applies 1
        dict for {name values} [dict get $row at] {
            if {![dict exists $conditions $name] || [dict get $conditions $name] ni [lmap value $values {format %g $value}]} {
                set applies 0
            }
        }
        if {!$applies} continue
        if {[dict exists $row min] && [dict exists $row max]} {
            lappend found "[dict get $row min] to [dict get $row max]"
        } elseif {[dict exists $row min]} {
            lappend found "at least [dict get $row min]"
        } else {
            lappend found "at most [dict get $row max]"
        }
    }
    return [join $found ", "]
}

proc unit_of {figure} {
    foreach {suffix unit} {_db dB _ghz GHz _mhz MHz _hz Hz _mv mV _v V _ua uA _mw mW _deg deg _pct %} {
        if {[string match *$suffix $figure]} {
            return $unit
        }
    }
    return ""
}

# Record of the crossings run: signoff run in folder/rows, signoff sim of the VGA in folder/vga
proc crossings_record {folder record commit config} {
    package require json
    set report [file join $folder rows report.json]
    if {![file readable $report]} {
        error "no crossings run at $folder: run make crossings first"
    }
    lassign [read_config $config] benches corners rows

    # runs, grouped by bench and conditions
    set groups [dict create]
    set described [dict create]
    foreach path [lsort [glob -nocomplain -type d [file join $folder * spec * *]]] {
        set bench [file tail [file dirname $path]]
        set parts [split_run [file tail $path] $corners]
        if {$parts eq ""} continue
        lassign $parts corner conditions
        dict set groups [list $bench $conditions] $corner [run_figures $path]
        set deck [file join $path run.sp]
        if {![dict exists $described $corner] && [file readable $deck]} {
            set channel [open $deck r]
            regexp {^\* run at (.*)$} [gets $channel] -> description
            close $channel
            dict set described $corner $description
        }
    }

    # tree and netlists
    # make crossings notes the tree before the run, because files can change while it runs.
    set snapshot [file join $folder tree.txt]
    if {[file readable $snapshot]} {
        set channel [open $snapshot r]
        set changed [lassign [split [string trimright [read $channel]] \n] commit]
        close $channel
    } else {
        set changed [split [exec git status --porcelain -- circuits benches] \n]
    }
    set date [clock format [file mtime $report] -format %Y-%m-%d -gmt 1]
    if {![llength $changed]} {
        set tree "commit $commit"
    } else {
        set files [lmap line $changed {string range $line 3 end}]
        set tree "the working tree of $date (commit $commit with uncommitted changes to [join $files {, }])"
    }
    set netlists {}
    foreach table [glob -nocomplain [file join $folder * spec values.csv]] {
        dict for {row places} [read_values $table] {
            dict for {where entry} $places {
                lappend netlists [lindex $entry 2]
            }
        }
    }
    set netlists [lsort -unique $netlists]
    set channel [open $report r]
    set verdicts [json::json2dict [read $channel]]
    close $channel

    set lines {}
    lappend lines "# Crossings of the corner ranges" ""
    lappend lines "The shortest bench of each block is run once, outside CI, where the ranges of process, supply, temperature and passives cross in ways that the five sign-off corners do not cover. The buffer, the track-and-hold and the phase generator are judged in the chain (l1). The rows copy the limits of `signoff/bloss.limits.toml` and the own rows of `signoff/bloss.toml`, and the VGA bench (`benches/design/vga.sp`) has no row of its own. The servo bench holds the own rows of the VGA's offset servo." ""
    lappend lines "Generated by \`make crossings\`, which runs \`signoff run benches/design/crossings.toml -j 6\` and \`signoff sim benches/design/crossings.toml vga --at code=0,7 -j 6\`, on $tree. Every figure is from the [join $netlists { and }] with the kit's corner models. The power limit of 15 mW holds at tt alone, so power has no limit here." ""
    lappend lines "| Corner | Process, supply, temperature, passives |" "|---|---|"
    foreach corner $corners {
        set description [expr {[dict exists $described $corner] ? [dict get $described $corner] : "not run"}]
        lappend lines "| $corner | $description |"
    }

    lappend lines "" "## Rows" ""
    lappend lines "Verdict of signoff: [dict get $verdicts verdict]." ""
    set channel [open [file join $folder rows spec table.md] r]
    lappend lines {*}[split [string trimright [read $channel]] \n]
    close $channel
    set failures {}
    dict for {check result} [dict get $verdicts checks] {
        foreach item [dict get $result items] {
            if {[dict get $item status] ni {pass n/a}} {
                lappend failures "- $check, [dict get $item name] ([dict get $item status]): [dict get $item text]"
            }
        }
    }
    if {[llength $failures]} {
        lappend lines "" "What signoff reported as failed:" "" {*}$failures
    }

    lappend lines "" "## Figures" ""
    lappend lines "Every figure that each bench printed. A run that printed nothing under a name shows a dash."
    set order {}
    foreach key [dict keys $groups] {
        lappend order [list [lsearch $benches [lindex $key 0]] [lindex $key 1] $key]
    }
    foreach key [lmap entry [lsort -dictionary $order] {lindex $entry 2}] {
        lassign $key bench conditions
        set runs [dict get $groups $key]
        set names {}
        dict for {corner figures} $runs {
            foreach name [dict keys $figures] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
        set heading $bench
        dict for {name value} $conditions {
            append heading ", $name $value"
        }
        lappend lines "" "### $heading" ""
        lappend lines "| Figure | Unit | Limit | [join $corners { | }] |"
        lappend lines "|---|---|---|[string repeat ---| [llength $corners]]"
        foreach name $names {
            set cells {}
            foreach corner $corners {
                if {[dict exists $runs $corner $name]} {
                    lappend cells [format %.5g [dict get $runs $corner $name]]
                } else {
                    lappend cells -
                }
            }
            lappend lines "| $name | [unit_of $name] | [limits $rows $bench.$name $conditions] | [join $cells { | }] |"
        }
    }

    set channel [open $record w]
    puts $channel [join $lines \n]
    close $channel
}

if {$mode eq "crossings"} {
    crossings_record $folder $record $commit benches/design/crossings.toml
    exit 0
}

set values [read_values [file join $folder spec values.csv]]
set corners {tt ss_cold ss_hot ff_cold ff_hot}

set lines {}
lappend lines "# Results of the sign-off run" ""
lappend lines "Generated by \`make results\` from \`signoff run signoff/bloss.toml\` and \`signoff run signoff/bloss_th.toml\` on commit $commit. Every row runs with the kit's corner models on the track-and-hold as drawn and extracted (capacitance only, each device's fingers joined) and on the other four blocks as schematics with estimated wire loads. The noise figure is an estimate from .noise, summed over the aliases of the tracking path with kT/C of both ranks added, and is taken at 105 C at every corner's process and supply. The model figures are of the real-number model, fitted at each corner from its own runs of the front end and the VGA." ""
lappend lines "## Chain at each corner" ""
lappend lines "| Figure | [join $corners { | }] |"
lappend lines "|---|[string repeat ---| [llength $corners]]"
foreach {label row at} {
    "Gain, code 7 (dB)" gain_top "code=7"
    "Gain, code 0 (dB)" gain_low "code=0"
    "IF (MHz)" function "code=7"
    "SFDR, code 0, 100 mV (dB)" sfdr ""
    "Noise at 105 C (nV/rtHz)" noise "temp=105"
    "Rank-2 level, mean (V)" rank2_level "code=7"
    "Largest gate-source voltage (V)" gate_source_stress "code=7"
    "Largest gate-drain voltage (V)" gate_drain_stress "code=7"
} {
    set cells {}
    foreach corner $corners {
        lappend cells [value $values $row [string trim "$corner $at"]]
    }
    lappend lines "| $label | [join $cells { | }] |"
}
foreach {label bench run name} {
    "Reads late in the hold, code 7 (dB)" l1 code_7 gain_read_db
    "Supply power (mW)" l1 code_7 power_mw
    "Buffer headroom (mV)" l1 code_7 headroom_buf_mv
    "Rank-2 source headroom (mV)" l1 code_7 headroom_th_mv
    "Tightest VGA headroom (mV)" l1 code_7 headroom_vga_mv
    "VGA output cascode headroom (mV)" l1 code_7 headroom_cascode_mv
    "VGA output sink headroom (mV)" l1 code_7 headroom_sink_mv
    "Rank-2 level, least (V)" l1 code_7 rank2_min_v
    "Rank-2 level, greatest (V)" l1 code_7 rank2_max_v
    "Track pole at 105 C (GHz)" noise temp_105 track_pole_ghz
    "Tank Q at 105 C" noise temp_105 tank_q
} {
    set cells {}
    foreach corner $corners {
        lappend cells [printed $folder $bench ${corner}_$run $name]
    }
    lappend lines "| $label | [join $cells { | }] |"
}
foreach {label row at} {
    "CMFB phase margin (deg)" cmfb_stability ""
    "Bias current, 1 us ramp (uA)" bias_startup "ramp_us=1"
    "Bias current, 100 us ramp (uA)" bias_startup "ramp_us=100"
    "Phase-order errors (periods of 16)" phase_order ""
    "p1 falling to p2 rising (ns)" nonoverlap_p1_p2 ""
    "p2 falling to p1 rising (ns)" nonoverlap_p2_p1 ""
    "Model gain, code 7 (dB)" model_gain ""
    "Model less transistors, code 7 (dB)" model_agreement ""
    "Model SFDR, 4096 reads, 2 ps jitter (dB)" model_sfdr_stretch ""
    "Model SFDR at L2C, 4096 reads, 2 ps jitter (dB)" model_sfdr_l2c ""
    "Servo phase margin (deg)" servo_stability "code=7"
    "Servo loop gain at 1 Hz (dB)" servo_dc_gain "code=7"
    "IF high-pass corner, code 0 (kHz)" servo_highpass "code=0"
    "IF high-pass corner, code 7 (kHz)" servo_highpass "code=7"
    "Servo noise at 105 C (nV/rtHz)" servo_noise "temp=105"
} {
    set cells {}
    foreach corner $corners {
        lappend cells [value $values $row [string trim "$corner $at"]]
    }
    lappend lines "| $label | [join $cells { | }] |"
}

foreach {label bench name} {
    "Rank-2 switch window (ns)" clk rank2_window_ns
    "Phase overshoot above vdd (mV)" clk above_vdd_mv
    "Phase undershoot below ground (mV)" clk below_vss_mv
    "Transistor chain in the model bench, code 7 (dB)" model chain_gain_db
    "Model gain, code 0 (dB)" model gain_code0_db
    "Model input 1 dB compression, code 0 (mV)" model input_p1db_code0_mv
    "Model input 1 dB compression, code 7 (mV)" model input_p1db_code7_mv
    "Model track pole (GHz)" model track_pole_ghz
    "Model VGA pole, code 7 (MHz)" model vga_pole_code7_mhz
    "Model high-pass corner, code 7 (kHz)" model highpass_code7_khz
} {
    set cells {}
    foreach corner $corners {
        lappend cells [printed $folder $bench $corner $name]
    }
    lappend lines "| $label | [join $cells { | }] |"
}

foreach {label bench run name} {
    "Servo unity-gain frequency (kHz)" servo code_7 unity_khz
    "Servo integrator at balance (V)" servo code_7 servo_vint_v
} {
    set cells {}
    foreach corner $corners {
        lappend cells [printed $folder $bench ${corner}_$run $name]
    }
    lappend lines "| $label | [join $cells { | }] |"
}

# L2C
set l2c "ctank=7.8p fin=1227600000.0"
lappend lines "" "## L2C at each corner" ""
lappend lines "The tank before the IP is retuned for the band (ctank = 7.8 pF). The SFDR runs at 1227.65625 MHz at ss_cold only, and \`make l2c\` records the other corners." ""
lappend lines "| Figure | [join $corners { | }] |"
lappend lines "|---|[string repeat ---| [llength $corners]]"
foreach {label row at} [list \
    "Gain, code 7 (dB)" l2c_gain_top "code=7 $l2c" \
    "IF (MHz)" l2c_function "code=7 $l2c" \
    "Noise at 105 C (nV/rtHz)" l2c_noise "$l2c temp=105"] {
    set cells {}
    foreach corner $corners {
        lappend cells [value $values $row [string trim "$corner $at"]]
    }
    lappend lines "| $label | [join $cells { | }] |"
}
set cells {}
foreach corner $corners {
    lappend cells [expr {$corner eq "ss_cold" ? [value $values l2c_sfdr "ss_cold ctank=7.8p fin=1227656250.0"] : "-"}]
}
lappend lines "| SFDR, code 0, 100 mV (dB) | [join $cells { | }] |"

lappend lines "" "## Offset at the VGA input, code 7" ""
lappend lines "| Corner, offset | Gain (dB) | Output cascode headroom (mV) | Output sink headroom (mV) |" "|---|---|---|---|"
foreach corner {ss_cold ss_hot} {
    set runs [glob -nocomplain -tails -directory [file join $folder spec l1] ${corner}_code_7_offset_mv_*]
    if {[llength $runs] == 0} {
        error "the run has no offset runs at $corner"
    }
    foreach offset [lsort -real [lmap run $runs {string range $run [string length ${corner}_code_7_offset_mv_] end}]] {
        set run ${corner}_code_7_offset_mv_$offset
        lappend lines "| $corner, $offset mV | [value $values gain_top_offset "$corner code=7 offset_mv=$offset"] | [printed $folder l1 $run headroom_cascode_mv] | [printed $folder l1 $run headroom_sink_mv] |"
    }
}

lappend lines "" "## Mismatch at tt, code 7" ""
lappend lines "The settled output offset is the operating point's, where the servo has settled, plus the change in the clocked record over the servo's least DC loop gain (100)." ""
lappend lines "| Sample | Gain less typical (dB) | Settled output offset (mV) | Output offset in the clocked record (mV) |" "|---|---|---|---|"
for {set sample 1} {$sample <= 16} {incr sample} {
    lappend lines "| $sample | [value $values gain_top_mismatch "tt sample $sample"] | [printed $folder mismatch tt_sample_$sample output_offset_mv] | [printed $folder mismatch tt_sample_$sample output_offset_clocked_mv] |"
}

if {$th_folder ne ""} {
    set th_values [read_values [file join $th_folder spec values.csv]]
    lappend lines "" "## Track-and-hold alone, extracted" ""
    lappend lines "SFDR of the rank-2 output for 100 mV peak differential at 1575.46875 MHz over 128 samples, with the buffer, bias and phase generator as schematics around the drawn block and a copy of the VGA's input devices as its load." ""
    lappend lines "| Figure | [join $corners { | }] |"
    lappend lines "|---|[string repeat ---| [llength $corners]]"
    set cells {}
    foreach corner $corners {
        lappend cells [value $th_values th_sfdr $corner]
    }
    lappend lines "| SFDR (dB) | [join $cells { | }] |"
    set cells {}
    foreach corner $corners {
        lappend cells [printed $th_folder th $corner output_mv]
    }
    lappend lines "| Rank-2 output amplitude (mV) | [join $cells { | }] |"
}

set channel [open $record w]
puts $channel [join $lines \n]
close $channel
