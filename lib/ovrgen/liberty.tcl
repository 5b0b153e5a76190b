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

# READING

# The tokens of a Liberty text as {kind text offset}, kind being word,
# string or the punctuation itself. Comments are dropped, and a backslash
# before a line end continues the line, in a string too.
proc ::ovrgen::liberty::tokens {text path} {
    set tokens {}
    set length [string length $text]
    set position 0
    while {$position < $length} {
        if {[regexp -start $position -indices {\A(?:\s|\\[ \t\r]*\n)+} $text span]} {
            set position [expr {[lindex $span 1] + 1}]
            continue
        }
        set character [string index $text $position]
        if {[string range $text $position $position+1] eq "/*"} {
            set end [string first "*/" $text $position+2]
            if {$end < 0} {
                ::ovrgen::fail "[place $text $path $position]: a comment is not closed"
            }
            set position [expr {$end + 2}]
        } elseif {$character eq "\""} {
            if {![regexp -start $position -indices {\A"(?:[^"\\]|\\.)*"} $text span]} {
                ::ovrgen::fail "[place $text $path $position]: a string is not closed"
            }
            set content [string range $text $position+1 [lindex $span 1]-1]
            regsub -all {\\[ \t\r]*\n} $content " " content
            lappend tokens [list string $content $position]
            set position [expr {[lindex $span 1] + 1}]
        } elseif {$character in {( ) \{ \} : ; ,}} {
            lappend tokens [list $character $character $position]
            incr position
        } elseif {[regexp -start $position -indices {\A[^\s(){}:;,"\\]+} $text span]} {
            lappend tokens [list word [string range $text {*}$span] $position]
            set position [expr {[lindex $span 1] + 1}]
        } else {
            ::ovrgen::fail "[place $text $path $position]: unexpected \"$character\""
        }
    }
    return $tokens
}

# path and line of a character offset, for messages
proc ::ovrgen::liberty::place {text path offset} {
    set line [expr {[regexp -all \n [string range $text 0 $offset-1]] + 1}]
    return "$path line $line"
}

# The statements of a Liberty text, each a dict with kind (attribute,
# complex or group), name and offset, and then value for an attribute, args
# for a complex attribute or group, and body for a group.
proc ::ovrgen::liberty::parse {text path} {
    set tokens [tokens $text $path]
    set position 0
    set body [statements $text $path $tokens position]
    if {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] kind word offset
        ::ovrgen::fail "[place $text $path $offset]: \"$word\" closes no group"
    }
    return $body
}

# Reads statements from the token at position up to a closing brace or the
# end, leaving position at that brace.
proc ::ovrgen::liberty::statements {text path tokens positionName} {
    upvar 1 $positionName position
    set body {}
    set count [llength $tokens]
    while {$position < $count} {
        lassign [lindex $tokens $position] kind name offset
        if {$kind eq "\}"} {
            break
        }
        if {$kind ne "word"} {
            ::ovrgen::fail "[place $text $path $offset]: a statement starts with \"$name\""
        }
        set next [lindex $tokens $position+1 0]
        if {$next eq ":"} {
            lassign [lindex $tokens $position+2] kind value
            if {$kind ni {word string} || [lindex $tokens $position+3 0] ne ";"} {
                ::ovrgen::fail "[place $text $path $offset]: attribute $name is not \"$name : value;\""
            }
            lappend body [dict create kind attribute name $name value $value offset $offset]
            incr position 4
            continue
        }
        if {$next ne "("} {
            ::ovrgen::fail "[place $text $path $offset]: \"$name\" is followed by neither \":\" nor \"(\""
        }

        # arguments, separated by commas
        set words {}
        incr position 2
        while {1} {
            lassign [lindex $tokens $position] kind word
            if {$kind eq ")"} {
                incr position
                break
            }
            if {$kind ni {word string}} {
                ::ovrgen::fail "[place $text $path $offset]: the arguments of $name are not closed"
            }
            lappend words $word
            incr position
            if {[lindex $tokens $position 0] eq ","} {
                incr position
            }
        }

        set next [lindex $tokens $position 0]
        if {$next eq ";"} {
            lappend body [dict create kind complex name $name args $words offset $offset]
            incr position
        } elseif {$next eq "\{"} {
            incr position
            set inner [statements $text $path $tokens position]
            if {$position >= $count} {
                ::ovrgen::fail "[place $text $path $offset]: group $name ([join $words {, }]) is not closed"
            }
            incr position
            lappend body [dict create kind group name $name args $words body $inner offset $offset]
        } else {
            ::ovrgen::fail "[place $text $path $offset]: $name (...) is followed by neither \";\" nor \"\{\""
        }
    }
    return $body
}

# the groups of body with that name, and those arguments if given
proc ::ovrgen::liberty::groups {body name {wanted *}} {
    set found {}
    foreach statement $body {
        if {[dict get $statement kind] eq "group" && [dict get $statement name] eq $name
                && ($wanted eq "*" || [dict get $statement args] eq $wanted)} {
            lappend found $statement
        }
    }
    return $found
}

# the values of a simple attribute, one per statement that sets it
proc ::ovrgen::liberty::attribute {body name} {
    set values {}
    foreach statement $body {
        if {[dict get $statement kind] eq "attribute" && [dict get $statement name] eq $name} {
            lappend values [dict get $statement value]
        }
    }
    return $values
}

# the arguments of a complex attribute, empty if it is not given
proc ::ovrgen::liberty::arguments {body name where} {
    set found {}
    foreach statement $body {
        if {[dict get $statement name] eq $name} {
            if {[dict get $statement kind] ne "complex"} {
                ::ovrgen::fail "$where: $name is not \"$name (...);\""
            }
            lappend found [dict get $statement args]
        }
    }
    if {[llength $found] > 1} {
        ::ovrgen::fail "$where: $name is given [llength $found] times"
    }
    return [lindex $found 0]
}

# exactly one match of a search, or a failure naming what was sought
proc ::ovrgen::liberty::single {found where what} {
    if {![llength $found]} {
        ::ovrgen::fail "$where has no $what"
    }
    if {[llength $found] > 1} {
        ::ovrgen::fail "$where has [llength $found] of $what"
    }
    return [lindex $found 0]
}

# string is double would also take Inf, NaN and hexadecimal
proc ::ovrgen::liberty::decimal {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# the numbers of a list of comma separated strings
proc ::ovrgen::liberty::numbers {texts where name} {
    set numbers {}
    foreach text $texts {
        foreach value [split $text ,] {
            set value [string trim $value]
            if {![decimal $value]} {
                ::ovrgen::fail "$where: \"$value\" in $name is not a number"
            }
            lappend numbers $value
        }
    }
    return $numbers
}

# Checks the form of a table as constraint returns it.
proc ::ovrgen::liberty::check {table where} {
    if {[catch {dict size $table}]} {
        ::ovrgen::fail "$where: a table is a dict, not \"$table\""
    }
    foreach key {variables index_1 index_2 values} {
        if {![dict exists $table $key]} {
            ::ovrgen::fail "$where: the table has no $key"
        }
    }
    set variables [dict get $table variables]
    set values [dict get $table values]
    if {[llength $variables] > 2} {
        ::ovrgen::fail "$where: tables of more than two variables are not read"
    }
    set shape {}
    foreach name {index_1 index_2} used [list [expr {[llength $variables] >= 1}] [expr {[llength $variables] == 2}]] {
        set index [dict get $table $name]
        if {!$used} {
            if {[llength $index]} {
                ::ovrgen::fail "$where: $name is given for a table of [llength $variables] variables"
            }
            lappend shape 1
            continue
        }
        if {![llength $index]} {
            ::ovrgen::fail "$where: no $name for [lindex $variables [string index $name end]-1]"
        }
        numbers $index $where $name
        for {set count 1} {$count < [llength $index]} {incr count} {
            if {[lindex $index $count] <= [lindex $index $count-1]} {
                ::ovrgen::fail "$where: $name ([join $index {, }]) is not strictly increasing"
            }
        }
        lappend shape [llength $index]
    }
    lassign $shape rows columns
    if {[llength $variables] < 2} {
        set columns $rows
        set rows 1
    }
    if {[llength $values] != $rows} {
        ::ovrgen::fail "$where: expected $rows rows of values, found [llength $values]"
    }
    foreach row $values {
        if {[llength $row] != $columns} {
            ::ovrgen::fail "$where: expected $columns values in a row, found [llength $row]"
        }
        numbers $row $where values
    }
}

# the body of the library group and of one pin of one cell
proc ::ovrgen::liberty::pin_body {text path cell pin} {
    set libraries [groups [parse $text $path] library]
    set library [single $libraries $path "library group"]
    set library_body [dict get $library body]
    set cell_body [dict get [single [groups $library_body cell [list $cell]] $path "cell ($cell)"] body]
    set pin_body [dict get [single [groups $cell_body pin [list $pin]] "$path cell $cell" "pin ($pin)"] body]
    return [list $library_body $pin_body]
}

# a numeric attribute of one pin, such as min_pulse_width_high
proc ::ovrgen::liberty::pin_number {path cell pin name} {
    set text [::ovrgen::slurp $path]
    set body [lindex [pin_body $text $path $cell $pin] 1]
    set value [single [attribute $body $name] "$path cell $cell pin $pin" $name]
    if {![decimal $value]} {
        ::ovrgen::fail "$path cell $cell pin $pin: $name \"$value\" is not a number"
    }
    return $value
}

# The table of group in the timing group of pin of cell from related with
# that timing_type, as a dict of variables, index_1, index_2 and values. A
# timing group without timing_type is combinational, as in Liberty.
proc ::ovrgen::liberty::constraint {path cell pin related type group} {
    set text [::ovrgen::slurp $path]
    lassign [pin_body $text $path $cell $pin] library_body pin_body

    set found {}
    foreach timing [groups $pin_body timing] {
        set body [dict get $timing body]
        set types [attribute $body timing_type]
        if {![llength $types]} {
            set types combinational
        }
        set relations [attribute $body related_pin]
        if {[llength $types] != 1 || [llength $relations] != 1} {
            ::ovrgen::fail "[place $text $path [dict get $timing offset]]: a timing group has [llength $relations] related_pin and [llength $types] timing_type"
        }
        if {$types eq $type && $related in [split [lindex $relations 0]]} {
            lappend found $timing
        }
    }
    set timing [single $found "$path cell $cell pin $pin" "timing group from $related of type $type"]
    set table [single [groups [dict get $timing body] $group] \
        "[place $text $path [dict get $timing offset]]: the timing group" $group]
    set where "[place $text $path [dict get $table offset]]: $group"
    set body [dict get $table body]

    # template, or none for a scalar
    set template [single [dict get $table args] $where "template name"]
    set variables {}
    set indices {index_1 {} index_2 {}}
    if {$template ne "scalar"} {
        set templates [concat [groups $library_body lu_table_template [list $template]] \
            [groups $library_body power_lut_template [list $template]]]
        if {![llength $templates]} {
            ::ovrgen::fail "$where: template $template is not defined"
        }
        set template_body [dict get [single $templates $path "template $template"] body]
        set template_where "[place $text $path [dict get [lindex $templates 0] offset]]: template $template"
        foreach name {variable_1 variable_2 variable_3} {
            set values [attribute $template_body $name]
            if {[llength $values] > 1} {
                ::ovrgen::fail "$template_where: $name is given [llength $values] times"
            }
            lappend variables {*}$values
        }
        if {[llength $variables] != [llength [lsort -unique $variables]]} {
            ::ovrgen::fail "$template_where: a variable is named twice in [join $variables {, }]"
        }
        if {[llength [attribute $template_body variable_2]] && ![llength [attribute $template_body variable_1]]} {
            ::ovrgen::fail "$template_where: variable_2 without variable_1"
        }
        foreach name {index_1 index_2} {
            set words [arguments $template_body $name $template_where]
            dict set indices $name [numbers $words $template_where $name]
        }
    }

    # own indices before the template's
    foreach name {index_1 index_2 index_3} {
        set words [arguments $body $name $where]
        if {[llength $words]} {
            dict set indices $name [numbers $words $where $name]
        }
    }
    set values [arguments $body values $where]
    if {![llength $values]} {
        ::ovrgen::fail "$where: no values"
    }
    set rows [lmap row $values {numbers [list $row] $where values}]
    set result [dict create variables $variables index_1 [dict get $indices index_1] \
        index_2 [dict get $indices index_2] values $rows]
    if {[dict exists $indices index_3]} {
        ::ovrgen::fail "$where: tables of three variables are not read"
    }
    check $result $where
    return $result
}

# Bracketing entries of a value on an index and the fraction between them,
# which is below 0 or above 1 beyond the ends, as OpenSTA extrapolates.
proc ::ovrgen::liberty::bracket {index value} {
    set last [expr {[llength $index] - 1}]
    if {$last == 0} {
        return {0 0 0.0}
    }
    set lower 0
    while {$lower < $last - 1 && $value >= [lindex $index $lower+1]} {
        incr lower
    }
    set low [lindex $index $lower]
    set high [lindex $index $lower+1]
    return [list $lower [expr {$lower + 1}] [expr {double($value - $low) / ($high - $low)}]]
}

proc ::ovrgen::liberty::lookup {table point} {
    check $table lookup
    if {[catch {dict size $point}]} {
        ::ovrgen::fail "lookup: a point is a dict of variables and values, not \"$point\""
    }
    set variables [dict get $table variables]
    set values [dict get $table values]
    if {![llength $variables]} {
        return [lindex $values 0 0]
    }

    set coordinates {}
    foreach variable $variables {
        if {![dict exists $point $variable]} {
            ::ovrgen::fail "lookup: the point ([dict keys $point]) gives no $variable"
        }
        set value [dict get $point $variable]
        if {![decimal $value]} {
            ::ovrgen::fail "lookup: $variable \"$value\" is not a number"
        }
        lappend coordinates $value
    }
    if {[llength $variables] == 1} {
        lassign [bracket [dict get $table index_1] [lindex $coordinates 0]] first second fraction
        set row [lindex $values 0]
        return [expr {[lindex $row $first] + $fraction * ([lindex $row $second] - [lindex $row $first])}]
    }

    # along index_2 in the two rows, then along index_1
    lassign [bracket [dict get $table index_1] [lindex $coordinates 0]] low high across
    lassign [bracket [dict get $table index_2] [lindex $coordinates 1]] first second fraction
    set ends {}
    foreach row [list [lindex $values $low] [lindex $values $high]] {
        lappend ends [expr {[lindex $row $first] + $fraction * ([lindex $row $second] - [lindex $row $first])}]
    }
    return [expr {[lindex $ends 0] + $across * ([lindex $ends 1] - [lindex $ends 0])}]
}
