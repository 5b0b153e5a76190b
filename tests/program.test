package require tcltest 2.5

namespace eval ::program_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]

    lappend ::auto_path [file join $root lib]
    package require ovrgen
    namespace import ::ovrgen::program::*

    # HELPERS

    proc near {expected actual} {
        if {[llength $expected] != [llength $actual]} {
            return 0
        }
        foreach want $expected got $actual {
            if {![string is double -strict $got] || abs($got - $want) > 1e-9 * max(abs($want), 1e-12)} {
                return 0
            }
        }
        return 1
    }
    customMatch near [namespace code near]

    # STATE CHANGES

    test program-1.1 {a new program starts every pin at its level at 0 ns} -body {
        set program [program {A 0 B 1}]
        list [now $program] [dict get $program timeline points] [dict get $program events]
    } -result {0.0 {A {0 0} B {0 1}} {}}

    test program-1.2 {state changes follow one another with 20 ps ramps} -body {
        set program [program {A 0 B 1}]
        set_state program A 1 B 0
        list [now $program] {*}[dict get $program timeline points B]
    } -match near -result {0.04 0 1 0.02 1 0.04 0}

    test program-1.3 {a hold moves the time reached} -body {
        set program [program {A 0}]
        hold_for program 0.5
        hold_for program 0.25
        now $program
    } -result 0.75

    test program-1.4 {a negative hold fails} -body {
        set program [program {A 0}]
        hold_for program -0.1
    } -returnCodes error -result {cannot wait -0.1 ns}

    test program-1.5 {a state change to a pin that the program lacks fails} -body {
        set program [program {A 0}]
        set_state program X 1
    } -returnCodes error -result {no input X in the timeline}

    test program-1.6 {an edge before the pin's own last point fails} -body {
        set program [program {A 0 B 0}]
        set_state program A 1
        edge_at program A 0 0.1 0.01
    } -returnCodes error -result {A cannot move at 0.01 ns, before its last point at 0.02 ns}

    # MEASURED EDGES

    test program-2.1 {a measured edge gives one event per output, tagged with the output} -body {
        set program [program {A 0}]
        hold_for program 1.0
        set end [measured program a_rise A 1 0.5 {X 1 Y 0} 2.0]
        list $end [now $program] [dict get $program events]
    } -result {3.5 3.5 {{a_rise_x A 1 X 1 1.0 3.5} {a_rise_y A 1 Y 0 1.0 3.5}}}

    test program-2.2 {an edge that moves no output gives one event without an output} -body {
        set program [program {A 0}]
        measured program a_rise A 1 0.5 {} 1.0
        dict get $program events
    } -result {{a_rise A 1 {} {} 0.0 1.5}}

    test program-2.3 {an edge given an earlier start leaves the later time reached} -body {
        set program [program {A 0 B 0}]
        hold_for program 4.0
        measured program b_rise B 1 0.5 {} 1.0 1.0
        list [now $program] [lindex [dict get $program events] 0 end]
    } -result {4.0 2.5}

    # TRIALS AND CHECKS

    # a trial of A rising at 1 ns with a 0.4 ns ramp and a 0.3 ns reference
    # delay: its window ends 0.2 + 0.6 + 0.1 ns after the start
    proc tried {{until ""}} {
        set program [program {A 0}]
        trial program t A 1 0.4 X 1 0.3 0.1 1.0 $until
        return $program
    }

    test program-3.1 {a trial's window ends two reference delays and the margin after the threshold} -body {
        set program [tried]
        list [now $program] [lindex [dict get $program events] 0] [dict get $program dips] \
            [dict get $program optional]
    } -match glob -result {1.9* {t_x A 1 X 1 1.0 1.9*} {{t_x X 1 1.65 1.9*}} t_x}

    test program-3.2 {an until just before the window's end leaves it, just after extends it} -body {
        list [now [tried 1.899]] [now [tried 1.901]]
    } -match near -result {1.9 1.901}

    test program-3.3 {a check reads its output from one time to another and ends there} -body {
        set program [program {A 0}]
        kept program k X 0 0.5 2.0
        list [now $program] [dict get $program dips] [dict get $program finals]
    } -result {2.0 {{k X 0 0.5 2.0}} {{k X 2.0}}}

    test program-3.4 {a check that ends before the time reached leaves it} -body {
        set program [program {A 0}]
        hold_for program 3.0
        kept program k X 1 0.5 2.0
        now $program
    } -result 3.0

    cleanupTests
}
namespace delete ::program_test
