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

# CELL GROUPS
# Each procedure returns the lines of its group, indented for a cell.

proc ::ovrgen::liberty::lookup_templates {name slews loads} {
    return [list \
        lu_table_template delay_$name {input_net_transition total_output_net_capacitance} \
            [list $slews $loads] \
        power_lut_template energy_$name {input_transition_time total_output_net_capacitance} \
            [list $slews $loads]]
}

# attributes are whole lines such as "retention_cell : \"name\";"
proc ::ovrgen::liberty::cell_head {cell area attributes leakage} {
    set lines [list "  cell ($cell) \{" "    area : [number $area];"]
    foreach line $attributes {
        lappend lines "    $line"
    }
    lappend lines "    cell_leakage_power : [number $leakage];"
    return $lines
}

proc ::ovrgen::liberty::leakage_group {when value} {
    return [list "    leakage_power () \{" "      when : \"$when\";" "      value : [number $value];" "    \}"]
}

proc ::ovrgen::liberty::pg_pin {pin type {attributes {}}} {
    set lines [list "    pg_pin ($pin) \{" "      voltage_name : $pin;" "      pg_type : $type;"]
    foreach line $attributes {
        lappend lines "      $line"
    }
    lappend lines "    \}"
    return $lines
}

# rows is a list of rows, each a list of its entries
proc ::ovrgen::liberty::statetable {inputs outputs rows} {
    set texts [lmap row $rows {join $row " "}]
    return [list "    statetable (\"$inputs\", \"$outputs\") \{" \
        "      table : \"[join $texts ", \\\n               "]\";" "    \}"]
}

# the capacitance of an input pin is the mean of its rise and fall
# capacitance
proc ::ovrgen::liberty::capacitance {rise fall} {
    return [list "      capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
        "      rise_capacitance : [number $rise];" "      fall_capacitance : [number $fall];"]
}

# The energy of an input's edges with no output moving, from power, under
# the condition when if it is given.
proc ::ovrgen::liberty::input_power {power rise fall {when ""}} {
    set lines [list "      internal_power () \{" "        related_pg_pin : \"$power\";"]
    if {$when ne ""} {
        lappend lines "        when : \"$when\";"
    }
    lappend lines [scalar 8 rise_power $rise] [scalar 8 fall_power $fall] "      \}"
    return $lines
}

# An input pin related to power and VSS. attributes are whole lines that
# follow the related pins, and groups the lines of its timing and
# internal_power groups.
proc ::ovrgen::liberty::input_pin {pin power limit rise fall {attributes {}} {groups {}}} {
    set lines [list "    pin ($pin) \{" "      direction : input;" \
        "      related_power_pin : \"$power\";" "      related_ground_pin : \"VSS\";"]
    foreach line $attributes {
        lappend lines "      $line"
    }
    lappend lines "      max_transition : [number $limit];" {*}[capacitance $rise $fall] {*}$groups "    \}"
    return $lines
}

# An output pin related to power and VSS, whose attributes (whole lines)
# precede its max_capacitance. arcs is a list of {related type sense when
# table arc delay_template energy_template index_1 index_2}, as for
# arc_groups.
proc ::ovrgen::liberty::output_pin {pin power attributes limit arcs} {
    set lines [list "    pin ($pin) \{" "      direction : output;" \
        "      related_power_pin : \"$power\";" "      related_ground_pin : \"VSS\";"]
    foreach line $attributes {
        lappend lines "      $line"
    }
    lappend lines "      max_capacitance : [number $limit];"
    if {[llength $arcs] % 10} {
        error "$pin: an arc has ten fields, not \"$arcs\""
    }
    foreach {related type sense when table arc delay_template energy_template index_1 index_2} $arcs {
        lappend lines {*}[arc_groups $power $related $type $sense $when $table $arc \
            $delay_template $energy_template $index_1 $index_2]
    }
    lappend lines "    \}"
    return $lines
}

# The timing and internal_power groups of one arc from related. table is a
# results table indexed by slew, load and arc, whose ARC_rise and ARC_fall
# entries give the delay, slew and energy of each point. A when condition
# gets its SDF condition too.
proc ::ovrgen::liberty::arc_groups {power related type sense when table arc delay_template energy_template index_1 index_2} {
    set lines [list "      timing () \{" "        related_pin : \"$related\";" \
        "        timing_type : $type;" "        timing_sense : $sense;"]
    if {$when ne ""} {
        lappend lines "        when : \"$when\";" "        sdf_cond : \"[sdf $when]\";"
    }
    foreach {group edge figure} {cell_rise rise delay rise_transition rise slew \
            cell_fall fall delay fall_transition fall slew} {
        lappend lines [table 8 $group $delay_template $index_1 $index_2 \
            [grid $table ${arc}_$edge $figure $index_1 $index_2]]
    }
    lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$related\";" \
        "        related_pg_pin : \"$power\";"
    if {$when ne ""} {
        lappend lines "        when : \"$when\";"
    }
    foreach {group edge} {rise_power rise fall_power fall} {
        lappend lines [table 8 $group $energy_template $index_1 $index_2 \
            [grid $table ${arc}_$edge energy $index_1 $index_2]]
    }
    lappend lines "      \}"
    return $lines
}

# a when condition as an SDF condition
proc ::ovrgen::liberty::sdf {when} {
    set parts {}
    foreach term [split [string map {" " ""} $when] &] {
        if {![regexp {^!?[A-Za-z_][A-Za-z0-9_]*$} $term]} {
            error "\"$when\" is not a product of pins and negated pins"
        }
        if {[string index $term 0] eq "!"} {
            lappend parts "[string range $term 1 end] == 1'b0"
        } else {
            lappend parts "$term == 1'b1"
        }
    }
    return [join $parts " && "]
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
