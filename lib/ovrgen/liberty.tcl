namespace eval ::ovrgen::liberty {}

# NUMBERS AND TABLES

proc ::ovrgen::liberty::number {value} {
    if {![string is double -strict $value]} {
        error "\"$value\" is not a number"
    }
    set text [format %.5g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc ::ovrgen::liberty::index {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# rows is a list of rows, one per index_1 value, each with one value per
# index_2 value; a table with no index_2 is one row over index_1
proc ::ovrgen::liberty::table {indent name template index_1 index_2 rows} {
    if {![llength $index_2]} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $index_1]} {
            error "$name: a table over index_1 alone is one row of [llength $index_1] values"
        }
        set pad [string repeat " " $indent]
        return "$pad$name ($template) \{\n$pad  index_1 ([index $index_1]);\n$pad  values ([index [lindex $rows 0]]);\n$pad\}"
    }
    if {[llength $rows] != [llength $index_1]} {
        error "$name: [llength $rows] rows for [llength $index_1] index_1 values"
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{" "$pad  index_1 ([index $index_1]);"]
    if {[llength $index_2]} {
        lappend lines "$pad  index_2 ([index $index_2]);"
    }
    set texts {}
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "$name: a row of [llength $row] values for [llength $index_2] index_2 values"
        }
        lappend texts [index $row]
    }
    lappend lines "$pad  values ([join $texts ", \\\n$pad    "]);" "$pad\}"
    return [join $lines \n]
}

proc ::ovrgen::liberty::scalar {indent name value} {
    set pad [string repeat " " $indent]
    return "$pad$name (scalar) \{\n$pad  values (\"[number $value]\");\n$pad\}"
}

# a table of one figure (delay, slew, energy) of one arc from a results
# table indexed by slew and then load
proc ::ovrgen::liberty::grid {table arc figure slews loads} {
    set rows {}
    for {set slew 0} {$slew < [llength $slews]} {incr slew} {
        set row {}
        for {set load 0} {$load < [llength $loads]} {incr load} {
            lappend row [dict get $table $slew $load $arc $figure]
        }
        lappend rows $row
    }
    return $rows
}

# LIBRARY

proc ::ovrgen::liberty::header {name vdd temp templates} {
    set lines {}
    lappend lines "library ($name) \{"
    foreach line {
        "technology (cmos);"
        "delay_model : table_lookup;"
        "capacitive_load_unit (1,pf);"
        "current_unit : \"1uA\";"
        "leakage_power_unit : \"1pW\";"
        "pulling_resistance_unit : \"1kohm\";"
        "time_unit : \"1ns\";"
        "voltage_unit : \"1V\";"
        "input_threshold_pct_fall : 50;"
        "input_threshold_pct_rise : 50;"
        "output_threshold_pct_fall : 50;"
        "output_threshold_pct_rise : 50;"
        "slew_derate_from_library : 1;"
        "slew_lower_threshold_pct_fall : 20;"
        "slew_lower_threshold_pct_rise : 20;"
        "slew_upper_threshold_pct_fall : 80;"
        "slew_upper_threshold_pct_rise : 80;"
        "default_max_transition : 2.5074;"
        "nom_process : 1;"
    } {
        lappend lines "  $line"
    }
    lappend lines "  nom_temperature : [number $temp];" "  nom_voltage : [number $vdd];"
    lappend lines "  voltage_map (VDD, [number $vdd]);" "  voltage_map (VDDR, [number $vdd]);" \
        "  voltage_map (VSS, 0);"
    lappend lines "  operating_conditions ($name) \{" "    process : 1;" \
        "    temperature : [number $temp];" "    voltage : [number $vdd];" "  \}" \
        "  default_operating_conditions : $name;"
    foreach {kind template variables indices} $templates {
        lappend lines "  $kind ($template) \{"
        set count 1
        foreach variable $variables values $indices {
            lappend lines "    variable_$count : $variable;"
            incr count
        }
        set count 1
        foreach values $indices {
            lappend lines "    index_$count ([index $values]);"
            incr count
        }
        lappend lines "  \}"
    }
    return [join $lines \n]
}

# The area of a cell is its LEF size.
proc ::ovrgen::liberty::area {lef} {
    set text [::ovrgen::slurp $lef]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        ::ovrgen::fail "$lef gives no SIZE"
    }
    return [expr {$width * $height}]
}

# COMMAND

# Writes build/lib/LIBRARY_CORNER.lib for every corner from the figures in
# build/char/CORNER/CELL.tcl, with each topology's cell group.
proc ::ovrgen::write_liberty {root build library cells corners} {
    set batch [results::batch [file join $build lib]]
    file mkdir [file join $build lib]
    foreach corner $corners {
        set settings [char::corner $corner]
        set groups {}
        set templates {}
        set sources {}
        foreach cell $cells {
            set path [file join $build char $corner $cell.tcl]
            set problem [cell_input $root $cell $path figures char]
            if {$problem ne ""} {fail $problem}
            set results [char::read_tcl $path]
            if {[dict get $results corner] ne $corner} {
                fail "[relative $root $path] holds figures of [dict get $results corner], not $corner"
            }
            lappend sources [relative $root $path]
            set topology [char::topology $root $build $cell]
            set area [liberty::area [file join $build lef $cell.lef]]
            lassign [::ovrgen::char::${topology}::liberty $results $area] cell_templates group
            foreach {kind template variables indices} $cell_templates {
                if {![dict exists $templates $template]} {
                    dict set templates $template [list $kind $template $variables $indices]
                } elseif {[dict get $templates $template] ne [list $kind $template $variables $indices]} {
                    fail "two cells define template $template differently"
                }
            }
            lappend groups $group
        }
        set flat {}
        dict for {- template} $templates {
            lappend flat {*}$template
        }
        set text "/* Generated by ovrgen liberty from [join $sources {, }] */\n"
        append text [liberty::header ${library}_$corner [dict get $settings vdd] [dict get $settings temp] $flat]
        append text \n[join $groups \n]\n\}\n
        results::stage batch [file join $build lib ${library}_$corner.lib] $text
    }
    results::commit batch
    results::finish batch
}
