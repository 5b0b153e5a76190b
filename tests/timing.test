package require tcltest 2.5

namespace eval ::timing_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests timing]

    lappend ::auto_path [file join $root lib]
    package require ovrgen

    file delete -force $work
    file mkdir $work

    variable corners {
        typ_1p20V_25C {mos tt res typ cap typ temp 25 vdd 1.2}
        slow_1p08V_125C {mos ss res wcs cap wcs temp 125 vdd 1.08}
    }

    # LIBERTY

    # The published value of a constraint group of ovr_srdff_1 at a point of
    # its template's variables, from the committed Liberty of the corner.
    proc constraint {corner pin related type group {point {}}} {
        variable root
        set table [::ovrgen::liberty::constraint [file join $root views lib ovrgen_$corner.lib] \
            ovr_srdff_1 $pin $related $type $group]
        return [::ovrgen::liberty::lookup $table $point]
    }

    # A pulse of the published width at a slew, for each value that it
    # captures or saves. Where the published width lies at the pulse's ramp,
    # 30 % short of it can still work, so only the published width is run.
    proc pulse_outcome {name corner pin polarity slew} {
        variable cases
        variable corners
        set group [dict get {high rise_constraint low fall_constraint} $polarity]
        set value [constraint $corner $pin $pin min_pulse_width $group [list related_pin_transition $slew]]
        set outcome {}
        foreach level {1 0} {
            set source [file join $cases timing_[string tolower $pin]_${polarity}_$level.sp]
            set figures [simulate ${name}_$level $corner $source $value {ref_ns final extreme} {test_ns} \
                [list [string tolower $pin]slew $slew]]
            lappend outcome [moved $figures $level [dict get $corners $corner vdd]]
        }
        return $outcome
    }

    # SECOND SIMULATION

    proc simulate {name corner source sep names optional {params {}}} {
        variable root
        variable work
        variable corners
        set kit [::ovrgen::kit ihp-sg13g2]
        set netlist [file join $root build extracted ovr_srdff_1.spice]
        if {![file isfile $netlist]} {
            error "no extracted netlist; make lib writes it"
        }
        set settings [dict get $corners $corner]
        set models [file join $kit libs.tech ngspice models]
        set text [::ovrgen::slurp $source]
        set title [string range $text 0 [string first \n $text]]
        set header [list \
            ".lib [file join $models cornerMOSlv.lib] mos_[dict get $settings mos]" \
            ".lib [file join $models cornerRES.lib] res_[dict get $settings res]" \
            ".lib [file join $models cornerCAP.lib] cap_[dict get $settings cap]" \
            ".temp [dict get $settings temp]" ".param vdd=[dict get $settings vdd]" \
            ".param sep=[format %.6g $sep]n" ".include $netlist"]
        dict for {param value} $params {
            lappend header ".param $param=[format %.6g $value]n"
        }
        set deck "$title[join $header \n]\n[string range $text [string length $title] end]"
        set runs [::ovrgen::spice::pool $kit [file join $work $name] 1 \
            [list [list $name $deck $names $optional]]]
        return [dict get $runs $name]
    }

    # A delay test works when the output gets to its level no more than 1 %
    # later than the reference instance and never moves back by a tenth of
    # the swing. A standing output may move by half its swing.
    proc moved {figures level vdd} {
        if {![dict exists $figures test_ns]} {
            return 0
        }
        set target [expr {$level ? $vdd : 0.0}]
        foreach name {final extreme} {
            if {abs([dict get $figures $name] - $target) > 0.1 * $vdd} {
                return 0
            }
        }
        return [expr {[dict get $figures test_ns] <= 1.01 * [dict get $figures ref_ns]}]
    }

    proc stood {figures vdd} {
        expr {[dict get $figures final] < 0.1 * $vdd && [dict get $figures extreme] < 0.5 * $vdd
            && [dict get $figures captured] > 0.9 * $vdd}
    }

    # The published value and 30 % short of it, which for a negative value
    # lies further below zero.
    proc short {value} {
        expr {$value - 0.3 * abs($value)}
    }

    proc judge {name corner source value level kind {params {}}} {
        variable corners
        variable cases
        set vdd [dict get $corners $corner vdd]
        set outcome {}
        foreach sep [list $value [short $value]] {
            if {$kind eq "moved"} {
                set figures [simulate ${name}_[llength $outcome] $corner [file join $cases $source] $sep \
                    {ref_ns final extreme} {test_ns} $params]
                lappend outcome [moved $figures $level $vdd]
            } else {
                set figures [simulate ${name}_[llength $outcome] $corner [file join $cases $source] $sep \
                    {captured final extreme} {}]
                lappend outcome [stood $figures $vdd]
            }
        }
        return $outcome
    }

    test timing-1.1 {the reader takes SI's setup against A falling} -body {
        ::ovrgen::liberty::decimal [constraint typ_1p20V_25C SI A setup_falling fall_constraint]
    } -result 1

    test timing-1.2 {the reader fails on a check that the Liberty lacks} -body {
        constraint typ_1p20V_25C SI CLK setup_rising rise_constraint
    } -returnCodes error -match glob -result {*pin SI has no timing group from CLK of type setup_rising}

    test timing-1.3 {30 % short of a negative separation lies further from zero} -body {
        list [short 1.0] [short -1.0]
    } -result {0.7 -1.3}

    # Each check works at the published value (1) and is disturbed 30 %
    # short of it (0).
    foreach corner [dict keys $corners] number {2 3} {
        test timing-$number.1 "SI setup to A falling at $corner" -body {
            set value [constraint $corner SI A setup_falling fall_constraint]
            judge si_setup_$corner $corner timing_si_setup.sp $value 0 moved
        } -result {1 0}

        # RESTORE at 1.263 ns and A at 0.3294 ns, with A at its pulse width
        # for that slew
        test timing-$number.2 "RESTORE setup to an A pulse at $corner" -body {
            set value [constraint $corner RESTORE A non_seq_setup_rising rise_constraint \
                {constrained_pin_transition 1.263 related_pin_transition 0.3294}]
            set width [constraint $corner A A min_pulse_width rise_constraint {related_pin_transition 0.3294}]
            judge restore_setup_$corner $corner timing_restore_setup.sp $value 1 moved \
                [list rslew 1.263 aslew 0.3294 width $width]
        } -result {1 0}

        test timing-$number.5 "A pulse width at 0.3294 ns for the restore of a 1 at $corner" -body {
            set value [constraint $corner A A min_pulse_width rise_constraint {related_pin_transition 0.3294}]
            judge a_pulse_$corner $corner timing_a_pulse.sp $value 1 moved [list aslew 0.3294]
        } -result {1 0}

        test timing-$number.6 "CLK low pulse width with 1.263 ns edges at $corner, both values" -body {
            pulse_outcome clk_low_$corner $corner CLK low 1.263
        } -result {1 1}

        test timing-$number.7 "B high pulse width with 0.3294 ns edges at $corner, both values" -body {
            pulse_outcome b_high_$corner $corner B high 0.3294
        } -result {1 1}

        # between grid points, where OpenSTA interpolates
        test timing-$number.8 "CLK high at 2.0 ns, CLK low and B high at 0.174 ns edges at $corner" -body {
            concat [pulse_outcome clk_high_between_$corner $corner CLK high 2.0] \
                [pulse_outcome clk_low_between_$corner $corner CLK low 0.174] \
                [pulse_outcome b_high_between_$corner $corner B high 0.174]
        } -result {1 1 1 1 1 1}

        test timing-$number.3 "B rising after A falls at $corner" -body {
            set value [constraint $corner B A hold_falling rise_constraint]
            judge b_after_a_$corner $corner timing_b_after_a.sp $value 1 moved
        } -result {1 0}

        test timing-$number.4 "B falling ahead of CLK rising, B at 0.05 ns, at $corner" -body {
            set value [constraint $corner B CLK setup_rising fall_constraint {constrained_pin_transition 0.05}]
            judge b_fall_clk_$corner $corner timing_b_fall_clk.sp $value 0 stood
        } -result {1 0}
    }

    # D's hold at slow_1p08V_125C with CLK at 1.263 ns and D at 0.0186 ns.
    # rise_constraint is the hold of a rising D, which follows a captured 0,
    # and fall_constraint that of a falling D, which follows a captured 1.
    test timing-4.1 "D's hold at slow_1p08V_125C, each edge of D at its own table" -body {
        set corner slow_1p08V_125C
        set outcome {}
        foreach {edge group level} {fall fall_constraint 1 rise rise_constraint 0} {
            set value [constraint $corner D CLK hold_rising $group \
                {constrained_pin_transition 0.0186 related_pin_transition 1.263}]
            set figures [simulate d_hold_$edge $corner [file join $cases timing_d_hold_$edge.sp] $value \
                {ref_ns final extreme} {test_ns} {clkslew 1.263 dslew 0.0186}]
            lappend outcome [moved $figures $level [dict get $corners $corner vdd]]
        }
        set outcome
    } -result {1 1}

    test timing-5.1 "CLK high pulse width with 0.3294 ns edges at slow_1p08V_125C, both values" -body {
        pulse_outcome clk_high slow_1p08V_125C CLK high 0.3294
    } -result {1 1}

    cleanupTests
}
namespace delete ::timing_test
