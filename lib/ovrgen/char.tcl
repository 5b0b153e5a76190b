namespace eval ::ovrgen::char {
    # one run-equivalent is one instance simulated for up to this long
    variable equivalent_ns 12.0

    # the library's thresholds, as shares of the swing
    variable delay_share 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # accepted time points before a run is stopped as one that does not end
    variable max_steps 400000

    variable pushout 0.01       ;# push-out of a delay that counts as disturbed
    variable glitch 0.5         ;# share of the swing that a standing output may move
    variable ngspice ngspice    ;# the simulator that batches run

    variable corners {
        typ_1p20V_25C {process tt vdd 1.2 temp 25 res typ cap typ}
        slow_1p08V_125C {process ss vdd 1.08 temp 125 res wcs cap wcs}
    }
}

# CORNERS

proc ::ovrgen::char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        ::ovrgen::fail "unknown corner $name (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# the lines that the sign-off tool puts at the head of its decks
proc ::ovrgen::char::models {kit name} {
    set corner [corner $name]
    set models [file join $kit libs.tech ngspice models]
    set process [dict get $corner process]
    set lines {}
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_$process"
    lappend lines ".lib [file join $models cornerMOShv.lib] mos_$process"
    lappend lines ".lib [file join $models cornerRES.lib] res_[dict get $corner res]"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_[dict get $corner cap]"
    lappend lines ".lib [file join $models cornerHBT.lib] hbt_typ"
    lappend lines ".lib [file join $models cornerDIO.lib] dio_[expr {$process eq "tt" ? "tt" : $process}]"
    lappend lines ".option seed=1"
    lappend lines ".temp [dict get $corner temp]"
    return $lines
}

# TIMELINES

# A timeline holds the piecewise-linear waveform of every input of one
# instance, in ns and in logic levels, and the time reached so far.
proc ::ovrgen::char::timeline {levels} {
    set points {}
    dict for {pin level} $levels {
        dict set points $pin [list 0 $level]
    }
    return [dict create now 0.0 levels $levels points $points]
}

# Ramps pin to level, taking ramp ns from rail to rail, and returns the time
# at which the pin crosses the delay threshold.
proc ::ovrgen::char::edge {timelineVar pin level ramp} {
    upvar 1 $timelineVar timeline
    variable delay_share
    if {![dict exists $timeline levels $pin]} {
        error "no input $pin in the timeline"
    }
    set from [dict get $timeline levels $pin]
    if {$from == $level} {
        error "$pin is already at $level"
    }
    if {$ramp <= 0} {
        error "a ramp must take some time, not $ramp ns"
    }
    set now [dict get $timeline now]
    set points [dict get $timeline points $pin]
    lappend points $now $from [expr {$now + $ramp}] $level
    dict set timeline points $pin $points
    dict set timeline levels $pin $level
    dict set timeline now [expr {$now + $ramp}]
    return [expr {$now + $delay_share * $ramp}]
}

# The same at a given start time, which may lie before the time reached by
# other inputs but not before this pin's own last point.
proc ::ovrgen::char::edge_at {timelineVar pin level ramp start} {
    upvar 1 $timelineVar timeline
    variable delay_share
    set points [dict get $timeline points $pin]
    if {$start < [lindex $points end-1] - 1e-9} {
        error "$pin cannot move at $start ns, before its last point at [lindex $points end-1] ns"
    }
    set now [dict get $timeline now]
    dict set timeline now $start
    set crossing [edge timeline $pin $level $ramp]
    if {$now > [dict get $timeline now]} {
        dict set timeline now $now
    }
    return $crossing
}

proc ::ovrgen::char::wait {timelineVar ns} {
    upvar 1 $timelineVar timeline
    if {$ns < 0} {
        error "cannot wait $ns ns"
    }
    dict set timeline now [expr {[dict get $timeline now] + $ns}]
    return [dict get $timeline now]
}

proc ::ovrgen::char::now {timeline} {
    return [dict get $timeline now]
}

# A slew between the library's thresholds needs a longer full ramp.
proc ::ovrgen::char::ramp {slew} {
    variable slew_low
    variable slew_high
    return [expr {$slew / ($slew_high - $slew_low)}]
}

# WINDOWS
# A cell's windows are stretched by its factor for the corner (stretch maps
# a corner to its factor), because the slow corner takes longer.

proc ::ovrgen::char::factor {stretch corner} {
    if {![dict exists $stretch $corner]} {
        error "no windows for corner $corner"
    }
    set factor [dict get $stretch $corner]
    if {![string is double -strict $factor] || $factor <= 0} {
        error "the windows of corner $corner stretch by \"$factor\", not by a positive number"
    }
    return $factor
}

# An output settles within (base + per_pf * load) * factor ns of the end of
# its input's ramp, where window is {base per_pf}.
proc ::ovrgen::char::settle {stretch corner window load} {
    if {[llength $window] != 2 || ![string is double -strict [lindex $window 0]]
            || ![string is double -strict [lindex $window 1]]} {
        error "a window is {base per_pf} in ns and ns/pF, not \"$window\""
    }
    lassign $window base per_pf
    return [expr {[factor $stretch $corner] * ($base + $per_pf * $load)}]
}

# a gap between unmeasured edges
proc ::ovrgen::char::pause {stretch corner} {
    return [expr {0.1 * [factor $stretch $corner]}]
}

# DECKS

# An instance has its own inputs, supplies and loads, so that its charge and
# energy can be read apart from the others. A rail given as open gets no
# source, for a header's switched output.
proc ::ovrgen::char::instance {index cell ports timeline loads vdd {rails {}}} {
    set lines {}
    set nodes {}
    foreach port $ports {
        lappend nodes [string tolower $port]_$index
    }
    lappend lines "x$index [join $nodes] $cell"
    dict for {pin points} [dict get $timeline points] {
        set node [string tolower $pin]_$index
        set pwl {}
        foreach {time level} $points {
            lappend pwl [format %.6gn $time] [format %.6g [expr {$level * $vdd}]]
        }
        lappend lines "v$node $node 0 pwl([join $pwl])"
    }
    foreach supply {VDD VDDR} {
        set node [string tolower $supply]_$index
        set value [expr {[dict exists $rails $supply] ? [dict get $rails $supply] : $vdd}]
        if {$value eq "open"} {
            continue
        }
        lappend lines "v$node $node 0 [format %.6g $value]"
    }
    lappend lines "v[string tolower vss]_$index vss_$index 0 0"
    dict for {pin load} $loads {
        lappend lines "c[string tolower $pin]_$index [string tolower $pin]_$index 0 [format %.6gp $load]"
    }
    return $lines
}

# The measure lines and names for one event: the delay from pin to out, the
# slew of out, the charge of both supplies and of the pin's source over the
# window, and the output at the end of the window.
proc ::ovrgen::char::event {tag index pin pin_level out out_level start end vdd} {
    variable delay_share
    variable slew_low
    variable slew_high
    set pin [string tolower $pin]_$index
    set lines {}
    set names {}
    set td [format %.6gn $start]
    set half [format %.6g [expr {$delay_share * $vdd}]]
    if {$out ne ""} {
        set node [string tolower $out]_$index
        set in_edge [expr {$pin_level ? "rise" : "fall"}]
        set out_edge [expr {$out_level ? "rise" : "fall"}]
        lappend lines ".meas tran ${tag}_delay trig v($pin) val=$half $in_edge=1 td=$td targ v($node) val=$half $out_edge=1 td=$td"
        set low [format %.6g [expr {$slew_low * $vdd}]]
        set high [format %.6g [expr {$slew_high * $vdd}]]
        if {$out_level} {
            lappend lines ".meas tran ${tag}_slew trig v($node) val=$low rise=1 td=$td targ v($node) val=$high rise=1 td=$td"
        } else {
            lappend lines ".meas tran ${tag}_slew trig v($node) val=$high fall=1 td=$td targ v($node) val=$low fall=1 td=$td"
        }
        lappend lines ".meas tran ${tag}_final find v($node) at=[format %.6gn $end]"
        lappend names ${tag}_delay ${tag}_slew ${tag}_final
    }
    foreach {source suffix} [list vdd_$index vdd vddr_$index vddr $pin pin] {
        lappend lines ".meas tran ${tag}_$suffix integ i(v$source) from=$td to=[format %.6gn $end]"
        lappend names ${tag}_$suffix
    }
    return [list $lines $names]
}

# A transient deck, bounded by its stop time and by a count of time points.
# The tool's own solver options are used, so that both agree.
proc ::ovrgen::char::deck {title kit corner netlist body stop step} {
    variable max_steps
    set vdd [dict get [corner $corner] vdd]
    set lines [list "* $title" {*}[models $kit $corner] ".param vdd=$vdd" ".include $netlist" {*}$body]
    lappend lines ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"
    # read a point just short of the stop time, which a stopped run lacks
    lappend lines ".meas tran ended find v(vdd_0) at=[format %.6gn [expr {$stop - $step}]]"
    lappend lines ".control" "stop after $max_steps"
    lappend lines "tran [format %.6gn [expr {$step / 10.0}]] [format %.6gn $stop] 0 [format %.6gn $step]"
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Operating points for leakage, one deck per state, with the storage nodes
# set by nodeset in the body.
proc ::ovrgen::char::operating_point {title kit corner netlist body vectors} {
    set vdd [dict get [corner $corner] vdd]
    set lines [list "* $title" {*}[models $kit $corner] ".param vdd=$vdd" ".include $netlist" {*}$body]
    lappend lines ".control" "op"

    # vectors maps a name to what it prints, so that the name is a plain word
    foreach {name vector} $vectors {
        lappend lines "let $name = $vector" "print $name"
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The instances of a deck, one per program, with loads giving each its own
# dict of output loads (pF), and the measures of every event. Returns
# {lines names stop windows}, windows mapping an event to {start end}.
proc ::ovrgen::char::body {cell ports programs corner loads} {
    if {[llength $loads] != [llength $programs]} {
        error "[llength $loads] sets of loads for [llength $programs] programs"
    }
    set vdd [dict get [corner $corner] vdd]
    set lines {}
    set names {}
    set windows {}
    set stop 0.0
    set index 0
    foreach program $programs load $loads {
        set timeline [dict get $program timeline]
        lappend lines {*}[instance $index $cell $ports $timeline $load $vdd]
        foreach item [dict get $program events] {
            lassign $item tag pin level out out_level start end
            set tag i${index}_$tag
            lassign [event $tag $index $pin $level $out $out_level $start $end $vdd] more found
            lappend lines {*}$more
            lappend names {*}$found
            dict set windows $tag [list $start $end]
        }
        set stop [expr {max($stop, [now $timeline])}]
        incr index
    }
    return [list $lines $names [expr {$stop + 0.05}] $windows]
}

# A transient job of programs for a batch. extra is {lines names optional}:
# more measures, their names, and the names that may fail.
proc ::ovrgen::char::job {name kit corner netlist cell ports programs loads {extra {}}} {
    lassign [body $cell $ports $programs $corner $loads] lines names stop windows
    lassign $extra more more_names optional
    lappend lines {*}$more
    lappend names {*}$more_names
    set required {}
    foreach figure $names {
        if {$figure ni $optional} {
            lappend required $figure
        }
    }
    set deck [deck "$name, $cell at $corner" $kit $corner $netlist $lines $stop 0.01]
    return [dict create job [list $name $deck $required $optional] instances [llength $programs] \
        stop $stop windows $windows]
}

# An operating point of one instance with its inputs at levels, rails as for
# instance, storage nodes set by nodeset (nodes maps a node such as x0.s1 to
# its volts) and vectors printed by name.
proc ::ovrgen::char::leakage_job {name kit corner netlist cell ports levels loads rails nodes vectors} {
    set vdd [dict get [corner $corner] vdd]
    set lines [instance 0 $cell $ports [timeline $levels] $loads $vdd $rails]
    if {[dict size $nodes]} {
        lappend lines ".nodeset [join [lmap {node value} $nodes {string cat v($node)=$value}]]"
    }
    set deck [operating_point "$name, $cell at $corner" $kit $corner $netlist $lines $vectors]
    return [dict create job [list $name $deck [dict keys $vectors]] instances 0 stop 0]
}

# the least (level high) or greatest (level low) voltage of node over a window
proc ::ovrgen::char::dip {name node level from to} {
    set extreme [expr {$level ? "min" : "max"}]
    return ".meas tran $name $extreme v($node) from=[format %.6gn $from] to=[format %.6gn $to]"
}

# The measures of the trials and checks of a program run as instance 0: a
# dip for each, and a final value for each check. Returns {lines names
# optional}, where optional holds the trials' delays and slews.
proc ::ovrgen::char::trial_measures {program} {
    set lines {}
    set names {}
    set optional {}
    foreach item [part $program dips] {
        lassign $item tag out level from to
        lappend lines [dip i0_${tag}_dip [string tolower $out]_0 $level $from $to]
        lappend names i0_${tag}_dip
    }
    foreach item [part $program finals] {
        lassign $item tag out at
        lappend lines ".meas tran i0_${tag}_final find v([string tolower $out]_0) at=[format %.6gn $at]"
        lappend names i0_${tag}_final
    }
    foreach tag [part $program optional] {
        lappend optional i0_${tag}_delay i0_${tag}_slew
    }
    return [list $lines $names $optional]
}

# a list kept in a program, empty where the program has none
proc ::ovrgen::char::part {program key} {
    if {[dict exists $program $key]} {
        return [dict get $program $key]
    }
    return {}
}

# RUN-EQUIVALENTS

proc ::ovrgen::char::equivalents {instances stop} {
    variable equivalent_ns
    return [expr {$instances * int(ceil($stop / $equivalent_ns - 1e-9))}]
}

# BISECTION

# A bracket is {fails works}: the cell is disturbed at the first value and
# works at the second. Each step tests the middle and keeps the half that
# still holds the boundary. fails may lie above works (a hold that must be
# long) or below (a setup that must be early); only their order matters.
proc ::ovrgen::char::middle {bracket} {
    lassign $bracket fails works
    return [expr {($fails + $works) / 2.0}]
}

proc ::ovrgen::char::narrow {bracket works} {
    lassign $bracket fails good
    set middle [middle $bracket]
    if {$works} {
        return [list $fails $middle]
    }
    return [list $middle $good]
}

# After the steps the working end is the published value. A bracket whose
# working end was never simulated (every step failed), or whose failing end
# never failed (every step worked), did not hold the boundary. Where the
# failing end is a floor that no test can pass below (a pulse cannot be
# shorter than its two ramps), working at every step gives the shortest
# value tested.
proc ::ovrgen::char::settled {bracket outcomes what {floor 0}} {
    if {![llength $outcomes]} {
        error "$what: no bisection step was run"
    }
    if {[lsearch -exact $outcomes 1] < 0} {
        error "$what: the cell failed at every step, so the bracket's working end [lindex $bracket 1] ns was never shown to work"
    }
    if {[lsearch -exact $outcomes 0] < 0 && !$floor} {
        error "$what: the cell worked at every step, so the bracket's failing end [lindex $bracket 0] ns was never shown to fail"
    }
    return [lindex $bracket 1]
}

# Searches for many points at once, steps deep: every step runs one deck per
# group, which tests the middle of each of its keys' brackets. A group is a
# dict of its name, brackets (key to bracket), make, a command prefix that
# takes the step's name and the trial of each key and returns a job, and
# judge, one that takes a key, the step's run and the reference run and
# tells whether the cell worked at the key's trial. A group with floor set
# has brackets whose failing end is a floor. A group with reference set
# judges its delays against a run of its working ends, as step 0. A group
# with steps set takes that many steps instead of the search's.
proc ::ovrgen::char::search {kit folder workers groups steps tallyVar kind} {
    upvar 1 $tallyVar tally
    set points {}
    foreach group $groups {
        set floor [expr {[dict exists $group floor] && [dict get $group floor]}]
        dict for {key bracket} [dict get $group brackets] {
            if {[dict exists $points $key]} {
                error "the key $key is in two groups"
            }
            dict set points $key [dict create bracket $bracket outcomes {} floor $floor]
        }
    }

    set references {}
    set jobs {}
    foreach group $groups {
        if {[dict exists $group reference] && [dict get $group reference]} {
            set trials {}
            dict for {key bracket} [dict get $group brackets] {
                dict set trials $key [lindex $bracket 1]
            }
            lappend jobs [{*}[dict get $group make] [dict get $group name]_0 $trials]
        }
    }
    if {[llength $jobs]} {
        set references [batch $kit $folder $workers $jobs tally $kind]
    }

    set deepest $steps
    foreach group $groups {
        if {[dict exists $group steps]} {
            set deepest [expr {max($deepest, [dict get $group steps])}]
        }
    }
    for {set step 1} {$step <= $deepest} {incr step} {
        set stepping {}
        foreach group $groups {
            if {$step <= ([dict exists $group steps] ? [dict get $group steps] : $steps)} {
                lappend stepping $group
            }
        }
        set jobs {}
        foreach group $stepping {
            set trials {}
            foreach key [dict keys [dict get $group brackets]] {
                dict set trials $key [middle [dict get $points $key bracket]]
            }
            lappend jobs [{*}[dict get $group make] [dict get $group name]_$step $trials]
        }
        set runs [batch $kit $folder $workers $jobs tally $kind]

        foreach group $stepping {
            set run [dict get $runs [dict get $group name]_$step]
            set reference {}
            if {[dict exists $references [dict get $group name]_0]} {
                set reference [dict get $references [dict get $group name]_0]
            }
            foreach key [dict keys [dict get $group brackets]] {
                set works [{*}[dict get $group judge] $key $run $reference]
                set point [dict get $points $key]
                dict set point bracket [narrow [dict get $point bracket] $works]
                dict lappend point outcomes $works
                dict set points $key $point
            }
        }
    }

    set values {}
    dict for {key point} $points {
        dict set values $key [settled [dict get $point bracket] [dict get $point outcomes] $key \
            [dict get $point floor]]
    }
    return $values
}

# Whether a timed test worked: the output reached its level within the
# window, never left it afterwards, and came no later than the reference
# delay (ns) with its push-out allowance. A run without the delay, final
# value or dip was disturbed.
proc ::ovrgen::char::worked {figures tag level vdd reference {pushout ""}} {
    if {$pushout eq ""} {
        set pushout $::ovrgen::char::pushout
    }
    foreach suffix {delay final dip} {
        if {![dict exists $figures ${tag}_$suffix]} {
            return 0
        }
    }
    set target [expr {$level ? $vdd : 0.0}]
    foreach suffix {final dip} {
        if {abs([figure $figures ${tag}_$suffix] - $target) > 0.1 * $vdd} {
            return 0
        }
    }
    return [expr {[figure $figures ${tag}_delay] * 1e9 <= $reference * (1.0 + $pushout)}]
}

# Whether a check held: the output within 10 % of its level at the end and
# never further than the glitch allowance from it.
proc ::ovrgen::char::held {figures tag level vdd} {
    variable glitch
    set target [expr {$level ? $vdd : 0.0}]
    foreach {suffix share} [list final 0.1 dip $glitch] {
        if {![dict exists $figures ${tag}_$suffix]} {
            return 0
        }
        if {abs([figure $figures ${tag}_$suffix] - $target) > $share * $vdd} {
            return 0
        }
    }
    return 1
}

# WORST AND MEAN

proc ::ovrgen::char::slowest {values what} {
    if {![llength $values]} {
        error "$what: no value to choose from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what: \"$value\" is not a number"
        }
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc ::ovrgen::char::mean {values what} {
    if {![llength $values]} {
        error "$what: no value to average"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what: \"$value\" is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# the greatest delay, slew and energy among the given edges
proc ::ovrgen::char::worst {edges what} {
    set worst {}
    foreach key {delay slew energy} {
        dict set worst $key [slowest [lmap edge $edges {dict get $edge $key}] "$what $key"]
    }
    return $worst
}

# linear interpolation in a grid, for a value inside it
proc ::ovrgen::char::interpolate {grid values x} {
    if {[llength $values] != [llength $grid]} {
        error "[llength $values] values for a grid of [llength $grid] points"
    }
    foreach value [concat $grid $values [list $x]] {
        if {![string is double -strict $value]} {
            error "interpolation: \"$value\" is not a number"
        }
    }
    for {set index 1} {$index < [llength $grid]} {incr index} {
        set low [lindex $grid $index-1]
        set high [lindex $grid $index]
        if {$x >= $low && $x <= $high} {
            set share [expr {($x - $low) / ($high - $low)}]
            return [expr {[lindex $values $index-1] + $share * ([lindex $values $index] - [lindex $values $index-1])}]
        }
    }
    error "$x lies outside the grid $grid"
}

proc ::ovrgen::char::indices {list} {
    set indices {}
    for {set index 0} {$index < [llength $list]} {incr index} {
        lappend indices $index
    }
    return $indices
}

# MEASURED EVENTS

# a figure of a run, which must be a number
proc ::ovrgen::char::figure {figures name} {
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "$name = \"$value\" is not a number"
    }
    return $value
}

# An output must have reached its rail, within 10 % of the swing, by the end
# of its window; otherwise the window was too short and the delay, slew and
# energy are not those of a finished edge.
proc ::ovrgen::char::settled_output {figures tag level vdd} {
    set final [figure $figures ${tag}_final]
    set target [expr {$level ? $vdd : 0.0}]
    if {abs($final - $target) > 0.1 * $vdd} {
        error "$tag: the output is at [format %.3f $final] V at the end of its window, not at [format %.3f $target] V"
    }
}

# Energy drawn from the given supplies (vdd, vddr) over a window, in pJ,
# less the leakage of that window and, where the output rises, the energy
# that the supply delivered into the load (its charge at the window's end
# times VDD).
proc ::ovrgen::char::internal_energy {figures tag supplies vdd leakage_pw window_ns load_pf rises} {
    set charge 0.0
    foreach supply $supplies {
        set charge [expr {$charge - [figure $figures ${tag}_$supply]}]
    }
    set energy [expr {$charge * $vdd * 1e12 - $leakage_pw * 1e-12 * $window_ns * 1e-9 * 1e12}]
    if {$rises} {
        set energy [expr {$energy - $load_pf * $vdd * [figure $figures ${tag}_final]}]
    }
    return $energy
}

# Charge taken from the pin's source over its edge, over the swing, in pF.
proc ::ovrgen::char::pin_capacitance {figures tag vdd} {
    set charge [figure $figures ${tag}_pin]
    return [expr {abs($charge) / $vdd * 1e12}]
}

# One measured edge: delay and slew in ns, and the internal energy in pJ
# drawn from the given supplies (vdd, vddr), less their mean leakage
# (mean_SUPPLY_pw of leakage) over the window.
proc ::ovrgen::char::edge_figures {run tag level vdd leakage supplies load} {
    set figures [dict get $run figures]
    if {[catch {settled_output $figures $tag $level $vdd} message]} {
        error "[dict get $run name]: $message"
    }
    lassign [dict get $run windows $tag] start end
    set leak 0.0
    foreach supply $supplies {
        set leak [expr {$leak + [dict get $leakage mean_${supply}_pw]}]
    }
    set energy [internal_energy $figures $tag $supplies $vdd $leak [expr {$end - $start}] $load $level]
    return [dict create delay [expr {[figure $figures ${tag}_delay] * 1e9}] \
        slew [expr {[figure $figures ${tag}_slew] * 1e9}] energy $energy]
}

# The capacitance (pF) and internal energy (pJ) of an input edge that moves
# no output, drawn from the given supplies less leakage_pw over its window.
proc ::ovrgen::char::input_edge {run tag supplies vdd leakage_pw} {
    set figures [dict get $run figures]
    lassign [dict get $run windows $tag] start end
    return [dict create capacitance [pin_capacitance $figures $tag $vdd] \
        energy [internal_energy $figures $tag $supplies $vdd $leakage_pw [expr {$end - $start}] 0 0]]
}

# The figures of the arcs of one instance. arcs is {arc tags out level
# supply ...}: the table's entry, the program's tags of its edges, the
# output, its new level and the supply of its energy. An arc of several
# edges takes the worst of each figure. load is the instance's dict of
# output loads, as for job.
proc ::ovrgen::char::arc_figures {run index load arcs vdd leakage} {
    if {![llength $arcs] || [llength $arcs] % 5} {
        error "an arc is {arc tags out level supply}, not \"$arcs\""
    }
    set found {}
    foreach {arc tags out level supply} $arcs {
        set edges {}
        foreach tag $tags {
            lappend edges [edge_figures $run i${index}_${tag}_[string tolower $out] $level $vdd $leakage \
                $supply [dict get $load $out]]
        }
        dict set found $arc [worst $edges $arc]
    }
    return $found
}

# A table indexed by slew, load and arc from runs named NAME_SLEW, one per
# slew, with one instance per load. loads gives each instance's dict of
# output loads.
proc ::ovrgen::char::grid_figures {runs name slews loads arcs vdd leakage} {
    set table {}
    foreach slew_index [indices $slews] {
        set run [dict get $runs ${name}_$slew_index]
        foreach load_index [indices $loads] {
            dict set table $slew_index $load_index \
                [arc_figures $run $load_index [lindex $loads $load_index] $arcs $vdd $leakage]
        }
    }
    return $table
}

# The same from runs named NAME_SLEW_LOAD, one instance each.
proc ::ovrgen::char::point_figures {runs name slews loads arcs vdd leakage} {
    set table {}
    foreach slew_index [indices $slews] {
        foreach load_index [indices $loads] {
            dict set table $slew_index $load_index [arc_figures [dict get $runs ${name}_${slew_index}_$load_index] \
                0 [lindex $loads $load_index] $arcs $vdd $leakage]
        }
    }
    return $table
}

# LEAKAGE
# Leakage is kept in pW.

# The leakage of an operating point from its currents leak_vdd and
# leak_vddr, with VDDR at vdd and VDD at rail (0 V in sleep).
proc ::ovrgen::char::leakage_power {figures vdd {rail ""}} {
    if {$rail eq ""} {
        set rail $vdd
    }
    set vdd_pw [expr {-[figure $figures leak_vdd] * $rail * 1e12}]
    set vddr_pw [expr {-[figure $figures leak_vddr] * $vdd * 1e12}]
    return [dict create vdd_pw $vdd_pw vddr_pw $vddr_pw total_pw [expr {$vdd_pw + $vddr_pw}]]
}

# the mean total, VDD and VDDR leakage of states, a dict of leakage_power's
# results
proc ::ovrgen::char::mean_leakage {states} {
    set means {}
    foreach {key part} {mean_pw total_pw mean_vdd_pw vdd_pw mean_vddr_pw vddr_pw} {
        dict set means $key [mean [lmap state [dict keys $states] {dict get $states $state $part}] leakage]
    }
    return $means
}

# Each printed vector of levels (level_x 1) must lie within 10 % of the
# swing of its logic level, or the operating point is not the state asked
# for.
proc ::ovrgen::char::check_levels {name figures levels vdd} {
    dict for {vector level} $levels {
        if {![dict exists $figures $vector]} {
            error "$name: $vector was not read"
        }
        set value [figure $figures $vector]
        set target [expr {$level * $vdd}]
        if {abs($value - $target) > 0.1 * $vdd} {
            error "$name: $vector is at [format %.3f $value] V, not at [format %.3f $target] V"
        }
    }
}

# The leakage of a cell with VDD up in every state: states maps a state to
# {run levels}, the operating point's name and the levels it must hold.
proc ::ovrgen::char::leakage_figures {runs states vdd} {
    set found {}
    dict for {state plan} $states {
        lassign $plan name levels
        set figures [dict get $runs $name figures]
        check_levels $name $figures $levels $vdd
        dict set found $state [leakage_power $figures $vdd]
    }
    return [dict merge [dict create states $found] [mean_leakage $found]]
}

# BATCHES

# The extracted netlist of a cell, checked for its ports, and an empty run
# folder for one corner, as {netlist folder}.
proc ::ovrgen::char::prepare {root build cell corner ports} {
    set netlist [file join $build extracted $cell.spice]
    if {![file isfile $netlist]} {
        ::ovrgen::fail "no extracted netlist [::ovrgen::relative $root $netlist]; run signoff extract first"
    }
    check_ports $netlist $cell $ports
    set folder [file join $build char $corner $cell]
    file delete -force $folder
    file mkdir $folder
    return [list $netlist $folder]
}

proc ::ovrgen::char::check_ports {netlist cell ports} {
    set text [::ovrgen::slurp $netlist]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> found]} {
        ::ovrgen::fail "$netlist has no subcircuit $cell"
    }
    if {[string toupper [join $found]] ne [join $ports]} {
        ::ovrgen::fail "$netlist gives $cell the ports $found, not [join $ports]"
    }
}

# Runs a batch of jobs and adds their counts to the tally.
proc ::ovrgen::char::batch {kit folder workers jobs tallyVar kind} {
    upvar 1 $tallyVar tally
    variable ngspice
    set list {}
    set windows {}
    foreach job $jobs {
        lappend list [dict get $job job]
        if {[dict exists $job windows]} {
            dict set windows [lindex [dict get $job job] 0] [dict get $job windows]
        }
        set instances [dict get $job instances]
        set stop [dict get $job stop]
        dict incr tally $kind,decks
        if {$instances} {
            dict incr tally $kind,equivalents [::ovrgen::char::equivalents $instances $stop]
            dict set tally $kind,ns [expr {[dict get [dict merge [list $kind,ns 0.0] $tally] $kind,ns] + $stop}]
        } else {
            dict incr tally $kind,points
        }
    }
    set found [::ovrgen::spice::pool $kit $folder $workers $list $ngspice]
    set results {}
    dict for {name figures} $found {
        set known [expr {[dict exists $windows $name] ? [dict get $windows $name] : {}}]
        dict set results $name [dict create name $name figures $figures windows $known]
    }
    return $results
}

# COMMAND

# The topology's own procedures (char/TOPOLOGY.tcl) measure each cell at each
# corner. The figures go to build/char/CORNER/CELL.tcl for the Liberty writer.
proc ::ovrgen::characterise {root kit build cells corners workers} {
    set kitdir [kit $kit]
    foreach cell $cells {
        set topology [char::topology $root $build $cell]
        foreach corner $corners {
            char::corner $corner
            puts "ovrgen: characterising $cell at $corner with $workers workers"
            set began [clock milliseconds]
            set results [::ovrgen::char::${topology}::characterise $root $kitdir $build $cell $corner $workers]
            dict set results seconds [expr {([clock milliseconds] - $began) / 1000.0}]
            set path [file join $build char $corner $cell.tcl]
            set channel [open $path w]
            puts $channel "# Generated by ovrgen char from [relative $root [file join $build extracted $cell.spice]]"
            dict for {key value} $results {
                puts $channel [list $key $value]
            }
            close $channel
            puts [char::summary $results]
        }
    }
}

# The topology of a cell, whose procedures in char/TOPOLOGY.tcl are loaded.
proc ::ovrgen::char::topology {root build cell} {
    set params [file join $build params $cell.tcl]
    set problem [::ovrgen::cell_input $root $cell $params parameters netlist]
    if {$problem ne ""} {::ovrgen::fail $problem}
    if {![regexp -line {^set topology (\w+)$} [::ovrgen::slurp $params] -> topology]} {
        ::ovrgen::fail "[::ovrgen::relative $root $params] names no topology"
    }
    set script [file join $root char $topology.tcl]
    if {![file isfile $script]} {
        ::ovrgen::fail "topology $topology has no characterisation procedures ([::ovrgen::relative $root $script])"
    }
    namespace eval :: [list source $script]
    return $topology
}

# a generated file of "key value" lines, after its first comment line
proc ::ovrgen::char::read_tcl {path} {
    set text [::ovrgen::slurp $path]
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            ::ovrgen::fail "$path: cannot read the line \"$line\""
        }
        dict set result {*}$line
    }
    return $result
}

# The kinds are printed in the order below, followed by those of other
# topologies, and a key of any other form fails so that nothing is dropped.
proc ::ovrgen::char::summary {results} {
    set tally [dict get $results tally]
    set kinds {leakage clock scan constraints scalars}
    foreach key [dict keys $tally] {
        if {![regexp {^(\w+),(decks|equivalents|ns|points)$} $key -> kind]} {
            error "the tally's key \"$key\" is not KIND,COUNT"
        }
        if {$kind ni $kinds} {
            lappend kinds $kind
        }
    }
    set lines {}
    set equivalents 0
    set ns 0.0
    set points 0
    foreach kind $kinds {
        if {![llength [dict filter $tally key $kind,*]]} {
            continue
        }
        set count [expr {[dict exists $tally $kind,equivalents] ? [dict get $tally $kind,equivalents] : 0}]
        set simulated [expr {[dict exists $tally $kind,ns] ? [dict get $tally $kind,ns] : 0.0}]
        set decks [expr {[dict exists $tally $kind,decks] ? [dict get $tally $kind,decks] : 0}]
        set operating [expr {[dict exists $tally $kind,points] ? [dict get $tally $kind,points] : 0}]
        incr equivalents $count
        incr points $operating
        set ns [expr {$ns + $simulated}]
        lappend lines [format "  %-12s %3d decks %4d run-equivalents %7.1f ns simulated %2d operating points" \
            $kind $decks $count $simulated $operating]
    }
    lappend lines [format "  %-12s %3s       %4d run-equivalents %7.1f ns simulated %2d operating points in %.0f s" \
        total "" $equivalents $ns $points [dict get $results seconds]]
    return "ovrgen: [dict get $results cell] at [dict get $results corner]\n[join $lines \n]"
}

# one worker per core
proc ::ovrgen::char::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict [string trim $count]]} {
        ::ovrgen::fail "nproc did not give the number of cores"
    }
    return [string trim $count]
}
