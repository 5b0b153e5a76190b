# Layout of the aonbuf topology: both PMOS in a VDDR island, each NMOS in
# the clearance on its side, and the rail passing over them untouched.

proc ::ovrgen::aonbuf {cell params} {
    namespace import -force ::ovrgen::draw::*
    namespace upvar ::ovrgen::template island island island_pmos island_pmos \
        island_edge_clearance edge vddr_track vddr_track height height site site \
        pin_reach pin_reach vdd_rail vdd_rail vss_rail vss_rail
    dict with params {}
    ::ovrgen::metal::reset

    set yn 0.48         ;# bottom of the NMOS, as the rail NMOS of other cells
    set well_gap 0.31   ;# NW.c to the PMOS, NW.d to the NMOS
    set tap_gap 0.21    ;# Act.b from the output contact to the island tap
    set tap_half 0.15
    set tap_well 0.24   ;# NW.e around the tap
    set comb 1.46       ;# poly that carries A and A_N between the NMOS and the island
    set lane_x 1.45     ;# X from the island to its NMOS, clear of the tap's Metal1
    set lane_a 1.90     ;# A_N from the island to its NMOS and its poly contact
    set top 2.60        ;# upper end of the A and X pins

    lassign $island_pmos yp0 yp1
    foreach name {wp_in wp_out} {
        if {[set $name] > $yp1 - $yp0 + 1e-6} {
            error "$name is [set $name] um; the island PMOS take at most [expr {$yp1 - $yp0}] um in one finger"
        }
    }

    # ISLAND
    set island_x0 $edge
    set pmos [strip p [expr {$island_x0 + $well_gap}] $yp0 b \
        [list {c A_N} [list g A $wp_in] {c VDDR} [list g A_N $wp_out] {c X}]]
    set xtap [expr {[dict get $pmos right] + $tap_gap + $tap_half}]
    set island_x1 [expr {$xtap + $tap_half + $tap_well}]
    rect nwell $island_x0 [lindex $island 0] $island_x1 [lindex $island 1]
    rect nsd [expr {$xtap - $tap_half}] 0.77 [expr {$xtap + $tap_half}] 1.21
    rect nsc [expr {$xtap - 0.08}] 0.84 [expr {$xtap + 0.08}] 1.14
    rect m1 [expr {$xtap - 0.08}] 0.79 [expr {$xtap + 0.08}] 1.19
    ::ovrgen::metal::record m1 VDDR [expr {$xtap - 0.08}] 0.79 [expr {$xtap + 0.08}] 1.19

    # NMOS IN THE CLEARANCES
    # The A_N contact is wide, so that the A pin beside it keeps M1.b.
    set input [strip n 0.45 $yn b [list {c VSS} [list g A $wn_in] {c A_N w}]]
    if {[dict get $input right] > $island_x0 - $well_gap + 1e-6} {
        error "the input NMOS reaches x [dict get $input right], within NW.d of the island"
    }
    set output [strip n [expr {$island_x1 + $well_gap}] $yn b [list {c X} [list g A_N $wn_out] {c VSS}]]

    # FRAME
    # No rail PMOS, so the VDDV NWell is only the strip that holds the well tie.
    set width [expr {ceil(($island_x1 + $edge) / $site - 1e-6) * $site}]
    if {[dict get $output right] > $width - 0.45 + 1e-6} {
        error "the output NMOS reaches x [dict get $output right], too near the right edge"
    }
    frame $width {}

    # SUPPLIES
    foreach strip [list $input $output] {
        lassign [lindex [Get $strip c.VSS] 0] x y0 y1
        wire m1 VSS $x 0 $x [expr {$y0 + 0.1}]
    }
    set track [expr {([lindex $vddr_track 0] + [lindex $vddr_track 1]) / 2.0}]
    rect m2 0 [lindex $vddr_track 0] $width [lindex $vddr_track 1]
    ::ovrgen::metal::record m2 VDDR 0 [lindex $vddr_track 0] $width [lindex $vddr_track 1] 1
    foreach x [list [X pmos c.VDDR] $xtap] {
        Via VDDR $x $track
    }

    # A
    set gate_n [lindex [Get $input g.A] 0]
    set gate_p [lindex [Get $pmos g.A] 0]
    rect poly [lindex $gate_n 0] [lindex $gate_n 3] [lindex $gate_n 1] [expr {$comb + 0.13}]
    rect poly [lindex $gate_n 0] $comb [lindex $gate_p 1] [expr {$comb + 0.13}]
    rect poly [lindex $gate_p 0] [lindex $gate_p 3] [lindex $gate_p 1] [expr {$comb + 0.13}]
    set xa [Middle $gate_n]
    Contact A $gate_n [expr {$comb + 0.14}]
    wire m1 A $xa [expr {$comb + 0.14}] $xa $top

    # A_N
    set gate_p [lindex [Get $pmos g.A_N] 0]
    set gate_n [lindex [Get $output g.A_N] 0]
    rect poly [lindex $gate_p 0] [lindex $gate_p 3] [lindex $gate_p 1] [expr {$comb + 0.13}]
    rect poly [lindex $gate_p 0] $comb [lindex $gate_n 1] [expr {$comb + 0.13}]
    rect poly [lindex $gate_n 0] [lindex $gate_n 3] [lindex $gate_n 1] [expr {$comb + 0.13}]
    Contact A_N $gate_p $lane_a
    # poly under the contact's pad, so that no notch is left above the comb
    rect poly [lindex $gate_p 0] $comb [expr {[Middle $gate_p] + 0.15}] $lane_a
    lassign [lindex [Get $pmos c.A_N] 0] xp - yp
    lassign [lindex [Get $input c.A_N] 0] xn - yt
    wire m1 A_N $xp [expr {$yp - 0.1}] $xp $lane_a [Middle $gate_p] $lane_a
    wire m1 A_N $xp $lane_a $xn $lane_a $xn [expr {$yt - 0.1}]

    # X
    lassign [lindex [Get $pmos c.X] 0] xp - yp
    lassign [lindex [Get $output c.X] 0] xn - yt
    wire m1 X $xp [expr {$yp - 0.1}] $xp $lane_x $xn $lane_x
    wire m1 X $xn [expr {$yt - 0.1}] $xn $top

    ::ovrgen::metal::fill_area 0.09

    # PINS
    foreach {net class} {A input X output} {
        set shape [Reaching $net $pin_reach]
        if {$shape eq ""} {error "pin $net has no Metal1 that reaches y $pin_reach"}
        pin $net m1 {*}[lrange $shape 2 5] $class signal
    }
    pin VDD m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1] inout power
    pin VDDR m2 0 [lindex $vddr_track 0] $width [lindex $vddr_track 1] inout power
    pin VSS m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1] inout ground
}
