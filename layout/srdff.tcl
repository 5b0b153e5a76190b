# Layout of the srdff topology: a transmission-gate master-slave flip-flop on
# the rail, with a scan and retention latch on VDDR in an NWell island.

source [file join $::root layout srdff_rail.tcl]

proc ::ovrgen::srdff {cell params} {
    namespace import -force ::ovrgen::draw::*
    namespace upvar ::ovrgen::template island_nwell_clearance well_clearance \
        vddr_track vddr_track height height site site pin_reach pin_reach
    dict with params {}
    ::ovrgen::metal::reset

    # BANDS
    set yn 0.48         ;# bottom of the rail NMOS, gate to substrate tie
    set yp 3.30         ;# top of the rail PMOS, gate to well tie
    set inset 0.09      ;# rail contacts stop short of the channel
    set yu 1.90         ;# bottom of the NMOS above the island
    set yi 0.70         ;# bottom of the island PMOS
    set ch 1.55         ;# poly contacts under the upper NMOS
    set above 2.92      ;# poly contacts over the upper NMOS
    set bar 3.26        ;# VSS bar of the upper NMOS, under the VDD rail
    set lane0 0.60      ;# Metal1 lane under the scan strip
    set well_gap 0.31   ;# NW.c, NW.d
    set act_gap 0.21    ;# Act.b
    set pc_gap 0.22     ;# poly contact centre to Activ, Cnt.e
    set tap_gap 0.72    ;# room for the island tap between two strips
    set stack 0.09      ;# widens an uncontacted pair of gates, room for a poly contact beside the other gate's end
    set step 0.12       ;# widens a pair of two widths, Act.c and Gat.d
    set edge_pmos 0.65  ;# pSD of an edge PMOS keeps pSD.b from kit neighbours, whose pSD reaches 0.16 past their edge
    lassign [lmap i {0 1 2 3 4} {expr {1.53 + 0.41 * $i}}] t1 t2 t3 t4 t5

    if {$nf_q != 1} {error "this layout draws the Q driver in one finger"}
    foreach name {wn_write1 wn_write2 wn_saved wn_save wn_ret wn_so} {
        if {$yu + [set $name] > $above - $pc_gap + 1e-6} {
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

    # SCAN INPUTS, ON THE RAIL AT THE LEFT EDGE
    set xc $edge_pmos
    set rs_n [strip n $xc $yn b [list {c VSS} [list g RESTORE $wn_local] {c restore_n w}] $inset]
    set rs_p [strip p $xc $yp t [list {c VDD} [list g RESTORE $wp_local] {c restore_n w}] $inset]
    set xc [expr {[dict get $rs_n right] + $act_gap}]
    set si_elements [list {c si_n w} [list g SI @si] {c @rail} [list g si_n @local] {c si_p w}]
    set si_n [strip n $xc $yn b [Sized $si_elements n $params VSS] $inset]
    set si_p [strip p $xc $yp t [Sized $si_elements p $params VDD] $inset]
    set nw [expr {[dict get $si_p right] + $well_gap}]

    # SCAN PATHS
    # w2 sits at the left end and w1 at the right, next to the latch, so
    # that each reaches the restore strip on a track of its own.
    set scan [strip n [expr {$nw + $well_gap}] $yu b [list \
        {c w2} [list g restore_n $wn_write2] [list s $stack] [list g si_p $wn_write2] {c VSS w} \
        [list g si_n $wn_write1] [list s $stack] [list g restore_n $wn_write1] {c w1 w}]]

    # SO DRIVER AND RETENTION LATCH
    # The latch inverters and the SO driver have their PMOS in the island
    # below them. The island keeps NW.b1 from the band of the scan inputs.
    # The SO driver sits at the left end with its output outermost, so that
    # r and r_n start to its right and leave t2 and t3 free over the SO pin.
    set xl [expr {max($nw + $well_clearance + $well_gap, [dict get $scan right] + $act_gap)}]
    set son [strip n $xl $yu b [list {c SO w} [list g r_n $wn_so $l_so] {c VSS w}]]
    set island_pb [strip p $xl $yi b [list {c SO w} [list g r_n $wp_so $l_so] {c VDDR w}]]
    set xs [expr {[dict get $son right] + $tap_gap}]
    set latch [strip n $xs $yu b [list \
        {c r w} [list g r_n $wn_ret $l_ret] {c VSS w} [list g r $wn_ret $l_ret] {c r_n w}]]
    set island_pa [strip p $xs $yi b [list \
        {c r w} [list g r_n $wp_ret $l_ret] {c VDDR w} [list g r $wp_ret $l_ret] {c r_n w}]]
    set island_x0 [expr {$xl - $well_gap}]
    set island_x1 [expr {[dict get $latch right] + $well_gap}]
    rect nwell $island_x0 [lindex $::ovrgen::template::island 0] $island_x1 [lindex $::ovrgen::template::island 1]
    set xtap [expr {([dict get $son right] + $xs) / 2.0}]
    rect nsd [expr {$xtap - 0.15}] 0.77 [expr {$xtap + 0.15}] 1.21
    rect nsc [expr {$xtap - 0.08}] 0.84 [expr {$xtap + 0.08}] 1.14
    rect m1 [expr {$xtap - 0.08}] 0.79 [expr {$xtap + 0.08}] 1.19
    ::ovrgen::metal::record m1 VDDR [expr {$xtap - 0.08}] 0.79 [expr {$xtap + 0.08}] 1.19

    # RESTORE PATHS AND A DEVICES
    # The s2 A device shares the restore strip's w2 contact, so that w2
    # ends there and leaves track 5 free over the save stacks for the A and
    # B pins. The s1 A device sits in the lower row under it, where no
    # island lies, and the two share their gate.
    set restore [strip n [expr {[dict get $latch right] + $act_gap}] $yu b [list \
        {c w1 w} [list g RESTORE $wn_write1] [list s $step] [list g r_n $wn_saved] {c VSS w} \
        [list g r $wn_saved] [list s $step] [list g RESTORE $wn_write2] {c w2 w} \
        [list g A $wn_write2] {c s2 w}]]

    # SAVE STACKS, BESIDE THE SLAVE
    set save [strip n [expr {[dict get $restore right] + $act_gap}] $yu b [list \
        {c r w} [list g B $wn_save] [list s $stack] [list g s2 $wn_save] {c VSS w} [list g s1 $wn_save] \
        [list s $stack] [list g B $wn_save] {c r_n w}]]
    set xa [X restore g.A]
    set lower [strip n [expr {$xa - 0.41 - 0.15}] $yn b [list {c w1 w} [list g A $wn_write1] {c s1 w}]]
    set rail_from [expr {max($island_x1 + $well_clearance, [dict get $save right] + $well_gap)}]

    # RAIL SECTION
    set section [::ovrgen::srdff_rail [expr {$rail_from + $well_gap}] $params]

    set rail [list $rs_n $rs_p $si_n $si_p]
    foreach {n p} [concat $rail [list [dict get $section nmos] [dict get $section pmos]]] {
        if {abs([dict get $n right] - [dict get $p right]) > 0.001} {
            error "the rail NMOS and PMOS strips do not line up"
        }
        set gates_n [lsort -real -index 0 [concat {*}[lmap net [Gates $n] {Get $n g.$net}]]]
        set gates_p [lsort -real -index 0 [concat {*}[lmap net [Gates $p] {Get $p g.$net}]]]
        if {[llength $gates_n] != [llength $gates_p]} {error "the rail NMOS and PMOS strips differ in gates"}
        foreach gn $gates_n gp $gates_p {
            if {abs([lindex $gn 0] - [lindex $gp 0]) > 0.001} {
                error "the rail gates at x [lindex $gn 0] and [lindex $gp 0] do not line up"
            }
        }
        foreach gap [concat [Get $n breaks] [Get $p breaks]] {
            foreach gate $gates_n {
                if {[lindex $gate 1] > [lindex $gap 0] && [lindex $gate 0] < [lindex $gap 1]} {
                    error "the gate at x [lindex $gate 0] falls in a diffusion break"
                }
            }
        }
    }


    # FRAME
    # The pSD around the last PMOS (0.18 past its Activ) keeps pSD.b from kit
    # neighbours whose pSD reaches up to 0.16 past their edge.
    set width [expr {ceil(([dict get $section right] + $edge_pmos) / $site - 1e-6) * $site}]
    frame $width [list [list -1 $nw] [list $rail_from [expr {$width + 1}]]]

    # SUPPLIES
    foreach {strip -} $rail {
        foreach c [Get $strip c.VSS] {
            lassign $c x y0 y1
            wire m1 VSS $x 0 $x [expr {$y0 + 0.1}]
        }
    }
    foreach {- strip} $rail {
        foreach c [Get $strip c.VDD] {
            lassign $c x y0 y1
            wire m1 VDD $x [expr {$y1 - 0.1}] $x $height
        }
    }
    # The latch and SO driver sit over VDDR contacts, so their VSS climbs to
    # a bar under the VDD rail, which drops through the scan strip's VSS.
    set xv [X scan c.VSS]
    wire m1 VSS $xv 0 $xv $bar [X latch c.VSS] $bar
    foreach c [concat [Get $latch c.VSS] [Get $son c.VSS]] {
        lassign $c x y0 y1
        wire m1 VSS $x [expr {$y1 - 0.1}] $x $bar
    }
    foreach strip [list $restore $save] {
        foreach c [Get $strip c.VSS] {
            lassign $c x y0 y1
            wire m1 VSS $x 0 $x [expr {$y0 + 0.1}]
        }
    }
    set track [expr {([lindex $vddr_track 0] + [lindex $vddr_track 1]) / 2.0}]
    rect m2 0 [lindex $vddr_track 0] $width [lindex $vddr_track 1]
    ::ovrgen::metal::record m2 VDDR 0 [lindex $vddr_track 0] $width [lindex $vddr_track 1] 1
    foreach c [concat [Get $island_pb c.VDDR] [list [list $xtap]]] {
        set x [lindex $c 0]
        Via VDDR $x $track
        Pad VDDR $x 0.5 [expr {$track + 0.145}]
    }
    # The latch's VDDR via sits low on the track, clear of the r lane.
    set x [X island_pa c.VDDR]
    Via VDDR $x 0.89
    Pad VDDR $x 0.5 1.035

    # GATES SHARED BY NMOS AND PMOS
    foreach {n p} $rail {
        foreach net [Gates $n] {
            foreach gn [Get $n g.$net] gp [Get $p g.$net] {Join $gn $gp}
        }
    }
    Join [lindex [Get $island_pa g.r_n] 0] [lindex [Get $latch g.r_n] 0]
    Join [lindex [Get $island_pa g.r] 0] [lindex [Get $latch g.r] 0]
    Join [lindex [Get $island_pb g.r_n] 0] [lindex [Get $son g.r_n] 0]
    Join [lindex [Get $lower g.A] 0] [lindex [Get $restore g.A] 0]

    # POLY CONTACTS
    # rail strips
    set top_n [expr {$yn + max($wn_si, $wn_local)}]
    set bottom_p [expr {$yp - max($wp_si, $wp_local)}]
    set mid [expr {($top_n + $bottom_p) / 2.0}]
    if {$bottom_p - $top_n < 2 * $pc_gap} {error "the rail devices leave no room for poly contacts between them"}
    foreach {strip -} $rail {
        foreach net [Gates $strip] {
            foreach g [Get $strip g.$net] {Contact $net $g $mid}
        }
    }
    # COLUMNS BETWEEN NMOS AND PMOS
    foreach {n p} [concat $rail [list $latch $island_pa $son $island_pb]] {
        foreach key [dict keys $n c.*] {
            set net [string range $key 2 end]
            if {$net in {VSS VDD} || ![dict exists $p $key]} continue
            foreach cn [dict get $n $key] {
                foreach cp [dict get $p $key] {
                    if {abs([lindex $cn 0] - [lindex $cp 0]) > 0.001} continue
                    if {[lindex $cn 1] > [lindex $cp 1]} {
                        wire m1 $net [lindex $cp 0] [expr {[lindex $cp 2] - 0.1}] [lindex $cn 0] [expr {[lindex $cn 1] + 0.1}]
                    } else {
                        wire m1 $net [lindex $cn 0] [expr {[lindex $cn 2] - 0.1}] [lindex $cp 0] [expr {[lindex $cp 1] + 0.1}]
                    }
                }
            }
        }
    }

    # SCAN INPUT WIRING
    # si_n joins the first inverter's output column and the second one's
    # gate on t3 and runs on to its scan gate, whose contact sits over the
    # strip. si_p runs on the lowest lane to its scan gate's poly.
    set x0 [X si_n c.si_n]
    set x1 [X si_n g.si_n]
    set x2 [X scan g.si_n]
    wire m1 si_n $x1 $mid $x1 $t3
    Riser si_n [lindex [Get $scan g.si_n] 0] $above $t3 h
    foreach x [list $x0 $x1] {Via si_n $x $t3}
    wire m2 si_n $x0 $t3 $x2 $t3

    # SI lands on t2, between restore_n and si_n. The fill cannot grow its
    # pad past the corner of the si_n via, so the contact runs down instead.
    set x0 [X si_n g.SI]
    wire m1 SI $x0 [expr {$t2 - 0.35}] $x0 $t2
    Landing SI $x0 $t2

    set x0 [X si_n c.si_p]
    set x1 [X scan g.si_p]
    Contact si_p [lindex [Get $scan g.si_p] 0] $lane0
    wire m1 si_p $x0 $lane0 $x1 $lane0

    # restore_n joins its two scan gates on t1.
    set x0 [X rs_n c.restore_n]
    foreach g [Get $scan g.restore_n] {Contact restore_n $g $ch}
    set xs [list $x0 {*}[lmap g [Get $scan g.restore_n] {Middle $g}]]
    foreach x $xs {Via restore_n $x $t1}
    wire m2 restore_n $x0 $t1 [lindex $xs end] $t1

    # RESTORE drops from t4 to its inverter's gate below the VDD contact
    # beside it.
    set xr [X rs_n g.RESTORE]
    set drop 2.55
    wire m1 RESTORE $xr $mid $xr $drop
    Via RESTORE $xr $drop v
    set gates [lmap g [Get $restore g.RESTORE] {Middle $g}]
    foreach g [Get $restore g.RESTORE] {Riser RESTORE $g $above $t4}
    wire m2 RESTORE $xr $drop $xr $t4 [lindex $gates end] $t4

    # w2 runs on t5 from the left end of the scan strip, clear of the bar,
    # to the contact that its restore and A devices share; w1 on t1 from
    # the right end down to the A device in the lower row.
    set xs [list [X scan c.w2] [X restore c.w2]]
    foreach x $xs {
        wire m1 w2 $x 2.5 $x $t5
        Via w2 $x $t5
    }
    wire m2 w2 [lindex $xs 0] $t5 [lindex $xs end] $t5
    # The scan strip's via steps right of its contact, M2.b from the
    # restore_n via beside it.
    set xs [list [X scan c.w1] [X restore c.w1] [X lower c.w1]]
    foreach x [lrange $xs 0 1] {wire m1 w1 $x $t1 $x 2.0}
    wire m1 w1 [lindex $xs 2] 1.0 [lindex $xs 2] $t1
    set xs [lreplace $xs 0 0 [expr {[lindex $xs 0] + 0.105}]]
    foreach x $xs {Via w1 $x $t1}
    wire m2 w1 [lindex $xs 0] $t1 [lindex $xs end] $t1

    # LATCH WIRING
    # r joins its column and the l1 gate on a Metal1 lane over the island
    # and runs on t2 to its restore gate and save contact; r_n on t3 from
    # the SO and l2 gates and its column to its restore gate and save
    # contact.
    set xlr [X latch c.r]
    set xrn [X latch c.r_n]
    set l1 [lindex [Get $latch g.r] 0]
    set l2 [lindex [Get $latch g.r_n] 0]
    set so [lindex [Get $son g.r_n] 0]

    set lane_r 1.30
    Contact r $l1 $lane_r h
    wire m1 r $xlr $lane_r [Middle $l1] $lane_r
    Via r $xlr $t2
    Riser r [lindex [Get $restore g.r] 0] $ch $t2
    set xsave [X save c.r]
    Via r $xsave $t2
    wire m2 r $xlr $t2 $xsave $t2

    foreach gate [list $l2 $so] {
        Contact r_n $gate $t3
        Via r_n [Middle $gate] $t3
        Pad r_n [Middle $gate] $t3 [expr {$t3 + 0.29}]
    }
    wire m1 r_n $xrn 2.1 $xrn $t3
    Via r_n $xrn $t3
    Riser r_n [lindex [Get $restore g.r_n] 0] $ch $t3
    set xsave [X save c.r_n]
    Via r_n $xsave $t3
    wire m2 r_n [Middle $so] $t3 $xsave $t3

    # SO lands just west of its column, where t2 and t3 are free. The pad
    # keeps its Metal2 0.21 from the r_n via on the SO gate and its Metal1
    # clear of the w1 column.
    Landing SO [expr {[X son c.SO] - 0.095}] 2.10

    # SLAVE NODES
    # s1 runs on t2 from its save gate to the rail section, and on t1 from
    # the lower A device, which steps up before the rail section. s2 runs on
    # t4 from its A contact and save gate.
    set x0 [Riser s1 [lindex [Get $save g.s1] 0] $ch $t2]
    lassign [dict get $section s1] x1 y
    wire m2 s1 $x0 $t2 $x1 $y
    set x0 [X lower c.s1]
    set xj [expr {[dict get $save right] + $well_gap}]
    wire m1 s1 $x0 1.0 $x0 $t1
    Via s1 $x0 $t1
    wire m2 s1 $x0 $t1 $xj $t1 $xj $t2

    Riser s2 [lindex [Get $save g.s2] 0] $ch $t4
    set x0 [X restore c.s2]
    Via s2 $x0 $t4
    lassign [dict get $section s2] x1 y
    wire m2 s2 $x0 $t4 $x1 $y

    # A takes its contact on the shared column, between the lower row's
    # vias, and climbs between the upper row's columns to land on t5 east of
    # the w2 via, where the router's Metal2 can leave upwards. The pad sits
    # 0.02 high to keep M1.b from the s2 via's pad.
    Contact A [lindex [Get $lower g.A] 0] $ch
    wire m1 A $xa $ch $xa $t5
    Landing A [expr {$xa + 0.10}] [expr {$t5 + 0.02}]

    # B joins its two gates high over the save stacks, clear of the s2 via
    # on t4 between them, and lands on that lane over t5. As on A, the pad
    # sits 0.02 above the track, so that the router's Via1 keeps M2.b from
    # s2 on t4.
    set high 3.165
    set xs [lmap g [Get $save g.B] {Middle $g}]
    foreach g [Get $save g.B] {Contact B $g $high h}
    wire m1 B [lindex $xs 0] $high [lindex $xs end] $high
    Landing B [X save c.VSS] [expr {$t5 + 0.02}]

    ::ovrgen::metal::fill_area 0.09
    set failed {}

    # PINS
    foreach {net class use} {CLK input signal D input signal SI input signal A input signal \
            B input signal RESTORE input signal Q output signal SO output signal} {
        set shape [Reaching $net $pin_reach]
        if {$shape eq ""} {
            lappend failed "pin $net has no Metal1 that reaches y $pin_reach"
            continue
        }
        pin $net m1 {*}[lrange $shape 2 5] $class $use
    }
    pin VDD m1 0 {*}[lindex $::ovrgen::template::vdd_rail 0] $width [lindex $::ovrgen::template::vdd_rail 1] inout power
    pin VDDR m2 0 [lindex $vddr_track 0] $width [lindex $vddr_track 1] inout power
    pin VSS m1 0 [lindex $::ovrgen::template::vss_rail 0] $width [lindex $::ovrgen::template::vss_rail 1] inout ground

    if {[info exists ::env(OVRGEN_DUMP)]} {
        foreach name {rs_n rs_p si_n si_p scan latch island_pa son island_pb restore save lower section} {
            puts "DUMP $name [set $name]"
        }
        puts "DUMP width $width nw $nw rail_from $rail_from island $island_x0 $island_x1"
    }
    if {$failed ne ""} {error [join $failed "; "]}
}

# Strip elements with @local, @si and @rail replaced for one side.
proc ::ovrgen::Sized {elements side params rail} {
    set map [list @local [dict get $params w${side}_local] @si [dict get $params w${side}_si] @rail $rail]
    return [string map $map $elements]
}
