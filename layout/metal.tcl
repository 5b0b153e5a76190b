# Metal drawn in a cell, recorded with its nets, and the Metal1 area fill
# that keeps every island of a net at the kit's minimum area (M1.d).

namespace eval ::ovrgen::metal {
    # METAL1 SPACING (M1.b), and next to wide metal (M1.e)
    variable rule
    array set rule {m1,space 0.18  m1,wide_space 0.22}
    variable shapes {}          ;# {layer net x0 y0 x1 y1 wide}
}

proc ::ovrgen::metal::reset {} {
    variable shapes
    set shapes {}
}

# Record metal drawn elsewhere. wide marks shapes over 0.3 um wide and 1 um
# long (the rails), which need M1.e or Mn.e spacing.
proc ::ovrgen::metal::record {layer net x0 y0 x1 y1 {wide 0}} {
    variable shapes
    lappend shapes [list $layer $net [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] \
        [expr {max($x0,$x1)}] [expr {max($y0,$y1)}] $wide]
}

proc ::ovrgen::metal::shapes_of {net} {
    variable shapes
    set result {}
    foreach shape $shapes {
        if {[lindex $shape 1] eq $net} {lappend result $shape}
    }
    return $result
}

# METAL1 AREA
# Grow every Metal1 island of a net whose area is under min (M1.d), along
# the longer side of its largest shape, where the spacing to other nets
# allows. Islands are the recorded shapes of one net that touch.
proc ::ovrgen::metal::fill_area {min} {
    variable shapes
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

proc ::ovrgen::metal::Root {name i} {
    upvar $name parent
    while {$parent($i) != $i} {set i $parent($i)}
    return $i
}

# Area of a union of rectangles, on a 5 nm raster.
proc ::ovrgen::metal::Area {island} {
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
proc ::ovrgen::metal::Clear {net box} {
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
