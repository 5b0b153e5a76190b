namespace eval ::ovrgen::char::hdr {
    variable ports {SLEEP VDD VDDR VSS}

    variable slew 0.0966        ;# SLEEP edges, ns
    variable window 0.5         ;# after each ramp, ns

    # The pin's charge over the last fifth of a window must stay under 1 % of
    # the edge's own, or the window was too short for the gate to settle.
    variable tail_share 0.2
    variable tail_limit 0.01
}

# PROGRAM

# Instance 0 holds the rail at VDD, as before sleep, and SLEEP rises and then
# falls. Instance 1 holds the rail at 0 V, as when it has collapsed, and
# SLEEP falls. Both rails are sources, because a domain's capacitance keeps
# its rail still over a SLEEP edge.
proc ::ovrgen::char::hdr::transient_job {kit corner netlist cell} {
    variable ports
    variable slew
    variable window
    variable tail_share
    set vdd [dict get [::ovrgen::char::corner $corner] vdd]
    set ramp [::ovrgen::char::ramp $slew]
    set lines {}
    set names {}
    set stop 0.0
    set windows {}
    foreach index {0 1} rail [list $vdd 0] edges {{rise 1 fall 0} {fall 0}} {
        set first [expr {![lindex $edges 1]}]
        set timeline [::ovrgen::char::timeline [list SLEEP $first]]
        ::ovrgen::char::wait timeline $window
        set measures {}
        foreach {edge level} $edges {
            set start [::ovrgen::char::now $timeline]
            ::ovrgen::char::edge timeline SLEEP $level $ramp
            set end [::ovrgen::char::wait timeline $window]
            set tag i${index}_sleep_$edge
            lassign [::ovrgen::char::event $tag $index SLEEP $level {} {} $start $end $vdd] more found
            lappend measures {*}$more
            lappend measures ".meas tran ${tag}_tail integ i(vsleep_$index)\
                from=[format %.6gn [expr {$end - $tail_share * $window}]] to=[format %.6gn $end]"
            lappend names {*}$found ${tag}_tail
            dict set windows $tag [list $start $end]
        }
        lappend lines {*}[::ovrgen::char::instance $index $cell $ports $timeline {} $vdd [list VDD $rail]] \
            {*}$measures
        set stop [expr {max($stop, [::ovrgen::char::now $timeline])}]
    }
    set stop [expr {$stop + 0.05}]
    set deck [::ovrgen::char::deck "sleep, $cell at $corner" $kit $corner $netlist $lines $stop 0.01]
    return [dict create job [list sleep $deck $names] instances 2 stop $stop windows $windows]
}

# Operating points: on with SLEEP low and the rail unloaded, and off with
# SLEEP high and the rail held at 0 V.
proc ::ovrgen::char::hdr::leakage_job {kit corner netlist cell state} {
    variable ports
    if {$state eq "on"} {
        return [::ovrgen::char::leakage_job leak_on $kit $corner $netlist $cell $ports {SLEEP 0} {} \
            {VDD open} {} {leak_vddr i(vvddr_0) level_vdd v(vdd_0)}]
    }
    return [::ovrgen::char::leakage_job leak_off $kit $corner $netlist $cell $ports {SLEEP 1} {} \
        {VDD 0} {} {leak_vddr i(vvddr_0) leak_vdd i(vvdd_0)}]
}

proc ::ovrgen::char::hdr::characterise {root kit build cell corner workers} {
    variable ports
    variable slew
    lassign [::ovrgen::char::prepare $root $build $cell $corner $ports] netlist folder
    set vdd [dict get [::ovrgen::char::corner $corner] vdd]
    set tally {}

    set jobs [list [leakage_job $kit $corner $netlist $cell on] [leakage_job $kit $corner $netlist $cell off]]
    set leakage [::ovrgen::char::batch $kit $folder $workers $jobs tally leakage]
    set sleep [::ovrgen::char::batch $kit $folder $workers \
        [list [transient_job $kit $corner $netlist $cell]] tally pins]

    set results [dict create cell $cell corner $corner vdd $vdd slew $slew]
    dict set results leakage [leakage_figures $leakage $vdd]
    dict set results pins [pin_figures [dict get $sleep sleep] $vdd [dict get $results leakage]]
    dict set results tally $tally
    return $results
}

# FIGURES
# Capacitance in pF, energy in pJ, leakage in pW and currents in pA.

proc ::ovrgen::char::hdr::numbers {run} {
    dict for {name value} [dict get $run figures] {
        if {![string is double -strict $value]} {
            error "[dict get $run name]: $name = \"$value\" is not a number"
        }
    }
    return [dict get $run figures]
}

proc ::ovrgen::char::hdr::leakage_figures {runs vdd} {
    foreach state {on off} {
        set figures [numbers [dict get $runs leak_$state]]
        set current [expr {-[dict get $figures leak_vddr] * 1e12}]
        if {$current <= 0} {
            error "leak_$state: VDDR takes in [format %.4g $current] pA, so this is no leakage"
        }
        dict set found ${state}_pa $current
        dict set found ${state}_pw [expr {$current * $vdd}]
    }
    set level [dict get $runs leak_on figures level_vdd]
    if {$vdd - $level > 0.1 * $vdd} {
        error "leak_on: the rail is at [format %.3f $level] V, not within 10 % of [format %.3f $vdd] V, so the switch is not on"
    }
    dict set found on_level $level
    dict set found mean_pw [::ovrgen::char::mean [list [dict get $found on_pw] [dict get $found off_pw]] leakage]
    return $found
}

# A rising SLEEP draws charge from its source and a falling one returns it.
proc ::ovrgen::char::hdr::edge_charge {figures tag level} {
    variable tail_limit
    set charge [dict get $figures ${tag}_pin]
    if {$level ? $charge >= 0 : $charge <= 0} {
        error "$tag: SLEEP's source [expr {$level ? "gave" : "took"}] [format %.4g $charge] C over a [expr {$level ? "rising" : "falling"}] edge"
    }
    set tail [dict get $figures ${tag}_tail]
    if {abs($tail) > $tail_limit * abs($charge)} {
        error "$tag: SLEEP still moved [format %.3g [expr {100.0 * abs($tail / $charge)}]] % of its charge at the end of the window"
    }
    return $charge
}

# Rise capacitance with the rail up, fall capacitance with it collapsed.
# Energy is taken from VDDR with the rail held up for both edges, so that
# no charge into the rail is counted.
proc ::ovrgen::char::hdr::pin_figures {run vdd leakage} {
    set figures [numbers $run]
    foreach {tag level} {i0_sleep_rise 1 i0_sleep_fall 0 i1_sleep_fall 0} {
        edge_charge $figures $tag $level
    }
    set pins {}
    dict set pins rise_capacitance [::ovrgen::char::pin_capacitance $figures i0_sleep_rise $vdd]
    dict set pins fall_capacitance [::ovrgen::char::pin_capacitance $figures i1_sleep_fall $vdd]
    dict set pins fall_capacitance_up [::ovrgen::char::pin_capacitance $figures i0_sleep_fall $vdd]
    foreach edge {rise fall} {
        dict set pins ${edge}_energy [dict get [::ovrgen::char::input_edge $run i0_sleep_$edge vddr $vdd \
            [dict get $leakage mean_pw]] energy]
    }
    return $pins
}

# LIBERTY

proc ::ovrgen::char::hdr::liberty {results area} {
    set leakage [dict get $results leakage]
    set pins [dict get $results pins]
    set lines [::ovrgen::liberty::cell_head [dict get $results cell] $area {{switch_cell_type : coarse_grain;}} \
        [dict get $leakage mean_pw]]
    foreach {when state} {!SLEEP on SLEEP off} {
        lappend lines {*}[::ovrgen::liberty::leakage_group $when [dict get $leakage ${state}_pw]]
    }
    lappend lines {*}[::ovrgen::liberty::pg_pin VDDR primary_power] \
        {*}[::ovrgen::liberty::pg_pin VDD internal_power \
            {{direction : output;} {switch_function : "SLEEP";} {pg_function : "VDDR";}}] \
        {*}[::ovrgen::liberty::pg_pin VSS primary_ground]
    lappend lines "    pin (SLEEP) \{" "      direction : input;" "      switch_pin : true;" \
        "      related_power_pin : \"VDDR\";" "      related_ground_pin : \"VSS\";" \
        {*}[::ovrgen::liberty::capacitance [dict get $pins rise_capacitance] [dict get $pins fall_capacitance]] \
        {*}[::ovrgen::liberty::input_power VDDR [dict get $pins rise_energy] [dict get $pins fall_energy]] \
        "    \}" "  \}"
    return [list {} [join $lines \n]]
}

# VERILOG

# The header has no timing arcs.
proc ::ovrgen::char::hdr::specify {results slew load} {
    return {}
}
