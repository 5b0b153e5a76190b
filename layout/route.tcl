# Grid router for the Metal1 and Metal2 wiring inside a cell. Devices, poly
# contacts and rails are drawn first and recorded with their nets. Each net is
# then routed as a tree over a grid that holds every terminal's x and y, and
# nets that come within spacing of each other are routed again at a rising
# price until none do.

namespace eval ::ovrgen::route {
    # LAYERS: wire width, spacing, via pad width and height on that layer
    variable rule
    array set rule {
        m1,width 0.16  m1,space 0.18  m1,wide_space 0.22
        m2,width 0.20  m2,space 0.21  m2,wide_space 0.24
        m1,pad_x 0.21  m1,pad_y 0.29  v1,pitch 0.41
        m2,pad_x 0.29  m2,pad_y 0.20
    }
    variable step 0.1           ;# regular grid between terminals
    variable via_cost 0.5       ;# in um of wire
    variable bend_cost 0.3
    variable against {m1 2.0 m2 3.0}   ;# cost factor across the preferred direction
    variable preferred {m1 v m2 h}

    variable shapes {}          ;# {layer net x0 y0 x1 y1 wide}
    variable later {}           ;# drawing commands of routed metal
    variable present 200        ;# price of a key held by another net, in 5 nm of wire
    variable present_start 200
    variable present_growth 1.3
    variable history_step 100
    variable soft
    array set soft {}
    variable history
    array set history {}
    variable xs {}
    variable ys {}
    variable cover
    array set cover {}
}

proc ::ovrgen::route::reset {} {
    variable shapes
    variable later
    set shapes {}
    set later {}
}

# Record metal drawn elsewhere. wide marks shapes over 0.3 um wide and 1 um
# long (the rails), which need M1.e or Mn.e spacing.
proc ::ovrgen::route::record {layer net x0 y0 x1 y1 {wide 0}} {
    variable shapes
    lappend shapes [list $layer $net [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] \
        [expr {max($x0,$x1)}] [expr {max($y0,$y1)}] $wide]
}

proc ::ovrgen::route::shapes_of {net} {
    variable shapes
    set result {}
    foreach shape $shapes {
        if {[lindex $shape 1] eq $net} {lappend result $shape}
    }
    return $result
}

# GRID
proc ::ovrgen::route::Axis {low high fixed} {
    variable step
    set values {}
    for {set v $low} {$v <= $high + 1e-9} {set v [expr {$v + $step}]} {
        lappend values [::ovrgen::draw::snap $v]
    }
    foreach v $fixed {
        if {$v >= $low - 1e-9 && $v <= $high + 1e-9} {lappend values [::ovrgen::draw::snap $v]}
    }
    set values [lsort -real -unique $values]
    # merge points closer than 10 nm, keeping fixed ones
    set result {}
    foreach v $values {
        if {[llength $result] && $v - [lindex $result end] < 0.01} {
            if {$v in $fixed} {lset result end $v}
            continue
        }
        lappend result $v
    }
    return $result
}

proc ::ovrgen::route::Nearest {axis value} {
    set best 0
    set i 0
    foreach v $axis {
        if {abs($v - $value) < abs([lindex $axis $best] - $value)} {set best $i}
        incr i
    }
    return $best
}

# Index range of axis values inside [low, high].
proc ::ovrgen::route::Range {axis low high} {
    set first -1
    set last -1
    set i 0
    foreach v $axis {
        if {$v >= $low - 1e-9 && $first < 0} {set first $i}
        if {$v <= $high + 1e-9} {set last $i}
        incr i
    }
    if {$first < 0 || $last < $first} {return {}}
    return [list $first $last]
}

# The grid keys whose use a shape forbids to other nets: for Metal1 and
# Metal2, the wire and via pad centres within spacing of it; for a Via1 cut,
# the cut centres within V1.b.
proc ::ovrgen::route::Keys {shape} {
    variable rule
    variable xs
    variable ys
    lassign $shape layer net x0 y0 x1 y1 wide
    set keys {}
    if {$layer eq "v1"} {
        set reach [expr {$rule(v1,pitch) - 0.001}]
        set cx [expr {($x0 + $x1) / 2.0}]
        set cy [expr {($y0 + $y1) / 2.0}]
        set rx [Range $xs [expr {$cx - $reach}] [expr {$cx + $reach}]]
        set ry [Range $ys [expr {$cy - $reach}] [expr {$cy + $reach}]]
        if {$rx eq "" || $ry eq ""} {return {}}
        for {set i [lindex $rx 0]} {$i <= [lindex $rx 1]} {incr i} {
            for {set j [lindex $ry 0]} {$j <= [lindex $ry 1]} {incr j} {lappend keys cut,$i,$j}
        }
        return $keys
    }
    if {$layer ni {m1 m2}} {return {}}
    set space $rule($layer,[expr {$wide ? "wide_space" : "space"}])
    foreach use {wire pad} {
        if {$use eq "wire"} {
            set hx [expr {$rule($layer,width) / 2.0}]
            set hy $hx
        } else {
            set hx [expr {$rule($layer,pad_x) / 2.0}]
            set hy [expr {$rule($layer,pad_y) / 2.0}]
        }
        # a touching shape of the same net is fine, so keep 1 nm inside
        set rx [Range $xs [expr {$x0 - $space - $hx + 0.001}] [expr {$x1 + $space + $hx - 0.001}]]
        set ry [Range $ys [expr {$y0 - $space - $hy + 0.001}] [expr {$y1 + $space + $hy - 0.001}]]
        if {$rx eq "" || $ry eq ""} continue
        for {set i [lindex $rx 0]} {$i <= [lindex $rx 1]} {incr i} {
            for {set j [lindex $ry 0]} {$j <= [lindex $ry 1]} {incr j} {lappend keys $layer,$use,$i,$j}
        }
    }
    return $keys
}

# Fixed metal: for each key, the net whose metal forbids it to the others, or
# * for several nets.
proc ::ovrgen::route::Cover {shapes} {
    variable cover
    foreach shape $shapes {
        set net [lindex $shape 1]
        if {[lindex $shape 0] eq "v1"} {set net *}
        foreach key [Keys $shape] {
            if {![info exists cover($key)]} {
                set cover($key) $net
            } elseif {$cover($key) ne $net} {
                set cover($key) *
            }
        }
    }
}

# Routed metal, which other nets may still cross at a price while the routes
# are negotiated: for each key, a list of nets, once per shape.
proc ::ovrgen::route::Occupy {net shapes sign} {
    variable soft
    foreach shape $shapes {
        set keys [Keys $shape]
        if {[lindex $shape 0] eq "v1"} {set keys [lsort -unique $keys]}
        foreach key [lsort -unique $keys] {
            if {$sign > 0} {
                lappend soft($key) $net
            } else {
                set at [lsearch -exact $soft($key) $net]
                set soft($key) [lreplace $soft($key) $at $at]
                if {$soft($key) eq ""} {unset soft($key)}
            }
        }
    }
}

# Price of a key for a net: the other nets that hold it now, and its history.
proc ::ovrgen::route::Price {key net} {
    variable soft
    variable history
    variable present
    set price 0
    if {[info exists soft($key)]} {
        foreach other $soft($key) {
            if {$other ne $net} {incr price $present}
        }
    }
    if {[info exists history($key)]} {incr price $history($key)}
    return $price
}

proc ::ovrgen::route::Free {layer use i j net} {
    variable cover
    set key $layer,$use,$i,$j
    if {![info exists cover($key)]} {return 1}
    return [expr {$cover($key) eq $net}]
}

# Start routing over area {x0 y0 x1 y1}. points lists every terminal point
# {layer x y} of every net still to be routed, so that the grid holds them.
# keepout lists {layer x0 y0 x1 y1} that no routed wire may use.
proc ::ovrgen::route::begin {area points keepout} {
    variable xs
    variable ys
    variable cover
    variable soft
    variable history
    variable shapes
    array unset cover
    array unset soft
    array unset history
    lassign $area ax0 ay0 ax1 ay1
    set fixed_x {}
    set fixed_y {}
    foreach point $points {
        lappend fixed_x [::ovrgen::draw::snap [lindex $point 1]]
        lappend fixed_y [::ovrgen::draw::snap [lindex $point 2]]
    }
    set xs [Axis $ax0 $ax1 $fixed_x]
    set ys [Axis $ay0 $ay1 $fixed_y]
    Cover $shapes
    foreach box $keepout {
        lassign $box layer x0 y0 x1 y1
        set rx [Range $xs $x0 $x1]
        set ry [Range $ys $y0 $y1]
        if {$rx eq "" || $ry eq ""} continue
        for {set i [lindex $rx 0]} {$i <= [lindex $rx 1]} {incr i} {
            for {set j [lindex $ry 0]} {$j <= [lindex $ry 1]} {incr j} {
                foreach use {wire pad} {set cover($layer,$use,$i,$j) *}
            }
        }
    }
}

# Route every net of terminals (a dict from net to its terminals, each a list
# of points {layer x y}) by negotiation: each pass routes the nets that are
# in conflict again, with a rising price for metal that another net holds and
# a history price on keys that were contested before. Stops after at most
# passes passes. Routed metal is recorded and painted only when every net has
# a route that keeps its spacing; otherwise the conflicts are returned as
# messages and nothing is painted.
proc ::ovrgen::route::route_all {terminals passes} {
    variable xs
    variable ys
    variable present
    variable history
    variable soft
    variable shapes
    variable later
    variable present_start
    variable present_growth
    variable history_step
    set present $present_start
    set routed [dict create]
    set used [dict create]
    set todo [dict keys $terminals]
    set messages {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set failed {}
        set unrouted {}
        foreach net $todo {
            if {[dict exists $routed $net]} {
                Occupy $net [dict get $routed $net] -1
                dict unset routed $net
            }
            if {[catch {RouteNet $net [dict get $terminals $net]} result]} {
                lappend failed $result
                lappend unrouted $net
                continue
            }
            lassign $result drawn keys
            dict set routed $net $drawn
            dict set used $net $keys
            Occupy $net $drawn 1
        }
        # conflicts: a key a net uses that another net's metal forbids
        set contested [dict create]
        dict for {net keys} $used {
            if {![dict exists $routed $net]} continue
            foreach key $keys {
                if {![info exists soft($key)]} continue
                foreach other $soft($key) {
                    if {$other eq $net} continue
                    dict set contested $net 1
                    dict set contested $other 1
                    if {[info exists ::env(OVRGEN_DUMP)]} {
                        lassign [split $key ,] l u i j
                        if {$l eq "cut"} {lassign [list $u $i] i j}
                        puts "CONFLICT $pass $net $other $key [lindex $xs $i] [lindex $ys $j]"
                    }
                    if {![info exists history($key)]} {set history($key) 0}
                    incr history($key) $history_step
                }
            }
        }
        set todo [lsort -unique [concat [dict keys $contested] $unrouted]]
        puts "ovrgen: routing pass $pass, [dict size $contested] nets in conflict, [llength $failed] unrouted"
        set messages $failed
        if {$todo eq ""} break
        set present [expr {int($present * $present_growth)}]
    }
    if {$todo ne "" && [dict size $contested]} {
        lappend messages "nets still in conflict after $passes passes: [lsort [dict keys $contested]]"
    }
    # a failed routing is drawn too, for inspection; the cell fails anyway
    dict for {net drawn} $routed {
        foreach shape $drawn {
            lappend shapes $shape
            lassign $shape layer - x0 y0 x1 y1
            if {$layer eq "v1"} {
                lappend later [list ::ovrgen::draw::via1 [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] v h]
            } else {
                lappend later [list ::ovrgen::draw::rect $layer $x0 $y0 $x1 $y1]
            }
        }
    }
    if {$todo ne ""} {return $messages}
    return {}
}

# Route one net as a tree, joining its terminals nearest first. Returns the
# shapes drawn and the keys its wires and vias use.
proc ::ovrgen::route::RouteNet {net terminals} {
    variable xs
    variable ys
    set targets {}
    foreach terminal $terminals {
        set states {}
        foreach point $terminal {
            lassign $point layer x y
            set x [::ovrgen::draw::snap $x]
            set y [::ovrgen::draw::snap $y]
            set i [Nearest $xs $x]
            set j [Nearest $ys $y]
            if {abs([lindex $xs $i] - $x) > 0.026 || abs([lindex $ys $j] - $y) > 0.026} {
                error "net $net: terminal point $point is off the routing grid"
            }
            if {[Free $layer wire $i $j $net]} {lappend states [list $layer $i $j]}
        }
        if {$states eq ""} {error "net $net: terminal $terminal lies too close to metal of another net"}
        lappend targets $states
    }

    array set tree {}
    foreach state [lindex $targets 0] {set tree([join $state ,]) 1}
    set left [lrange $targets 1 end]
    set drawn {}
    set keys {}
    while {[llength $left]} {
        # the terminal nearest the tree
        set best -1
        set distance Inf
        set n 0
        foreach target $left {
            lassign [lindex $target 0] - ti tj
            foreach key [array names tree] {
                lassign [split $key ,] - i j
                set d [expr {abs([lindex $xs $i] - [lindex $xs $ti]) + abs([lindex $ys $j] - [lindex $ys $tj])}]
                if {$d < $distance} {set distance $d; set best $n}
            }
            incr n
        }
        set target [lindex $left $best]
        set left [lreplace $left $best $best]
        set goal [dict create]
        set done 0
        foreach state $target {
            if {[info exists tree([join $state ,])]} {set done 1}
            dict set goal [join $state ,] 1
        }
        if {$done} continue
        set path [Search $net [array names tree] $goal]
        if {$path eq ""} {
            error "net $net: no route to its terminal at [lindex $xs [lindex $target 0 1]] [lindex $ys [lindex $target 0 2]]"
        }
        foreach state $path {set tree($state) 1}
        lassign [Draw $net $path] shapes used
        lappend drawn {*}$shapes
        lappend keys {*}$used
    }
    return [list $drawn $keys]
}

# A* with a bucket queue over states layer,i,j,direction, priced by Price.
proc ::ovrgen::route::Search {net sources goal} {
    variable cover
    variable via_cost
    variable bend_cost
    variable against
    variable preferred
    variable xs
    variable ys
    set nx [llength $xs]
    set ny [llength $ys]
    set unit 0.005
    # the goal's box, for the distance estimate, and the search window
    set gx0 Inf; set gx1 -Inf; set gy0 Inf; set gy1 -Inf
    foreach state [dict keys $goal] {
        lassign [split $state ,] - i j
        set x [lindex $xs $i]; set y [lindex $ys $j]
        set gx0 [expr {min($gx0, $x)}]; set gx1 [expr {max($gx1, $x)}]
        set gy0 [expr {min($gy0, $y)}]; set gy1 [expr {max($gy1, $y)}]
    }
    set wx0 $gx0; set wx1 $gx1
    foreach source $sources {
        set x [lindex $xs [lindex [split $source ,] 1]]
        set wx0 [expr {min($wx0, $x)}]; set wx1 [expr {max($wx1, $x)}]
    }
    set window [Range $xs [expr {$wx0 - 1.5}] [expr {$wx1 + 1.5}]]
    lassign $window imin imax

    array set best {}
    array set from {}
    array set bucket {}
    set lowest 0
    set highest 0
    foreach source $sources {
        lassign [split $source ,] layer i j
        set key $layer,$i,$j,-
        set best($key) 0
        set from($key) ""
        set h [Estimate [lindex $xs $i] [lindex $ys $j] $gx0 $gx1 $gy0 $gy1 $unit]
        lappend bucket($h) $key
        if {$h > $highest} {set highest $h}
    }
    set lowest 0
    set via_units [expr {round($via_cost / $unit)}]
    set bend_units [expr {round($bend_cost / $unit)}]
    set found ""
    while {$found eq ""} {
        # Prices of contested keys leave long runs of empty buckets, so after a
        # short scan the lowest bucket is taken from the ones that exist.
        for {set scan 0} {$scan < 64 && $lowest <= $highest && ![info exists bucket($lowest)]} {incr scan} {incr lowest}
        if {![info exists bucket($lowest)]} {
            set names [array names bucket]
            if {$names eq ""} break
            set lowest [tcl::mathfunc::min {*}$names]
        }
        set keys $bucket($lowest)
        unset bucket($lowest)
        foreach key $keys {
            lassign [split $key ,] layer i j dir
            set g $best($key)
            set f [expr {$g + [Estimate [lindex $xs $i] [lindex $ys $j] $gx0 $gx1 $gy0 $gy1 $unit]}]
            if {$f != $lowest} continue
            if {[dict exists $goal $layer,$i,$j]} {
                set found $key
                break
            }
            set moves {}
            if {$i > $imin} {lappend moves [list $layer [expr {$i - 1}] $j h]}
            if {$i < $imax} {lappend moves [list $layer [expr {$i + 1}] $j h]}
            if {$j > 0} {lappend moves [list $layer $i [expr {$j - 1}] v]}
            if {$j < $ny - 1} {lappend moves [list $layer $i [expr {$j + 1}] v]}
            set other [expr {$layer eq "m1" ? "m2" : "m1"}]
            lappend moves [list $other $i $j -]
            foreach move $moves {
                lassign $move nlayer ni nj ndir
                if {$ndir eq "-"} {
                    if {![Free m1 pad $i $j $net] || ![Free m2 pad $i $j $net] || [info exists cover(cut,$i,$j)]} continue
                    set cost [expr {$via_units + [Price m1,pad,$i,$j $net] + [Price m2,pad,$i,$j $net] + [Price cut,$i,$j $net]}]
                } else {
                    if {![Free $nlayer wire $ni $nj $net]} continue
                    set length [expr {abs([lindex $xs $ni] - [lindex $xs $i]) + abs([lindex $ys $nj] - [lindex $ys $j])}]
                    set factor [expr {[dict get $preferred $nlayer] eq $ndir ? 1.0 : [dict get $against $nlayer]}]
                    set cost [expr {round($length * $factor / $unit) + [Price $nlayer,wire,$ni,$nj $net]}]
                    if {$dir ne "-" && $dir ne $ndir} {incr cost $bend_units}
                }
                set nkey $nlayer,$ni,$nj,$ndir
                set total [expr {$g + $cost}]
                if {![info exists best($nkey)] || $total < $best($nkey)} {
                    set best($nkey) $total
                    set from($nkey) $key
                    set f [expr {$total + [Estimate [lindex $xs $ni] [lindex $ys $nj] $gx0 $gx1 $gy0 $gy1 $unit]}]
                    lappend bucket($f) $nkey
                    if {$f > $highest} {set highest $f}
                    if {$f < $lowest} {set lowest $f}
                }
            }
        }
    }
    if {$found eq ""} {return ""}
    set path {}
    for {set key $found} {$key ne ""} {set key $from($key)} {
        lassign [split $key ,] layer i j
        set state $layer,$i,$j
        if {[lindex $path 0] ne $state} {set path [linsert $path 0 $state]}
    }
    return $path
}

# Manhattan distance to the goal's box, in cost units; never more than the
# cheapest route, so that the search stays exact.
proc ::ovrgen::route::Estimate {x y x0 x1 y0 y1 unit} {
    set dx [expr {$x < $x0 ? $x0 - $x : ($x > $x1 ? $x - $x1 : 0)}]
    set dy [expr {$y < $y0 ? $y0 - $y : ($y > $y1 ? $y - $y1 : 0)}]
    return [expr {int(($dx + $dy) / $unit)}]
}

# The shapes of a path as wires and vias, and the keys that the path uses.
proc ::ovrgen::route::Draw {net path} {
    variable rule
    variable xs
    variable ys
    set drawn {}
    set keys {}
    set run {}
    foreach state $path {
        lassign [split $state ,] layer i j
        lappend keys $layer,wire,$i,$j
        set point [list $layer [lindex $xs $i] [lindex $ys $j]]
        if {[llength $run] && [lindex $run end 0] ne $layer} {
            # layer change: close the run and drop a via
            lappend drawn {*}[Wires $net $run]
            lassign [lindex $run end] - x y
            lappend keys m1,pad,$i,$j m2,pad,$i,$j cut,$i,$j
            lappend drawn [list v1 $net [expr {$x - 0.095}] [expr {$y - 0.095}] [expr {$x + 0.095}] [expr {$y + 0.095}] 0]
            lappend drawn [list m1 $net [expr {$x - $rule(m1,pad_x) / 2.0}] [expr {$y - $rule(m1,pad_y) / 2.0}] \
                [expr {$x + $rule(m1,pad_x) / 2.0}] [expr {$y + $rule(m1,pad_y) / 2.0}] 0]
            lappend drawn [list m2 $net [expr {$x - $rule(m2,pad_x) / 2.0}] [expr {$y - $rule(m2,pad_y) / 2.0}] \
                [expr {$x + $rule(m2,pad_x) / 2.0}] [expr {$y + $rule(m2,pad_y) / 2.0}] 0]
            set run {}
        }
        lappend run $point
    }
    lappend drawn {*}[Wires $net $run]
    return [list $drawn $keys]
}

proc ::ovrgen::route::Wires {net run} {
    variable rule
    if {[llength $run] < 2} {return {}}
    set layer [lindex $run 0 0]
    set half [expr {$rule($layer,width) / 2.0}]
    set drawn {}
    # merge collinear steps into segments
    set start [lindex $run 0]
    set previous $start
    set direction ""
    foreach point [lrange $run 1 end] {
        set d [expr {[lindex $point 1] == [lindex $previous 1] ? "v" : "h"}]
        if {$direction ne "" && $d ne $direction} {
            lappend drawn [Segment $net $layer $half $start $previous]
            set start $previous
        }
        set direction $d
        set previous $point
    }
    lappend drawn [Segment $net $layer $half $start $previous]
    return $drawn
}

proc ::ovrgen::route::Segment {net layer half a b} {
    lassign $a - x0 y0
    lassign $b - x1 y1
    return [list $layer $net [expr {min($x0,$x1) - $half}] [expr {min($y0,$y1) - $half}] \
        [expr {max($x0,$x1) + $half}] [expr {max($y0,$y1) + $half}] 0]
}

proc ::ovrgen::route::paint {} {
    variable later
    foreach command $later {{*}$command}
    set later {}
}

# METAL1 AREA
# Grow every Metal1 island of a net whose area is under min (M1.d), along
# the longer side of its largest shape, where the spacing to other nets
# allows. Islands are the recorded shapes of one net that touch.
proc ::ovrgen::route::fill_area {min} {
    variable shapes
    variable rule
    set m1 {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq "m1"} {lappend m1 $shape}
    }
    set count [llength $m1]
    for {set i 0} {$i < $count} {incr i} {set parent($i) $i}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $m1 $i] - net ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $m1 $j] - other bx0 by0 bx1 by1
            if {$other ne $net || $bx0 > $ax1 + 1e-6 || $bx1 < $ax0 - 1e-6 || $by0 > $ay1 + 1e-6 || $by1 < $ay0 - 1e-6} continue
            set a [Root parent $i]
            set b [Root parent $j]
            if {$a != $b} {set parent($a) $b}
        }
    }
    set islands [dict create]
    for {set i 0} {$i < $count} {incr i} {dict lappend islands [Root parent $i] [lindex $m1 $i]}
    set added 0
    dict for {root island} $islands {
        if {[Area $island] >= $min} continue
        set net [lindex $island 0 1]
        # the largest shape of the island is grown
        set best ""
        foreach shape $island {
            lassign $shape - - x0 y0 x1 y1
            if {$best eq "" || ($x1 - $x0) * ($y1 - $y0) > [lindex $best 0]} {
                set best [list [expr {($x1 - $x0) * ($y1 - $y0)}] $x0 $y0 $x1 $y1]
            }
        }
        lassign $best - x0 y0 x1 y1
        set area [Area $island]
        set vertical [expr {$y1 - $y0 >= $x1 - $x0}]
        set grown ""
        foreach along [list $vertical [expr {!$vertical}]] {
            set side [expr {$along ? $x1 - $x0 : $y1 - $y0}]
            set step [expr {ceil(($min - $area) / $side / 0.01) * 0.01}]
            # the new box overlaps the island, so it grows until the union is enough
            for {set tries 0} {$tries < 20 && $grown eq ""} {incr tries} {
                foreach {high low} [list [expr {$step / 2.0}] [expr {$step / 2.0}] $step 0 0 $step] {
                    set low [::ovrgen::draw::snap $low]
                    set high [::ovrgen::draw::snap $high]
                    if {$along} {
                        set box [list $x0 [expr {$y0 - $low}] $x1 [expr {$y1 + $high}]]
                    } else {
                        set box [list [expr {$x0 - $low}] $y0 [expr {$x1 + $high}] $y1]
                    }
                    if {![Clear $net $box]} continue
                    if {[Area [linsert $island 0 [list m1 $net {*}$box]]] >= $min} {set grown $box; break}
                }
                set step [expr {$step + 0.01}]
            }
            if {$grown ne ""} break
        }
        if {$grown eq ""} continue
        ::ovrgen::draw::rect m1 {*}$grown
        record m1 $net {*}$grown
        incr added
    }
    return $added
}

proc ::ovrgen::route::Root {name i} {
    upvar $name parent
    while {$parent($i) != $i} {set i $parent($i)}
    return $i
}

# Area of a union of rectangles, on a 5 nm raster.
proc ::ovrgen::route::Area {island} {
    set xs {}
    set ys {}
    foreach shape $island {
        lassign $shape - - x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set area 0.0
    for {set i 0} {$i + 1 < [llength $xs]} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j + 1 < [llength $ys]} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            foreach shape $island {
                lassign $shape - - x0 y0 x1 y1
                if {$cx > $x0 && $cx < $x1 && $cy > $y0 && $cy < $y1} {
                    set area [expr {$area + ([lindex $xs $i+1] - [lindex $xs $i]) * ([lindex $ys $j+1] - [lindex $ys $j])}]
                    break
                }
            }
        }
    }
    return $area
}

# Whether a Metal1 box of a net keeps its spacing to every other net.
proc ::ovrgen::route::Clear {net box} {
    variable shapes
    variable rule
    lassign $box x0 y0 x1 y1
    foreach shape $shapes {
        lassign $shape layer other sx0 sy0 sx1 sy1 wide
        if {$layer ne "m1" || $other eq $net} continue
        set space [expr {$wide ? $rule(m1,wide_space) : $rule(m1,space)}]
        if {$sx0 < $x1 + $space - 1e-6 && $sx1 > $x0 - $space + 1e-6 && $sy0 < $y1 + $space - 1e-6 && $sy1 > $y0 - $space + 1e-6} {
            return 0
        }
    }
    return 1
}
