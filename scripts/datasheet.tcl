# Datasheet tables and plots

package require Tcl 8.6

set datasheet_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $datasheet_root meas]
package require lnameas

namespace eval datasheet {
    variable root $::datasheet_root
    variable corners {tt slow_hot slow_cold fast_cold}
    variable supplies {1.08 1.2 1.32}
    variable low_supply 1.08
    variable high_supply 1.32
    variable typical_supply 1.2
    variable samples 10
    variable out_of_band {2.45e9 3.5e9}
    variable model_pins {-40 -28 -22}

    # Runs as folder and command, set by configure
    variable runs {}
    variable cache {}

    # Blocks in the order of the sheet
    variable blocks {
        key compliance power supply_summary gain_supply large_gain_supply
        compression_supply nf_supply matching out_of_band iip3 collector
        views modes_bypass modes_timing mode_cost logic model layout
    }
}

proc datasheet::fail {message} {
    return -code error -errorcode DATASHEET $message
}

# Runs

proc datasheet::configure {ci_folder runs_folder {gds_folder build/gds}} {
    variable runs
    variable cache
    set cache {}
    set runs [dict create \
        ci [dict create folder $ci_folder \
            command "signoff run signoff/lna.toml"] \
        supply [dict create folder [file join $runs_folder supply] \
            command "signoff sim signoff/lna.toml sp noise large --at vdd=1.08,1.2,1.32 --samples 0 --out build/datasheet/supply"] \
        schematic [dict create folder [file join $runs_folder schematic] \
            command "signoff sim signoff/lna.toml sp noise large supply power --schematic --samples 0 --out build/datasheet/schematic"] \
        compliance [dict create folder [file join $runs_folder compliance] \
            command "signoff sim signoff/lna.toml budget --at vdd=1.08 --samples 0 --out build/datasheet/compliance"] \
        mode_cost [dict create folder [file join $runs_folder mode_cost] \
            command "signoff sim signoff/lna.toml mode_cost --corner tt --out build/datasheet/mode_cost"] \
        layout [dict create folder $gds_folder \
            command "make layout"] \
        flow [dict create folder $gds_folder \
            command "make flow"]]
}

proc datasheet::command {run} {
    variable runs
    dict get $runs $run command
}

proc datasheet::quoted {run} {
    return "``[command $run]``"
}

# Folder of one run of a bench, keyed by corner, corner and supply, or corner and sample
proc datasheet::key {corner {supply ""} {sample ""}} {
    if {$supply ne ""} {
        return ${corner}_vdd_$supply
    }
    if {$sample ne ""} {
        return ${corner}_sample_$sample
    }
    return $corner
}

proc datasheet::folder {run bench key} {
    variable runs
    set base [dict get $runs $run folder]
    if {![file isdirectory $base]} {
        fail "the $run run ([command $run]) has no folder $base"
    }
    set path [file join $base spec $bench $key]
    if {![file isdirectory $path]} {
        fail "the $run run ([command $run]) has no folder $path"
    }
    return $path
}

# Read the lines "name = value" of a post.log or a command bench's command.log.
# Other lines are progress and are passed over, so every figure asked for is
# checked where it is read.
proc datasheet::read_log {folder} {
    set path ""
    foreach name {post.log command.log} {
        if {[file exists [file join $folder $name]]} {
            set path [file join $folder $name]
            break
        }
    }
    if {$path eq ""} {
        fail "$folder holds no post.log or command.log"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$path is empty"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict lappend values $name $value
        }
    }
    dict create path $path values $values
}

proc datasheet::figure {run bench key name} {
    variable cache
    set folder [folder $run $bench $key]
    if {![dict exists $cache $folder]} {
        dict set cache $folder [read_log $folder]
    }
    set log [dict get $cache $folder]
    set path [dict get $log path]
    if {![dict exists $log values $name]} {
        fail "$path prints no $name"
    }
    set values [dict get $log values $name]
    if {[llength $values] != 1} {
        fail "$path prints $name [llength $values] times"
    }
    set value [lnameas::number [lindex $values 0]]
    if {$value eq ""} {
        fail "$path prints $name as '[lindex $values 0]', which is not a finite number"
    }
    return $value
}

proc datasheet::table_file {run bench key file} {
    lnameas::read_table [file join [folder $run $bench $key] $file]
}

# Read columns of numbers under an optional header line of their names
proc datasheet::read_columns {path names} {
    if {![file exists $path]} {
        fail "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {![llength $rows] && $fields eq $names} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail "[file tail $path] line $number has [llength $fields] fields, not [llength $names] ([join $names {, }])"
        }
        set row {}
        foreach field $fields {
            set value [lnameas::number $field]
            if {$value eq ""} {
                fail "[file tail $path] line $number holds '$field', which is not a finite number"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        fail "$path holds no rows"
    }
    return $rows
}

# Worst-case picking

# Pick the worst of {label value ...} by lowest, highest or magnitude (the
# largest |value|, returned with its sign), as {value label}. The first label
# in the list wins a tie.
proc datasheet::worst {sense pairs} {
    if {![llength $pairs] || [llength $pairs] % 2} {
        fail "worst needs label and value pairs, not '$pairs'"
    }
    set values [dict values $pairs]
    switch -- $sense {
        lowest {set pick [lnameas::lowest $values]}
        highest {set pick [lnameas::highest $values]}
        magnitude {set pick [lnameas::largest_magnitude $values]}
        default {fail "unknown sense $sense (lowest, highest or magnitude)"}
    }
    foreach {label value} $pairs {
        if {($sense eq "magnitude" && abs($value) == $pick) || ($sense ne "magnitude" && $value == $pick)} {
            return [list $value $label]
        }
    }
    fail "no value matches the $sense pick $pick"
}

# Formatting

proc datasheet::number {value decimals} {
    set text [format "%.*f" $decimals $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc datasheet::worst_cell {sense pairs decimals} {
    lassign [worst $sense $pairs] value label
    return "[number $value $decimals] ($label)"
}

# Escape the bars of |S11| and the like for reStructuredText
proc datasheet::escape {text} {
    string map {| \\|} $text
}

proc datasheet::table {caption header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            fail "a row of '$caption' has [llength $row] cells, its header [llength $header]"
        }
        if {[string trim [lindex $row 0]] eq ""} {
            fail "a row of '$caption' has no label"
        }
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set border "   [join [lmap width $widths {string repeat = $width}] {  }]"
    set lines [list ".. table:: $caption" "" $border]
    foreach row [linsert $rows 0 $header] {
        set cells [lmap cell $row width $widths {format "%-*s" $width $cell}]
        lappend lines [string trimright "   [join $cells {  }]"]
        if {$row eq $header} {
            lappend lines $border
        }
    }
    lappend lines $border
    return $lines
}

# Join tables and paragraphs with blank lines
proc datasheet::join_parts {args} {
    set lines {}
    foreach part $args {
        if {[llength $lines]} {
            lappend lines ""
        }
        lappend lines {*}$part
    }
    return $lines
}

# Per-corner table of one figure against supply
proc datasheet::supply_table {caption bench name decimals} {
    variable corners
    variable supplies
    set header [list Corner {*}[lmap supply $supplies {string cat $supply " V"}]]
    set rows {}
    foreach corner $corners {
        lappend rows [list $corner {*}[lmap supply $supplies {
            number [figure supply $bench [key $corner $supply] $name] $decimals
        }]]
    }
    table "$caption, extracted, from [quoted supply]" $header $rows
}

# Blocks

proc datasheet::block_key {} {
    variable corners
    set pairs [dict create nf {} s21 {} s11 {} drop {} iip3 {}]
    foreach corner $corners {
        dict lappend pairs nf $corner [figure ci noise $corner nf_db]
        dict lappend pairs s21 $corner [figure ci sp $corner s21_min_db]
        dict lappend pairs s11 $corner [figure ci sp $corner s11_max_db]
        dict lappend pairs drop $corner [figure ci large $corner gain_drop_db]
        dict lappend pairs iip3 $corner [figure ci iip3 $corner iip3_dbm]
    }
    set header {View {NF at 5.25 GHz (dB)} {Lowest S21 in band (dB)} {Highest S11 in band (dB)} {Gain drop at -22 dBm (dB)} {Power at tt (mW)} {IIP3 (dBm)}}
    set row [list extracted \
        [worst_cell highest [dict get $pairs nf] 2] \
        [worst_cell lowest [dict get $pairs s21] 2] \
        [worst_cell highest [dict get $pairs s11] 2] \
        [worst_cell highest [dict get $pairs drop] 3] \
        [number [figure ci power tt power_mw] 2] \
        [worst_cell lowest [dict get $pairs iip3] 2]]
    table "Key figures, worst over the four corners, extracted, from [quoted ci]" \
        $header [list $row]
}

proc datasheet::block_compliance {} {
    variable corners
    variable low_supply
    set rows {}
    set headroom {}
    foreach corner $corners {
        set key [key $corner $low_supply]
        set pins [lmap name {iref1_v iref2_v} {figure compliance budget $key $name}]
        set left [expr {$low_supply - [lnameas::highest $pins]}]
        lappend headroom $corner $left
        lappend rows [list $corner {*}[lmap pin $pins {number $pin 3}] [number $left 3] \
            [number [figure compliance budget $key ie_q1_ma] 2] [number [figure compliance budget $key ie_q2_ma] 2]]
    }
    lappend rows [list worst "" "" [worst_cell lowest $headroom 3] "" ""]
    table "Reference pins at $low_supply V, extracted, from [quoted compliance]" \
        {Corner {iref1 pin (V)} {iref2 pin (V)} {Headroom (V)} {Q1 emitter (mA)} {Q2 emitter (mA)}} $rows
}

proc datasheet::block_power {} {
    variable samples
    variable typical_supply
    set power [dict create]
    set gain [dict create]
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set key [key tt "" $sample]
        dict set power "sample $sample" [figure ci power $key power_mw]
        dict set gain "sample $sample" [figure ci sp $key s21_min_db]
    }
    set current [dict map {label value} $power {expr {$value / $typical_supply}}]
    set rows [list \
        [list {Supply current (mA)} [number [expr {[figure ci power tt power_mw] / $typical_supply}] 2] \
            [worst_cell lowest $current 2] [worst_cell highest $current 2]] \
        [list {Power (mW)} [number [figure ci power tt power_mw] 2] \
            [worst_cell lowest $power 2] [worst_cell highest $power 2]] \
        [list {Lowest S21 in band (dB)} [number [figure ci sp tt s21_min_db] 2] \
            [worst_cell lowest $gain 2] [worst_cell highest $gain 2]]]
    table "Supply at tt, $typical_supply V and 27 \u00b0C, extracted, from [quoted ci]" \
        [list Figure Nominal "Lowest of $samples samples" "Highest of $samples samples"] $rows
}

proc datasheet::block_supply_summary {} {
    variable corners
    variable supplies
    set rows {}
    foreach {label bench name sense decimals} {
        {S21 at 5.25 GHz (dB), lowest} sp s21_db lowest 2
        {NF at 5.25 GHz (dB), highest} noise nf_db highest 2
        {Gain drop at -22 dBm (dB), highest} large gain_drop_db highest 3
        {Gain at -22 dBm (dB), lowest} large gain_db lowest 2
    } {
        set row [list $label]
        foreach supply $supplies {
            set pairs {}
            foreach corner $corners {
                lappend pairs $corner [figure supply $bench [key $corner $supply] $name]
            }
            lappend row [worst_cell $sense $pairs $decimals]
        }
        lappend rows $row
    }
    table "Worst over the four corners against supply, extracted, from [quoted supply]" \
        [list Figure {*}[lmap supply $supplies {string cat $supply " V"}]] $rows
}

proc datasheet::block_gain_supply {} {
    supply_table "S21 at 5.25 GHz in dB" sp s21_db 2
}

proc datasheet::block_large_gain_supply {} {
    supply_table "Gain at -22 dBm and 5.25 GHz in dB" large gain_db 2
}

proc datasheet::block_compression_supply {} {
    supply_table "Gain drop at -22 dBm (\\|S21 - gain\\|) in dB" large gain_drop_db 3
}

proc datasheet::block_nf_supply {} {
    supply_table "NF at 5.25 GHz in dB" noise nf_db 2
}

# Highest |S| in dB over rows of a complex column
proc datasheet::highest_db {values {rows ""}} {
    if {$rows eq ""} {
        set picked $values
    } else {
        set picked [lmap row $rows {lindex $values $row}]
    }
    lnameas::highest [lmap value $picked {lnameas::db20 [lnameas::cabs $value]}]
}

proc datasheet::block_matching {} {
    variable corners
    set columns {s11_band s22_band s11_all s22_all k delta}
    set senses {highest highest highest highest lowest highest}
    set decimals {2 2 2 2 2 3}
    set pairs [dict create]
    set rows {}
    foreach corner $corners {

        # Take S22 and the whole sweep from the data
        set table [table_file ci sp $corner sp.dat]
        lnameas::check_sweep $table 0.5e9 15e9 1451
        set frequency [lnameas::scale $table frequency]
        set band [lnameas::band_rows $frequency {*}$lnameas::band]
        set s11 [lnameas::complex_column $table S_1_1]
        set s22 [lnameas::complex_column $table S_2_2]
        set values [list [figure ci sp $corner s11_max_db] [highest_db $s22 $band] \
            [highest_db $s11] [highest_db $s22] [figure ci sp $corner k_min] [figure ci sp $corner delta_max]]
        foreach column $columns value $values {
            dict lappend pairs $column $corner $value
        }
        lappend rows [list $corner {*}[lmap value $values places $decimals {number $value $places}]]
    }
    lappend rows [list worst {*}[lmap column $columns sense $senses places $decimals {
        worst_cell $sense [dict get $pairs $column] $places
    }]]
    table "Matching and stability, in band (5.15 to 5.35 GHz) and from 0.5 to 15 GHz, extracted, from [quoted ci]" \
        [list Corner {Highest S11 in band (dB)} {Highest S22 in band (dB)} {Highest S11 (dB)} {Highest S22 (dB)} \
            {Lowest K} [escape "Highest |\u0394|"]] $rows
}

proc datasheet::block_out_of_band {} {
    variable corners
    variable out_of_band
    set pairs [dict create]
    set rows {}
    foreach corner $corners {
        set table [table_file ci sp $corner sp.dat]
        lnameas::check_sweep $table 0.5e9 15e9 1451
        set values [lmap frequency $out_of_band {lnameas::s21_db_at $table $frequency}]
        lappend values [figure ci sp $corner s21_min_db] [figure ci sp $corner s21_peak_ghz]
        foreach column {low high band peak} value $values {
            dict lappend pairs $column $corner $value
        }
        lappend rows [list $corner {*}[lmap value $values {number $value 2}]]
    }
    lappend rows [list worst [worst_cell highest [dict get $pairs low] 2] [worst_cell highest [dict get $pairs high] 2] \
        [worst_cell lowest [dict get $pairs band] 2] ""]
    table "Gain out of band, extracted, from [quoted ci]" \
        [list Corner {S21 at 2.45 GHz (dB)} {S21 at 3.5 GHz (dB)} {Lowest S21 in band (dB)} {Gain peak (GHz)}] $rows
}

proc datasheet::block_iip3 {} {
    variable corners
    set names {iip3_low_dbm iip3_high_dbm iip3_dbm intermod_slope_low intermod_slope_high}
    set pairs {}
    set rows {}
    foreach corner $corners {
        set values [lmap name $names {figure ci iip3 $corner $name}]
        lappend pairs $corner [lindex $values 2]
        lappend rows [list $corner {*}[lmap value $values {number $value 2}]]
    }
    lappend rows [list worst "" "" [worst_cell lowest $pairs 2] "" ""]
    table "IIP3 from tones at 5.20 and 5.25 GHz, extracted, from the iip3 bench of [quoted ci]" \
        {Corner {IIP3, lower side (dBm)} {IIP3, upper side (dBm)} {IIP3 (dBm)} {Lower product slope (dB/dB)} {Upper product slope (dB/dB)}} $rows
}

proc datasheet::block_collector {} {
    variable corners
    variable high_supply
    set peaks {}
    set troughs {}
    set rows {}
    foreach corner $corners {
        set key [key $corner $high_supply]
        set peak [figure ci large $key vce_peak_v]
        set trough [figure ci large $key vce_trough_v]
        lappend peaks $corner $peak
        lappend troughs $corner $trough
        lappend rows [list $corner [number $peak 3] [number $trough 3]]
    }
    lappend rows [list worst [worst_cell highest $peaks 3] [worst_cell lowest $troughs 3]]
    table "Collector swing of every HBT at $high_supply V and -22 dBm, extracted, from [quoted ci]" \
        [list Corner [escape {Largest |vc - ve| (V)}] {Lowest vc - ve (V)}] $rows
}

proc datasheet::block_views {} {
    variable corners
    variable high_supply
    set rows {}
    foreach {label bench name sense decimals supply} {
        {NF at 5.25 GHz (dB)} noise nf_db highest 2 ""
        {S21 at 5.25 GHz (dB)} sp s21_db lowest 2 ""
        {Lowest S21 in band (dB)} sp s21_min_db lowest 2 ""
        {Highest S11 in band (dB)} sp s11_max_db highest 2 ""
        {Gain drop at -22 dBm (dB)} large gain_drop_db highest 3 ""
        {S21 drop from 1.32 to 1.08 V (dB)} supply s21_drop_db highest 3 ""
        {Lowest K} sp k_min lowest 2 ""
        "Highest |\u0394|" sp delta_max highest 3 ""
        {Largest |vc - ve| at 1.32 V (V)} large vce_peak_v highest 3 1.32
    } {
        set row [list [escape $label]]
        foreach run {schematic ci} {
            set pairs {}
            foreach corner $corners {
                lappend pairs $corner [figure $run $bench [key $corner $supply] $name]
            }
            lappend row [number [dict get $pairs tt] $decimals] [worst_cell $sense $pairs $decimals]
        }
        lappend rows $row
    }
    lappend rows [list {Power at tt (mW)} [number [figure schematic power tt power_mw] 2] "" \
        [number [figure ci power tt power_mw] 2] ""]
    table "Schematic and extracted core at each corner's own supply, from [quoted schematic] and [quoted ci]" \
        {Figure {Schematic, tt} {Schematic, worst} {Extracted, tt} {Extracted, worst}} $rows
}

proc datasheet::block_modes_bypass {} {
    variable corners
    variable high_supply
    set columns {
        bypass s21_min_db lowest 2
        bypass s11_max_db highest 2
        bypass step_db lowest 2
        bypass_large gain_drop_db highest 3
        bypass_large iip3_dbm lowest 1
        bypass off_s21_max_db highest 1
    }
    set pairs [dict create]
    set rows {}
    foreach corner $corners {
        set row [list $corner]
        foreach {bench name sense decimals} $columns {
            set value [figure ci $bench $corner $name]
            dict lappend pairs $name $corner $value
            lappend row [number $value $decimals]
        }
        lappend rows $row
    }
    set row [list worst]
    foreach {bench name sense decimals} $columns {
        lappend row [worst_cell $sense [dict get $pairs $name] $decimals]
    }
    lappend rows $row

    # Take the peaks at the high supply
    set peak_rows {}
    set peaks [dict create]
    foreach corner $corners {
        set key [key $corner $high_supply]
        set row [list $corner]
        foreach name {vce_peak_v mos_peak_v} {
            set value [figure ci bypass_large $key $name]
            dict lappend peaks $name $corner $value
            lappend row [number $value 3]
        }
        lappend peak_rows $row
    }
    lappend peak_rows [list worst [worst_cell highest [dict get $peaks vce_peak_v] 3] \
        [worst_cell highest [dict get $peaks mos_peak_v] 3]]
    join_parts \
        [table "Bypass and off at each corner's own supply, extracted, from [quoted ci]" \
            {Corner {Bypass S21 in band, lowest (dB)} {Bypass S11 in band, highest (dB)} {Step at 5.25 GHz (dB)}
                {Bypass gain drop at 0 dBm (dB)} {Bypass IIP3 (dBm)} {Off S21 in band, highest (dB)}} $rows] \
        [table "Peaks at $high_supply V, extracted, from [quoted ci]" \
            [list Corner [escape {Largest |vc - ve| in bypass at 0 dBm (V)}] \
                {Largest voltage across a MOS of lna_mode (V)}] $peak_rows]
}

proc datasheet::block_modes_timing {} {
    variable corners
    set columns {
        hg_settle_ns highest 1
        bp_settle_ns highest 1
        off_settle_ns highest 1
        ready_margin_ns lowest 1
        closed_biased_ns highest 1
        off_core_ua highest 3
    }
    set pairs [dict create]
    set rows {}
    foreach corner $corners {
        set row [list $corner]
        foreach {name sense decimals} $columns {
            set value [figure ci modes $corner $name]
            dict lappend pairs $name $corner $value
            lappend row [number $value $decimals]
        }
        lappend rows $row
    }
    set row [list worst]
    foreach {name sense decimals} $columns {
        lappend row [worst_cell $sense [dict get $pairs $name] $decimals]
    }
    lappend rows $row
    join_parts \
        [table "Mode changes with lna_ctrl on the kit's standard cells, extracted, from the modes bench of [quoted ci]" \
            [list Corner {High-gain settling (ns)} {Bypass settling (ns)} {Off settling (ns)} {Ready margin (ns)} \
                {Path closed while biased (ns)} "Own vcc current in off (\u00b5A)"] $rows] \
        [table "Bypass power at tt, 1.2 V and 27 \u00b0C, extracted, from the modes bench of [quoted ci]" \
            {Figure Value} [list [list {Supply power in bypass, references included (mW)} \
                [number [figure ci modes tt bypass_power_mw] 3]]]]
}

proc datasheet::block_mode_cost {} {
    set rows {}
    foreach {label with without cost} {
        {NF at 5.25 GHz (dB)} nf_mode_db nf_alone_db nf_cost_db
        {S21 at 5.25 GHz (dB)} s21_mode_db s21_alone_db s21_cost_db
    } {
        lappend rows [list $label {*}[lmap name [list $with $without $cost] {
            number [figure mode_cost mode_cost tt $name] 3
        }]]
    }
    table "High gain at tt with and without lna_mode, extracted, from [quoted mode_cost]" \
        {Figure {With lna_mode} {Core alone} {Cost}} $rows
}

proc datasheet::block_logic {} {
    set bench_rows {}
    foreach {label name} {
        {Checks, RTL and netlist} checks
        {Failed checks, RTL} failures_rtl
        {Failed checks, netlist} failures_netlist
        {Unknown outputs in reset, RTL} unknown_outputs_rtl
        {Unknown outputs in reset, netlist} unknown_outputs_netlist
    } {
        lappend bench_rows [list $label [number [figure ci ctrl tt $name] 0]]
    }
    set flow_rows {}
    foreach {label slow fast decimals} {
        {Setup slack (ns)} setup_slack_slow_ns setup_slack_fast_ns 3
        {Hold slack (ns)} hold_slack_slow_ns hold_slack_fast_ns 3
    } {
        lappend flow_rows [list $label [number [figure ci flow tt $slow] $decimals] [number [figure ci flow tt $fast] $decimals]]
    }
    set size_rows {}
    foreach {label name decimals} {
        {Route violations} route_violations 0
        {Cells} cells 0
        {Cell area (\u00b5m\u00b2)} cell_area_um2 0
        {Core area (\u00b5m\u00b2)} core_area_um2 0
    } {
        lappend size_rows [list [subst -nocommands -novariables $label] [number [figure ci flow tt $name] $decimals]]
    }
    join_parts \
        [table "lna_ctrl with the model in Icarus, from the ctrl bench of [quoted ci]" {Figure Value} $bench_rows] \
        [table "lna_ctrl through the stock OpenROAD flow at 80 MHz with a 5 % derate, from the flow bench of [quoted ci]" \
            [list Figure "Slow, 1.08 V, 125 \u00b0C" "Fast, 1.32 V, -40 \u00b0C"] $flow_rows] \
        [table "lna_ctrl after routing, from the flow bench of [quoted ci]" {Figure Value} $size_rows]
}

proc datasheet::block_model {} {
    variable corners
    set gain_rows {}
    set parameter_rows {}
    set noise_rows {}
    set errors {}
    set offsets {}
    set differences {}
    foreach corner $corners {
        set value [dict create]
        foreach name {model_gain_db transistor_gain_db gain_error_db tran_offset_db s21_db s21_deg k3_re k3_im
                noise_density_db nf_model_db nf_transistor_db nf_difference_db} {
            dict set value $name [figure ci model $corner $name]
        }
        lappend errors $corner [dict get $value gain_error_db]
        lappend offsets $corner [dict get $value tran_offset_db]
        lappend differences $corner [dict get $value nf_difference_db]
        lappend gain_rows [list $corner {*}[lmap name {model_gain_db transistor_gain_db gain_error_db tran_offset_db} {
            number [dict get $value $name] [expr {$name in {gain_error_db tran_offset_db} ? 3 : 2}]
        }]]
        lappend parameter_rows [list $corner [number [dict get $value s21_db] 2] [number [dict get $value s21_deg] 1] \
            [number [dict get $value k3_re] 2] [number [dict get $value k3_im] 2] [number [dict get $value noise_density_db] 2]]
        lappend noise_rows [list $corner {*}[lmap name {nf_model_db nf_transistor_db nf_difference_db} {
            number [dict get $value $name] [expr {$name eq "nf_difference_db" ? 3 : 2}]
        }]]
    }
    set bypass_rows {}
    set mode_rows {}
    set bypass_errors {}
    foreach corner $corners {
        set value [dict create]
        foreach name {bypass_model_gain_db bypass_transistor_gain_db bypass_error_db gb_db gb_deg k3b_re k3b_im
                bypass_density_db go_db hg_settle_pin_ns bp_settle_pin_ns off_settle_pin_ns} {
            dict set value $name [figure ci model $corner $name]
        }
        lappend bypass_errors $corner [dict get $value bypass_error_db]
        lappend bypass_rows [list $corner [number [dict get $value bypass_model_gain_db] 2] \
            [number [dict get $value bypass_transistor_gain_db] 2] [number [dict get $value bypass_error_db] 4]]
        lappend mode_rows [list $corner [number [dict get $value gb_db] 2] [number [dict get $value gb_deg] 1] \
            [number [dict get $value k3b_re] 3] [number [dict get $value k3b_im] 3] [number [dict get $value bypass_density_db] 1] \
            [number [dict get $value go_db] 1] [number [dict get $value hg_settle_pin_ns] 1] \
            [number [dict get $value bp_settle_pin_ns] 2] [number [dict get $value off_settle_pin_ns] 1]]
    }
    lappend bypass_rows [list worst "" "" [worst_cell highest $bypass_errors 4]]
    lappend gain_rows [list worst "" "" [worst_cell highest $errors 3] [worst_cell highest $offsets 3]]
    lappend noise_rows [list worst "" "" [worst_cell magnitude $differences 3]]
    join_parts \
        [table "Gain at -22 dBm and 5.25 GHz, model against the extracted core, from the model bench of [quoted ci]" \
            {Corner {Model (dB)} {Transistors, extracted (dB)} {Error (dB)} {Transient offset (dB)}} $gain_rows] \
        [table "Model parameters, fitted on the extracted core by the model bench of [quoted ci]" \
            [list Corner "S21 (dB)" "S21 phase (deg)" "k3, real (1/V\u00b2)" "k3, imaginary (1/V\u00b2)" "Output noise (dB re 1 V\u00b2/Hz)"] \
            $parameter_rows] \
        [table "NF at 5.25 GHz with a 290 K source, model against the extracted core, from the model bench of [quoted ci]" \
            {Corner {Model (dB)} {Transistors, extracted (dB)} {Difference (dB)}} $noise_rows] \
        [table "Gain in bypass at 0 dBm and 5.25 GHz, model against the extracted blocks, from the model bench of [quoted ci]" \
            {Corner {Model (dB)} {Transistors, extracted (dB)} {Error (dB)}} $bypass_rows] \
        [table "Bypass, off and settling parameters, fitted on the extracted blocks by the model bench of [quoted ci]" \
            [list Corner "GB (dB)" "GB phase (deg)" "k3, bypass, real (1/V\u00b2)" "k3, bypass, imaginary (1/V\u00b2)" \
                "Bypass output noise (dB re 1 V\u00b2/Hz)" "GO (dB)" "HG_SETTLE (ns)" "BP_SETTLE (ns)" "OFF_SETTLE (ns)"] \
            $mode_rows]
}

# Bounding box of the one top cell of a GDS, through KLayout
proc datasheet::bounding_box {gds cell} {
    if {![file exists $gds]} {
        fail "$gds does not exist"
    }
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        fail "PYTHON_EXE is not set, so the bounding box of $gds cannot be read"
    }
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1 or tops[0].name != sys.argv[2]:
    sys.exit("the layout must hold %s alone as its top cell" % sys.argv[2])
box = tops[0].dbbox()
print("%.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top))
}
    if {[catch {exec $::env(PYTHON_EXE) -c $script $gds $cell 2>@1} text]} {
        fail "reading $gds failed: $text"
    }
    set box [lmap word [regexp -all -inline {\S+} $text] {lnameas::number $word}]
    if {[llength $box] != 4 || "" in $box} {
        fail "reading $gds gave '$text', not a bounding box"
    }
    return $box
}

proc datasheet::block_layout {} {
    variable runs
    set rows {}
    set sources {}
    foreach {cell run} {lna_core layout lna_mode layout lna_ctrl flow} {
        set gds [file join [dict get $runs $run folder] $cell.gds]
        lassign [bounding_box $gds $cell] left bottom right top
        set width [expr {$right - $left}]
        set height [expr {$top - $bottom}]
        lappend rows [list $cell [number $width 1] [number $height 1] [number [expr {$width * $height}] 0]]
        lappend sources "$gds after [quoted $run]"
    }
    table "Drawn blocks, from the bounding boxes of [join [lrange $sources 0 end-1] {, }] and [lindex $sources end]" \
        [list Cell "Width (\u00b5m)" "Height (\u00b5m)" "Area (\u00b5m\u00b2)"] $rows
}

# Render each block named, as a dictionary of name and lines. A block that
# fails is left out and its message kept in failures.
proc datasheet::render {names failures_variable} {
    upvar 1 $failures_variable failures
    set failures {}
    set rendered [dict create]
    foreach name $names {
        puts "datasheet: writing block $name"
        flush stdout
        if {[catch {block_$name} lines options]} {
            if {[dict get $options -errorcode] ni {DATASHEET LNAMEAS}} {
                puts stderr [dict get $options -errorinfo]
            }
            lappend failures "$name: $lines"
            continue
        }
        dict set rendered $name $lines
    }
    return $rendered
}

# Marker blocks

proc datasheet::begin_line {name} {
    return ".. begin generated: $name, written by scripts/datasheet.tcl from the runs it names"
}

proc datasheet::end_line {name} {
    return ".. end generated: $name"
}

# Split a sheet into text and blocks, as a list of {text LINES} and {block NAME LINES}
proc datasheet::parse {text} {
    set parts {}
    set plain {}
    set inside ""
    set seen {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\.\. begin generated: ([a-z0-9_]+)} $line -> name]} {
            if {$inside ne ""} {
                fail "line $number opens block $name inside block $inside"
            }
            if {$name in $seen} {
                fail "line $number opens block $name a second time"
            }
            lappend parts [list text $plain]
            set plain {}
            set inside $name
            set body {}
            lappend seen $name
            continue
        }
        if {[regexp {^\.\. end generated: ([a-z0-9_]+)\s*$} $line -> name]} {
            if {$inside ne $name} {
                fail "line $number closes block $name, [expr {$inside eq "" ? "which is not open" : "but $inside is open"}]"
            }
            lappend parts [list block $name [trim_blank $body]]
            set inside ""
            continue
        }
        if {[regexp {^\.\. (begin|end) generated} $line]} {
            fail "line $number is a garbled marker: $line"
        }
        if {$inside ne ""} {
            lappend body $line
        } else {
            lappend plain $line
        }
    }
    if {$inside ne ""} {
        fail "block $inside has no end marker"
    }
    lappend parts [list text $plain]
    return $parts
}

proc datasheet::trim_blank {lines} {
    while {[llength $lines] && [string trim [lindex $lines 0]] eq ""} {
        set lines [lrange $lines 1 end]
    }
    while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

proc datasheet::sheet_blocks {text} {
    set blocks [dict create]
    foreach part [parse $text] {
        if {[lindex $part 0] eq "block"} {
            dict set blocks [lindex $part 1] [lindex $part 2]
        }
    }
    return $blocks
}

# Put the rendered blocks between their markers. Every block of the sheet
# must be given and every block given must have its markers.
proc datasheet::rewrite {text rendered} {
    set parts [parse $text]
    set found [lmap part $parts {
        if {[lindex $part 0] ne "block"} continue
        lindex $part 1
    }]
    foreach name [dict keys $rendered] {
        if {$name ni $found} {
            fail "the sheet has no markers for block $name"
        }
    }
    set lines {}
    foreach part $parts {
        if {[lindex $part 0] eq "text"} {
            lappend lines {*}[lindex $part 1]
            continue
        }
        set name [lindex $part 1]
        if {![dict exists $rendered $name]} {
            fail "block $name of the sheet has no content to write"
        }
        lappend lines [begin_line $name] "" {*}[dict get $rendered $name] "" [end_line $name]
    }
    join $lines \n
}

# Comparison

# Flatten a block into {label text} items. Table cells are labelled by table,
# row label and column header, so that a wider column changes nothing, and
# other lines by their position.
proc datasheet::items {lines} {
    set items {}
    set table 0
    set state outside
    set line_number 0
    foreach line $lines {
        incr line_number
        set border [regexp {^\s*=+(\s+=+)*\s*$} $line]
        if {$border} {
            switch -- $state {
                outside {
                    incr table
                    set spans {}
                    foreach range [regexp -all -inline -indices {=+} $line] {
                        lappend spans $range
                    }
                    set state header
                    set header {}
                    set labels {}
                }
                header {set state rows}
                rows {set state outside}
            }
            continue
        }
        if {$state eq "outside"} {
            lappend items [list "line $line_number" [string trim $line]]
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        set cells [cells $line $spans]
        if {$state eq "header"} {
            set header $cells
            lappend items [list "table $table header" [join $cells " | "]]
            continue
        }
        set label [lindex $cells 0]
        set base $label
        set repeat 1
        while {$label in $labels} {
            set label "$base ([incr repeat])"
        }
        lappend labels $label
        foreach cell [lrange $cells 1 end] column [lrange $header 1 end] {
            lappend items [list "table $table, $label, $column" $cell]
        }
    }
    return $items
}

proc datasheet::cells {line spans} {
    set cells {}
    set count [llength $spans]
    for {set index 0} {$index < $count} {incr index} {
        set first [lindex $spans $index 0]
        set last [expr {$index == $count - 1 ? "end" : [lindex $spans $index+1 0] - 1}]
        lappend cells [string trim [string range $line $first $last]]
    }
    return $cells
}

# List the differences between a block of the sheet and the same block from
# the runs, one message each.
proc datasheet::differences {name old new} {
    set old_items [items $old]
    set new_items [items $new]
    set old_labels [lmap item $old_items {lindex $item 0}]
    set messages {}
    foreach item $new_items {
        lassign $item label text
        set index [lsearch -exact $old_labels $label]
        if {$index < 0} {
            lappend messages "$name, $label: '$text' from the runs is not in the sheet"
            continue
        }
        set was [lindex $old_items $index 1]
        if {$was ne $text} {
            lappend messages "$name, $label: '$was' in the sheet, '$text' from the runs"
        }
    }
    set new_labels [lmap item $new_items {lindex $item 0}]
    foreach item $old_items {
        if {[lindex $item 0] ni $new_labels} {
            lappend messages "$name, [lindex $item 0]: '[lindex $item 1]' in the sheet is not given by the runs"
        }
    }
    return $messages
}

# Plots

proc datasheet::write_data {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] " "]
    }
    close $channel
    puts "datasheet: wrote $path"
}

proc datasheet::data_sparameters {folder} {
    set table [table_file ci sp tt sp.dat]
    lnameas::check_sweep $table 0.5e9 15e9 1451
    set columns [lmap name {S_1_1 S_2_1 S_1_2 S_2_2} {lnameas::complex_column $table $name}]
    set rows {}
    foreach frequency [lnameas::scale $table frequency] s11 [lindex $columns 0] s21 [lindex $columns 1] \
            s12 [lindex $columns 2] s22 [lindex $columns 3] {
        lappend rows [list [expr {$frequency / 1e9}] {*}[lmap value [list $s11 $s21 $s12 $s22] {
            lnameas::db20 [lnameas::cabs $value]
        }]]
    }
    write_data [file join $folder sparameters.dat] "GHz S11_dB S21_dB S12_dB S22_dB (tt, extracted)" $rows
}

proc datasheet::data_noise_figure {folder} {
    variable corners
    set frequency {}
    set columns {}
    foreach corner $corners {
        set table [table_file ci noise $corner noise.dat]
        lnameas::check_sweep $table 5.15e9 5.35e9 21
        set scale [lnameas::scale $table frequency]
        if {![llength $frequency]} {
            set frequency $scale
        } elseif {$scale ne $frequency} {
            fail "the noise sweep of $corner differs from that of [lindex $corners 0]"
        }
        lappend columns [lmap inoise [lnameas::column $table inoise_spectrum] {
            lnameas::noise_figure_db $inoise $lnameas::load_ohms
        }]
    }
    set rows {}
    set index 0
    foreach value $frequency {
        lappend rows [list [expr {$value / 1e9}] {*}[lmap column $columns {lindex $column $index}]]
        incr index
    }
    write_data [file join $folder noise_figure.dat] "GHz [join [lmap corner $corners {string cat NF_ $corner}]] (dB, extracted)" $rows
}

proc datasheet::data_gain_supply {folder} {
    variable corners
    variable supplies
    set rows {}
    foreach supply $supplies {
        set row [list $supply]
        foreach corner $corners {
            lappend row [figure supply sp [key $corner $supply] s21_db] [figure supply large [key $corner $supply] gain_db]
        }
        lappend rows $row
    }
    write_data [file join $folder gain_supply.dat] \
        "vdd [join [lmap corner $corners {string cat S21_$corner " gain_" $corner}]] (dB, extracted)" $rows
}

# Read a bench's table of one scale and one column as rows of two numbers
proc datasheet::bench_columns {path scale name} {
    set table [lnameas::read_table $path]
    lmap x [lnameas::scale $table $scale] y [lnameas::column $table $name] {list $x $y}
}

proc datasheet::data_gain_pin {folder} {
    variable corners
    variable model_pins
    foreach corner $corners {
        set base [folder ci model $corner]
        set points [bench_columns [file join $base gain_pin.dat] pin_dbm tran_gain_db]
        set pins [lmap row $points {lindex $row 0}]
        if {[llength $pins] != [llength $model_pins] || [lsearch -exact [lmap pin $pins level $model_pins {expr {$pin == $level}}] 0] >= 0} {
            fail "[file join $base gain_pin.dat] holds the levels [join $pins {, }] dBm, not [join $model_pins {, }]"
        }
        set curve [bench_columns [file join $base model_curve.dat] pin_dbm model_gain_db]
        set first [lindex $curve 0 0]
        set last [lindex $curve end 0]
        if {[llength $curve] < 2 || $first > -50 || $last < -10} {
            fail "[file join $base model_curve.dat] spans $first to $last dBm, the plot needs -50 to -10 dBm"
        }
        write_data [file join $folder gain_pin_$corner.dat] "pin_dbm tran_gain_db ($corner, extracted)" $points
        write_data [file join $folder model_curve_$corner.dat] "pin_dbm model_gain_db ($corner, model)" $curve
    }
}

# Thin the mode-change transient to one row every half nanosecond
proc datasheet::data_modes {folder} {
    set path [file join [folder ci modes tt] modes.dat]
    set table [lnameas::read_table $path]
    set times [lnameas::scale $table time]
    foreach name {vcc mode_0 mode_1 bias_off byp_on byp_iso ready ie1 ie2} {
        set data($name) [lnameas::column $table $name]
    }
    if {[llength $times] < 1000 || [lindex $times end] < 1e-6} {
        fail "$path holds [llength $times] rows up to [lindex $times end] s, not a whole mode sequence"
    }
    set rows {}
    set count 0
    set index 0
    foreach time $times {
        if {$time >= $count * 0.5e-9 - 1e-15} {
            set supply [lindex $data(vcc) $index]
            set code [expr {([lindex $data(mode_1) $index] > $supply / 2 ? 2 : 0) + ([lindex $data(mode_0) $index] > $supply / 2 ? 1 : 0)}]
            lappend rows [list [expr {$time * 1e9}] $code \
                {*}[lmap name {bias_off byp_on byp_iso ready} {expr {[lindex $data($name) $index] / $supply}}] \
                [expr {[lindex $data(ie1) $index] * 1e3}] [expr {[lindex $data(ie2) $index] * 1e3}]]
            incr count
        }
        incr index
    }
    write_data [file join $folder modes.dat] "ns mode bias_off byp_on byp_iso ready ie1_mA ie2_mA (tt, extracted)" $rows
}

# Draw one plot with gnuplot
proc datasheet::draw {script data output} {
    variable root
    set path [file join $root scripts $script]
    if {![file exists $path]} {
        fail "$path does not exist"
    }
    file delete -force $output
    if {[catch {exec gnuplot -e "data = '$data'; output = '$output'" $path 2>@1} text]} {
        fail "gnuplot $script failed: $text"
    }
    if {[string trim $text] ne ""} {
        fail "gnuplot $script printed: $text"
    }
    if {![file exists $output] || [file size $output] == 0} {
        fail "gnuplot $script wrote no $output"
    }
    puts "datasheet: drew $output"
}

proc datasheet::plots {data_folder image_folder} {
    set failures {}
    file mkdir $data_folder
    foreach {name script image} {
        sparameters datasheet_sparameters.gp lna_sparameters.png
        noise_figure datasheet_noise_figure.gp lna_noise_figure.png
        gain_supply datasheet_gain_supply.gp lna_gain_supply.png
        gain_pin datasheet_gain_pin.gp lna_gain_pin.png
        modes datasheet_modes.gp lna_modes.png
    } {
        if {[catch {
            data_$name $data_folder
            draw $script $data_folder [file join $image_folder $image]
        } message options]} {
            if {[dict get $options -errorcode] ni {DATASHEET LNAMEAS}} {
                puts stderr [dict get $options -errorinfo]
            }
            lappend failures "plot $name: $message"
        }
    }
    return $failures
}

# Main

proc datasheet::read_file {path} {
    if {![file exists $path]} {
        fail "$path does not exist"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc datasheet::write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc datasheet::main {argv} {
    variable root
    variable blocks
    set usage "usage: tclsh scripts/datasheet.tcl check|update ?-ci FOLDER? ?-runs FOLDER? ?-sheet FILE? ?-images FOLDER? ?-gds FOLDER?"
    set options [dict create ci build/signoff/lna runs build/datasheet sheet doc/datasheet.rst images doc \
        gds build/gds]
    set mode [lindex $argv 0]
    if {$mode ni {check update}} {
        puts stderr $usage
        return 2
    }
    foreach {option value} [lrange $argv 1 end] {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $options $name] || $value eq ""} {
            puts stderr $usage
            return 2
        }
        dict set options $name $value
    }
    cd $root
    dict with options {}

    # Refuse a missing sign-off run
    if {![file exists [file join $ci report.json]]} {
        puts stderr "datasheet: $ci holds no signoff run report: run make check first"
        return 1
    }
    configure $ci $runs $gds

    # Render the blocks from the runs
    set rendered [render $blocks failures]

    # Rewrite a copy of the sheet
    # A block that could not be rendered keeps its text in the copy, and the
    # run fails.
    set differences {}
    set changed 0
    if {[catch {
        set text [read_file $sheet]
        set previous [sheet_blocks $text]
        set scratch [file join $runs datasheet.rst]
        set written [rewrite $text [dict merge $previous $rendered]]
        file mkdir $runs
        write_file $scratch $written
        puts "datasheet: wrote $scratch"
        foreach name [dict keys $rendered] {
            lappend differences {*}[differences $name [dict get $previous $name] [dict get $rendered $name]]
        }
        set changed [expr {$written ne $text}]
    } message options]} {
        if {[dict get $options -errorcode] ni {DATASHEET LNAMEAS}} {
            puts stderr [dict get $options -errorinfo]
        }
        lappend failures "$sheet: $message"
    }
    set block_failures [llength $failures]

    # Draw the plots
    lappend failures {*}[plots [file join $runs plots] $images]

    # Report
    foreach message $differences {
        puts "datasheet: differs: $message"
    }
    if {$changed && ![llength $differences]} {
        puts "datasheet: differs: the markers or layout of the generated blocks, but no figure"
    }
    foreach message $failures {
        puts "datasheet: FAILED $message"
    }
    if {$mode eq "update" && $changed} {
        write_file $sheet $written
        puts "datasheet: rewrote $sheet"
    }
    puts "datasheet: [expr {[llength $blocks] - $block_failures}] of [llength $blocks] blocks rendered,\
        [llength $differences] differences, [llength $failures] failures"
    if {[llength $failures] || ($mode eq "check" && $changed)} {
        if {$mode eq "check" && $changed} {
            puts "datasheet: $sheet does not match the runs; run make datasheet-update if the change is meant"
        }
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [datasheet::main $argv]
}
