package require tcltest 2.5

namespace eval ::char_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests char]
    variable vdd 1.2

    lappend ::auto_path [file join $root lib]
    package require ovrgen
    source [file join $root char srdff.tcl]

    file delete -force $work
    file mkdir $work

    # HELPERS

    # numbers, or lists of numbers, that agree to one part in 1e9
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

    proc input {name} {
        variable cases
        file join $cases $name
    }

    proc saved {log names {optional {}}} {
        ::ovrgen::spice::figures [::ovrgen::slurp [input $log]] $names $optional
    }

    # The pool only reads the kit's ngspice start-up file, so a folder that
    # holds just that file stands in for the kit.
    proc spill {path text} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    variable kit [file join $work kit]
    spill [file join $kit libs.tech ngspice .spiceinit] "* kit start-up file\n"

    # The stand-ins are copied and made executable here, so that a checkout
    # without the mode bits still runs them.
    proc fake_ngspice {name} {
        variable work
        set path [file join $work bin char_ngspice_$name.sh]
        file mkdir [file dirname $path]
        file copy -force [input char_ngspice_$name.sh] $path
        file attributes $path -permissions 0755
        return $path
    }

    proc pool {folder workers jobs ngspice} {
        variable kit
        variable work
        ::ovrgen::spice::pool $kit [file join $work $folder] $workers $jobs [fake_ngspice $ngspice]
    }

    # a deck for the echo stand-in, which prints "NAME = VALUE" for each pair
    proc printing {title figures} {
        set lines [list "* $title"]
        dict for {name value} $figures {
            lappend lines "* print $name $value"
        }
        lappend lines .end
        return "[join $lines \n]\n"
    }

    # PRINTED FIGURES

    test char-1.1 {a clean log gives every figure asked for as a number} -body {
        saved char_clean.log {i0_clk_rise_q_delay i0_clk_rise_q_vdd ended}
    } -result {i0_clk_rise_q_delay 2.051688e-10 i0_clk_rise_q_vdd -2.01345e-14 ended 1.2}

    test char-1.2 {a figure that was not printed fails} -body {
        saved char_clean.log {i0_clk_rise_q_delay i0_clk_rise_so_delay}
    } -returnCodes error -result {i0_clk_rise_so_delay was not printed}

    test char-1.3 {a figure printed twice fails} -body {
        ::ovrgen::spice::figures "ended = 1.2\nended = 1.19\n" ended
    } -returnCodes error -result {ended was printed 2 times}

    test char-1.4 {a value that is not a number fails} -body {
        ::ovrgen::spice::figures "i0_clk_rise_q_final = 1.2O0e+00\n" i0_clk_rise_q_final
    } -returnCodes error -result {i0_clk_rise_q_final = "1.2O0e+00" is not a number}

    test char-1.5 {an Error line for a required measure fails} -body {
        saved char_optional.log {i0_setup_rise_q_final i0_setup_rise_q_delay}
    } -returnCodes error -result {ngspice reported "Error: measure  i0_setup_rise_q_delay  targ(TARG) : out of interval"}

    test char-1.6 {a failed line for a required measure fails} -body {
        ::ovrgen::spice::figures " .meas tran i0_b_rise_so_slew trig v(so_0) val=0.24 rise=1 td=2n targ v(so_0) val=0.96 rise=1 td=2n failed!\nended = 1.2\n" ended
    } -returnCodes error -result {ngspice reported ".meas tran i0_b_rise_so_slew trig v(so_0) val=0.24 rise=1 td=2n targ v(so_0) val=0.96 rise=1 td=2n failed!"}

    test char-1.7 {a run stopped by its step count fails though every figure asked for was printed} -body {
        saved char_stopped.log i0_clk_rise_q_vdd
    } -returnCodes error -result {ngspice reported "tran simulation interrupted"}

    test char-1.8 {a run that gives up on its time step fails} -body {
        ::ovrgen::spice::figures "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"q_0\"\nended = 1.2\n" ended
    } -returnCodes error -result {ngspice reported "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node "q_0""}

    test char-1.9 {failed optional measures are excused and left out} -body {
        saved char_optional.log {i0_setup_rise_q_final i0_setup_rise_q_dip ended} \
            {i0_setup_rise_q_delay i0_setup_rise_q_slew}
    } -result {i0_setup_rise_q_final 0.000312045 i0_setup_rise_q_dip 0.00044812 ended 1.2}

    test char-1.10 {an optional measure that was printed is kept} -body {
        saved char_clean.log ended i0_clk_rise_q_delay
    } -result {ended 1.2 i0_clk_rise_q_delay 2.051688e-10}

    # POOL

    test char-2.1 {each job's figures come back under its own name} -body {
        set jobs {}
        foreach {name rise fall} {first 1.5e-10 1.4e-10 second 2.5e-10 2.4e-10 third 3.5e-10 3.4e-10} {
            lappend jobs [list $name [printing $name [list rise_ns $rise fall_ns $fall]] {rise_ns fall_ns}]
        }
        set runs [pool mapping 2 $jobs echo]
        lmap name {first second third} {dict get $runs $name}
    } -result {{rise_ns 1.5e-10 fall_ns 1.4e-10} {rise_ns 2.5e-10 fall_ns 2.4e-10} {rise_ns 3.5e-10 fall_ns 3.4e-10}}

    test char-2.2 {a worker folder holds the deck, its log and a one-thread start-up file} -body {
        pool folders 1 [list [list only [printing only {ended 1.2}] ended]] echo
        set place [file join $work folders worker0]
        list [::ovrgen::slurp [file join $place .spiceinit]] \
            [file isfile [file join $place only.sp]] [::ovrgen::slurp [file join $place only.log]]
    } -result [list "set num_threads=1\n* kit start-up file\n" 1 "ended = 1.2\n"]

    test char-2.3 {ngspice exiting with status 1 fails the pool} -body {
        pool status 1 [list [list broken "* broken\n.end\n" ended]] status
    } -returnCodes error -match glob -result {broken: ngspice exited with status 1 (*/build/tests/char/status/worker0/broken.log)}

    test char-2.4 {a log that lacks a figure fails the pool} -body {
        pool missing 1 [list [list short "* short\n.end\n" {i0_clk_rise_q_delay i0_clk_rise_q_slew}]] missing
    } -returnCodes error -match glob -result {short: i0_clk_rise_q_slew was not printed (*/build/tests/char/missing/worker0/short.log)}

    test char-2.5 {a run stopped by its step count fails the pool though ngspice exits with 0} -body {
        pool stopped 1 [list [list stopped "* stopped\n.end\n" i0_clk_rise_q_delay]] stopped
    } -returnCodes error -match glob -result {stopped: ngspice reported "tran simulation interrupted" (*/build/tests/char/stopped/worker0/stopped.log)}

    test char-2.6 {no deck is started after a failure} -body {
        catch {pool halted 1 [list [list first "* first\n.end\n" ended] [list second "* second\n.end\n" ended]] status}
        lmap name {first second} {file isfile [file join $work halted worker0 $name.sp]}
    } -result {1 0}

    test char-2.7 {a pool needs a worker} -body {
        pool idle 0 {} echo
    } -returnCodes error -result {a pool needs at least one worker}

    # TIMELINES

    test char-3.1 {an edge crosses the threshold halfway through its ramp} -body {
        set timeline [::ovrgen::char::timeline {CLK 0 D 1}]
        set crossing [::ovrgen::char::edge timeline CLK 1 0.5]
        list $crossing [::ovrgen::char::now $timeline] [dict get $timeline points CLK]
    } -result {0.25 0.5 {0 0 0.0 0 0.5 1}}

    test char-3.2 {an edge to the level a pin already has fails} -body {
        set timeline [::ovrgen::char::timeline {CLK 0 D 1}]
        ::ovrgen::char::edge timeline D 1 0.5
    } -returnCodes error -result {D is already at 1}

    test char-3.3 {an edge with a ramp of zero fails} -body {
        set timeline [::ovrgen::char::timeline {CLK 0 D 1}]
        ::ovrgen::char::edge timeline CLK 1 0
    } -returnCodes error -result {a ramp must take some time, not 0 ns}

    test char-3.4 {an edge of a pin that is not in the timeline fails} -body {
        set timeline [::ovrgen::char::timeline {CLK 0 D 1}]
        ::ovrgen::char::edge timeline SI 1 0.5
    } -returnCodes error -result {no input SI in the timeline}

    test char-3.5 {an edge before the pin's own last point fails} -body {
        set timeline [::ovrgen::char::timeline {CLK 0 D 1}]
        ::ovrgen::char::edge timeline CLK 1 0.5
        ::ovrgen::char::edge_at timeline CLK 0 0.1 0.3
    } -returnCodes error -result {CLK cannot move at 0.3 ns, before its last point at 0.5 ns}

    test char-3.6 {an edge of another pin may start earlier and leaves the time reached} -body {
        set timeline [::ovrgen::char::timeline {CLK 0 D 1}]
        ::ovrgen::char::edge timeline CLK 1 0.5
        set crossing [::ovrgen::char::edge_at timeline D 0 0.2 0.1]
        list $crossing [::ovrgen::char::now $timeline] {*}[dict get $timeline points D]
    } -match near -result {0.2 0.5 0 1 0.1 1 0.3 0}

    test char-3.7 {a wait moves the time reached} -body {
        set timeline [::ovrgen::char::timeline {CLK 0}]
        ::ovrgen::char::wait timeline 1.5
        ::ovrgen::char::wait timeline 0.25
    } -result 1.75

    test char-3.8 {a negative wait fails} -body {
        set timeline [::ovrgen::char::timeline {CLK 0}]
        ::ovrgen::char::wait timeline -1
    } -returnCodes error -result {cannot wait -1 ns}

    test char-3.9 {a 0.3 ns slew from 20 % to 80 % takes 0.5 ns from rail to rail} -body {
        ::ovrgen::char::ramp 0.3
    } -match near -result 0.5

    # DECKS

    test char-4.1 {an instance has its own sources, rails and loads} -body {
        set timeline [::ovrgen::char::timeline {CLK 0 D 1}]
        ::ovrgen::char::edge timeline CLK 1 0.5
        join [::ovrgen::char::instance 2 ovr_srdff_1 {CLK D Q VDD VDDR VSS} $timeline {Q 0.01} $vdd {VDD 0}] \n
    } -result {x2 clk_2 d_2 q_2 vdd_2 vddr_2 vss_2 ovr_srdff_1
vclk_2 clk_2 0 pwl(0n 0 0n 0 0.5n 1.2)
vd_2 d_2 0 pwl(0n 1.2)
vvdd_2 vdd_2 0 0
vvddr_2 vddr_2 0 1.2
vvss_2 vss_2 0 0
cq_2 q_2 0 0.01p}

    test char-4.2 {an event measures delay, slew, end level and three charges} -body {
        lindex [::ovrgen::char::event t 1 CLK 1 Q 0 1.0 3.0 $vdd] 1
    } -result {t_delay t_slew t_final t_vdd t_vddr t_pin}

    test char-4.3 {a falling output is timed from its 80 % to its 20 % point} -body {
        lrange [lindex [::ovrgen::char::event t 1 CLK 1 Q 0 1.0 3.0 $vdd] 0] 0 1
    } -result {{.meas tran t_delay trig v(clk_1) val=0.6 rise=1 td=1n targ v(q_1) val=0.6 fall=1 td=1n} {.meas tran t_slew trig v(q_1) val=0.96 fall=1 td=1n targ v(q_1) val=0.24 fall=1 td=1n}}

    test char-4.4 {an event without an output measures only the charges} -body {
        ::ovrgen::char::event t 1 D 0 {} {} 1.0 3.0 $vdd
    } -result {{{.meas tran t_vdd integ i(vvdd_1) from=1n to=3n} {.meas tran t_vddr integ i(vvddr_1) from=1n to=3n} {.meas tran t_pin integ i(vd_1) from=1n to=3n}} {t_vdd t_vddr t_pin}}

    proc sample_deck {} {
        variable kit
        variable work
        split [::ovrgen::char::deck "clock_0, ovr_srdff_1 at typ_1p20V_25C" $kit typ_1p20V_25C \
            [file join $work ovr_srdff_1.spice] {{* body}} 24.05 0.01] \n
    }

    test char-4.5 {a deck begins with its title line} -body {
        lindex [sample_deck] 0
    } -result {* clock_0, ovr_srdff_1 at typ_1p20V_25C}

    test char-4.6 {a deck stops after a count of time points, ahead of its tran line} -body {
        set lines [sample_deck]
        set stop [lsearch -inline -regexp $lines {^stop after}]
        list $stop [expr {[lsearch $lines .control] < [lsearch $lines $stop]}] \
            [expr {[lsearch $lines $stop] < [lsearch -regexp $lines {^tran }]}]
    } -result {{stop after 400000} 1 1}

    test char-4.7 {a deck runs tran to its stop time} -body {
        lsearch -inline -regexp [sample_deck] {^tran }
    } -result {tran 0.001n 24.05n 0 0.01n}

    test char-4.8 {a deck reads ended one step short of its stop time} -body {
        lsearch -inline -regexp [sample_deck] {ended}
    } -result {.meas tran ended find v(vdd_0) at=24.04n}

    test char-4.9 {a deck at an unknown corner fails} -body {
        ::ovrgen::char::deck title $kit nocorner [file join $work ovr_srdff_1.spice] {} 24.05 0.01
    } -returnCodes error -result {unknown corner nocorner (known: typ_1p20V_25C, slow_1p08V_125C)}

    # RUN-EQUIVALENTS

    test char-5.1 {an instance of 12.0 ns is one run-equivalent} -body {
        ::ovrgen::char::equivalents 1 12.0
    } -result 1

    test char-5.2 {an instance of 12.01 ns is two} -body {
        ::ovrgen::char::equivalents 1 12.01
    } -result 2

    test char-5.3 {seven instances of 13 ns are fourteen} -body {
        ::ovrgen::char::equivalents 7 13
    } -result 14

    test char-5.4 {a stop a rounding error above 12 ns is still one} -body {
        ::ovrgen::char::equivalents 1 12.000000000000002
    } -result 1

    # BISECTION

    # steps from bracket, with works telling whether the cell works at a value
    proc bisect {bracket steps works} {
        set outcomes {}
        for {set step 0} {$step < $steps} {incr step} {
            set outcome [apply $works [::ovrgen::char::middle $bracket]]
            set bracket [::ovrgen::char::narrow $bracket $outcome]
            lappend outcomes $outcome
        }
        return [list $bracket $outcomes]
    }

    test char-6.1 {the middle of a bracket} -body {
        ::ovrgen::char::middle {-0.35 0.7}
    } -match near -result 0.175

    test char-6.2 {working at the middle keeps the failing end, failing end below} -body {
        ::ovrgen::char::narrow {-1 3} 1
    } -match near -result {-1 1}

    test char-6.3 {failing at the middle keeps the working end, failing end below} -body {
        ::ovrgen::char::narrow {-1 3} 0
    } -match near -result {1 3}

    test char-6.4 {working at the middle keeps the failing end, failing end above} -body {
        ::ovrgen::char::narrow {4 0} 1
    } -match near -result {4 2}

    test char-6.5 {failing at the middle keeps the working end, failing end above} -body {
        ::ovrgen::char::narrow {4 0} 0
    } -match near -result {2 0}

    test char-6.6 {bisection closes on a boundary at 0.5 with the failing end below} -body {
        lassign [bisect {-1 3} 4 {value {expr {$value >= 0.5}}}] bracket outcomes
        list {*}$bracket [::ovrgen::char::settled $bracket $outcomes setup]
    } -match near -result {0.25 0.5 0.5}

    test char-6.7 {bisection closes on a boundary at 0.5 with the failing end above} -body {
        lassign [bisect {3 -1} 4 {value {expr {$value <= 0.5}}}] bracket outcomes
        list {*}$bracket [::ovrgen::char::settled $bracket $outcomes hold]
    } -match near -result {0.75 0.5 0.5}

    test char-6.8 {a bracket where every step failed is not settled} -body {
        lassign [bisect {-1 3} 4 {value {expr {$value >= 5}}}] bracket outcomes
        ::ovrgen::char::settled $bracket $outcomes setup
    } -returnCodes error -result {setup: the cell failed at every step, so the bracket's working end 3 ns was never shown to work}

    test char-6.9 {a bracket where every step worked is not settled} -body {
        lassign [bisect {3 -1} 4 {value {expr {$value <= 5}}}] bracket outcomes
        ::ovrgen::char::settled $bracket $outcomes hold
    } -returnCodes error -result {hold: the cell worked at every step, so the bracket's failing end 3 ns was never shown to fail}

    test char-6.10 {a bracket without steps is not settled} -body {
        ::ovrgen::char::settled {-1 3} {} setup
    } -returnCodes error -result {setup: no bisection step was run}

    # WORST AND MEAN

    test char-7.1 {the slowest of two values, greater last} -body {
        ::ovrgen::char::slowest {0.2 0.3} delay
    } -result 0.3

    test char-7.2 {the slowest of two values, greater first} -body {
        ::ovrgen::char::slowest {0.3 0.2} delay
    } -result 0.3

    test char-7.3 {the slowest of two negative values, either order} -body {
        list [::ovrgen::char::slowest {-0.02 -0.01} energy] [::ovrgen::char::slowest {-0.01 -0.02} energy]
    } -result {-0.01 -0.01}

    test char-7.4 {the slowest of no values fails} -body {
        ::ovrgen::char::slowest {} delay
    } -returnCodes error -result {delay: no value to choose from}

    test char-7.5 {a value that is not a number fails} -body {
        ::ovrgen::char::slowest {0.2 n/a} delay
    } -returnCodes error -result {delay: "n/a" is not a number}

    test char-7.6 {the mean of four values} -body {
        ::ovrgen::char::mean {1 2 3 4} leakage
    } -result 2.5

    test char-7.7 {the mean of no values fails} -body {
        ::ovrgen::char::mean {} leakage
    } -returnCodes error -result {leakage: no value to average}

    # MEASURED EVENTS

    test char-8.1 {a rising output 0.119 V short of VDD has settled} -body {
        ::ovrgen::char::settled_output {t_final 1.081} t 1 $vdd
    } -result {}

    test char-8.2 {a rising output 0.121 V short of VDD has not settled} -body {
        ::ovrgen::char::settled_output {t_final 1.079} t 1 $vdd
    } -returnCodes error -result {t: the output is at 1.079 V at the end of its window, not at 1.200 V}

    test char-8.3 {a falling output 0.119 V above ground has settled} -body {
        ::ovrgen::char::settled_output {t_final 0.119} t 0 $vdd
    } -result {}

    test char-8.4 {a falling output 0.121 V above ground has not settled} -body {
        ::ovrgen::char::settled_output {t_final 0.121} t 0 $vdd
    } -returnCodes error -result {t: the output is at 0.121 V at the end of its window, not at 0.000 V}

    test char-8.5 {a rising output 0.121 V above VDD has not settled} -body {
        ::ovrgen::char::settled_output {t_final 1.321} t 1 $vdd
    } -returnCodes error -result {t: the output is at 1.321 V at the end of its window, not at 1.200 V}

    test char-8.6 {internal energy of a rising output less leakage and load} -body {
        ::ovrgen::char::internal_energy {t_vdd -2e-14 t_vddr -5e-15 t_final 1.19} t {vdd vddr} $vdd \
            5000 4 0.01 1
    } -match near -result [expr {0.03 - 0.00002 - 0.01428}]

    test char-8.7 {internal energy of a falling output takes no load term} -body {
        ::ovrgen::char::internal_energy {t_vdd -2e-14 t_vddr -5e-15 t_final 0.01} t vdd $vdd \
            5000 4 0.01 0
    } -match near -result [expr {0.024 - 0.00002}]

    test char-8.8 {pin capacitance is the charge over VDD, drawn or returned} -body {
        list [::ovrgen::char::pin_capacitance {t_pin -3.6e-15} t $vdd] \
            [::ovrgen::char::pin_capacitance {t_pin 3.6e-15} t $vdd]
    } -match near -result {0.003 0.003}

    # CONSTRAINT OUTCOMES

    proc worked {changes {level 1}} {
        variable vdd
        set figures [dict merge {s_q_delay 0.2e-9 s_q_final 1.2 s_q_dip 1.19} $changes]
        ::ovrgen::char::worked $figures s_q $level $vdd 0.2
    }

    test char-9.1 {a capture at the reference delay worked} -body {
        worked {}
    } -result 1

    test char-9.2 {a push-out just under 1 % worked} -body {
        worked {s_q_delay 0.2019e-9}
    } -result 1

    test char-9.3 {a push-out just over 1 % is disturbed} -body {
        worked {s_q_delay 0.2021e-9}
    } -result 0

    test char-9.4 {a rising output ending 0.119 V short of VDD worked} -body {
        worked {s_q_final 1.081}
    } -result 1

    test char-9.5 {a rising output ending 0.121 V short of VDD is disturbed} -body {
        worked {s_q_final 1.079}
    } -result 0

    test char-9.6 {a dip to 0.119 V below VDD worked} -body {
        worked {s_q_dip 1.081}
    } -result 1

    test char-9.7 {a dip to 0.121 V below VDD is disturbed} -body {
        worked {s_q_dip 1.079}
    } -result 0

    test char-9.8 {a falling output ending 0.119 V and 0.121 V above ground} -body {
        list [worked {s_q_final 0.119 s_q_dip 0.0} 0] [worked {s_q_final 0.121 s_q_dip 0.0} 0]
    } -result {1 0}

    test char-9.9 {a falling output rising back to 0.119 V and 0.121 V} -body {
        list [worked {s_q_final 0.0 s_q_dip 0.119} 0] [worked {s_q_final 0.0 s_q_dip 0.121} 0]
    } -result {1 0}

    test char-9.10 {a missing delay is disturbed} -body {
        ::ovrgen::char::worked {s_q_final 1.2 s_q_dip 1.19} s_q 1 $vdd 0.2
    } -result 0

    test char-9.11 {a missing dip is disturbed} -body {
        ::ovrgen::char::worked {s_q_delay 0.2e-9 s_q_final 1.2} s_q 1 $vdd 0.2
    } -result 0

    # WORST OF EDGES

    test char-10.1 {the worst edge takes each figure's greatest, greater delay first} -body {
        ::ovrgen::char::worst {{delay 0.3 slew 0.1 energy 0.02} {delay 0.2 slew 0.15 energy 0.03}} a_rise
    } -result {delay 0.3 slew 0.15 energy 0.03}

    test char-10.2 {the worst edge takes each figure's greatest, greater delay last} -body {
        ::ovrgen::char::worst {{delay 0.2 slew 0.15 energy 0.03} {delay 0.3 slew 0.1 energy 0.02}} a_rise
    } -result {delay 0.3 slew 0.15 energy 0.03}

    # BRACKETS

    test char-11.1 {a setup bracket from a 0.2 ns delay, 0.5 ns D ramp and 1 ns clock ramp} -body {
        ::ovrgen::char::srdff::bracket setup 0.2 0.5 1.0
    } -match near -result {-0.35 0.7}

    test char-11.2 {a hold bracket from the same figures} -body {
        ::ovrgen::char::srdff::bracket hold 0.2 0.5 1.0
    } -match near -result {-0.95 0.45}

    # LEAKAGE

    variable operating {
        leak_00_1 {level_q 0.0 level_so 0.0 leak_vdd -1e-11 leak_vddr -2e-12}
        leak_01_1 {level_q 0.0 level_so 1.2 leak_vdd -3e-11 leak_vddr -4e-12}
        leak_10_1 {level_q 1.2 level_so 0.0 leak_vdd -5e-11 leak_vddr -6e-12}
        leak_11_1 {level_q 1.2 level_so 1.2 leak_vdd -7e-11 leak_vddr -8e-12}
        leak_00_0 {level_q 0.3 level_so 0.0 leak_vdd 0.0 leak_vddr -1e-12}
        leak_01_0 {level_q 0.3 level_so 1.2 leak_vdd 0.0 leak_vddr -3e-12}
    }

    proc leakage {{name {}} {changes {}}} {
        variable operating
        variable vdd
        set runs {}
        dict for {run figures} $operating {
            if {$run eq $name} {
                set figures [dict merge $figures $changes]
            }
            dict set runs $run [dict create name $run figures $figures]
        }
        ::ovrgen::char::srdff::leakage_figures $runs $vdd
    }

    test char-12.1 {mean leakage over the four stored states, in pW} -body {
        set figures [leakage]
        lmap key {mean_pw mean_vdd_pw mean_vddr_pw} {dict get $figures $key}
    } -match near -result {54 48 6}

    test char-12.2 {the leakage of one state and the sleep current with a saved 1} -body {
        set figures [leakage]
        list [dict get $figures states 10 total_pw] [dict get $figures sleep 1 vddr_pa] \
            [dict get $figures sleep 1 vddr_pw]
    } -match near -result {67.2 3 3.6}

    test char-12.3 {an operating point with Q in the wrong state fails} -body {
        leakage leak_10_1 {level_q 0.0}
    } -returnCodes error -result {leak_10_1: the operating point holds Q at 0.000 V and SO at 0.000 V, not the state asked for}

    test char-12.4 {a sleep operating point with SO in the wrong state fails} -body {
        leakage leak_01_0 {level_so 0.0}
    } -returnCodes error -result {leak_01_0: the operating point holds Q at 0.300 V and SO at 0.000 V, not the state asked for}

    # SDF CONDITIONS

    test char-13.1 {a condition with a negated term} -body {
        ::ovrgen::liberty::sdf "A & !RESTORE"
    } -result {A == 1'b1 && RESTORE == 1'b0}

    test char-13.2 {a condition of one pin} -body {
        ::ovrgen::liberty::sdf B
    } -result {B == 1'b1}

    # GENERATED FIGURES

    test char-14.1 {a figures file reads as a dictionary} -body {
        ::ovrgen::char::read_tcl [input char_figures.tcl]
    } -result {cell ovr_srdff_1 corner typ_1p20V_25C vdd 1.2 slews {0.0186 0.0966 0.174} seconds 412.5}

    test char-14.2 {a garbled line fails} -body {
        ::ovrgen::char::read_tcl [input char_garbled.tcl]
    } -returnCodes error -match glob -result "*/tests/cases/char_garbled.tcl: cannot read the line \"slews \{0.0186 0.0966 0.174\""

    # LIBERTY

    test char-15.1 {a number keeps five digits} -body {
        ::ovrgen::liberty::number 0.123456
    } -result 0.12346

    test char-15.2 {a negative zero is written as 0} -body {
        ::ovrgen::liberty::number -0.0
    } -result 0

    test char-15.3 {a value that is not a number fails} -body {
        ::ovrgen::liberty::number 1.2O
    } -returnCodes error -result {"1.2O" is not a number}

    # the line continuation is shown as |
    test char-15.4 {a table has its indices and one quoted row per index_1 value} -body {
        string map {\\ |} [::ovrgen::liberty::table 4 cell_rise delay_2x2 {0.1 0.2} {0.001 0.01} {{0.5 0.6} {0.7 0.8}}]
    } -result {    cell_rise (delay_2x2) {
      index_1 ("0.1, 0.2");
      index_2 ("0.001, 0.01");
      values ("0.5, 0.6", |
        "0.7, 0.8");
    }}

    test char-15.5 {a table with a row too few fails} -body {
        ::ovrgen::liberty::table 4 cell_rise delay_2x2 {0.1 0.2} {0.001 0.01} {{0.5 0.6}}
    } -returnCodes error -result {cell_rise: 1 rows for 2 index_1 values}

    test char-15.6 {a table with a row too many fails} -body {
        ::ovrgen::liberty::table 4 cell_rise delay_2x2 {0.1 0.2} {0.001 0.01} {{0.5 0.6} {0.7 0.8} {0.9 1.0}}
    } -returnCodes error -result {cell_rise: 3 rows for 2 index_1 values}

    test char-15.7 {a table with a short row fails} -body {
        ::ovrgen::liberty::table 4 cell_rise delay_2x2 {0.1 0.2} {0.001 0.01} {{0.5 0.6} 0.7}
    } -returnCodes error -result {cell_rise: a row of 1 values for 2 index_2 values}

    test char-15.8 {a table with a long row fails} -body {
        ::ovrgen::liberty::table 4 cell_rise delay_2x2 {0.1 0.2} {0.001 0.01} {{0.5 0.6 0.65} {0.7 0.8}}
    } -returnCodes error -result {cell_rise: a row of 3 values for 2 index_2 values}

    test char-15.9 {the area is the LEF size} -body {
        ::ovrgen::liberty::area [input char_cell.lef]
    } -match near -result 105.2352

    test char-15.10 {a LEF without a size fails} -body {
        ::ovrgen::liberty::area [input char_no_size.lef]
    } -returnCodes error -match glob -result {*/tests/cases/char_no_size.lef gives no SIZE}

    # VERILOG

    variable grid {0.0186 0.0966 0.174}

    test char-16.1 {a value between two points and nearer the later one} -body {
        ::ovrgen::verilog::nearest $grid 0.15
    } -result 2

    test char-16.2 {a value between two points and nearer the earlier one} -body {
        ::ovrgen::verilog::nearest $grid 0.11
    } -result 1

    test char-16.3 {values beyond either end of the grid} -body {
        list [::ovrgen::verilog::nearest $grid 5] [::ovrgen::verilog::nearest $grid -1]
    } -result {2 0}

    test char-16.4 {an empty grid fails} -body {
        ::ovrgen::verilog::nearest {} 0.1
    } -returnCodes error -result {an empty grid has no nearest point}

    test char-16.5 {the capacitance of an input pin} -body {
        ::ovrgen::verilog::pin_capacitance [input char_cells.lib] sg13g2_inv_1 A
    } -result 0.00286745

    test char-16.6 {a pin of the same name is read from the cell asked for} -body {
        ::ovrgen::verilog::pin_capacitance [input char_cells.lib] sg13g2_nand2_1 A
    } -result 0.00288593

    test char-16.7 {a missing cell fails, though its name begins another} -body {
        ::ovrgen::verilog::pin_capacitance [input char_cells.lib] sg13g2_inv A
    } -returnCodes error -match glob -result {*/tests/cases/char_cells.lib has no cell sg13g2_inv}

    test char-16.8 {a pin missing from the cell fails, though the next cell has it} -body {
        ::ovrgen::verilog::pin_capacitance [input char_cells.lib] sg13g2_inv_1 B
    } -returnCodes error -match glob -result {*/tests/cases/char_cells.lib gives no capacitance for pin B of sg13g2_inv_1}

    test char-16.9 {an output's max_capacitance is not its capacitance} -body {
        ::ovrgen::verilog::pin_capacitance [input char_cells.lib] sg13g2_inv_1 Y
    } -returnCodes error -match glob -result {*/tests/cases/char_cells.lib gives no capacitance for pin Y of sg13g2_inv_1}

    # SCAN AND RETENTION CONSTRAINTS

    test char-17.1 {interpolation inside a grid} -body {
        ::ovrgen::char::interpolate {0.05 0.3 1.3} {1.0 2.0 4.0} 0.8
    } -match near -result 3.0

    test char-17.2 {interpolation outside a grid fails} -body {
        ::ovrgen::char::interpolate {0.05 0.3} {1.0 2.0} 0.02
    } -returnCodes error -result {0.02 lies outside the grid 0.05 0.3}

    test char-17.3 {a standing output may move just under half its swing, not just over} -body {
        list [::ovrgen::char::held {k_final 0.0 k_dip 0.599} k 0 $vdd] \
            [::ovrgen::char::held {k_final 0.0 k_dip 0.601} k 0 $vdd] \
            [::ovrgen::char::held {k_final 1.2 k_dip 0.601} k 1 $vdd] \
            [::ovrgen::char::held {k_final 1.2 k_dip 0.599} k 1 $vdd]
    } -result {1 0 1 0}

    test char-17.4 {a standing output must end within 10 % of its level} -body {
        list [::ovrgen::char::held {k_final 0.119 k_dip 0.2} k 0 $vdd] \
            [::ovrgen::char::held {k_final 0.121 k_dip 0.2} k 0 $vdd]
    } -result {1 0}

    test char-17.5 {a missing final or dip is no pass} -body {
        list [::ovrgen::char::held {k_dip 0.0} k 0 $vdd] \
            [::ovrgen::char::held {k_final 0.0} k 0 $vdd]
    } -result {0 0}

    test char-17.6 {the slave nodes must be 30 % of the swing apart the right way round} -body {
        list [::ovrgen::char::srdff::slave_done {t_slave 0.361} t 1 $vdd] \
            [::ovrgen::char::srdff::slave_done {t_slave 0.359} t 1 $vdd] \
            [::ovrgen::char::srdff::slave_done {t_slave -0.361} t 0 $vdd] \
            [::ovrgen::char::srdff::slave_done {t_slave -0.359} t 0 $vdd] \
            [::ovrgen::char::srdff::slave_done {t_slave 0.5} t 0 $vdd]
    } -result {1 0 1 0 0}

    proc scalar {figures reference} {
        variable vdd
        set tests {group,1 {x Q 1 0.2}}
        ::ovrgen::char::srdff::scalar_worked $vdd $tests group,1 \
            [dict create name step figures $figures] [dict create name step_0 figures $reference]
    }

    variable good {i0_x_q_delay 0.3e-9 i0_x_q_final 1.2 i0_x_q_dip 1.2}

    test char-17.7 {a scalar test is judged against its own working end, in both orders} -body {
        variable good
        list [scalar [dict merge $good {i0_x_q_delay 0.3029e-9}] $good] \
            [scalar [dict merge $good {i0_x_q_delay 0.3031e-9}] $good] \
            [scalar $good [dict merge $good {i0_x_q_delay 0.2960e-9}]]
    } -result {1 0 0}

    test char-17.8 {a working end that does not work fails the search} -body {
        variable good
        scalar $good [dict merge $good {i0_x_q_final 0.0}]
    } -returnCodes error -result {step_0: i0_x_q does not work at the bracket's working end}

    test char-17.9 {the longer of a pulse's two widths, in both orders} -body {
        list [::ovrgen::char::srdff::pulse {g {P1 0.3 P0 0.2}} g P] \
            [::ovrgen::char::srdff::pulse {g {P1 0.2 P0 0.3}} g P]
    } -result {0.3 0.3}

    cleanupTests
}
namespace delete ::char_test
