namespace eval ::ovrgen::program {
    namespace export program set_state hold_for measured edge_at now trial kept

    variable fast 0.02      ;# ramp of every unmeasured edge, ns
}

# BUILDERS

# A program is a timeline with its measured events. An event is
# {tag pin level out out_level start end}; out is empty where no output moves.
proc ::ovrgen::program::program {levels} {
    return [dict create timeline [::ovrgen::char::timeline $levels] events {} checks {}]
}

proc ::ovrgen::program::set_state {programVar args} {
    upvar 1 $programVar program
    variable fast
    set timeline [dict get $program timeline]
    foreach {pin level} $args {
        ::ovrgen::char::edge timeline $pin $level $fast
    }
    dict set program timeline $timeline
}

proc ::ovrgen::program::hold_for {programVar ns} {
    upvar 1 $programVar program
    set timeline [dict get $program timeline]
    ::ovrgen::char::wait timeline $ns
    dict set program timeline $timeline
}

proc ::ovrgen::program::edge_at {programVar pin level ramp start} {
    upvar 1 $programVar program
    set timeline [dict get $program timeline]
    ::ovrgen::char::edge_at timeline $pin $level $ramp $start
    dict set program timeline $timeline
}

proc ::ovrgen::program::now {program} {
    return [::ovrgen::char::now [dict get $program timeline]]
}

# One measured edge of pin, starting now or at start, with the outputs that
# it moves ({out level ...}) and the window after the ramp. Each output gets
# its own event, tagged TAG_OUT.
proc ::ovrgen::program::measured {programVar tag pin level ramp outs window {start ""}} {
    upvar 1 $programVar program
    set timeline [dict get $program timeline]
    if {$start eq ""} {
        set start [::ovrgen::char::now $timeline]
    }
    ::ovrgen::char::edge_at timeline $pin $level $ramp $start
    set end [expr {$start + $ramp + $window}]
    if {$end > [::ovrgen::char::now $timeline]} {
        ::ovrgen::char::wait timeline [expr {$end - [::ovrgen::char::now $timeline]}]
    }
    dict set program timeline $timeline
    if {![llength $outs]} {
        dict lappend program events [list $tag $pin $level {} {} $start $end]
    }
    foreach {out out_level} $outs {
        dict lappend program events [list ${tag}_[string tolower $out] $pin $level $out $out_level $start $end]
    }
    return $end
}

# CHECKS

# A trial edge whose delay to out is judged against reference ns. Its window
# ends two reference delays and margin ns after the input's threshold, or at
# until if that is later. The dip check reads out from one and a half
# reference delays after the threshold. The delay and slew may be missing
# where the cell is disturbed.
proc ::ovrgen::program::trial {programVar tag pin level ramp out out_level reference margin start {until ""}} {
    upvar 1 $programVar program
    set crossing [expr {$start + $ramp / 2.0}]
    set end [expr {$crossing + 2.0 * $reference + $margin}]
    if {$until ne "" && $until > $end} {
        set end $until
    }
    measured program $tag $pin $level $ramp [list $out $out_level] [expr {$end - $start - $ramp}] $start
    set tag ${tag}_[string tolower $out]
    dict lappend program dips [list $tag $out $out_level [expr {$crossing + 1.5 * $reference}] $end]
    dict lappend program optional $tag
}

# A check that out stays at level from one time to another.
proc ::ovrgen::program::kept {programVar tag out level from to} {
    upvar 1 $programVar program
    dict lappend program dips [list $tag $out $level $from $to]
    dict lappend program finals [list $tag $out $to]
    set timeline [dict get $program timeline]
    if {$to > [::ovrgen::char::now $timeline]} {
        ::ovrgen::char::wait timeline [expr {$to - [::ovrgen::char::now $timeline]}]
    }
    dict set program timeline $timeline
}
