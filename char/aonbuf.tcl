namespace eval ::ovrgen::char::aonbuf {
    namespace import ::ovrgen::program::*

    variable ports {A X VDD VDDR VSS}

    # GRID (ns, pF)
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable pin_slew 0.0966      ;# A's capacitance is read at this slew and the lightest load

    # WINDOWS
    variable stretch {typ_1p20V_25C 1.0 slow_1p08V_125C 1.7}
    variable window {0.3 16.0}   ;# X settles within (base + per_pf * load) * stretch ns
}

# PROGRAM

# A rises and then falls, each edge given the time for X to settle.
proc ::ovrgen::char::aonbuf::buffer_program {corner slew load} {
    variable stretch
    variable window
    set ramp [::ovrgen::char::ramp $slew]
    set settle [::ovrgen::char::settle $stretch $corner $window $load]
    set program [program {A 0}]
    hold_for program [::ovrgen::char::pause $stretch $corner]
    measured program a_rise A 1 $ramp {X 1} $settle
    measured program a_fall A 0 $ramp {X 0} $settle
    return $program
}

proc ::ovrgen::char::aonbuf::characterise {root kit build cell corner workers} {
    variable ports
    variable slews
    variable loads
    variable pin_slew
    lassign [::ovrgen::char::prepare $root $build $cell $corner $ports] netlist folder
    set vdd [dict get [::ovrgen::char::corner $corner] vdd]
    set tally {}
    set results [dict create cell $cell corner $corner vdd $vdd slews $slews loads $loads]

    # LEAKAGE
    set jobs {}
    foreach level {0 1} {
        lappend jobs [::ovrgen::char::leakage_job leak_$level $kit $corner $netlist $cell $ports \
            [list A $level] {X 0.001} {} {} {leak_vdd i(vvdd_0) leak_vddr i(vvddr_0) level_x v(x_0)}]
    }
    set runs [::ovrgen::char::batch $kit $folder $workers $jobs tally leakage]
    dict set results leakage [::ovrgen::char::leakage_figures $runs \
        {0 {leak_0 {level_x 0}} 1 {leak_1 {level_x 1}}} $vdd]

    # DELAY, SLEW AND ENERGY
    set outputs [lmap load $loads {list X $load}]
    set jobs {}
    foreach slew $slews index [::ovrgen::char::indices $slews] {
        set programs [lmap load $loads {buffer_program $corner $slew $load}]
        lappend jobs [::ovrgen::char::job delay_$index $kit $corner $netlist $cell $ports $programs $outputs]
    }
    set runs [::ovrgen::char::batch $kit $folder $workers $jobs tally delay]
    dict set results delay [::ovrgen::char::grid_figures $runs delay $slews $outputs \
        {x_rise a_rise X 1 vddr x_fall a_fall X 0 vddr} $vdd [dict get $results leakage]]

    # A's source moves X's load as well as A, so its charge is read at the lightest load
    set figures [dict get $runs delay_[lsearch -exact -real $slews $pin_slew] figures]
    dict set results pins [dict create \
        rise_capacitance [::ovrgen::char::pin_capacitance $figures i0_a_rise_x $vdd] \
        fall_capacitance [::ovrgen::char::pin_capacitance $figures i0_a_fall_x $vdd]]

    dict set results tally $tally
    return $results
}

# LIBERTY

proc ::ovrgen::char::aonbuf::liberty {results area} {
    set slews [dict get $results slews]
    set loads [dict get $results loads]
    set leakage [dict get $results leakage]
    set pins [dict get $results pins]
    set lines [::ovrgen::liberty::cell_head [dict get $results cell] $area {{always_on : true;}} \
        [dict get $leakage mean_pw]]
    foreach {state when} {0 !A 1 A} {
        lappend lines {*}[::ovrgen::liberty::leakage_group $when [dict get $leakage states $state total_pw]]
    }
    foreach {pin type} {VDD primary_power VDDR backup_power VSS primary_ground} {
        lappend lines {*}[::ovrgen::liberty::pg_pin $pin $type]
    }
    lappend lines {*}[::ovrgen::liberty::input_pin A VDDR [lindex $slews end] \
        [dict get $pins rise_capacitance] [dict get $pins fall_capacitance]]
    lappend lines {*}[::ovrgen::liberty::output_pin X VDDR {{function : "A";} {power_down_function : "!VDDR + VSS";}} \
        [lindex $loads end] [list A combinational positive_unate {} [dict get $results delay] x \
            delay_7x7 energy_7x7 $slews $loads]] "  \}"
    return [list [::ovrgen::liberty::lookup_templates 7x7 $slews $loads] [join $lines \n]]
}

# VERILOG

proc ::ovrgen::char::aonbuf::specify {results slew load} {
    set slew_index [::ovrgen::verilog::nearest [dict get $results slews] $slew]
    set load_index [::ovrgen::verilog::nearest [dict get $results loads] $load]
    set figures [dict get $results delay $slew_index $load_index]
    return [list [format "(A => X) = (%.3f, %.3f);" [dict get $figures x_rise delay] [dict get $figures x_fall delay]]]
}
