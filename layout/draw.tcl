# Drawing primitives for ovrgen layouts in Magic, in um.

namespace eval ::ovrgen::draw {
    # FRONT END RULES
    variable cut 0.16           ;# Cont
    variable cut_gate 0.11      ;# Cnt.f
    variable cut_encl 0.07      ;# Cnt.c, Cnt.d
    variable m1_end 0.05        ;# M1.c1
    variable gate_ext 0.18      ;# Gat.c
    variable poly_space 0.18    ;# Gat.b
    variable pc_active 0.14     ;# Cnt.e
    variable cut_narrow 0.14    ;# dogbone contact to gate, so that the contact's Activ keeps Gat.d from the poly end
    variable wide_pitch 0.41    ;# contact to gate centre, so that each column holds a Metal1 lane or a via
    variable act_space 0.21     ;# Act.b, across a diffusion break
    variable stack_end 0.23     ;# Act.c, diffusion of the wider gate in a stack of two widths

    # VIA1
    variable via 0.20           ;# Via1 with its Metal2 enclosure, as Magic draws it
    variable via_m1 0.005
    variable via_m1_end 0.045
    variable via_m2_end 0.045

    namespace export rect wire pcon via1 strip pin frame snap
}

proc ::ovrgen::draw::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ::ovrgen::draw::rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} {lassign [list $x0 $x1] x1 x0}
    if {$y1 < $y0} {lassign [list $y0 $y1] y1 y0}
    set box {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend box [format %.3fum [snap $value]]
    }
    box {*}$box
    paint $layer
}

# Manhattan path of a net, as wide as the layer's minimum (Metal1 0.16,
# Metal2 0.20). Each segment runs half the width past its ends, so that
# corners are filled, and is recorded with its net.
proc ::ovrgen::draw::wire {layer net args} {
    set half [dict get {m1 0.08 m2 0.10} $layer]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x0 y0 x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "wire segment ($x0,$y0)-($x1,$y1) is not Manhattan"
        }
        set box [list [expr {min($x0,$x1) - $half}] [expr {min($y0,$y1) - $half}] \
            [expr {max($x0,$x1) + $half}] [expr {max($y0,$y1) + $half}]]
        rect $layer {*}$box
        ::ovrgen::metal::record $layer $net {*}$box
    }
}

# Poly contact of a net centred at x y. The Metal1 pad runs along dir (h or v).
proc ::ovrgen::draw::pcon {net x y {dir h}} {
    variable cut
    variable cut_encl
    variable m1_end
    set c [expr {$cut / 2.0}]
    set p [expr {$c + $cut_encl}]
    rect poly [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect pc [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    if {$dir eq "h"} {
        set m1 [list [expr {$x - $c - $m1_end}] [expr {$y - $c}] [expr {$x + $c + $m1_end}] [expr {$y + $c}]]
    } else {
        set m1 [list [expr {$x - $c}] [expr {$y - $c - $m1_end}] [expr {$x + $c}] [expr {$y + $c + $m1_end}]]
    }
    rect m1 {*}$m1
    ::ovrgen::metal::record m1 $net {*}$m1
}

# Via1 of a net centred at x y, with the Metal1 end along dir and the
# Metal2 end along m2dir (default dir). Its pads are recorded with the net.
proc ::ovrgen::draw::via1 {net x y {dir v} {m2dir ""}} {
    variable via
    variable via_m1
    variable via_m1_end
    variable via_m2_end
    if {$m2dir eq ""} {set m2dir $dir}
    set v [expr {$via / 2.0}]
    rect v1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    set side [expr {$v + $via_m1}]
    set end [expr {$v + $via_m1_end}]
    if {$dir eq "v"} {
        set m1 [list [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]]
    } else {
        set m1 [list [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]]
    }
    set end [expr {$v + $via_m2_end}]
    if {$m2dir eq "v"} {
        set m2 [list [expr {$x - $v}] [expr {$y - $end}] [expr {$x + $v}] [expr {$y + $end}]]
    } else {
        set m2 [list [expr {$x - $end}] [expr {$y - $v}] [expr {$x + $end}] [expr {$y + $v}]]
    }
    foreach layer {m1 m2} {
        rect $layer {*}[set $layer]
        ::ovrgen::metal::record $layer $net {*}[set $layer]
    }
}

# A diffusion strip: contacts and gates from left to right, starting with the
# left diffusion edge at x. Elements are {c NET ?w?}, {g NET W ?L?}, {s GAP},
# which widens the next gap, and {b}, a diffusion break between two contacts.
# The strip is aligned at y on its bottom (align b) or top (align t) edge.
# Contacts stop inset short of the other edge.
# Returns a dict: c.NET and g.NET map to lists of {x y0 y1} for contacts and
# {x0 x1 y0 y1} for gates, in order; breaks lists the {x0 x1} of each break;
# right is the right diffusion edge.
proc ::ovrgen::draw::strip {type x y align elements {inset 0}} {
    variable cut
    variable cut_gate
    variable cut_encl
    variable m1_end
    variable gate_ext
    variable poly_space
    variable wide_pitch
    variable cut_narrow
    variable act_space
    variable stack_end

    set diff [dict get {n ndiff p pdiff} $type]
    set con [dict get {n ndc p pdc} $type]
    set half [expr {$cut / 2.0}]

    # X POSITIONS
    set cursor $x
    set previous ""
    set gap $poly_space
    set wide 0
    set last_length 0.13
    set last_narrow 0
    set extra 0
    set items {}
    foreach element $elements {
        switch -- [lindex $element 0] {
            c {
                # a wide contact keeps 0.41 between its centre and the
                # centres of its gates, room for a poly contact beside it
                set wide [expr {[lindex $element 2] eq "w"}]
                if {$previous eq ""} {
                    set cx [expr {$cursor + $cut_encl + $half}]
                } elseif {$previous eq "b"} {
                    set cx [expr {$cursor + $act_space + $cut_encl + $half}]
                } elseif {$previous eq "c"} {
                    error "two contacts in a row in the strip at x $x"
                } else {
                    set gap [expr {$last_narrow ? $cut_narrow : $cut_gate}]
                    if {$wide} {set gap [expr {max($gap, $wide_pitch - $half - $last_length / 2.0)}]}
                    set cx [expr {$cursor + $gap + $extra + $half}]
                    set extra 0
                }
                lappend items [list c [lindex $element 1] [snap $cx] 0]
                set cursor [expr {$cx + $half}]
                set previous c
            }
            g {
                lassign $element - net w l
                if {$l eq ""} {set l 0.13}
                set narrow [expr {$w < $cut + 2 * $cut_encl - 1e-6}]
                if {$previous eq "c"} {
                    set gap [expr {$narrow ? $cut_narrow : $cut_gate}]
                    if {$wide} {set gap [expr {max($gap, $wide_pitch - $half - $l / 2.0)}]}
                    set gx [expr {$cursor + $gap + $extra}]
                } elseif {$previous eq "g"} {
                    set gx [expr {$cursor + $gap + $extra}]
                } else {
                    error "the strip at x $x must start with a contact"
                }
                lappend items [list g $net [snap $gx] [snap [expr {$gx + $l}]] $w]
                set cursor [expr {$gx + $l}]
                set last_length $l
                set last_narrow $narrow
                set wide 0
                set gap $poly_space
                set extra 0
                set previous g
            }
            s {
                set extra [lindex $element 1]
            }
            b {
                if {$previous ne "c"} {error "a break in the strip at x $x must follow a contact"}
                lappend items [list b]
                set cursor [expr {$cursor + $cut_encl}]
                set previous b
            }
            default {
                error "unknown strip element $element"
            }
        }
    }
    if {$previous ne "c"} {error "the strip at x $x must end with a contact"}

    # CONTACT HEIGHTS
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $items $i 0] ne "c"} continue
        # A contact between gates of two widths takes the smaller, so that
        # the wider diffusion keeps its distance from the narrower gate's
        # poly. A gate narrower than a contact gets a dogbone.
        set heights {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j >= 0 && $j < $count && [lindex $items $j 0] eq "g"} {lappend heights [lindex $items $j 4]}
        }
        lset items $i 3 [expr {max($cut + 2 * $cut_encl, [tcl::mathfunc::min {*}$heights])}]
    }

    # DIFFUSION, GATES AND CONTACTS
    set result [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] eq "b"} {
            set x0 [expr {[lindex $items [expr {$i - 1}] 2] + $half + $cut_encl}]
            set x1 [expr {[lindex $items [expr {$i + 1}] 2] - $half - $cut_encl}]
            dict lappend result breaks [list [snap $x0] [snap $x1]]
        } elseif {[lindex $item 0] eq "c"} {
            lassign $item - net cx h
            lassign [Span $y $align $h] y0 y1
            rect $diff [expr {$cx - $half - $cut_encl}] $y0 [expr {$cx + $half + $cut_encl}] $y1
            # the contact stops inset short of the far edge, where poly
            # contacts sit
            set short [expr {min($inset, $h - $cut - 2 * $cut_encl)}]
            if {$short > 0} {
                if {$align eq "b"} {set y1 [expr {$y1 - $short}]} else {set y0 [expr {$y0 + $short}]}
            }
            rect $con [expr {$cx - $half}] [expr {$y0 + $cut_encl}] [expr {$cx + $half}] [expr {$y1 - $cut_encl}]
            set m1 [list [expr {$cx - $half}] [expr {$y0 + $cut_encl - $m1_end}] \
                [expr {$cx + $half}] [expr {$y1 - $cut_encl + $m1_end}]]
            rect m1 {*}$m1
            ::ovrgen::metal::record m1 $net {*}$m1
            dict lappend result c.$net [list $cx [snap $y0] [snap $y1]]
        } else {
            lassign $item - net gx0 gx1 w
            lassign [Span $y $align $w] y0 y1
            # The diffusion of a gate runs past the centres of its contacts,
            # so that a jog to a narrower neighbour keeps Act.c from this gate.
            set left [expr {[lindex $items [expr {$i - 1}] 2] - $cut_encl}]
            set right [expr {[lindex $items [expr {$i + 1}] 2] + $cut_encl}]
            # Between two gates of a stack the diffusion takes the narrower
            # gate's width, and the wider one keeps Act.c of its own. The gap must
            # leave Gat.d from there to the narrower gate's poly.
            set before [lindex $items [expr {$i - 1}]]
            set after [lindex $items [expr {$i + 1}]]
            if {[lindex $before 0] eq "g"} {
                set left [lindex $before 3]
                if {[lindex $before 4] < $w - 1e-6} {set left [expr {max($left, $gx0 - $stack_end)}]}
            }
            if {[lindex $after 0] eq "g"} {
                set right [lindex $after 2]
                if {[lindex $after 4] < $w - 1e-6} {set right [expr {min($right, $gx1 + $stack_end)}]}
            }
            rect $diff $left $y0 $right $y1
            rect poly $gx0 [expr {$y0 - $gate_ext}] $gx1 [expr {$y1 + $gate_ext}]
            dict lappend result g.$net [list $gx0 $gx1 [snap $y0] [snap $y1]]
        }
    }
    dict set result right [snap [expr {[lindex $items end 2] + $half + $cut_encl}]]
    return $result
}

proc ::ovrgen::draw::Span {y align h} {
    if {$align eq "b"} {return [list $y [expr {$y + $h}]]}
    return [list [expr {$y - $h}] $y]
}

# Port label on a rectangle of the given layer, in the top cell.
proc ::ovrgen::draw::pin {name layer x0 y0 x1 y1 class {use signal}} {
    variable port_index
    if {![info exists port_index]} {set port_index 0}
    incr port_index
    set box {}
    foreach value [list $x0 $y0 $x1 $y1] {lappend box [format %.3fum [snap $value]]}
    box {*}$box
    label $name c $layer
    port make $port_index
    port class $class
    port use $use
}

# Rails, ties, the NWell band and strip, and the cell boundary of a row cell
# of the given width. bands lists the {x0 x1} spans that hold the VDDV NWell
# band; the strip over the rail covers the rest. A span may run past either
# edge, where it ends at the kit's overhang.
proc ::ovrgen::draw::frame {width bands} {
    namespace upvar ::ovrgen::template vss_rail vss_rail vdd_rail vdd_rail \
        sub_tie sub_tie well_tie well_tie nwell_band nwell_band \
        nwell_overhang overhang nwell_strip nwell_strip site site height height

    # RAILS
    rect m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
    rect m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
    ::ovrgen::metal::record m1 VSS 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1] 1
    ::ovrgen::metal::record m1 VDD 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1] 1

    # TIES, one cut per site as in the kit's cells
    rect psd 0 [lindex $sub_tie 0] $width [lindex $sub_tie 1]
    rect nsd 0 [lindex $well_tie 0] $width [lindex $well_tie 1]
    set sites [expr {int(round($width / $site))}]
    set c 0.08
    for {set i 0} {$i < $sites} {incr i} {
        set x [expr {$site * $i + $site / 2.0}]
        rect psc [expr {$x - $c}] [expr {-$c}] [expr {$x + $c}] $c
        rect nsc [expr {$x - $c}] [expr {$height - $c}] [expr {$x + $c}] [expr {$height + $c}]
    }

    # NWELL
    set left [expr {-$overhang}]
    set right [expr {$width + $overhang}]
    rect nwell $left {*}[lindex $nwell_strip 0] $right [lindex $nwell_strip 1]
    foreach span $bands {
        lassign $span x0 x1
        set x0 [expr {max($x0, $left)}]
        set x1 [expr {min($x1, $right)}]
        if {$x1 > $x0} {
            rect nwell $x0 [lindex $nwell_band 0] $x1 [lindex $nwell_band 1]
        }
    }

    # BOUNDARY
    box 0um 0um [format %.3fum $width] [format %.3fum $height]
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
}
