package require tcltest 2.5

namespace eval ::liberty_read_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests liberty_read]

    lappend ::auto_path [file join $root lib]
    package require ovrgen

    file delete -force $work
    file mkdir $work

    variable tables [file join $cases liberty_read_tables.lib]

    proc fetch {args} {
        return [::ovrgen::liberty::constraint {*}$args]
    }

    proc at {table args} {
        return [format %.6g [::ovrgen::liberty::lookup $table $args]]
    }

    # TWO-DIMENSIONAL TABLES

    # constraint_3x2 has index_1 (constrained) 0.1 0.5 1.0, index_2 (related)
    # 0.2 0.6 and rows {1 2} {3 5} {4 8}, so its two axes have different
    # slopes.
    # At constrained 0.3 and related 0.4 both fractions are 0.5: the rows
    # give 1.5 and 4, so 1.5 + 0.5 * 2.5 = 2.75.
    # At constrained 0.4 and related 0.3 the fractions are 0.75 and 0.25: the
    # rows give 1.25 and 3.5, so 1.25 + 0.75 * 2.25 = 2.9375.
    test liberty_read-1.1 {a 2-D table at an inner point, with either transition on either axis} -body {
        set table [fetch $tables read_a D CK setup_rising rise_constraint]
        list [dict get $table variables] \
            [at $table constrained_pin_transition 0.3 related_pin_transition 0.4] \
            [at $table related_pin_transition 0.4 constrained_pin_transition 0.3] \
            [at $table constrained_pin_transition 0.4 related_pin_transition 0.3]
    } -result {{constrained_pin_transition related_pin_transition} 2.75 2.75 2.9375}

    # The same values under a template whose variables come in the other
    # order, written with a continuation inside the first row's string.
    test liberty_read-1.2 {the template's variable order decides which transition goes on index_1} -body {
        set table [fetch $tables read_a D CK setup_rising fall_constraint]
        list [dict get $table values] \
            [at $table constrained_pin_transition 0.3 related_pin_transition 0.4] \
            [at $table constrained_pin_transition 0.4 related_pin_transition 0.3]
    } -result {{{1.0 2.0} {3.0 5.0} {4.0 8.0}} 2.9375 2.75}

    # ONE-DIMENSIONAL TABLES AND SCALARS

    # The pulse table's own index_1 (0.1 0.4 1.0, values 0.2 0.35 0.9)
    # replaces its template's 0.9 1.9 2.9, which would give 0.1025 at 0.25.
    # Inside: 0.2 + 0.5 * 0.15 = 0.275 and 0.35 + 0.5 * 0.55 = 0.625.
    # Below: 0.2 - 0.1 / 0.3 * 0.15 = 0.15. Above: 0.9 + 0.5 * 0.55 = 1.175.
    test liberty_read-2.1 {a 1-D table inside, below its first index and above its last} -body {
        set table [fetch $tables read_a CK CK min_pulse_width rise_constraint]
        list [dict get $table variables] [dict get $table index_2] \
            {*}[lmap slew {0.25 0.7 0.0 1.3} {at $table related_pin_transition $slew}]
    } -result {related_pin_transition {} 0.275 0.625 0.15 1.175}

    test liberty_read-2.2 {a scalar gives its value at any point} -body {
        set table [fetch $tables read_a D SE setup_rising rise_constraint]
        list $table [at $table] [at $table related_pin_transition 5]
    } -result {{variables {} index_1 {} index_2 {} values 0.125} 0.125 0.125}

    # SEARCH

    # read_b comes first in the file and has its own pin D.
    test liberty_read-3.1 {each cell's own pin of a shared name} -body {
        list [at [fetch $tables read_b D CK setup_rising rise_constraint]] \
            [dict get [fetch $tables read_a D CK setup_rising rise_constraint] variables]
    } -result {0.75 {constrained_pin_transition related_pin_transition}}

    test liberty_read-3.2 {the timing group of the asked related pin and timing type} -body {
        list [at [fetch $tables read_a D SE setup_rising rise_constraint]] \
            [dict get [fetch $tables read_a D CK setup_rising rise_constraint] variables] \
            [at [fetch $tables read_a D CK hold_rising rise_constraint]]
    } -result {0.125 {constrained_pin_transition related_pin_transition} -0.25}

    test liberty_read-3.3 {the typical Liberty gives RESTORE's non-sequential setup against A over both slews} -body {
        set table [fetch [file join $root views lib ovrgen_typ_1p20V_25C.lib] \
            ovr_srdff_1 RESTORE A non_seq_setup_rising rise_constraint]
        list [dict get $table variables] [llength [dict get $table values]] \
            [::ovrgen::liberty::decimal [at $table constrained_pin_transition 1.0 related_pin_transition 0.3]]
    } -result {{constrained_pin_transition related_pin_transition} 3 1}

    # FAILURES

    # A small library that reads cleanly, garbled by one string map per case
    # and written to the work folder.
    variable clean [::ovrgen::slurp [file join $cases liberty_read_clean.lib]]

    proc garbled {name map {related CK} {type setup_rising}} {
        variable clean
        variable work
        set path [file join $work $name.lib]
        set channel [open $path w]
        puts -nonewline $channel [string map $map $clean]
        close $channel
        return [dict get [fetch $path read_c D $related $type rise_constraint] index_1]
    }

    test liberty_read-4.1 {the clean library reads, with the group's own index_1} -body {
        garbled clean {}
    } -result {0.1 0.4}

    test liberty_read-4.2 {a timing group without timing_type is combinational} -body {
        garbled combinational {"timing_type : setup_rising;" ""} CK combinational
    } -result {0.1 0.4}

    test liberty_read-4.3 {a related_pin of two pins is found from either} -body {
        list [garbled two_pins {"\"CK\"" "\"SE CK\""} SE] [garbled pins_reversed {"\"CK\"" "\"CK SE\""} SE]
    } -result {{0.1 0.4} {0.1 0.4}}

    test liberty_read-4.4 {a timing group with two related_pin fails} -body {
        garbled related_twice {"related_pin : \"CK\";" "related_pin : \"CK\";\n        related_pin : \"SE\";"}
    } -returnCodes error -match glob -result {*line 10: a timing group has 2 related_pin and 1 timing_type}

    test liberty_read-4.5 {a missing file fails} -body {
        fetch [file join $work absent.lib] read_c D CK setup_rising rise_constraint
    } -returnCodes error -match glob -result {*absent.lib does not exist}

    test liberty_read-4.6 {a missing cell fails} -body {
        fetch $tables read_z D CK setup_rising rise_constraint
    } -returnCodes error -match glob -result {*liberty_read_tables.lib has no cell (read_z)}

    # CK is a pin of read_a only.
    test liberty_read-4.7 {a pin of another cell fails} -body {
        fetch $tables read_b CK CK min_pulse_width rise_constraint
    } -returnCodes error -match glob -result {* cell read_b has no pin (CK)}

    test liberty_read-4.8 {a missing related pin fails} -body {
        fetch $tables read_a D EN setup_rising rise_constraint
    } -returnCodes error -match glob -result {* pin D has no timing group from EN of type setup_rising}

    test liberty_read-4.9 {a missing timing type fails} -body {
        fetch $tables read_a D SE hold_rising rise_constraint
    } -returnCodes error -match glob -result {* pin D has no timing group from SE of type hold_rising}

    test liberty_read-4.10 {a missing named group fails} -body {
        fetch $tables read_a D SE setup_rising fall_constraint
    } -returnCodes error -match glob -result {*line 46: the timing group has no fall_constraint}

    test liberty_read-4.11 {two matching timing groups fail} -body {
        garbled twice {"timing () \{" "timing () \{\n        related_pin : \"CK\";\n        timing_type : setup_rising;\n      \}\n      timing () \{"}
    } -returnCodes error -match glob -result {* pin D has 2 of timing group from CK of type setup_rising}

    test liberty_read-4.12 {an undefined template fails} -body {
        garbled template {"rise_constraint (grid_2x2)" "rise_constraint (grid_3x3)"}
    } -returnCodes error -match glob -result {*line 13: rise_constraint: template grid_3x3 is not defined}

    test liberty_read-4.13 {an unclosed group fails} -body {
        garbled unclosed {"  \}\n\}" "  \}"}
    } -returnCodes error -match glob -result {*line 1: group library (broken) is not closed}

    test liberty_read-4.14 {a closing brace too many fails} -body {
        garbled extra {"    \}\n  \}\n\}" "    \}\n    \}\n  \}\n\}"}
    } -returnCodes error -match glob -result {*line 22: "\}" closes no group}

    test liberty_read-4.15 {an unclosed comment fails} -body {
        garbled comment {"library (broken)" "/* broken\nlibrary (broken)"}
    } -returnCodes error -match glob -result {*line 1: a comment is not closed}

    test liberty_read-4.16 {a value that is not a number fails} -body {
        garbled value {"3.0, 5.0" "3.0, five"}
    } -returnCodes error -match glob -result {*line 13: rise_constraint: "five" in values is not a number}

    test liberty_read-4.17 {an empty value fails} -body {
        garbled empty {"3.0, 5.0" "3.0, , 5.0"}
    } -returnCodes error -match glob -result {*: "" in values is not a number}

    test liberty_read-4.18 {an index of the group that is not a number fails} -body {
        garbled group_index {"0.1, 0.4" "0.1, 0.4.1"}
    } -returnCodes error -match glob -result {*line 13: rise_constraint: "0.4.1" in index_1 is not a number}

    test liberty_read-4.19 {an index of the template that is not a number fails} -body {
        garbled template_index {"0.2, 0.6" "0.2, 0.6e"}
    } -returnCodes error -match glob -result {*line 2: template grid_2x2: "0.6e" in index_2 is not a number}

    test liberty_read-4.20 {a row too few fails} -body {
        garbled rows {", \\\n            \"3.0, 5.0\"" ""}
    } -returnCodes error -match glob -result {*: expected 2 rows of values, found 1}

    test liberty_read-4.21 {a row too long fails} -body {
        garbled row {"3.0, 5.0" "3.0, 5.0, 6.0"}
    } -returnCodes error -match glob -result {*: expected 2 values in a row, found 3}

    test liberty_read-4.22 {a decreasing index fails} -body {
        garbled decreasing {"0.1, 0.4" "0.4, 0.1"}
    } -returnCodes error -match glob -result {*: index_1 (0.4, 0.1) is not strictly increasing}

    test liberty_read-4.23 {a repeated index value fails} -body {
        garbled repeated {"0.2, 0.6" "0.6, 0.6"}
    } -returnCodes error -match glob -result {*: index_2 (0.6, 0.6) is not strictly increasing}

    test liberty_read-4.24 {a point without a variable of the table fails} -body {
        at [fetch $tables read_a D CK setup_rising rise_constraint] constrained_pin_transition 0.3
    } -returnCodes error -match glob -result {*gives no related_pin_transition}

    test liberty_read-4.25 {a point whose value is not a number fails} -body {
        at [fetch $tables read_a CK CK min_pulse_width rise_constraint] related_pin_transition fast
    } -returnCodes error -match glob -result {*related_pin_transition "fast" is not a number}

    test liberty_read-4.26 {lookup fails on a table whose rows do not match its index} -body {
        ::ovrgen::liberty::lookup {variables related_pin_transition index_1 {0.1 0.4} index_2 {} values {{1 2 3}}} \
            {related_pin_transition 0.2}
    } -returnCodes error -match glob -result {*expected 2 values in a row, found 3}

    # PIN ATTRIBUTES

    proc width {name map} {
        variable clean
        variable work
        set path [file join $work $name.lib]
        set channel [open $path w]
        puts -nonewline $channel [string map $map $clean]
        close $channel
        return [::ovrgen::liberty::pin_number $path read_c D min_pulse_width_high]
    }

    test liberty_read-6.1 {a numeric pin attribute reads} -body {
        width width {"pin (D) \{" "pin (D) \{\n      min_pulse_width_high : 0.42;"}
    } -result 0.42

    test liberty_read-6.2 {a missing pin attribute fails} -body {
        width no_width {}
    } -returnCodes error -match glob -result {*pin D has no min_pulse_width_high}

    test liberty_read-6.3 {a pin attribute that is not a number fails} -body {
        width bad_width {"pin (D) \{" "pin (D) \{\n      min_pulse_width_high : fast;"}
    } -returnCodes error -match glob -result {*min_pulse_width_high "fast" is not a number}

    test liberty_read-6.4 {a pin attribute given twice fails} -body {
        width two_widths {"pin (D) \{" "pin (D) \{\n      min_pulse_width_high : 0.4;\n      min_pulse_width_high : 0.5;"}
    } -returnCodes error -match glob -result {*has 2 of min_pulse_width_high}

    # OPENSTA

    # The pulse width that OpenSTA requires at a clock transition between
    # two index values: high from rise_constraint, low from fall_constraint.
    # The case file gives D a setup check against CK because OpenSTA 3.1 left
    # the width arc's delay at 0 without one.
    test liberty_read-5.1 {OpenSTA requires the pulse widths that lookup gives} -body {
        set library [file join $cases liberty_read_pulse.lib]
        set netlist [file join $work pulse.v]
        set channel [open $netlist w]
        puts $channel "module pulse (clock, data, out);\n  input clock, data;\n  output out;\n  pulse_cell flop (.CK(clock), .D(data), .Q(out));\nendmodule"
        close $channel

        set slew 0.25
        set problems {}
        foreach {level waveform group} {high {0 3} rise_constraint low {0 7} fall_constraint} {
            set script [file join $work pulse_$level.tcl]
            set channel [open $script w]
            puts $channel [join [list \
                "read_liberty $library" "read_verilog $netlist" "link_design pulse" \
                "create_clock -name clock -period 10 -waveform {$waveform} \[get_ports clock\]" \
                "set_clock_transition $slew \[get_clocks clock\]" \
                "report_check_types -min_pulse_width -verbose -digits 4"] \n]
            close $channel
            set report [exec sta -no_init -no_splash -exit $script 2>@1]
            if {[regexp -line {^(Error|Warning).*$} $report line]} {
                error "OpenSTA: $line"
            }
            if {![regexp "(\\S+)\\s+required pulse width \\($level\\)" $report -> required]} {
                error "OpenSTA reports no required $level pulse width"
            }
            set expected [::ovrgen::liberty::lookup \
                [fetch $library pulse_cell CK CK min_pulse_width $group] [list related_pin_transition $slew]]
            if {abs($required - $expected) > 0.005} {
                lappend problems "$level: OpenSTA $required ns, lookup $expected ns"
            }
        }
        join $problems "; "
    } -result {}

    cleanupTests
}
namespace delete ::liberty_read_test
