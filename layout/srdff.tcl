# Layout of the srdff topology: a transmission-gate master-slave flip-flop on
# the rail, with a scan and retention latch on VDDR in an NWell island.

proc ::ovrgen::srdff {cell params} {
    namespace import -force ::ovrgen::draw::*
    namespace upvar ::ovrgen::template island_edge_clearance edge_clearance \
        island_nwell_clearance well_clearance vddr_track vddr_track \
        height height site site pin_reach pin_reach
    dict with params {}
    ::ovrgen::route::reset

    # BANDS
    set yn 0.48         ;# bottom of the rail NMOS, gate to substrate tie
    set yp 3.30         ;# top of the rail PMOS, gate to well tie
    set inset 0.09      ;# rail contacts stop short of the channel
    set yu 1.90         ;# bottom of the NMOS above the island
    set yi 0.70         ;# bottom of the island PMOS
    set ch 1.55         ;# poly contacts under the upper NMOS
    set bar 3.26        ;# VSS bar of the upper NMOS, under the VDD rail
    set well_gap 0.31   ;# NW.c, NW.d
    set act_gap 0.21    ;# Act.b
    set pc_gap 0.22     ;# poly contact centre to Activ, Cnt.e
    set stub_gap 0.29   ;# poly contact centre to the end of a contact stub beside it
    set stack 0.09      ;# widens an uncontacted pair of gates, room for a poly contact beside the other gate's end

    if {$nf_q != 1} {error "this layout draws the Q driver in one finger"}
    foreach name {wn_write1 wn_write2 wn_saved wn_save wn_ret wn_so} {
        if {$yu + [set $name] > $bar - 0.08 - 0.18 - 0.02} {
            error "$name is [set $name] um, too wide for the NMOS row above the island"
        }
    }
    foreach {name limit} {wp_ret 0.30 wp_so 0.30} {
        if {[set $name] > $limit} {error "$name is [set $name] um; the island PMOS take at most $limit"}
    }
    foreach {n p} {wn_ret wp_ret wn_so wp_so wn_si wp_si} {
        if {([set $n] < 0.30) != ([set $p] < 0.30)} {
            error "$n and $p must both be under 0.30 um or both at least 0.30, so that their gates line up"
        }
    }

    # RETENTION LATCH, SAVE STACKS AND SO
    # The latch comes first, as near the left edge as the island may lie, so
    # that r and r_n stay out of the nets that run to the rail devices.
    set xl [expr {$edge_clearance + $well_gap}]
    set latch [strip n $xl $yu b [list \
        {c SO} [list g r_n $wn_so $l_so] {c VSS} [list g r_n $wn_ret $l_ret] {c r} \
        [list g B $wn_save] [list s $stack] [list g s2 $wn_save] {c VSS} \
        [list g s1 $wn_save] [list s $stack] [list g B $wn_save] {c r_n} [list g r $wn_ret $l_ret] {c VSS}]]
    set island_pa [strip p $xl $yi b [list \
        {c SO} [list g r_n $wp_so $l_so] {c VDDR} [list g r_n $wp_ret $l_ret] {c r}]]
    set xb [expr {[lindex [dict get $latch c.r_n] 0 0] - 0.15}]
    set island_pb [strip p $xb $yi b [list {c r_n} [list g r $wp_ret $l_ret] {c VDDR}]]
    if {abs([lindex [Get $island_pb g.r] 0 0] - [lindex [Get $latch g.r] 0 0]) > 0.001} {
        error "the island PMOS of the latch do not line up with its NMOS"
    }
    set island_x0 [expr {$xl - $well_gap}]
    set island_x1 [expr {[dict get $latch right] + $well_gap}]
    rect nwell $island_x0 [lindex $::ovrgen::template::island 0] $island_x1 [lindex $::ovrgen::template::island 1]

    # island tap, under the VSS contact between the save stacks
    set xtap [lindex [dict get $latch c.VSS] 1 0]
    rect nsd [expr {$xtap - 0.15}] 0.77 [expr {$xtap + 0.15}] 1.21
    rect nsc [expr {$xtap - 0.08}] 0.84 [expr {$xtap + 0.08}] 1.14
    rect m1 [expr {$xtap - 0.08}] 0.79 [expr {$xtap + 0.08}] 1.19
    ::ovrgen::route::record m1 VDDR [expr {$xtap - 0.08}] 0.79 [expr {$xtap + 0.08}] 1.19

    # RESTORE PATHS AND A, IN THE UPPER NMOS ROW RIGHT OF THE LATCH
    set xr [expr {[dict get $latch right] + $act_gap}]
    set restore [strip n $xr $yu b [Wide [list \
        {c s2} [list g A $wn_write2] {c w2} [list g RESTORE $wn_write2] {c wr2} [list g r $wn_saved] \
        {c VSS} [list g r_n $wn_saved] {c wr1} [list g RESTORE $wn_write1] {c w1} [list g A $wn_write1] {c s1}]]]

    # SCAN PATHS, IN THE UPPER NMOS ROW BETWEEN THE ISLAND AND THE BAND
    set xs [expr {[dict get $restore right] + $act_gap}]
    set scan [strip n $xs $yu b [Wide [list \
        {c w1} [list g restore_n $wn_write1] {c ws1} [list g si_n $wn_write1] {c VSS} \
        [list g si_p $wn_write2] {c ws2} [list g restore_n $wn_write2] {c w2}]]]
    set band_from [expr {max($island_x1 + $well_clearance, [dict get $scan right] + $well_gap)}]

    # SI INVERTERS
    set xc [expr {$band_from + $well_gap}]
    set si_elements [list {c si_p w} [list g si_n @local] {c @rail} [list g SI @si] {c si_n w}]
    set si_n [strip n $xc $yn b [Sized $si_elements n $params VSS] $inset]
    set si_p [strip p $xc $yp t [Sized $si_elements p $params VDD] $inset]

    # RESTORE INVERTER, D INVERTER, MASTER AND SLAVE
    # Each clocked pair is drawn with its NMOS and PMOS clock gates in one
    # column, so the gates beside them are split between two nets.
    set xc [expr {[dict get $si_n right] + $act_gap}]
    set ms_n [strip n $xc $yn b [list \
        {c restore_n w} [list g RESTORE $wn_local] {c VSS} [list g D $wn_d] {c d_n} \
        [list g clkn $wn_tg] {c m1 w} [list g clkp $wn_core] {c fmn} [list g m2 $wn_core] {c VSS} \
        [list g m1 $wn_master] {c m2} [list g clkp $wn_tgs] {c s1 w} [list g clkn $wn_core] {c fsn} \
        [list g s2 $wn_core] {c VSS} [list g s1 $wn_slave] {c s2 w}] $inset]
    set ms_p [strip p $xc $yp t [list \
        {c restore_n w} [list g RESTORE $wp_local] {c VDD} [list g m2 $wp_core] {c fmp} \
        [list g clkn $wp_core] {c m1 w} [list g clkp $wp_tg] {c d_n} [list g D $wp_d] {c VDD} \
        [list g s2 $wp_core] {c fsp} [list g clkp $wp_core] {c s1 w} [list g clkn $wp_tgs] {c m2} \
        [list g m1 $wp_master] {c VDD} [list g s1 $wp_slave] {c s2 w}] $inset]

    # Q DRIVER
    set xc [expr {[dict get $ms_n right] + $act_gap}]
    set q_n [strip n $xc $yn b [list {c q_n w} [list g s1 $wn_qb] {c VSS} [list g q_n $wn_q] {c Q w}] $inset]
    set q_p [strip p $xc $yp t [list {c q_n w} [list g s1 $wp_qb] {c VDD} [list g q_n $wp_q] {c Q w}] $inset]

    # CLOCK INVERTERS
    set xc [expr {[dict get $q_n right] + $act_gap}]
    set ck_n [strip n $xc $yn b [list {c clkp w} [list g clkn $wn_clk] {c VSS} [list g CLK $wn_clk] {c clkn w}] $inset]
    set ck_p [strip p $xc $yp t [list {c clkp w} [list g clkn $wp_clk] {c VDD} [list g CLK $wp_clk] {c clkn w}] $inset]

    foreach {n p} [list $si_n $si_p $ms_n $ms_p $q_n $q_p $ck_n $ck_p] {
        if {abs([dict get $n right] - [dict get $p right]) > 0.001} {
            error "the rail NMOS and PMOS strips do not line up"
        }
    }

    # FRAME
    set width [expr {ceil(([dict get $ck_n right] + 0.15) / $site - 1e-6) * $site}]
    frame $width $band_from
    ::ovrgen::route::record m1 VSS 0 -0.22 $width 0.22 1
    ::ovrgen::route::record m1 VDD 0 3.56 $width 4.00 1

    # SUPPLIES
    foreach strip [list $si_n $ms_n $q_n $ck_n] {
        foreach c [Get $strip c.VSS] {
            lassign $c x y0 y1
            Wire m1 VSS $x 0 $x [expr {$y0 + 0.1}]
        }
    }
    foreach strip [list $si_p $ms_p $q_p $ck_p] {
        foreach c [Get $strip c.VDD] {
            lassign $c x y0 y1
            Wire m1 VDD $x [expr {$y1 - 0.1}] $x $height
        }
    }
    # The upper NMOS reach VSS through a bar under the VDD rail and a drop at
    # the left edge, where nothing else is drawn.
    set left 0.35
    Wire m1 VSS $left 0 $left $bar [lindex [Get $scan c.VSS] end 0] $bar
    foreach strip [list $restore $latch $scan] {
        foreach c [Get $strip c.VSS] {
            lassign $c x y0 y1
            Wire m1 VSS $x [expr {$y1 - 0.1}] $x $bar
        }
    }
    set track [expr {([lindex $vddr_track 0] + [lindex $vddr_track 1]) / 2.0}]
    rect m2 0 [lindex $vddr_track 0] $width [lindex $vddr_track 1]
    ::ovrgen::route::record m2 VDDR 0 [lindex $vddr_track 0] $width [lindex $vddr_track 1] 1
    foreach c [concat [Get $island_pa c.VDDR] [Get $island_pb c.VDDR] [list [list $xtap]]] {
        set x [lindex $c 0]
        via1 $x $track v h
        ::ovrgen::route::record v1 VDDR [expr {$x - 0.095}] [expr {$track - 0.095}] [expr {$x + 0.095}] [expr {$track + 0.095}]
        ::ovrgen::route::record m1 VDDR [expr {$x - 0.105}] [expr {$track - 0.145}] [expr {$x + 0.105}] [expr {$track + 0.145}]
    }

    # GATES SHARED BY NMOS AND PMOS
    foreach {n p} [list $si_n $si_p $q_n $q_p $ck_n $ck_p] {
        foreach net [Gates $n] {
            foreach gn [Get $n g.$net] gp [Get $p g.$net] {Join $gn $gp}
        }
    }
    foreach {net index} {RESTORE 0 clkn 0 clkp 0 clkp 1 clkn 1} {
        Join [lindex [Get $ms_n g.$net] $index] [Pick $ms_p g.$net [lindex [Get $ms_n g.$net] $index]]
    }
    Join [lindex [Get $ms_n g.s1] 0] [lindex [Get $ms_p g.s1] 0]
    foreach {net index} {r_n 0 r_n 1} {
        Join [lindex [Get $island_pa g.$net] $index] [lindex [Get $latch g.$net] $index]
    }
    Join [lindex [Get $island_pb g.r] 0] [lindex [Get $latch g.r] 0]

    # POLY CONTACTS
    # latch: the two r_n gates joined under the first VSS, r beside the last
    lassign [Get $latch g.r_n] g1 g2
    set xv [lindex [Get $latch c.VSS] 0 0]
    rect poly [lindex $g1 0] [expr {$ch - 0.15}] [lindex $g2 1] [expr {$ch + 0.15}]
    Pcon r_n $xv $ch
    set g [lindex [Get $latch g.r] 0]
    set xv [lindex [Get $latch c.VSS] 2 0]
    rect poly [lindex $g 0] [expr {$ch - 0.15}] [expr {$xv + 0.15}] [expr {$ch + 0.15}]
    Pcon r $xv $ch
    # save stacks: B above, the slave nodes below
    set above [expr {$yu + $wn_save + $pc_gap}]
    foreach g [Get $latch g.B] {Contact B $g $above}
    Contact s2 [lindex [Get $latch g.s2] 0] $ch
    Contact s1 [lindex [Get $latch g.s1] 0] $ch
    # restore paths and scan paths
    foreach net {A RESTORE r r_n} {
        foreach g [Get $restore g.$net] {Contact $net $g $ch}
    }
    foreach net {restore_n si_p si_n} {
        foreach g [Get $scan g.$net] {Contact $net $g $ch}
    }

    # rail strips: split columns low (NMOS) and high (PMOS), shared ones between
    set top_n [expr {$yn + max($wn_d, $wn_tg, $wn_core, $wn_master, $wn_tgs, $wn_slave, $wn_local)}]
    set bottom_p [expr {$yp - max($wp_d, $wp_tg, $wp_core, $wp_master, $wp_tgs, $wp_slave, $wp_local)}]
    set low [expr {$top_n + $pc_gap}]
    set high [expr {$bottom_p - $pc_gap}]
    if {$high - $low < 0.48} {error "the rail devices leave no room for two poly contacts in one column"}
    set top_n [expr {$yn + max($wn_si, $wn_local, $wn_qb, $wn_q, $wn_clk)}]
    set bottom_p [expr {$yp - max($wp_si, $wp_local, $wp_qb, $wp_q, $wp_clk)}]
    set mid [expr {($low + $high) / 2.0}]
    if {$mid - 0.15 - $pc_gap + 0.08 < $top_n || $mid + 0.15 + $pc_gap - 0.08 > $bottom_p} {
        error "the rail devices leave no room for poly contacts between them"
    }
    foreach {strip net index y} [list \
            $si_n si_n 0 $mid  $si_n SI 0 $mid \
            $ms_n RESTORE 0 $mid  $ms_n D 0 $low  $ms_p m2 0 $high  $ms_n clkn 0 $mid  $ms_n clkp 0 $mid \
            $ms_n m2 0 $low  $ms_p D 0 $high  $ms_n m1 0 $low  $ms_p s2 0 $high  $ms_n clkp 1 $mid \
            $ms_n clkn 1 $mid  $ms_n s2 0 $low  $ms_p m1 0 $high  $ms_n s1 0 $mid \
            $q_n s1 0 $mid  $q_n q_n 0 $mid  $ck_n clkn 0 $mid  $ck_n CLK 0 $mid] {
        Contact $net [lindex [Get $strip g.$net] $index] $y
    }

    # COLUMNS BETWEEN NMOS AND PMOS
    foreach {n p} [list $si_n $si_p $ms_n $ms_p $q_n $q_p $ck_n $ck_p] {
        foreach key [dict keys $n c.*] {
            set net [string range $key 2 end]
            if {$net in {VSS VDD} || ![dict exists $p $key]} continue
            foreach cn [dict get $n $key] {
                foreach cp [dict get $p $key] {
                    if {abs([lindex $cn 0] - [lindex $cp 0]) > 0.001} continue
                    Wire m1 $net [lindex $cn 0] [expr {[lindex $cn 2] - 0.1}] [lindex $cp 0] [expr {[lindex $cp 1] + 0.1}]
                }
            }
        }
    }
    foreach net {SO r r_n} {
        set cn [lindex [Get $latch c.$net] 0]
        set cp [lindex [concat [Get $island_pa c.$net] [Get $island_pb c.$net]] 0]
        Wire m1 $net [lindex $cp 0] [expr {[lindex $cp 2] - 0.1}] [lindex $cn 0] [expr {[lindex $cn 1] + 0.1}]
    }

    # ROUTING
    set nets {r r_n s1 s2 w1 w2 A B RESTORE restore_n si_n si_p m1 m2 d_n D clkn clkp q_n}
    set terminals [dict create]
    foreach net $nets {dict set terminals $net {}}
    foreach strip [list $restore $latch $island_pa $island_pb $scan $si_n $si_p $ms_n $ms_p $q_n $q_p $ck_n $ck_p] {
        foreach key [dict keys $strip c.*] {
            set net [string range $key 2 end]
            if {![dict exists $terminals $net]} continue
            foreach c [dict get $strip $key] {
                lassign $c x y0 y1
                dict lappend terminals $net [Stub $x $y0 $y1]
            }
        }
    }
    foreach {net x y} [::ovrgen::draw::contacts] {
        if {[dict exists $terminals $net]} {dict lappend terminals $net [list [list m1 $x $y]]}
    }
    set points {}
    dict for {net list} $terminals {foreach t $list {lappend points {*}$t}}
    set keepout [list \
        [list m1 -1 -1 0.12 5] [list m1 [expr {$width - 0.12}] -1 [expr {$width + 1}] 5] \
        [list m2 -1 -1 0.12 5] [list m2 [expr {$width - 0.12}] -1 [expr {$width + 1}] 5] \
        [list m2 -1 -1 [expr {$width + 1}] 0.38] [list m2 -1 3.58 [expr {$width + 1}] 5]]
    ::ovrgen::route::begin [list 0.0 -0.1 $width 3.9] $points $keepout {}
    set routable [dict create]
    foreach net $nets {
        set list [dict get $terminals $net]
        if {[llength $list] > 1} {dict set routable $net $list}
    }
    set failed [::ovrgen::route::route_all $routable 25]
    ::ovrgen::route::paint

    # PINS
    set index 0
    foreach {net class use} {CLK input signal D input signal SI input signal A input signal \
            B input signal RESTORE input signal Q output signal SO output signal} {
        set shape [Reaching $net $pin_reach]
        if {$shape eq ""} {
            lappend failed "pin $net has no Metal1 that reaches y $pin_reach"
            continue
        }
        pin $net m1 {*}[lrange $shape 2 5] $class $use
    }
    pin VDD m1 0 3.56 $width 4.00 inout power
    pin VDDR m2 0 [lindex $vddr_track 0] $width [lindex $vddr_track 1] inout power
    pin VSS m1 0 -0.22 $width 0.22 inout ground

    if {[info exists ::env(OVRGEN_DUMP)]} {
        foreach name {restore latch island_pa island_pb scan si_n si_p ms_n ms_p q_n q_p ck_n ck_p} {
            puts "DUMP $name [set $name]"
        }
        puts "DUMP width $width band_from $band_from island $island_x0 $island_x1"
    }
    if {$failed ne ""} {error [join $failed "; "]}
}

# Strip elements with every contact wide, so that contacts and gates keep
# one pitch and each column has room for a Metal1 lane and a via.
proc ::ovrgen::Wide {elements} {
    return [lmap e $elements {expr {[lindex $e 0] eq "c" ? [list c [lindex $e 1] w] : $e}}]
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

# The gate of a strip's net that lies over the given gate.
proc ::ovrgen::Pick {strip key gate} {
    foreach g [Get $strip $key] {
        if {abs([lindex $g 0] - [lindex $gate 0]) < 0.001} {return $g}
    }
    error "no $key gate at x [lindex $gate 0]"
}

# Strip elements with @local, @si and @rail replaced for one side.
proc ::ovrgen::Sized {elements side params rail} {
    set map [list @local [dict get $params w${side}_local] @si [dict get $params w${side}_si] @rail $rail]
    return [string map $map $elements]
}

proc ::ovrgen::Wire {layer net args} {
    set half [expr {$layer eq "m1" ? 0.08 : 0.10}]
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} break
        set box [list [expr {min($x0,$x1) - $half}] [expr {min($y0,$y1) - $half}] \
            [expr {max($x0,$x1) + $half}] [expr {max($y0,$y1) + $half}]]
        ::ovrgen::draw::rect $layer {*}$box
        ::ovrgen::route::record $layer $net {*}$box
    }
}

# Poly from an NMOS gate up to the PMOS gate above it (or an island PMOS gate
# up to the NMOS gate above it).
proc ::ovrgen::Join {lower upper} {
    ::ovrgen::draw::rect poly [lindex $lower 0] [lindex $lower 3] [lindex $upper 1] [lindex $upper 2]
}

proc ::ovrgen::Pcon {net x y} {
    ::ovrgen::draw::pcon $net $x $y v
    ::ovrgen::draw::add_contact $net $x $y
}

# Poly contact on a gate at height y.
proc ::ovrgen::Contact {net gate y} {
    lassign $gate x0 x1 y0 y1
    if {$y > $y1} {
        ::ovrgen::draw::rect poly $x0 $y1 $x1 $y
    } else {
        ::ovrgen::draw::rect poly $x0 $y $x1 $y0
    }
    Pcon $net [expr {($x0 + $x1) / 2.0}] $y
}

# Points of a contact's Metal1 stub on the routing grid.
proc ::ovrgen::Stub {x y0 y1} {
    set points {}
    set start [expr {ceil(($y0 + 0.12) / 0.1) * 0.1}]
    for {set y $start} {$y <= $y1 - 0.12 + 1e-9} {set y [expr {$y + 0.1}]} {
        lappend points [list m1 $x [::ovrgen::draw::snap $y]]
    }
    if {$points eq ""} {lappend points [list m1 $x [::ovrgen::draw::snap [expr {($y0 + $y1) / 2.0}]]]}
    return $points
}

# The tallest recorded Metal1 shape of a net that reaches y, as
# {layer net x0 y0 x1 y1 wide}.
proc ::ovrgen::Reaching {net y} {
    set best ""
    foreach shape [::ovrgen::route::shapes_of $net] {
        lassign $shape layer - x0 y0 x1 y1
        if {$layer ne "m1" || $y1 < $y - 1e-6} continue
        if {$best eq "" || $y1 - $y0 > [lindex $best 5] - [lindex $best 3]} {set best $shape}
    }
    return $best
}
