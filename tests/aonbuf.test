package require tcltest 2.5

namespace eval ::aonbuf_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vdd 1.2

    lappend ::auto_path [file join $root lib]
    package require ovrgen
    source [file join $root char aonbuf.tcl]

    # HELPERS

    # the measured events of a program, as {tag start end}
    proc events {program} {
        lmap event [dict get $program events] {
            lassign $event tag - - - - start end
            list $tag [format %.4f $start] [format %.4f $end]
        }
    }

    # operating points of both input states, with X at the given levels (V)
    proc leakage {x0 x1 {vddr0 -4.5e-11} {vddr1 -3.45e-11}} {
        variable vdd
        set runs [dict create \
            leak_0 [dict create name leak_0 figures [dict create leak_vdd 0 leak_vddr $vddr0 level_x $x0]] \
            leak_1 [dict create name leak_1 figures [dict create leak_vdd 0 leak_vddr $vddr1 level_x $x1]]]
        ::ovrgen::char::leakage_figures $runs {0 {leak_0 {level_x 0}} 1 {leak_1 {level_x 1}}} $vdd
    }

    # a delay table whose every point differs, rise from fall too
    proc table {} {
        variable ::ovrgen::char::aonbuf::slews
        variable ::ovrgen::char::aonbuf::loads
        set table {}
        foreach slew_index [::ovrgen::char::indices $slews] {
            foreach load_index [::ovrgen::char::indices $loads] {
                set base [expr {0.1 * $slew_index + 0.01 * $load_index}]
                foreach {arc offset} {x_rise 0.001 x_fall 0.002} {
                    dict set table $slew_index $load_index $arc [dict create \
                        delay [expr {$base + $offset}] slew [expr {$base + 2 * $offset}] energy 0.005]
                }
            }
        }
        return $table
    }

    proc results {} {
        variable ::ovrgen::char::aonbuf::slews
        variable ::ovrgen::char::aonbuf::loads
        dict create cell ovr_aonbuf_1 slews $slews loads $loads leakage [leakage 0.0 1.2] \
            delay [table] pins {rise_capacitance 0.00181 fall_capacitance 0.00182}
    }

    # PROGRAM

    test aonbuf-1.1 {A rises after the pause and falls once X has had its window} -body {
        events [::ovrgen::char::aonbuf::buffer_program typ_1p20V_25C 0.0186 0.001]
    } -result {{a_rise_x 0.1000 0.4470} {a_fall_x 0.4470 0.7940}}

    test aonbuf-1.2 {the window grows with the load and at the slow corner} -body {
        set typ [events [::ovrgen::char::aonbuf::buffer_program typ_1p20V_25C 0.0186 0.3]]
        set slow [events [::ovrgen::char::aonbuf::buffer_program slow_1p08V_125C 0.0186 0.3]]
        list [lindex $typ 0] [lindex $slow 0]
    } -result {{a_rise_x 0.1000 5.2310} {a_rise_x 0.1700 8.8710}}

    test aonbuf-1.3 {a corner without windows fails} -body {
        ::ovrgen::char::aonbuf::buffer_program nokit_corner 0.0186 0.001
    } -returnCodes error -match glob -result {*nokit_corner*}

    # LEAKAGE

    test aonbuf-2.1 {each input state gives its own VDDR leakage} -body {
        set figures [leakage 0.0 1.2]
        list [format %.2f [dict get $figures states 0 total_pw]] [format %.2f [dict get $figures states 1 total_pw]] \
            [format %.2f [dict get $figures mean_pw]]
    } -result {54.00 41.40 47.70}

    test aonbuf-2.2 {X 0.119 V short of its rail passes} -body {
        dict exists [leakage 0.0 1.081] states
    } -result 1

    test aonbuf-2.3 {X 0.121 V short of its rail fails} -body {
        leakage 0.0 1.079
    } -returnCodes error -match glob -result {leak_1*}

    test aonbuf-2.4 {a garbled current fails} -body {
        leakage 0.0 1.2 garbled
    } -returnCodes error -match glob -result {*garbled*}

    # LIBERTY

    test aonbuf-3.1 {the buffer is always on, with its pins on VDDR} -body {
        set text [lindex [::ovrgen::char::aonbuf::liberty [results] 25.4016] 1]
        lmap pattern {{always_on : true;} {pg_type : backup_power;} {function : "A";}
                {power_down_function : "!VDDR + VSS";} {timing_sense : positive_unate;}} {
            expr {[string first $pattern $text] >= 0}
        }
    } -result {1 1 1 1 1}

    test aonbuf-3.2 {A and X both take VDDR as their related power} -body {
        set found {}
        foreach {- pin power} [regexp -all -inline {pin \((\w)\) .\s+direction : \w+;\s+related_power_pin : "(\w+)";} \
                [lindex [::ovrgen::char::aonbuf::liberty [results] 25.4016] 1]] {
            lappend found $pin $power
        }
        set found
    } -result {A VDDR X VDDR}

    test aonbuf-3.3 {each input state's leakage goes under its own condition} -body {
        regexp -all -inline {when : "!?A";\s+value : [0-9.]+;} [lindex [::ovrgen::char::aonbuf::liberty [results] 25.4016] 1]
    } -result {{when : "!A";
      value : 54;} {when : "A";
      value : 41.4;}}

    test aonbuf-3.4 {a result without its delay table fails} -body {
        ::ovrgen::char::aonbuf::liberty [dict remove [results] delay] 25.4016
    } -returnCodes error -match glob -result {*delay*}

    # VERILOG

    test aonbuf-4.1 {the specify delay is the grid point nearest 0.1 ns and three inverters, rise before fall} -body {
        ::ovrgen::char::aonbuf::specify [results] 0.1 0.0086
    } -result {{(A => X) = (0.101, 0.102);}}

    test aonbuf-4.2 {a load nearer the second grid point takes that point} -body {
        ::ovrgen::char::aonbuf::specify [results] 0.1 0.02
    } -result {{(A => X) = (0.111, 0.112);}}

    test aonbuf-4.3 {a table without that point fails} -body {
        set results [results]
        dict unset results delay 1
        ::ovrgen::char::aonbuf::specify $results 0.1 0.0086
    } -returnCodes error -match glob -result {*}

    cleanupTests
}

namespace delete ::aonbuf_test
