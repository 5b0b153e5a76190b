namespace eval ::ovrgen::char::srdff {
    namespace import ::ovrgen::program::*

    variable ports {CLK D SI A B RESTORE Q SO VDD VDDR VSS}

    # GRIDS (ns, pF)
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable test_slews {0.05 0.3294 1.263}
    variable transparent_slews {0.05 1.263}
    variable transparent_loads {0.001 0.039 0.3}
    variable constraint_slews {0.0186 0.3294 1.263}
    variable width_slews {0.0186 0.3294 1.263 2.5074}     ;# CLK's pulse widths, to its max_transition
    variable quiet_slew 0.0966

    # SO drives a scan neighbour's SI and its wire, no more (R24)
    variable so_loads {0.001 0.0025 0.005 0.0075 0.01 0.015 0.02}

    variable steps 4            ;# bisection steps of every search
    variable width_steps 6      ;# bisection steps of CLK's and B's pulse widths

    # WINDOWS (ns, ns/pF)
    variable stretch {typ_1p20V_25C 1.0 slow_1p08V_125C 1.7}
    variable clock_window {0.3 7.5}       ;# CLK to Q
    variable latch_window {1.1 40.0}      ;# CLK to SO through the open latch
    variable scan_window {1.0 7.5}        ;# A, SI and RESTORE to Q
    variable save_window {0.8 40.0}       ;# B to SO
}

proc ::ovrgen::char::srdff::settle {corner which load} {
    variable stretch
    return [::ovrgen::char::settle $stretch $corner [set [namespace current]::${which}_window] $load]
}

proc ::ovrgen::char::srdff::pause {corner} {
    variable stretch
    return [::ovrgen::char::pause $stretch $corner]
}

# time for the local inverters of SI and RESTORE to settle before a
# measured edge, so that every side input is static as in a timing model
proc ::ovrgen::char::srdff::steady {corner} {
    variable stretch
    return [expr {0.4 * [::ovrgen::char::factor $stretch $corner]}]
}

# PROGRAMS

# Start-up common to every program: A high with SI low writes 0 into the
# slave at the operating point and B copies it into the latch; B then falls
# unless b stays high, and A falls.
proc ::ovrgen::char::srdff::start {corner b {d 0}} {
    set program [program [list CLK 0 D $d SI 0 A 1 B 1 RESTORE 0]]
    if {!$b} {
        set_state program B 0
    }
    set_state program A 0
    hold_for program [pause $corner]
    return $program
}

# CLK to Q and, with B high, CLK to SO: a 1 and then a 0 are captured.
# B, SI and RESTORE are high, the slowest side states.
proc ::ovrgen::char::srdff::clock_program {corner slew load so_load} {
    set ramp [::ovrgen::char::ramp $slew]
    set program [start $corner 1 1]
    set_state program SI 1 RESTORE 1
    # Q's window runs from the ramp's end, and a slow clock edge takes back
    # less of the delay than its half ramp
    set window [expr {max([settle $corner clock $load] - 0.35 * $ramp, [settle $corner latch $so_load])}]

    measured program clk_rise CLK 1 $ramp {Q 1 SO 1} $window
    set_state program CLK 0 D 0
    hold_for program [expr {max([pause $corner], 3 * [pause $corner] - $ramp / 2.0)}]
    measured program clk_fall CLK 1 $ramp {Q 0 SO 0} $window
    return $program
}

# A to Q and B to SO. A rises four times so that both the scan and the
# restore path write both values; the unmeasured writes between them use
# fast edges.
proc ::ovrgen::char::srdff::scan_program {corner slew load so_load} {
    set ramp [::ovrgen::char::ramp $slew]
    set q [settle $corner scan $load]
    set so [settle $corner save $so_load]
    set gap [pause $corner]
    set steady [steady $corner]
    set program [program [list CLK 0 D 0 SI 1 A 1 B 1 RESTORE 0]]
    set_state program B 0 A 0 SI 0
    hold_for program $steady

    foreach {level scan restore save} {0 fall rise fall 1 rise fall rise} {
        measured program a_${scan}_scan A 1 $ramp [list Q $level] $q
        set_state program A 0 RESTORE 1
        hold_for program $steady
        measured program a_${restore}_restore A 1 $ramp [list Q [expr {!$level}]] $q
        set_state program A 0 RESTORE 0 A 1
        hold_for program $q
        set_state program A 0
        hold_for program $gap
        measured program b_$save B 1 $ramp [list SO $level] $so
        if {$level} {
            set_state program B 0
        } else {
            set_state program B 0 SI 1
            hold_for program $steady
        }
    }
    return $program
}

# SI and RESTORE to Q while A is high and the slave is open to them.
proc ::ovrgen::char::srdff::transparent_program {corner slew load} {
    set ramp [::ovrgen::char::ramp $slew]
    set q [settle $corner scan $load]
    set gap [pause $corner]
    set steady [steady $corner]
    set program [program [list CLK 0 D 0 SI 0 A 1 B 1 RESTORE 0]]
    set_state program B 0
    hold_for program $steady

    measured program si_rise SI 1 $ramp {Q 1} $q
    measured program si_fall SI 0 $ramp {Q 0} $q
    set_state program SI 1
    hold_for program [expr {$q + $steady}]
    measured program restore_rise_load0 RESTORE 1 $ramp {Q 0} $q
    measured program restore_fall_load1 RESTORE 0 $ramp {Q 1} $q
    set_state program A 0 B 1
    hold_for program [settle $corner save 0.001]
    set_state program B 0 SI 0 A 1
    hold_for program [expr {$q + $steady}]
    measured program restore_rise_load1 RESTORE 1 $ramp {Q 1} $q
    measured program restore_fall_load0 RESTORE 0 $ramp {Q 0} $q
    return $program
}

# Each input moves with Q and SO still, for its capacitance and energy.
proc ::ovrgen::char::srdff::quiet_program {corner slew} {
    set ramp [::ovrgen::char::ramp $slew]
    set window [expr {3 * [pause $corner]}]
    set program [start $corner 0]
    set from [now $program]
    foreach {pin} {D CLK SI RESTORE B A} {
        set name [string tolower $pin]
        measured program ${name}_rise $pin 1 $ramp {} $window
        if {$pin eq "CLK"} {
            measured program d_rise_clock D 1 $ramp {} $window
            measured program d_fall_clock D 0 $ramp {} $window
        }
        measured program ${name}_fall $pin 0 $ramp {} $window
    }
    dict set program checks [list $from [now $program]]
    return $program
}

# A capture of level with fast clock edges between two tests, so that a
# disturbed first test cannot spoil the second. D ends at the level.
proc ::ovrgen::char::srdff::rewrite {programVar corner level q} {
    upvar 1 $programVar program
    set gap [pause $corner]
    set_state program CLK 0
    if {[dict get $program timeline levels D] != $level} {
        set_state program D $level
    }
    hold_for program [expr {3 * $gap}]
    set_state program CLK 1
    hold_for program $q
    set_state program CLK 0
    hold_for program $gap
}

# The value that a setup or hold test of D's edge captures. A setup test
# moves D to that value, and a hold test moves D away from it.
proc ::ovrgen::char::srdff::captured {kind edge} {
    return [expr {($edge eq "rise") == ($kind eq "setup")}]
}

# D against CLK rising: a 1 is captured over a 0, then a 0 over a 1, with D
# moving setup ns before the clock's threshold (setup) or hold ns after it
# (hold), and q ns for the output to settle. B, SI and RESTORE are high.
# trials holds the separation of each edge of D, and each test is tagged by
# D's edge, as Liberty's rise_constraint and fall_constraint are.
proc ::ovrgen::char::srdff::constraint_program {corner kind d_slew clk_slew trials q} {
    set d_ramp [::ovrgen::char::ramp $d_slew]
    set clk_ramp [::ovrgen::char::ramp $clk_slew]
    set gap [pause $corner]
    set program [start $corner 1 [expr {$kind eq "hold"}]]
    set_state program SI 1 RESTORE 1
    hold_for program $gap

    foreach level {1 0} {
        set edge [expr {[captured $kind rise] == $level ? "rise" : "fall"}]
        set tag ${kind}_$edge
        set separation [dict get $trials $edge]
        if {$level == 0} {
            rewrite program $corner 1 $q
            if {$kind eq "hold"} {
                set_state program D 0
                hold_for program [expr {3 * $gap}]
            }
        }
        set now [now $program]
        if {$kind eq "setup"} {
            set crossing [expr {$now + $gap + max($separation + $d_ramp / 2.0, $clk_ramp / 2.0)}]
            set d_start [expr {$crossing - $separation - $d_ramp / 2.0}]
            set d_level $level
        } else {
            set crossing [expr {$now + $gap + max($clk_ramp / 2.0, $d_ramp / 2.0 - $separation)}]
            set d_start [expr {$crossing + $separation - $d_ramp / 2.0}]
            set d_level [expr {!$level}]
        }
        edge_at program D $d_level $d_ramp $d_start
        set window [expr {max($clk_ramp + $q, $d_start + $d_ramp + $q - ($crossing - $clk_ramp / 2.0))}]
        measured program $tag CLK 1 $clk_ramp [list Q $level] [expr {$window - $clk_ramp}] \
            [expr {$crossing - $clk_ramp / 2.0}]
    }
    return $program
}

# LEAKAGE

# Operating points with the storage nodes set by nodeset: the four stored
# states with VDD up, and sleep (VDD at 0) with each saved value.
proc ::ovrgen::char::srdff::leakage_job {name kit corner netlist cell main saved vdd_on} {
    variable ports
    set vdd [dict get [::ovrgen::char::corner $corner] vdd]
    set one [expr {$vdd_on ? $vdd : 0}]
    set nodes [list x0.s1 [expr {$main ? $one : 0}] x0.s2 [expr {$main ? 0 : $one}] \
        x0.r [expr {$saved ? $vdd : 0}] x0.r_n [expr {$saved ? 0 : $vdd}]]
    return [::ovrgen::char::leakage_job $name $kit $corner $netlist $cell $ports \
        {CLK 0 D 0 SI 0 A 0 B 0 RESTORE 0} {Q 0.001 SO 0.001} [list VDD $one] $nodes \
        {leak_vdd i(vvdd_0) leak_vddr i(vvddr_0) level_q v(q_0) level_so v(so_0)}]
}

# BISECTION

# Brackets come from the clock to Q delay and the ramps of the point: a setup
# works once D moves a clock to Q delay and half its ramp ahead, and a hold
# fails once D moves its whole ramp and a clock to Q delay before the clock.
proc ::ovrgen::char::srdff::bracket {kind reference d_ramp clk_ramp} {
    if {$kind eq "setup"} {
        return [list [expr {-(0.5 * $reference + 0.25 * $clk_ramp)}] \
            [expr {$reference + 0.5 * $d_ramp + 0.25 * $clk_ramp}]]
    }
    return [list [expr {-($reference + 0.5 * $d_ramp + 0.5 * $clk_ramp)}] \
        [expr {$reference + 0.5 * $d_ramp}]]
}

proc ::ovrgen::char::srdff::constraints {kit folder workers corner netlist cell clock vdd tallyVar} {
    upvar 1 $tallyVar tally
    variable slews
    variable constraint_slews
    variable steps

    set groups {}
    foreach d_slew $constraint_slews d_index [::ovrgen::char::indices $constraint_slews] {
        foreach clk_slew $constraint_slews clk_index [::ovrgen::char::indices $constraint_slews] {
            set slew_index [lsearch -exact -real $slews $clk_slew]
            if {$slew_index < 0} {
                error "constraint slew $clk_slew ns is not on the clock to Q grid"
            }
            foreach kind {setup hold} {
                set brackets {}
                set references {}
                foreach edge {rise fall} {
                    set q_edge [expr {[captured $kind $edge] ? "rise" : "fall"}]
                    set reference [dict get $clock $slew_index 0 q_$q_edge]
                    dict set references $edge $reference
                    dict set brackets "$kind of D, $edge, point $d_index $clk_index" \
                        [bracket $kind [dict get $reference delay] \
                            [::ovrgen::char::ramp $d_slew] [::ovrgen::char::ramp $clk_slew]]
                }
                lappend groups [dict create name ${kind}_${d_index}_$clk_index brackets $brackets \
                    make [list [namespace current]::constraint_job $kit $corner $netlist $cell \
                        $kind $d_slew $clk_slew $references] \
                    judge [list [namespace current]::constraint_worked $kind $vdd $references]]
            }
        }
    }
    set values [::ovrgen::char::search $kit $folder $workers $groups $steps tally constraints]

    set table {}
    dict for {key value} $values {
        regexp {^(\w+) of D, (\w+), point (\d) (\d)$} $key -> kind edge d_index clk_index
        dict set table $kind $edge $d_index $clk_index $value
    }
    return $table
}

proc ::ovrgen::char::srdff::constraint_worked {kind vdd references key run reference_run} {
    set edge [lindex [split $key ,] 1]
    set edge [string trim $edge]
    return [::ovrgen::char::worked [dict get $run figures] i0_${kind}_${edge}_q [captured $kind $edge] \
        $vdd [dict get $references $edge delay]]
}

# One deck for one point and kind, testing the middle of the rise and the
# fall bracket. The delay and slew may be missing when the cell is disturbed;
# the dip measure reads the output after it should have settled.
proc ::ovrgen::char::srdff::constraint_job {kit corner netlist cell kind d_slew clk_slew references name trials} {
    variable ports
    set settle 0.0
    dict for {edge reference} $references {
        set settle [expr {max($settle, 2.0 * [dict get $reference delay] + 3.0 * [dict get $reference slew])}]
    }
    set edges {}
    dict for {key trial} $trials {
        dict set edges [string trim [lindex [split $key ,] 1]] $trial
    }
    set program [constraint_program $corner $kind $d_slew $clk_slew $edges $settle]

    set lines {}
    set names {}
    set optional {}
    set clk_ramp [::ovrgen::char::ramp $clk_slew]
    foreach event [dict get $program events] {
        lassign $event tag pin level out out_level start end
        set reference [dict get $references [lindex [split $tag _] 1]]
        set from [expr {$start + $clk_ramp / 2.0 + 1.5 * [dict get $reference delay] + 2.0 * [dict get $reference slew]}]
        lappend lines [::ovrgen::char::dip i0_${tag}_dip q_0 $out_level $from $end]
        lappend names i0_${tag}_dip
        lappend optional i0_${tag}_delay i0_${tag}_slew
    }
    return [::ovrgen::char::job $name $kit $corner $netlist $cell $ports [list $program] \
        {{Q 0.001 SO 0.001}} [list $lines $names $optional]]
}

proc ::ovrgen::char::srdff::characterise {root kit build cell corner workers} {
    variable ports
    variable slews
    variable loads
    variable test_slews
    variable transparent_slews
    variable transparent_loads
    variable so_loads
    variable constraint_slews
    variable width_slews
    variable quiet_slew
    variable steps

    lassign [::ovrgen::char::prepare $root $build $cell $corner $ports] netlist folder
    set vdd [dict get [::ovrgen::char::corner $corner] vdd]
    set tally {}
    set results [dict create cell $cell corner $corner vdd $vdd slews $slews loads $loads \
        test_slews $test_slews so_loads $so_loads constraint_slews $constraint_slews width_slews $width_slews \
        transparent_slews $transparent_slews transparent_loads $transparent_loads]

    # DELAYS, ENERGY, CAPACITANCE AND LEAKAGE
    set jobs {}
    foreach {main saved vdd_on} {0 0 1 0 1 1 1 0 1 1 1 1 0 0 0 0 1 0} {
        lappend jobs [leakage_job leak_${main}${saved}_$vdd_on $kit $corner $netlist $cell \
            $main $saved $vdd_on]
    }
    set leakage [::ovrgen::char::batch $kit $folder $workers $jobs tally leakage]

    set jobs {}
    set outputs [lmap load $loads so_load $so_loads {list Q $load SO $so_load}]
    foreach slew $slews index [::ovrgen::char::indices $slews] {
        set programs {}
        foreach load $loads so_load $so_loads {
            lappend programs [clock_program $corner $slew $load $so_load]
        }
        lappend jobs [::ovrgen::char::job clock_$index $kit $corner $netlist $cell $ports $programs $outputs]
    }
    set clock [::ovrgen::char::batch $kit $folder $workers $jobs tally clock]

    set jobs {}
    foreach slew $test_slews index [::ovrgen::char::indices $test_slews] {
        foreach load $loads so_load $so_loads load_index [::ovrgen::char::indices $loads] {
            lappend jobs [::ovrgen::char::job scan_${index}_$load_index $kit $corner $netlist $cell $ports \
                [list [scan_program $corner $slew $load $so_load]] [list [list Q $load SO $so_load]]]
        }
    }
    foreach slew $transparent_slews index [::ovrgen::char::indices $transparent_slews] {
        foreach load $transparent_loads load_index [::ovrgen::char::indices $transparent_loads] {
            lappend jobs [::ovrgen::char::job transparent_${index}_$load_index $kit $corner $netlist $cell \
                $ports [list [transparent_program $corner $slew $load]] [list [list Q $load SO 0.001]]]
        }
    }
    set quiet [quiet_program $corner $quiet_slew]
    lassign [dict get $quiet checks] from to
    set checks {}
    foreach output {q so} {
        lappend checks ".meas tran quiet_$output max v(${output}_0) from=[format %.6gn $from] to=[format %.6gn $to]"
    }
    lappend jobs [::ovrgen::char::job quiet $kit $corner $netlist $cell $ports [list $quiet] \
        {{Q 0.001 SO 0.001}} [list $checks {quiet_q quiet_so}]]
    set scan [::ovrgen::char::batch $kit $folder $workers $jobs tally scan]

    dict set results leakage [leakage_figures $leakage $vdd]
    dict set results clock [::ovrgen::char::grid_figures $clock clock $slews $outputs \
        {q_rise clk_rise Q 1 vdd so_rise clk_rise SO 1 vddr q_fall clk_fall Q 0 vdd so_fall clk_fall SO 0 vddr} \
        $vdd [dict get $results leakage]]

    # A to Q is the slower of the scan and the restore path, and RESTORE to
    # Q the slower of RESTORE's two edges, for each edge of Q
    dict set results scan [::ovrgen::char::point_figures $scan scan $test_slews $outputs \
        {a_rise {a_rise_scan a_rise_restore} Q 1 vdd a_fall {a_fall_scan a_fall_restore} Q 0 vdd
            b_rise b_rise SO 1 vddr b_fall b_fall SO 0 vddr} \
        $vdd [dict get $results leakage]]
    dict set results transparent [::ovrgen::char::point_figures $scan transparent $transparent_slews \
        [lmap load $transparent_loads {list Q $load SO 0.001}] \
        {si_rise si_rise Q 1 vdd si_fall si_fall Q 0 vdd
            restore_rise {restore_rise_load1 restore_fall_load1} Q 1 vdd
            restore_fall {restore_rise_load0 restore_fall_load0} Q 0 vdd} \
        $vdd [dict get $results leakage]]
    dict set results pins [pin_figures [dict get $scan quiet] $vdd [dict get $results leakage]]

    # SETUP AND HOLD OF D
    dict set results constraints [constraints $kit $folder $workers $corner $netlist $cell \
        [dict get $results clock] $vdd tally]

    # SCAN AND RETENTION CONSTRAINTS
    dict set results scalars [scalars $kit $folder $workers $corner $netlist $cell $results $vdd tally]

    dict set results tally $tally
    return $results
}

# FIGURES
# Delays and slews are kept in ns, energy in pJ, capacitance in pF, leakage
# in pW and sleep current in pA.

proc ::ovrgen::char::srdff::leakage_figures {runs vdd} {
    set states {}
    set sleep {}
    foreach {main saved vdd_on} {0 0 1 0 1 1 1 0 1 1 1 1 0 0 0 0 1 0} {
        set name leak_${main}${saved}_$vdd_on
        set figures [dict get $runs $name figures]
        set q [dict get $figures level_q]
        set so [dict get $figures level_so]
        if {abs($so - $saved * $vdd) > 0.1 * $vdd || ($vdd_on && abs($q - $main * $vdd) > 0.1 * $vdd)} {
            error "$name: the operating point holds Q at [format %.3f $q] V and SO at [format %.3f $so] V, not the state asked for"
        }
        set power [::ovrgen::char::leakage_power $figures $vdd [expr {$vdd_on ? $vdd : 0.0}]]
        if {$vdd_on} {
            dict set states $main$saved $power
        } else {
            dict set sleep $saved [dict create vddr_pa [expr {-[dict get $figures leak_vddr] * 1e12}] \
                vddr_pw [dict get $power vddr_pw]]
        }
    }
    return [dict merge [dict create states $states sleep $sleep] [::ovrgen::char::mean_leakage $states]]
}

proc ::ovrgen::char::srdff::pin_figures {run vdd leakage} {
    set figures [dict get $run figures]
    foreach output {q so} {
        if {[dict get $figures quiet_$output] > 0.1 * $vdd} {
            error "quiet run: [string toupper $output] rose to [format %.3f [dict get $figures quiet_$output]] V while the inputs moved"
        }
    }

    # D moves once with CLK low, where the master follows it, and once with
    # CLK high
    set pins {}
    foreach {pin name suffix} {D d "" D d _clock CLK clk "" SI si "" RESTORE restore "" B b "" A a ""} {
        foreach edge {rise fall} {
            set found [::ovrgen::char::input_edge $run i0_${name}_$edge$suffix {vdd vddr} $vdd \
                [dict get $leakage mean_pw]]
            if {$suffix eq ""} {
                dict set pins $pin ${edge}_capacitance [dict get $found capacitance]
            }
            dict set pins $pin ${edge}_energy$suffix [dict get $found energy]
        }
    }
    return $pins
}

# LIBERTY

# The main state IQ follows D on a rising CLK while A is low, and SI (RESTORE
# low) or the saved state IS (RESTORE high) while A is high. IS follows IQ
# while B is high. A high with CLK or B high is outside the legal inputs.
variable ::ovrgen::char::srdff::statetable {
    {R   L  -  L  -  L  :  -  -  :  L  N}
    {R   H  -  L  -  L  :  -  -  :  H  N}
    {~R  -  -  L  -  L  :  -  -  :  N  N}
    {R   L  -  L  -  H  :  -  -  :  L  L}
    {R   H  -  L  -  H  :  -  -  :  H  H}
    {~R  -  -  L  -  H  :  L  -  :  N  L}
    {~R  -  -  L  -  H  :  H  -  :  N  H}
    {-   -  L  H  L  L  :  -  -  :  L  N}
    {-   -  H  H  L  L  :  -  -  :  H  N}
    {-   -  -  H  H  L  :  -  L  :  L  N}
    {-   -  -  H  H  L  :  -  H  :  H  N}
    {-   -  -  H  -  H  :  -  -  :  X  X}
}

proc ::ovrgen::char::srdff::liberty {results area} {
    variable statetable
    set cell [dict get $results cell]
    set slews [dict get $results slews]
    set loads [dict get $results loads]
    set test_slews [dict get $results test_slews]
    set so_loads [dict get $results so_loads]
    set transparent_slews [dict get $results transparent_slews]
    set transparent_loads [dict get $results transparent_loads]
    set constraint_slews [dict get $results constraint_slews]
    set width_slews [dict get $results width_slews]

    set templates [concat \
        [::ovrgen::liberty::lookup_templates 7x7 $slews $loads] \
        [::ovrgen::liberty::lookup_templates 7x7_so $slews $so_loads] \
        [::ovrgen::liberty::lookup_templates 3x7 $test_slews $loads] \
        [::ovrgen::liberty::lookup_templates 3x7_so $test_slews $so_loads] \
        [::ovrgen::liberty::lookup_templates 2x3 $transparent_slews $transparent_loads] \
        [list lu_table_template constraint_3x3 {constrained_pin_transition related_pin_transition} \
            [list $constraint_slews $constraint_slews] \
        lu_table_template constraint_b constrained_pin_transition [list [b_slews $test_slews]] \
        lu_table_template width_3 related_pin_transition [list $constraint_slews] \
        lu_table_template width_4 related_pin_transition [list $width_slews]]]

    set leakage [dict get $results leakage]
    set lines [::ovrgen::liberty::cell_head $cell $area {{retention_cell : "ovr_srdff";}} \
        [dict get $leakage mean_pw]]
    dict for {state figures} [dict get $leakage states] {
        lassign [split $state {}] main saved
        lappend lines {*}[::ovrgen::liberty::leakage_group \
            "!CLK & !D & !SI & !A & !B & !RESTORE & [expr {$main ? "" : "!"}]Q & [expr {$saved ? "" : "!"}]SO" \
            [dict get $figures total_pw]]
    }
    foreach {pin type} {VDD primary_power VDDR backup_power VSS primary_ground} {
        lappend lines {*}[::ovrgen::liberty::pg_pin $pin $type]
    }
    lappend lines {*}[::ovrgen::liberty::statetable "CLK D SI A RESTORE B" "IQ IS" $statetable]

    # INPUTS
    set pins [dict get $results pins]
    foreach {pin power extra} {
        CLK VDD {"clock : true;"}
        D VDD {"nextstate_type : data;"}
        SI VDD {"signal_type : test_scan_in;"}
        A VDD {"signal_type : test_clock;"}
        B VDDR {"retention_pin (save, \"1\");"}
        RESTORE VDD {"retention_pin (restore, \"1\");"}
    } {
        set figures [dict get $pins $pin]
        set groups {}
        if {$pin eq "D"} {
            foreach kind {setup hold} {
                lappend groups "      timing () \{" "        related_pin : \"CLK\";" \
                    "        timing_type : ${kind}_rising;"
                foreach {edge group} {rise rise_constraint fall fall_constraint} {
                    set rows {}
                    foreach d_index [::ovrgen::char::indices $constraint_slews] {
                        set row {}
                        foreach clk_index [::ovrgen::char::indices $constraint_slews] {
                            lappend row [dict get $results constraints $kind $edge $d_index $clk_index]
                        }
                        lappend rows $row
                    }
                    lappend groups [::ovrgen::liberty::table 8 $group constraint_3x3 \
                        $constraint_slews $constraint_slews $rows]
                }
                lappend groups "      \}"
            }
        }
        lappend groups {*}[scalar_lines $pin [dict get $results scalars] [b_slews $test_slews] $constraint_slews \
            $width_slews]
        set energies [list {} {}]
        if {$pin eq "D"} {
            set energies [list "!CLK" {} CLK _clock]
        }
        foreach {when suffix} $energies {
            lappend groups {*}[::ovrgen::liberty::input_power $power [dict get $figures rise_energy$suffix] \
                [dict get $figures fall_energy$suffix] $when]
        }
        set limit [expr {$pin eq "CLK" ? [lindex $slews end] : [lindex $test_slews end]}]
        lappend lines {*}[::ovrgen::liberty::input_pin $pin $power $limit [dict get $figures rise_capacitance] \
            [dict get $figures fall_capacitance] $extra $groups]
    }

    # OUTPUTS
    set clock [dict get $results clock]
    set scan [dict get $results scan]
    set transparent [dict get $results transparent]
    set q_arcs [list \
        CLK rising_edge non_unate {} $clock q delay_7x7 energy_7x7 $slews $loads \
        A rising_edge non_unate {} $scan a delay_3x7 energy_3x7 $test_slews $loads \
        SI combinational positive_unate "A & !RESTORE" $transparent si delay_2x3 energy_2x3 \
            $transparent_slews $transparent_loads \
        RESTORE combinational non_unate A $transparent restore delay_2x3 energy_2x3 \
            $transparent_slews $transparent_loads]
    set so_arcs [list \
        B rising_edge non_unate {} $scan b delay_3x7_so energy_3x7_so $test_slews $so_loads \
        CLK rising_edge non_unate B $clock so delay_7x7_so energy_7x7_so $slews $so_loads]
    foreach {pin power state limit arcs} [list Q VDD IQ [lindex $loads end] $q_arcs \
            SO VDDR IS [lindex $so_loads end] $so_arcs] {
        lappend lines {*}[::ovrgen::liberty::output_pin $pin $power \
            [list "power_down_function : \"!$power + VSS\";" "state_function : \"$state\";"] $limit $arcs]
    }
    lappend lines "  \}"
    return [list $templates [join $lines \n]]
}

# VERILOG

proc ::ovrgen::char::srdff::specify {results slew load} {
    set lines {}
    foreach {path table slews loads arc} {
        "(posedge CLK => (Q +: D))" clock slews loads q
        "(posedge A => (Q +: SI))" scan test_slews loads a
        "if (A && !RESTORE) (SI => Q)" transparent transparent_slews transparent_loads si
        "if (A) (RESTORE => Q)" transparent transparent_slews transparent_loads restore
        "(posedge B => (SO +: Q))" scan test_slews so_loads b
        "if (B) (posedge CLK => (SO +: D))" clock slews so_loads so
    } {
        lappend lines [::ovrgen::verilog::path_delay $path [dict get $results $table] [dict get $results $slews] \
            [dict get $results $loads] $arc $slew $load]
    }
    set constraint [::ovrgen::verilog::nearest [dict get $results constraint_slews] $slew]
    set limits {}
    foreach kind {setup hold} {
        set values {}
        foreach edge {rise fall} {
            lappend values [dict get $results constraints $kind $edge $constraint $constraint]
        }
        lappend limits [::ovrgen::char::slowest $values "$kind of D"]
    }
    lappend lines [format "\$setuphold(posedge CLK, D, %.3f, %.3f);" {*}$limits]
    return $lines
}

# SCAN AND RETENTION CONSTRAINTS
# Scalars at 0.05 ns with 1 fF on Q and SO, except that B also falls at the
# grid's slowest slew before CLK or A rises (R16), that the pulse widths are
# tables over the pulsed pin's slew, and that RESTORE's setup is a table on
# the constraint grid, because these grow with the slews. Each deck tests
# both values.

namespace eval ::ovrgen::char::srdff {
    variable pulse_a 0.5        ;# A pulse ahead of a save (the write_margin rows' bound)
    variable pulse_clk 0.5      ;# CLK high pulse ahead of a save
    variable scalar_slew 0.05   ;# the slew that a scalar constraint stands for in signoff
}

# Start-up for the constraint tests: SI's level is written into the slave
# at the operating point and copied into the latch, then B and A fall.
proc ::ovrgen::char::srdff::begin {corner si {d 0}} {
    set program [program [list CLK 0 D $d SI $si A 1 B 1 RESTORE 0]]
    set_state program B 0 A 0
    hold_for program [pause $corner]
    return $program
}

# A scan write with a long A pulse, held for one and a half A to Q delays.
proc ::ovrgen::char::srdff::write {programVar corner level references} {
    upvar 1 $programVar program
    if {[dict get $program timeline levels SI] != $level} {
        set_state program SI $level
    }
    set_state program A 1
    hold_for program [expr {1.5 * max([dict get $references a_rise], [dict get $references a_fall])}]
    set_state program A 0
    hold_for program [pause $corner]
}

proc ::ovrgen::char::srdff::save {programVar corner} {
    upvar 1 $programVar program
    set_state program B 1
    hold_for program [settle $corner save 0.001]
    set_state program B 0
    hold_for program [pause $corner]
}

# SI against A falling: SI moves setup ns before A's threshold, and Q must
# follow it as fast as with A held high.
proc ::ovrgen::char::srdff::si_setup_program {corner slew references trials} {
    set ramp [::ovrgen::char::ramp $slew]
    set gap [pause $corner]
    set program [program {CLK 0 D 0 SI 0 A 1 B 1 RESTORE 0}]
    set_state program B 0
    hold_for program [steady $corner]
    foreach {edge level} {rise 1 fall 0} {
        set setup [dict get $trials $edge]
        set crossing [expr {[now $program] + $gap + $ramp / 2.0 + max($setup, 0.0)}]
        edge_at program A 0 $ramp [expr {$crossing - $ramp / 2.0}]
        # A slave that A closes before the write has finished sits near its
        # balance point and can resolve either way, whatever Q showed, so its
        # two nodes must be 30 % of the swing apart, the right way round, when
        # A crosses.
        trial program si_setup_$edge SI $level $ramp Q $level [dict get $references si_$edge] $gap \
            [expr {$crossing - $setup - $ramp / 2.0}] \
            [expr {$crossing + 1.5 * [dict get $references si_$edge] + $gap}]
        dict lappend program slaves [list si_setup_${edge}_q s1 $level $crossing]
        set_state program A 1
        hold_for program [settle $corner scan 0.001]
    }
    return $program
}

# SI against A falling: SI moves hold ns after A's threshold, and Q must
# keep what A wrote.
proc ::ovrgen::char::srdff::si_hold_program {corner slew references trials} {
    set ramp [::ovrgen::char::ramp $slew]
    set gap [pause $corner]
    set program [program {CLK 0 D 0 SI 1 A 1 B 1 RESTORE 0}]
    set_state program B 0
    hold_for program [steady $corner]
    foreach {edge level} {fall 1 rise 0} {
        set hold [dict get $trials $edge]
        set crossing [expr {[now $program] + $gap + $ramp / 2.0 + max(-$hold, 0.0)}]
        edge_at program A 0 $ramp [expr {$crossing - $ramp / 2.0}]
        edge_at program SI [expr {!$level}] $ramp [expr {$crossing + $hold - $ramp / 2.0}]
        set from [expr {$crossing + min($hold, 0.0) - $ramp / 2.0}]
        kept program si_hold_$edge Q $level $from \
            [expr {$crossing + max($hold, 0.0) + 2.0 * [dict get $references si_$edge] + $gap}]
        set_state program A 1
        hold_for program [settle $corner scan 0.001]
    }
    return $program
}

# RESTORE rising ahead of an A pulse: the restore of a saved 0 over a 1 and
# of a saved 1 over a 0, with SI at the slave's old value, must come no
# later than with RESTORE long settled. RESTORE rises at slew and A at
# a_slew, and A is high for width ns, its published pulse width at a_slew,
# because a slow RESTORE is still rising through a short pulse.
proc ::ovrgen::char::srdff::restore_setup_program {corner slew a_slew width delays references trials} {
    set ramp [::ovrgen::char::ramp $slew]
    set a_ramp [::ovrgen::char::ramp $a_slew]
    set gap [pause $corner]
    set program [begin $corner 0]
    write program $corner 1 $references
    foreach {saved level} {0 0 1 1} {
        if {$saved} {
            save program $corner
            write program $corner 0 $references
        }
        hold_for program $gap
        set setup [dict get $trials $saved]
        set crossing [expr {[now $program] + $gap + max($ramp / 2.0 + $setup, $a_ramp / 2.0)}]
        edge_at program RESTORE 1 $ramp [expr {$crossing - $setup - $ramp / 2.0}]
        trial program restore_setup_$saved A 1 $a_ramp Q $level \
            [dict get $delays a_[expr {$level ? "rise" : "fall"}]] $gap [expr {$crossing - $a_ramp / 2.0}] \
            [expr {$crossing + $width + $a_ramp / 2.0}]
        edge_at program A 0 $a_ramp [expr {$crossing + $width - $a_ramp / 2.0}]
        set_state program RESTORE 0
        hold_for program $gap
        if {!$saved} {
            write program $corner 1 $references
        }
    }
    return $program
}

# RESTORE falling after A falling: with SI opposite to the saved value, Q
# must keep the restored value.
proc ::ovrgen::char::srdff::restore_hold_program {corner slew references trials} {
    set ramp [::ovrgen::char::ramp $slew]
    set gap [pause $corner]
    set program [begin $corner 0]
    foreach {saved si} {0 1 1 0} {
        if {$saved} {
            write program $corner 1 $references
            save program $corner
        }

        # the slave already holds the saved value, so the restore moves nothing
        set_state program SI $si RESTORE 1
        hold_for program [steady $corner]
        set_state program A 1
        hold_for program $gap
        set hold [dict get $trials $saved]
        set crossing [expr {[now $program] + $gap + $ramp / 2.0 + max(-$hold, 0.0)}]
        edge_at program A 0 $ramp [expr {$crossing - $ramp / 2.0}]
        edge_at program RESTORE 0 $ramp [expr {$crossing + $hold - $ramp / 2.0}]
        kept program restore_hold_$saved Q $saved [expr {$crossing + min($hold, 0.0) - $ramp / 2.0}] \
            [expr {$crossing + max($hold, 0.0) + 2.0 * [dict get $references a_rise] + $gap}]
    }
    return $program
}

# B rising after A falls at the end of a short A pulse (pin A) or after CLK
# falls at the end of a capture (pin CLK), both R8: the save must be as fast
# as that of a settled slave.
proc ::ovrgen::char::srdff::b_after_program {pin corner slew references trials} {
    variable pulse_a
    variable pulse_clk
    set pulse [expr {$pin eq "A" ? $pulse_a : $pulse_clk}]
    set ramp [::ovrgen::char::ramp $slew]
    set gap [pause $corner]
    set program [begin $corner 0]
    foreach {level edge} {1 rise 0 fall} {
        set_state program [expr {$pin eq "A" ? "SI" : "D"}] $level
        hold_for program [steady $corner]
        set separation [dict get $trials $level]
        set start [expr {[now $program] + $gap + max(0.0, -($separation + $pulse))}]
        edge_at program $pin 1 $ramp $start
        set crossing [expr {$start + $ramp / 2.0 + $pulse}]
        edge_at program $pin 0 $ramp [expr {$crossing - $ramp / 2.0}]
        trial program b_after_[string tolower $pin]_$level B 1 $ramp SO $level \
            [dict get $references b_$edge] $gap [expr {$crossing + $separation - $ramp / 2.0}]
        set_state program B 0
        hold_for program $gap
    }
    return $program
}

# B falling at the grid's slowest slew ahead of a CLK capture (pin CLK) or
# an A write (pin A) of the opposite value: SO must keep the saved value.
proc ::ovrgen::char::srdff::b_fall_program {pin corner slew b_slew references trials} {
    variable pulse_a
    set ramp [::ovrgen::char::ramp $slew]
    set b_ramp [::ovrgen::char::ramp $b_slew]
    set gap [pause $corner]
    set program [program {CLK 0 D 0 SI 1 A 1 B 1 RESTORE 0}]
    set_state program A 0
    hold_for program $gap
    foreach saved {1 0} {
        if {!$saved} {
            set_state program B 1
            hold_for program [settle $corner save 0.001]
        }
        set data [expr {$pin eq "CLK" ? "D" : "SI"}]
        if {[dict get $program timeline levels $data] == $saved} {
            set_state program $data [expr {!$saved}]
        }
        hold_for program [expr {3 * $gap}]
        set separation [dict get $trials $saved]
        set b_start [expr {[now $program] + max(0.0, -$separation - $b_ramp / 2.0)}]
        edge_at program B 0 $b_ramp $b_start
        set crossing [expr {$b_start + $b_ramp / 2.0 + $separation}]
        edge_at program $pin 1 $ramp [expr {$crossing - $ramp / 2.0}]
        set width [expr {$pin eq "CLK" ? [settle $corner clock 0.001] : $pulse_a}]
        edge_at program $pin 0 $ramp [expr {$crossing + $width - $ramp / 2.0}]
        set reference [dict get $references [expr {$pin eq "CLK" ? "q_rise" : "a_rise"}]]
        kept program b_fall_[string tolower $pin]_$saved SO $saved $b_start \
            [expr {max($crossing + $width, $b_start + $b_ramp) + 1.5 * $reference \
                + max([dict get $references b_rise], [dict get $references b_fall])}]
    }
    return $program
}

# The shortest A pulse at slew for each write over the opposite value: a
# scan write of 1 and of 0, and, with RESTORE long settled and SI at the
# slave's old value, the restore of a saved 1 and of a saved 0.
proc ::ovrgen::char::srdff::a_pulse_program {corner slew delays references trials} {
    set ramp [::ovrgen::char::ramp $slew]
    set gap [pause $corner]
    set program [begin $corner 0]
    foreach {key restore level} {scan1 0 1 scan0 0 0 restore1 1 1 restore0 1 0} {
        if {$restore} {
            write program $corner $level $references
            save program $corner
            write program $corner [expr {!$level}] $references
            set_state program RESTORE 1
        } else {
            set_state program SI $level
        }
        hold_for program [steady $corner]
        set width [dict get $trials $key]
        set start [expr {[now $program] + $gap}]
        trial program a_$key A 1 $ramp Q $level [dict get $delays a_[expr {$level ? "rise" : "fall"}]] \
            $gap $start [expr {$start + $width + $ramp}]
        edge_at program A 0 $ramp [expr {$start + $width}]
        if {$restore} {
            set_state program RESTORE 0
        }
        hold_for program $gap
    }
    return $program
}

# The shortest high pulse of CLK or B, and low pulse of CLK, that still
# moves Q or SO as fast as a long one. delays holds CLK to Q and B to SO at
# the pulse's slew.
proc ::ovrgen::char::srdff::pulse_program {pulses corner slew delays references trials} {
    set ramp [::ovrgen::char::ramp $slew]
    set gap [pause $corner]
    set program [begin $corner 0]
    foreach {pin polarity} $pulses {
        if {$pin eq "CLK" && $polarity eq "low"} {
            set_state program CLK 1
            hold_for program $gap
        }
        foreach {level edge} {1 rise 0 fall} {
            switch -- $pin {
                CLK {set_state program D $level}
                B {write program $corner $level $references}
            }
            hold_for program [steady $corner]
            set tag ${pin}_$polarity$level
            set width [dict get $trials $tag]
            set start [expr {[now $program] + $gap}]
            set out [expr {$pin eq "B" ? "SO" : "Q"}]
            set reference [dict get $delays [dict get {CLK q B b} $pin]_$edge]
            if {$polarity eq "high"} {
                trial program $tag $pin 1 $ramp $out $level $reference $gap $start \
                    [expr {$start + $width + $ramp}]
                edge_at program $pin 0 $ramp [expr {$start + $width}]
            } else {
                edge_at program CLK 0 $ramp $start
                trial program $tag CLK 1 $ramp $out $level $reference $gap [expr {$start + $width}]
            }
            hold_for program $gap
        }
    }
    return $program
}

# A deck of one instance, with a dip measure for every trial and check and
# a final value for every check. A trial's delay may be missing.
proc ::ovrgen::char::srdff::scalar_job {kit corner netlist cell build references name trials} {
    variable ports
    set program [{*}$build $references $trials]
    lassign [::ovrgen::char::trial_measures $program] lines names optional
    foreach slave [::ovrgen::char::part $program slaves] {
        lassign $slave tag node level at
        lappend lines ".meas tran i0_${tag}_slave find par('v(x0.s1)-v(x0.s2)') at=[format %.6gn $at]"
        lappend names i0_${tag}_slave
    }
    return [::ovrgen::char::job $name $kit $corner $netlist $cell $ports [list $program] \
        {{Q 0.001 SO 0.001}} [list $lines $names $optional]]
}

# A key of a scalar search is {tag out level delay}; delay is empty for a
# check that the output holds, and otherwise the test's delay is judged
# against that of the same deck at the bracket's working end (step 0).
proc ::ovrgen::char::srdff::scalar_worked {vdd tests key run reference_run} {
    lassign [dict get $tests $key] tag out level delay
    set figures [dict get $run figures]
    set tag i0_${tag}
    if {$delay eq ""} {
        return [::ovrgen::char::held $figures $tag $level $vdd]
    }
    set tag ${tag}_[string tolower $out]
    set reference [dict get $reference_run figures]
    if {![::ovrgen::char::worked $reference $tag $level $vdd Inf] || ![slave_done $reference $tag $level $vdd]} {
        error "[dict get $reference_run name]: $tag does not work at the bracket's working end"
    }
    if {![slave_done $figures $tag $level $vdd]} {
        return 0
    }
    return [::ovrgen::char::worked $figures $tag $level $vdd [expr {[dict get $reference ${tag}_delay] * 1e9}]]
}

# where a test reads the slave, s1 less s2 must be at least 30 % of the swing
# towards the new level
proc ::ovrgen::char::srdff::slave_done {figures tag level vdd} {
    if {![dict exists $figures ${tag}_slave]} {
        return 1
    }
    set apart [dict get $figures ${tag}_slave]
    return [expr {($level ? $apart : -$apart) >= 0.3 * $vdd}]
}

proc ::ovrgen::char::srdff::scalars {kit folder workers corner netlist cell results vdd tallyVar} {
    upvar 1 $tallyVar tally
    variable test_slews
    variable constraint_slews
    variable width_slews
    variable scalar_slew
    variable pulse_a
    variable pulse_clk
    variable stretch
    set slew $scalar_slew
    set ramp [::ovrgen::char::ramp $slew]
    set f [::ovrgen::char::factor $stretch $corner]

    # delays at the scalar slew and 1 fF, as the Liberty tables give them
    set references {}
    foreach {name table grid arc} {si_rise transparent transparent_slews si_rise \
            si_fall transparent transparent_slews si_fall a_rise scan test_slews a_rise \
            a_fall scan test_slews a_fall b_rise scan test_slews b_rise b_fall scan test_slews b_fall \
            q_rise clock slews q_rise q_fall clock slews q_fall} {
        set slews [dict get $results $grid]
        set values {}
        foreach index [::ovrgen::char::indices $slews] {
            lappend values [dict get $results $table $index 0 $arc delay]
        }
        dict set references $name [::ovrgen::char::interpolate $slews $values $slew]
    }
    set si [expr {max([dict get $references si_rise], [dict get $references si_fall])}]
    set a [expr {max([dict get $references a_rise], [dict get $references a_fall])}]
    set q [expr {max([dict get $references q_rise], [dict get $references q_fall])}]
    set b [expr {max([dict get $references b_rise], [dict get $references b_fall])}]

    # name, program, then per key: key, tag, output, level, reference, bracket
    set plan [list \
        si_setup [list si_setup_program $corner $slew] [list \
            rise si_setup_rise Q 1 [dict get $references si_rise] [list [expr {-$si / 2.0}] [expr {1.5 * $si + 0.1}]] \
            fall si_setup_fall Q 0 [dict get $references si_fall] [list [expr {-$si / 2.0}] [expr {1.5 * $si + 0.1}]]] \
        si_hold [list si_hold_program $corner $slew] [list \
            fall si_hold_fall Q 1 {} [list [expr {-(2.0 * $si + 0.1)}] $si] \
            rise si_hold_rise Q 0 {} [list [expr {-(2.0 * $si + 0.1)}] $si]] \
        restore_hold [list restore_hold_program $corner $slew] [list \
            0 restore_hold_0 Q 0 {} [list [expr {-(2.0 * $a + 0.1)}] $a] \
            1 restore_hold_1 Q 1 {} [list [expr {-(2.0 * $a + 0.1)}] $a]] \
        b_after_a [list b_after_program A $corner $slew] [list \
            1 b_after_a_1 SO 1 [dict get $references b_rise] [list [expr {-$pulse_a}] [expr {$a + 0.3 * $f}]] \
            0 b_after_a_0 SO 0 [dict get $references b_fall] [list [expr {-$pulse_a}] [expr {$a + 0.3 * $f}]]] \
        b_after_clk [list b_after_program CLK $corner $slew] [list \
            1 b_after_clk_1 SO 1 [dict get $references b_rise] [list [expr {-($pulse_clk + $ramp)}] [expr {$q + 0.3 * $f}]] \
            0 b_after_clk_0 SO 0 [dict get $references b_fall] [list [expr {-($pulse_clk + $ramp)}] [expr {$q + 0.3 * $f}]]]]

    # B falling ahead of CLK or A, at the scalar slew and at the grid's
    # slowest (R16)
    foreach b_slew [list $slew [lindex $test_slews end]] index {0 1} {
        set b_ramp [::ovrgen::char::ramp $b_slew]
        set works [expr {$b_ramp / 2.0 + 0.3 * $f}]
        foreach {pin name reference} [list CLK clk $q A a $a] {
            set early [expr {-($b_ramp / 2.0 + 2.0 * $reference + 2.0 * $b + 0.2 * $f)}]
            lappend plan b_fall_${name}_$index [list b_fall_program $pin $corner $slew $b_slew] [list \
                1 b_fall_${name}_1 SO 1 {} [list $early $works] \
                0 b_fall_${name}_0 SO 0 {} [list $early $works]]
        }
    }

    # CLK's high and low pulse widths over CLK's slew, and B's high pulse
    # width over B's. A search starts just above the pulse's ramp, so that
    # no published pulse is a triangle that stops short of the rail. It takes
    # width_steps, because at fast edges the bracket reaches several delays
    # above the width, and four steps would leave up to 45 ps (typ) of it.
    foreach clk_slew $width_slews index [::ovrgen::char::indices $width_slews] {
        set delays [clock_delays $results $clk_slew]
        set clk_q [expr {max([dict get $delays q_rise], [dict get $delays q_fall])}]
        set floor [expr {[::ovrgen::char::ramp $clk_slew] + 0.005}]
        set high [list $floor [expr {$floor + 3.0 * $clk_q + 0.1}]]
        set low [list $floor [expr {$floor + 3.0 * $clk_q + 0.3 * $f}]]
        lappend plan clock_pulses_$index [list pulse_program {CLK high CLK low} $corner $clk_slew $delays] [list \
            CLK_high1 CLK_high1 Q 1 [dict get $delays q_rise] $high \
            CLK_high0 CLK_high0 Q 0 [dict get $delays q_fall] $high \
            CLK_low1 CLK_low1 Q 1 [dict get $delays q_rise] $low \
            CLK_low0 CLK_low0 Q 0 [dict get $delays q_fall] $low]
    }
    foreach b_slew $constraint_slews index [::ovrgen::char::indices $constraint_slews] {
        set delays [save_delays $results $b_slew]
        set floor [expr {[::ovrgen::char::ramp $b_slew] + 0.005}]
        set bracket [list $floor [expr {$floor + 1.0 * $f}]]
        lappend plan save_pulses_$index [list pulse_program {B high} $corner $b_slew $delays] [list \
            B_high1 B_high1 SO 1 [dict get $delays b_rise] $bracket \
            B_high0 B_high0 SO 0 [dict get $delays b_fall] $bracket]
    }

    # A's pulse width at each slew of the constraint grid
    foreach a_slew $constraint_slews index [::ovrgen::char::indices $constraint_slews] {
        set a_low [expr {[::ovrgen::char::ramp $a_slew] + 0.005}]
        set bracket [list $a_low [expr {$a_low + 1.0 * $f}]]
        lappend plan a_pulses_$index [list a_pulse_program $corner $a_slew [a_delays $results $a_slew]] [list \
            scan1 a_scan1 Q 1 [dict get $references a_rise] $bracket \
            scan0 a_scan0 Q 0 [dict get $references a_fall] $bracket \
            restore1 a_restore1 Q 1 [dict get $references a_rise] $bracket \
            restore0 a_restore0 Q 0 [dict get $references a_fall] $bracket]
    }

    set table [scalar_search $kit $folder $workers $corner $netlist $cell $vdd $references $plan tally]

    # RESTORE's setup on the constraint grid, with A high for its published
    # pulse width at each A slew
    set plan {}
    foreach slew $constraint_slews index [::ovrgen::char::indices $constraint_slews] {
        set ramp [::ovrgen::char::ramp $slew]
        foreach a_slew $constraint_slews a_index [::ovrgen::char::indices $constraint_slews] {
            set a_ramp [::ovrgen::char::ramp $a_slew]
            set bracket [list [expr {-($a_ramp / 2.0 + 0.1 * $f)}] [expr {$ramp / 2.0 + 0.4 * $f}]]
            set width [a_pulse $table $a_index]
            lappend plan restore_setup_${index}_$a_index \
                [list restore_setup_program $corner $slew $a_slew $width [a_delays $results $a_slew]] [list \
                0 restore_setup_0 Q 0 [dict get $references a_fall] $bracket \
                1 restore_setup_1 Q 1 [dict get $references a_rise] $bracket]
        }
    }
    return [dict merge $table \
        [scalar_search $kit $folder $workers $corner $netlist $cell $vdd $references $plan tally]]
}

# One search over a plan of groups: name, program, then per key: key, tag,
# output, level, reference delay (empty for a check that the output
# stands) and bracket. Pulse groups have a floor, and those of CLK and B
# take width_steps. Returns name to key to value.
proc ::ovrgen::char::srdff::scalar_search {kit folder workers corner netlist cell vdd references plan tallyVar} {
    upvar 1 $tallyVar tally
    variable steps
    variable width_steps
    set groups {}
    foreach {name build keys} $plan {
        set brackets {}
        set tests {}
        foreach {key tag out level reference bracket} $keys {
            dict set brackets $name,$key $bracket
            dict set tests $name,$key [list $tag $out $level $reference]
        }
        lappend groups [dict create name $name brackets $brackets \
            floor [string match *_pulses* $name] \
            reference [expr {[lsearch -exact -index 4 [lmap {k t o l r b} $keys {list $k $t $o $l $r}] {}] < 0}] \
            make [list [namespace current]::scalar_job $kit $corner $netlist $cell \
                [list [namespace current]::scalar_trials $build] $references] \
            judge [list [namespace current]::scalar_worked $vdd $tests]]
        if {[regexp {^(clock|save)_pulses_} $name]} {
            lset groups end [dict replace [lindex $groups end] steps $width_steps]
        }
    }
    set values [::ovrgen::char::search $kit $folder $workers $groups $steps tally scalars]

    set table {}
    dict for {key value} $values {
        lassign [split $key ,] name part
        dict set table $name $part $value
    }
    return $table
}

# Delays at 1 fF for a slew of a trial edge, which size its windows: A to
# Q, B to SO and CLK to Q. Below a grid's first slew the delay there is used.
proc ::ovrgen::char::srdff::delays_at {results table grid arcs slew} {
    set slews [dict get $results $grid]
    set slew [expr {max($slew, [lindex $slews 0])}]
    set delays {}
    foreach arc $arcs {
        set values [lmap index [::ovrgen::char::indices $slews] {dict get $results $table $index 0 $arc delay}]
        dict set delays $arc [::ovrgen::char::interpolate $slews $values $slew]
    }
    return $delays
}

proc ::ovrgen::char::srdff::a_delays {results slew} {
    return [delays_at $results scan test_slews {a_rise a_fall} $slew]
}

proc ::ovrgen::char::srdff::save_delays {results slew} {
    return [delays_at $results scan test_slews {b_rise b_fall} $slew]
}

proc ::ovrgen::char::srdff::clock_delays {results slew} {
    return [delays_at $results clock slews {q_rise q_fall} $slew]
}

# The program builders take their trials by the part of the key after the
# group's name.
proc ::ovrgen::char::srdff::scalar_trials {build references trials} {
    set parts {}
    dict for {key value} $trials {
        dict set parts [lindex [split $key ,] 1] $value
    }
    return [{*}$build $references $parts]
}

# The scan and retention constraints of one input pin: its pulse widths and
# its scalar checks against A and CLK, where a pair of tests gives the
# larger of the two.
# the longer of a pulse's two widths, for capturing or writing a 1 and a 0
proc ::ovrgen::char::srdff::pulse {scalars group name} {
    return [::ovrgen::char::slowest [list [dict get $scalars $group ${name}1] \
        [dict get $scalars $group ${name}0]] "$name pulse"]
}

# A's pulse width at the index-th slew of the constraint grid, the longest
# of its four writes
proc ::ovrgen::char::srdff::a_pulse {scalars index} {
    return [::ovrgen::char::slowest [dict values [dict get $scalars a_pulses_$index]] "A pulse"]
}

# a min_pulse_width group of pin over its slews, one width table per
# polarity: {group template name ...}, where name is the pulse's key before
# its value and the groups of scalars are prefix_INDEX
proc ::ovrgen::char::srdff::width_group {pin scalars prefix slews tables} {
    set lines [list "      timing () \{" "        related_pin : \"$pin\";" "        timing_type : min_pulse_width;"]
    foreach {group template name} $tables {
        set widths [lmap index [::ovrgen::char::indices $slews] {pulse $scalars ${prefix}_$index $name}]
        lappend lines [::ovrgen::liberty::table 8 $group $template $slews {} [list $widths]]
    }
    lappend lines "      \}"
    return $lines
}

proc ::ovrgen::char::srdff::b_slews {test_slews} {
    variable scalar_slew
    return [list $scalar_slew [lindex $test_slews end]]
}

proc ::ovrgen::char::srdff::scalar_lines {pin scalars b_slews constraint_slews width_slews} {
    set larger {apply {{values} {::ovrgen::char::slowest [dict values $values] scalar}}}
    set lines {}
    switch -- $pin {
        CLK {
            return [width_group CLK $scalars clock_pulses $width_slews \
                {rise_constraint width_4 CLK_high fall_constraint width_4 CLK_low}]
        }
        A {
            set widths [lmap index [::ovrgen::char::indices $constraint_slews] {a_pulse $scalars $index}]
            return [list "      timing () \{" "        related_pin : \"A\";" "        timing_type : min_pulse_width;" \
                [::ovrgen::liberty::table 8 rise_constraint width_3 $constraint_slews {} [list $widths]] "      \}"]
        }
        B {
            set lines [width_group B $scalars save_pulses $constraint_slews {rise_constraint width_3 B_high}]
            set checks [list \
                A hold_falling rise_constraint [{*}$larger [dict get $scalars b_after_a]] \
                CLK hold_falling rise_constraint [{*}$larger [dict get $scalars b_after_clk]] \
                A setup_rising fall_constraint [list [{*}$larger [dict get $scalars b_fall_a_0]] \
                    [{*}$larger [dict get $scalars b_fall_a_1]]] \
                CLK setup_rising fall_constraint [list [{*}$larger [dict get $scalars b_fall_clk_0]] \
                    [{*}$larger [dict get $scalars b_fall_clk_1]]]]
        }
        SI {
            set checks [list \
                A setup_falling {rise_constraint fall_constraint} \
                    [list [dict get $scalars si_setup rise] [dict get $scalars si_setup fall]] \
                A hold_falling {rise_constraint fall_constraint} \
                    [list [dict get $scalars si_hold rise] [dict get $scalars si_hold fall]]]
        }
        RESTORE {
            set rows {}
            foreach index [::ovrgen::char::indices $constraint_slews] {
                lappend rows [lmap a_index [::ovrgen::char::indices $constraint_slews] {
                    {*}$larger [dict get $scalars restore_setup_${index}_$a_index]
                }]
            }
            lappend lines "      timing () \{" "        related_pin : \"A\";" "        timing_type : non_seq_setup_rising;" \
                [::ovrgen::liberty::table 8 rise_constraint constraint_3x3 $constraint_slews $constraint_slews $rows] \
                "      \}"
            set checks [list A hold_falling fall_constraint [{*}$larger [dict get $scalars restore_hold]]]
        }
        default {
            return {}
        }
    }
    # B's checks against a rising CLK or A are tables over B's slew
    foreach {related type groups values} $checks {
        lappend lines "      timing () \{" "        related_pin : \"$related\";" "        timing_type : $type;"
        if {$pin eq "B" && $type eq "setup_rising"} {
            lappend lines [::ovrgen::liberty::table 8 $groups constraint_b $b_slews {} [list $values]]
        } else {
            foreach group $groups value $values {
                lappend lines [::ovrgen::liberty::scalar 8 $group $value]
            }
        }
        lappend lines "      \}"
    }
    return $lines
}
