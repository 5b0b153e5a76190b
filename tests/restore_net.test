package require tcltest 2.5

namespace eval ::restore_net_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    source [file join $root benches restore_net.tcl]

    # the times at which a pwl list of "time-n level" pairs crosses half the
    # rail, where F*vdd stands for F of it
    proc crossings {points} {
        set pairs {}
        foreach {time level} $points {
            if {![regexp {^([0-9.e+-]+)(\*vdd)?$} $level -> level]} {
                error "unread level $level"
            }
            lappend pairs [string trimright $time n] $level
        }
        set found {}
        for {set index 0} {$index + 3 < [llength $pairs]} {incr index 2} {
            lassign [lrange $pairs $index $index+3] t0 v0 t1 v1
            if {($v0 - 0.5) * ($v1 - 0.5) < 0} {
                lappend found [format %.3f [expr {$t0 + (0.5 - $v0) * ($t1 - $t0) / ($v1 - $v0)}]]
            }
        }
        return $found
    }

    # Eight bits, odd ones saving a 1: Q of bit N is figure PREFIXN.
    proc figures {prefix values} {
        set figures {}
        set bit 1
        foreach value $values {
            dict set figures $prefix$bit $value
            incr bit
        }
        return $figures
    }

    # A PULSES

    test restore_net-1.1 {a pulse longer than its ramp crosses half the rail at its time and width later} -body {
        crossings [::restore_net::pulse 10.0 0.6 0.5]
    } -result {10.000 10.600}

    test restore_net-1.2 {a pulse shorter than its ramp is a triangle with the same crossings} -body {
        list [crossings [::restore_net::pulse 10.0 0.3 0.5]] [lindex [::restore_net::pulse 10.0 0.3 0.5] 3]
    } -result {{10.000 10.300} 0.8*vdd}

    # WORST BITS

    # bits 1 3 5 7 saved a 1 and take a 0 by scan
    test restore_net-2.1 {the restore's worst one and zero, with the lowest one on either of two bits} -body {
        list [::restore_net::worst [figures restored {0.95 0.02 0.99 0.01 0.99 0.01 0.99 0.01}] restored] \
            [::restore_net::worst [figures restored {0.99 0.01 0.95 0.01 0.99 0.02 0.99 0.01}] restored]
    } -result {{0.95 0.02} {0.95 0.02}}

    test restore_net-2.2 {the scan write's worst one and zero come from the bits that saved the other value} -body {
        list [::restore_net::worst [figures scan {0.03 0.97 0.01 0.99 0.01 0.99 0.01 0.99}] scan] \
            [::restore_net::worst [figures scan {0.01 0.99 0.01 0.99 0.01 0.97 0.03 0.99}] scan]
    } -result {{0.97 0.03} {0.97 0.03}}

    test restore_net-2.3 {a Q just under the rail near 0 V counts by its magnitude} -body {
        ::restore_net::worst [figures scan {-0.02 0.99 0.01 0.99 0.01 0.99 0.01 0.99}] scan
    } -result {0.99 0.02}

    test restore_net-2.4 {a missing bit fails} -body {
        ::restore_net::worst [figures scan {0.01 0.99 0.01 0.99 0.01 0.99 0.01}] scan
    } -returnCodes error -match glob -result {*scan8*}

    test restore_net-2.5 {the restore is judged only after the opposite value was loaded} -body {
        ::restore_net::loaded [figures loaded {0.01 0.99 0.01 0.99 0.01 0.99 0.01 0.99}]
    } -result {}

    test restore_net-2.6 {a bit that did not load the opposite value fails the bench} -body {
        ::restore_net::loaded [figures loaded {0.01 0.99 0.01 0.99 0.01 0.85 0.01 0.99}]
    } -returnCodes error -match glob -result {the capture ahead of the restore did not load the opposite value*}

    # PUBLISHED FIGURES

    # RESTORE at 0.6 ns and A at 0.3 ns lie half way along both axes: the
    # rows give 0.2 and 0.9, so the setup is 0.55 ns. Swapped axes would
    # give 0.4 ns. A's width is half way from 0.4 to 0.8 ns.
    test restore_net-3.1 {tables are read at RESTORE's slew and at A's slew of the bench} -body {
        lmap value [::restore_net::published [file join $cases restore_net_tables.lib] 0.6] {format %.4f $value}
    } -result {0.5500 0.6000}

    test restore_net-3.2 {a scalar setup and a min_pulse_width_high attribute are read as they are} -body {
        ::restore_net::published [file join $cases restore_net_scalars.lib] 0.6
    } -result {0.0875 0.316}

    test restore_net-3.3 {a missing Liberty fails} -body {
        ::restore_net::published [file join $cases nokit.lib] 0.6
    } -returnCodes error -match glob -result {*nokit.lib does not exist}

    test restore_net-3.4 {a cell without RESTORE's setup fails} -body {
        ::restore_net::published [file join $cases liberty_read_clean.lib] 0.6
    } -returnCodes error -match glob -result {*cell (ovr_srdff_1)}

    # SETTINGS

    test restore_net-4.1 {the bench fails outside signoff} -body {
        set saved [array get ::env SIGNOFF_*]
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        set code [catch {::restore_net::run} message]
        array set ::env $saved
        list $code $message
    } -result {1 {SIGNOFF_CORNER is not set}}

    cleanupTests
}
namespace delete ::restore_net_test
