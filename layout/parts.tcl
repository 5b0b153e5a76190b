# Helpers on the strips that ::ovrgen::draw::strip returns.

# The x of a strip's contact or the middle of its gate, for element i of a
# key (c.NET or g.NET) of the strip in the caller's variable strip.
proc ::ovrgen::X {strip key {i 0}} {
    upvar 1 $strip s
    set c [lindex [Get $s $key] $i]
    if {[llength $c] == 4} {return [Middle $c]}
    return [lindex $c 0]
}

proc ::ovrgen::Get {strip key} {
    if {[dict exists $strip $key]} {return [dict get $strip $key]}
    return {}
}

proc ::ovrgen::Gates {strip} {
    set nets {}
    foreach key [dict keys $strip g.*] {lappend nets [string range $key 2 end]}
    return $nets
}

# Poly from an NMOS gate up to the PMOS gate above it (or an island PMOS gate
# up to the NMOS gate above it).
proc ::ovrgen::Join {lower upper} {
    ::ovrgen::draw::rect poly [lindex $lower 0] [lindex $lower 3] [lindex $upper 1] [lindex $upper 2]
}

proc ::ovrgen::Middle {gate} {
    return [expr {([lindex $gate 0] + [lindex $gate 1]) / 2.0}]
}

# Metal1 as wide as a via pad from y0 to y1, for the minimum area of a
# contact that has no wire.
proc ::ovrgen::Pad {net x y0 y1} {
    set box [list [expr {$x - 0.105}] $y0 [expr {$x + 0.105}] $y1]
    ::ovrgen::draw::rect m1 {*}$box
    ::ovrgen::metal::record m1 $net {*}$box
}

# Metal1 of a pin as large as the Metal1 pad of the kit's Via1_XX (0.29 by
# 0.21), centred at x y. The router tries a via at the centre of every pin
# rectangle, whatever the track phase of the row, so the pad is placed
# where that via and a short Metal2 stub beside it keep their spacing.
proc ::ovrgen::Landing {net x y} {
    set box [list [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]]
    ::ovrgen::draw::rect m1 {*}$box
    ::ovrgen::metal::record m1 $net {*}$box
}

# Via1 with its Metal1 pad upright and its Metal2 pad along dir (h or v).
proc ::ovrgen::Via {net x y {dir h}} {
    ::ovrgen::draw::via1 $net $x $y v $dir
}

# Poly contact on a gate at height y.
proc ::ovrgen::Contact {net gate y {dir v}} {
    lassign $gate x0 x1 y0 y1
    if {$y > $y1} {
        ::ovrgen::draw::rect poly $x0 $y1 $x1 $y
    } else {
        ::ovrgen::draw::rect poly $x0 $y $x1 $y0
    }
    ::ovrgen::draw::pcon $net [expr {($x0 + $x1) / 2.0}] $y $dir
}

# Poly contact on a gate at height y, with Metal1 from there to a via on
# the Metal2 track at height track. Returns the gate's x.
proc ::ovrgen::Riser {net gate y track {dir v}} {
    set x [Middle $gate]
    Contact $net $gate $y $dir
    ::ovrgen::draw::wire m1 $net $x $y $x $track
    Via $net $x $track
    return $x
}

# The tallest recorded Metal1 shape of a net that reaches y, as
# {layer net x0 y0 x1 y1 wide}.
proc ::ovrgen::Reaching {net y} {
    set best ""
    foreach shape [::ovrgen::metal::shapes_of $net] {
        lassign $shape layer - x0 y0 x1 y1
        if {$layer ne "m1" || $y1 < $y - 1e-6} continue
        if {$best eq "" || $y1 - $y0 > [lindex $best 5] - [lindex $best 3]} {set best $shape}
    }
    return $best
}
