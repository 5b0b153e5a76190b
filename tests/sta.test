package require tcltest 2.5

namespace eval ::sta_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The report of tests/sta_chain.tcl, split into one entry per check, each
    # the check's kind (the library line) and its slack line.
    proc checks {b_after_a} {
        variable root
        set settings [list OVRGEN_ROOT=$root B_AFTER_A=$b_after_a]
        set report [exec env {*}$settings sta -no_init -exit [file join $root tests sta_chain.tcl] 2>@1]
        if {[regexp -line {^(Error|Warning).*$} $report line]} {
            error "OpenSTA: $line"
        }
        set found {}
        set start {}
        foreach line [split $report \n] {
            if {[regexp {^Startpoint: (\S+)} $line -> port]} {
                set start $port
            }
            if {[regexp {library (.*) time$} $line -> kind]} {
                set check "$start [string trim $kind]"
            }
            if {[regexp {required pulse width \((\w+)\)} $line -> level]} {
                set check "pulse $level"
            }
            if {[regexp {(\S+)\s+slack \((MET|VIOLATED)\)} $line -> slack verdict]} {
                lappend found [list $check $slack $verdict]
            }
        }
        return $found
    }

    proc verdicts {found} {
        lsort [lmap entry $found {list [lindex $entry 0] [lindex $entry 2]}]
    }

    # OpenSTA 3.1 sets RESTORE's non-sequential setup against the A edge one
    # period before RESTORE's launch, so that check is shown but its slack is
    # not judged.
    test sta-1.1 {every scan and retention check of the first cell is reported} -body {
        lsort -unique [lmap entry [checks 1.0] {lindex $entry 0}]
    } -result {{B hold} {B setup} {RESTORE hold} {RESTORE non-sequential setup} {SI hold} {SI setup} {pulse high}}

    test sta-1.2 {with B rising 1 ns after A falls, every check but RESTORE's non-sequential setup is met} -body {
        lmap entry [checks 1.0] {
            if {[lindex $entry 0] eq "RESTORE non-sequential setup" || [lindex $entry 2] eq "MET"} continue
            set entry
        }
    } -result {}

    test sta-1.3 {with B rising 0.1 ns after A falls, B's hold against A is violated} -body {
        lmap entry [checks 0.1] {
            if {[lindex $entry 0] ne "B hold" || [lindex $entry 2] ne "VIOLATED"} continue
            lindex $entry 0
        }
    } -result {{B hold}}

    cleanupTests
}
namespace delete ::sta_test
