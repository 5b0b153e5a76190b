# Layout of the srdff topology: a transmission-gate master-slave flip-flop on
# the rail, with a scan and retention latch on VDDR in an NWell island.

proc ::ovrgen::srdff {cell params} {
    namespace import -force ::ovrgen::draw::*
    namespace upvar ::ovrgen::template island_edge_clearance edge_clearance \
        island_nwell_clearance well_clearance vddr_track vddr_track \
        height height site site pin_reach pin_reach
    dict with params {}
    ::ovrgen::metal::reset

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
    # The latch comes first, with its island at the edge clearance, so that r
    # and r_n stay out of the nets that run to the rail devices. Its two
    # inverters sit side by side around one VSS contact, and every contact is
    # wide, so that each column holds a Metal1 lane or a via for the wiring
    # drawn below.
    set save_gap 0.19   ;# B to s1, room for two vias side by side
    set xlr [expr {$edge_clearance + $well_gap + 0.15}]
    set xl [expr {$xlr - 0.15 - 2 * 0.41 - (0.13 + 0.18 + $stack)}]
    set latch [strip n $xl $yu b [list \
        {c VSS w} [list g s2 $wn_save] [list s $stack] [list g B $wn_save] {c r w} \
        [list g r_n $wn_ret $l_ret] {c VSS w} [list g r $wn_ret $l_ret] {c r_n w} \
        [list g B $wn_save] [list s $save_gap] [list g s1 $wn_save] {c VSS w} \
        [list g r_n $wn_so $l_so] {c SO w}]]
    set xlr [lindex [Get $latch c.r] 0 0]
    set xrn [lindex [Get $latch c.r_n] 0 0]
    set island_pa [strip p [expr {$xlr - 0.15}] $yi b [list \
        {c r w} [list g r_n $wp_ret $l_ret] {c VDDR w} [list g r $wp_ret $l_ret] {c r_n w}]]
    set xv [lindex [Get $latch c.VSS] 2 0]
    set island_pb [strip p [expr {$xv - 0.15}] $yi b [list {c VDDR w} [list g r_n $wp_so $l_so] {c SO w}]]
    foreach {strip net index} [list $island_pa r_n 0 $island_pa r 0 $island_pb r_n 1] {
        if {abs([lindex [Get $strip g.$net] 0 0] - [lindex [Get $latch g.$net] $index 0]) > 0.001} {
            error "the island PMOS of the latch do not line up with its NMOS"
        }
    }
    set island_x0 [expr {$xlr - 0.15 - $well_gap}]
    set island_x1 [expr {[dict get $latch right] + $well_gap}]
    if {$island_x0 < $edge_clearance - 0.001} {error "the island starts [format %.3f $island_x0] from the left edge"}
    rect nwell $island_x0 [lindex $::ovrgen::template::island 0] $island_x1 [lindex $::ovrgen::template::island 1]

    # island tap, between the two island strips
    set xtap [expr {([dict get $island_pa right] + $xv - 0.15) / 2.0}]
    rect nsd [expr {$xtap - 0.15}] 0.77 [expr {$xtap + 0.15}] 1.21
    rect nsc [expr {$xtap - 0.08}] 0.84 [expr {$xtap + 0.08}] 1.14
    rect m1 [expr {$xtap - 0.08}] 0.79 [expr {$xtap + 0.08}] 1.19
    ::ovrgen::metal::record m1 VDDR [expr {$xtap - 0.08}] 0.79 [expr {$xtap + 0.08}] 1.19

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

    # RESTORE INVERTER
    set xc [expr {[dict get $si_n right] + $act_gap}]
    set rs_n [strip n $xc $yn b [list {c restore_n w} [list g RESTORE $wn_local] {c VSS}] $inset]
    set rs_p [strip p $xc $yp t [list {c restore_n w} [list g RESTORE $wp_local] {c VDD}] $inset]

    # Q DRIVER
    set xc [expr {[dict get $rs_n right] + $act_gap}]
    set q_n [strip n $xc $yn b [list {c q_n w} [list g s1 $wn_qb] {c VSS} [list g q_n $wn_q] {c Q w}] $inset]
    set q_p [strip p $xc $yp t [list {c q_n w} [list g s1 $wp_qb] {c VDD} [list g q_n $wp_q] {c Q w}] $inset]

    # CLOCK INVERTERS
    set xc [expr {[dict get $q_n right] + $act_gap}]
    set ck_n [strip n $xc $yn b [list {c clkp w} [list g clkn $wn_clk] {c VSS} [list g CLK $wn_clk] {c clkn w}] $inset]
    set ck_p [strip p $xc $yp t [list {c clkp w} [list g clkn $wp_clk] {c VDD} [list g CLK $wp_clk] {c clkn w}] $inset]

    # SLAVE AND MASTER
    # Every gate column carries one net on both sides, so that it takes a
    # single poly contact. The PMOS and NMOS chains break in different
    # places, and a side without a break spans it with a longer contact gap.
    set span [expr {2 * 0.15 + $act_gap}]
    set lane [expr {0.41 - 0.255}]     ;# a wide contact over a normal one
    set apart 0.12      ;# clkp and m1 vias side by side on one track
    set xc [expr {[dict get $ck_n right] + $act_gap}]
    set core_n [strip n $xc $yn b [list \
        {c s2 w} [list g s1 $wn_slave] {c VSS} [list g s2 $wn_core] {c fsn} [list s [expr {$span + $lane}]] \
        [list g clkn $wn_core] {c s1 w} [list g clkp $wn_tgs] {c m2} {b} {c VSS} \
        [list g m2 $wn_core] {c fmn} [list s [expr {$span + $lane}]] [list g clkp $wn_core] [list s $apart] {c m1 w} \
        [list g clkn $wn_tg] {c d_n w} {b} {c m2 w} [list g m1 $wn_master] {c VSS} \
        [list g D $wn_d] {c d_n w}] $inset]
    set core_p [strip p $xc $yp t [list \
        {c s2 w} [list g s1 $wp_slave] {c VDD} [list g s2 $wp_core] {c fsp} {b} {c m2 w} \
        [list g clkn $wp_tgs] {c s1 w} [list g clkp $wp_core] {c fsp} {b} {c VDD} \
        [list g m2 $wp_core] {c fmp} {b} {c d_n w} [list g clkp $wp_tg] [list s $apart] {c m1 w} \
        [list g clkn $wp_core] {c fmp w} {b} {c m2 w} [list g m1 $wp_master] {c VDD} \
        [list g D $wp_d] {c d_n w}] $inset]

    set rail [list $si_n $si_p $rs_n $rs_p $q_n $q_p $ck_n $ck_p $core_n $core_p]
    foreach {n p} $rail {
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
    set width [expr {ceil(([dict get $core_n right] + 0.18 + 0.31 + 0.16) / $site - 1e-6) * $site}]
    frame $width $band_from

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
    # The upper NMOS reach VSS through a bar under the VDD rail and a drop at
    # the left edge, where nothing else is drawn.
    set left 0.35
    wire m1 VSS $left 0 $left $bar [lindex [Get $scan c.VSS] end 0] $bar
    foreach strip [list $restore $latch $scan] {
        foreach c [Get $strip c.VSS] {
            lassign $c x y0 y1
            wire m1 VSS $x [expr {$y1 - 0.1}] $x $bar
        }
    }
    set track [expr {([lindex $vddr_track 0] + [lindex $vddr_track 1]) / 2.0}]
    rect m2 0 [lindex $vddr_track 0] $width [lindex $vddr_track 1]
    ::ovrgen::metal::record m2 VDDR 0 [lindex $vddr_track 0] $width [lindex $vddr_track 1] 1
    foreach c [concat [Get $island_pa c.VDDR] [Get $island_pb c.VDDR] [list [list $xtap]]] {
        set x [lindex $c 0]
        Via VDDR $x $track
        Pad VDDR $x 0.5 [expr {$track + 0.145}]
    }

    # GATES SHARED BY NMOS AND PMOS
    foreach {n p} $rail {
        foreach net [Gates $n] {
            foreach gn [Get $n g.$net] gp [Get $p g.$net] {Join $gn $gp}
        }
    }
    Join [lindex [Get $island_pa g.r_n] 0] [lindex [Get $latch g.r_n] 0]
    Join [lindex [Get $island_pa g.r] 0] [lindex [Get $latch g.r] 0]
    Join [lindex [Get $island_pb g.r_n] 0] [lindex [Get $latch g.r_n] 1]

    # POLY CONTACTS
    # Restore and scan paths take theirs under the strip. The gates of A on
    # the right and of si_p run on in poly down to the lowest Metal1 lane
    # (see WIRING RIGHT OF THE LATCH), so that the lane above passes over
    # them.
    lassign {0.60 1.00} lane0 lane1
    lassign [Get $restore g.A] ga2 ga1
    Contact A $ga2 $ch
    Contact A $ga1 $lane0
    foreach net {RESTORE r r_n} {
        foreach g [Get $restore g.$net] {Contact $net $g $ch}
    }
    foreach net {restore_n si_n} {
        foreach g [Get $scan g.$net] {Contact $net $g $ch}
    }
    Contact si_p [lindex [Get $scan g.si_p] 0] $lane0

    # rail strips
    set top_n [expr {$yn + max($wn_si, $wn_local, $wn_qb, $wn_q, $wn_clk)}]
    set bottom_p [expr {$yp - max($wp_si, $wp_local, $wp_qb, $wp_q, $wp_clk)}]
    set mid [expr {($top_n + $bottom_p) / 2.0}]
    if {$bottom_p - $top_n < 2 * $pc_gap} {error "the rail devices leave no room for poly contacts between them"}
    foreach {strip -} [lrange $rail 0 end-2] {
        foreach net [Gates $strip] {
            foreach g [Get $strip g.$net] {Contact $net $g $mid}
        }
    }
    # The core's poly contacts sit high, so that NMOS nets can reach Metal2
    # under them.
    set top_n [expr {$yn + max($wn_d, $wn_tg, $wn_core, $wn_master, $wn_tgs, $wn_slave)}]
    set bottom_p [expr {$yp - max($wp_d, $wp_tg, $wp_core, $wp_master, $wp_tgs, $wp_slave)}]
    set row [expr {$bottom_p - $pc_gap}]
    if {$row - $pc_gap < $top_n} {error "the core devices leave no room for poly contacts between them"}
    foreach net [Gates $core_n] {
        foreach g [Get $core_n g.$net] {Contact $net $g $row}
    }

    # CORE WIRING
    # Five Metal2 tracks, t1 to t5, run through the whole cell at via pitch,
    # the lowest clear of the VDDR track. The nets local to the core and the
    # clocks are drawn on them here; s1 and s2 come in from the left (see
    # WIRING RIGHT OF THE LATCH).
    lassign [lmap i {0 1 2 3 4} {expr {1.53 + 0.41 * $i}}] t1 t2 t3 t4 t5
    foreach net {fsp fmp} {
        lassign [Get $core_p c.$net] a b
        Via $net [lindex $a 0] $t5
        Via $net [lindex $b 0] $t5
        wire m2 $net [lindex $a 0] $t5 [lindex $b 0] $t5
    }

    lassign [Get $core_p c.d_n] dp column
    set dn [lindex [Get $core_n c.d_n] 0]
    wire m1 d_n [lindex $dp 0] [expr {[lindex $dp 1] + 0.1}] [lindex $dp 0] $t1
    wire m1 d_n [lindex $dn 0] [expr {[lindex $dn 2] - 0.1}] [lindex $dn 0] $t1
    foreach c [list $dp $dn $column] {Via d_n [lindex $c 0] $t1}
    wire m2 d_n [lindex $dp 0] $t1 [lindex $column 0] $t1

    # s1 and s2 come in from the left (see WIRING RIGHT OF THE LATCH) to
    # the s1 gate and the s2 PMOS contact.
    set gate [X core_n g.s2]
    set x0 [X core_n c.s2]
    wire m1 s2 $gate $row $gate $t1
    Via s2 $x0 $t1
    Via s2 $gate $t1
    wire m2 s2 $x0 $t1 $gate $t1

    set gate [X core_n g.s1]
    set x0 [X core_n c.s1]
    Via s1 $gate $t2
    Via s1 $x0 $t2
    wire m2 s1 $gate $t2 $x0 $t2

    set mp [lindex [Get $core_p c.m2] 0]
    set mn [lindex [Get $core_n c.m2] 0]
    set gate [X core_n g.m2]
    set column [X core_p c.m2 end]
    wire m1 m2 [lindex $mp 0] [expr {[lindex $mp 1] + 0.1}] [lindex $mp 0] $t1
    wire m1 m2 [lindex $mn 0] [expr {[lindex $mn 2] - 0.1}] [lindex $mn 0] $t1
    wire m1 m2 $gate $row $gate $t1
    foreach x [list [lindex $mp 0] [lindex $mn 0] $gate] {Via m2 $x $t1}
    wire m2 m2 [lindex $mp 0] $t1 $gate $t1
    Via m2 $gate $t2
    Pad m2 $gate $t1 $t2
    Via m2 $column $t2
    wire m2 m2 $gate $t2 $column $t2

    set x0 [X core_n c.m1]
    set x1 [X core_n g.m1]
    wire m1 m1 $x1 $row $x1 $t3
    Via m1 $x0 $t3
    Via m1 $x1 $t3
    wire m2 m1 $x0 $t3 $x1 $t3

    foreach {net y} [list clkp $t3 clkn $t4] {
        set xs {}
        foreach gate [Get $core_n g.$net] {
            set x [Middle $gate]
            wire m1 $net $x $row $x $y
            Via $net $x $y
            lappend xs $x
        }
        wire m2 $net [lindex $xs 0] $y [lindex $xs end] $y
    }

    # The clock inverters drive the core taps straight along their tracks.
    # The clkn gate beside them takes its via on the lowest track, below
    # the VDD contact next to it.
    set x [X ck_n c.clkp]
    Via clkp $x $t3
    wire m2 clkp $x $t3 [X core_n g.clkp] $t3
    set x [X ck_n c.clkn]
    set gate [X ck_n g.clkn]
    wire m1 clkn $gate $mid $gate $t1
    Via clkn $gate $t1
    Via clkn $x $t1
    Via clkn $x $t4
    wire m2 clkn $gate $t1 $x $t1
    wire m2 clkn $x $t4 [X core_n g.clkn] $t4

    # COLUMNS BETWEEN NMOS AND PMOS
    foreach {n p} $rail {
        foreach key [dict keys $n c.*] {
            set net [string range $key 2 end]
            if {$net in {VSS VDD} || ![dict exists $p $key]} continue
            foreach cn [dict get $n $key] {
                foreach cp [dict get $p $key] {
                    if {abs([lindex $cn 0] - [lindex $cp 0]) > 0.001} continue
                    wire m1 $net [lindex $cn 0] [expr {[lindex $cn 2] - 0.1}] [lindex $cp 0] [expr {[lindex $cp 1] + 0.1}]
                }
            }
        }
    }
    foreach net {SO r r_n} {
        set cn [lindex [Get $latch c.$net] 0]
        set cp [lindex [concat [Get $island_pa c.$net] [Get $island_pb c.$net]] 0]
        wire m1 $net [lindex $cp 0] [expr {[lindex $cp 2] - 0.1}] [lindex $cn 0] [expr {[lindex $cn 1] + 0.1}]
    }

    # LATCH WIRING
    # r, s1, r_n and s2 leave the latch to the right on tracks t1 to t4, s2
    # on t4, from where it climbs to t5 over every net that drops to a gate
    # in the band. B joins its two gates on Metal2 left of s1.
    set above [expr {$yu + $wn_save + $pc_gap}]
    lassign [Get $latch g.r_n] l2 so
    set l1 [lindex [Get $latch g.r] 0]
    lassign [Get $latch g.B] b2 b1
    set gs2 [lindex [Get $latch g.s2] 0]
    set gs1 [lindex [Get $latch g.s1] 0]

    Via r $xlr $t1
    Contact r $l1 $t1
    Via r [Middle $l1] $t1
    Pad r [Middle $l1] 1.12 $t1

    Contact s2 $gs2 $ch
    wire m1 s2 [Middle $gs2] $ch [Middle $gs2] $t4
    Via s2 [Middle $gs2] $t4

    foreach gate [list $l2 $so] {
        Contact r_n $gate $t3
        Via r_n [Middle $gate] $t3
        Pad r_n [Middle $gate] $t3 [expr {$t3 + 0.29}]
    }
    wire m1 r_n $xrn 2.1 $xrn $t3
    Via r_n $xrn $t3

    Contact s1 $gs1 $ch
    wire m1 s1 [Middle $gs1] $ch [Middle $gs1] $t2
    Via s1 [Middle $gs1] $t2

    foreach gate [list $b2 $b1] {
        Contact B $gate $above
        wire m1 B [Middle $gate] $above [Middle $gate] $t2
        Via B [Middle $gate] $t2
    }
    wire m2 B [Middle $b2] $t2 [Middle $b1] $t2

    # WIRING RIGHT OF THE LATCH
    # Every net between the latch and the core is drawn here, on the five
    # tracks and on two Metal1 lanes under the restore and scan strips,
    # where no devices lie. s1 runs through on track 2 and s2 on track 5;
    # the lower lane holds A and then si_p, the upper one w2; the other
    # tracks hold the rest, each net over the stretch that it spans:
    #   track 1  r from the latch, restore_n to the band, q_n
    #   track 3  r_n from the latch, w1, si_n to the band
    #   track 4  s2 from the latch, RESTORE to the band

    # r and r_n end on their gates in the restore strip.
    set x [X restore g.r]
    wire m2 r $xlr $t1 $x $t1
    Via r $x $t1
    set x [X restore g.r_n]
    wire m2 r_n [Middle $l2] $t3 $x $t3
    wire m1 r_n $x $ch $x $t3
    Via r_n $x $t3

    # s1 takes the restore strip's contact, then the Q driver's gate, and
    # ends on the core's s1 gate, where the core wiring goes on.
    set xq [X q_n g.s1]
    foreach x [list [X restore c.s1] $xq] {Via s1 $x $t2}
    wire m2 s1 [Middle $gs1] $t2 [X core_n g.s1] $t2
    wire m1 s1 $xq $mid $xq $t2

    # s2 takes the restore strip's contact and climbs to the top track,
    # which ends on the core's s2 PMOS contact.
    set x [X restore c.s2]
    wire m2 s2 [Middle $gs2] $t4 $x $t4
    wire m1 s2 $x [expr {$yu + 0.1}] $x $t4
    Via s2 $x $t4
    set xs2 [X core_p c.s2]
    wire m2 s2 $x $t4 $x $t5 $xs2 $t5
    Via s2 $xs2 $t5

    # A joins its two gates on the lowest lane; the left one carries the pin.
    set x0 [Middle $ga2]
    set x1 [Middle $ga1]
    wire m1 A $x0 $ch $x0 $lane0 $x1 $lane0

    # w2 runs on the lane above A, under every gate between its contacts.
    set x0 [X restore c.w2]
    set x1 [X scan c.w2]
    wire m1 w2 $x0 [expr {$yu + 0.1}] $x0 $lane1 $x1 $lane1 $x1 [expr {$yu + 0.1}]

    # RESTORE climbs from both gates to track 4 and drops to its gate in
    # the band below the VDD contact beside it.
    set x0 [X restore g.RESTORE 0]
    set x1 [X restore g.RESTORE 1]
    foreach x [list $x0 $x1] {
        wire m1 RESTORE $x $ch $x $t4
        Via RESTORE $x $t4
    }
    set xr [X rs_n g.RESTORE]
    set drop 2.55
    wire m2 RESTORE $x0 $t4 $xr $t4 $xr $drop
    wire m1 RESTORE $xr $mid $xr $drop
    Via RESTORE $xr $drop v

    # w1 joins the restore and scan strips on track 3.
    set x0 [X restore c.w1]
    set x1 [X scan c.w1]
    foreach x [list $x0 $x1] {Via w1 $x $t3}
    wire m2 w1 $x0 $t3 $x1 $t3

    # restore_n joins its two gates on track 1 and ends on the RESTORE
    # inverter's output.
    set x0 [X scan g.restore_n 0]
    set x1 [X scan g.restore_n 1]
    set x2 [X rs_n c.restore_n]
    foreach x [list $x0 $x1 $x2] {Via restore_n $x $t1}
    wire m2 restore_n $x0 $t1 $x2 $t1

    # si_n runs on track 3 from its scan gate to the second SI inverter's
    # gate and the first one's output.
    set x0 [X scan g.si_n]
    set x1 [X si_n g.si_n]
    set x2 [X si_n c.si_n]
    wire m1 si_n $x0 $ch $x0 $t3
    wire m1 si_n $x1 $mid $x1 $t3
    foreach x [list $x0 $x1 $x2] {Via si_n $x $t3}
    wire m2 si_n $x0 $t3 $x2 $t3

    # si_p runs on the lowest lane from its scan gate to its inverter's
    # output column.
    set x0 [X scan g.si_p]
    set x1 [X si_n c.si_p]
    wire m1 si_p $x0 $lane0 $x1 $lane0

    # q_n joins the Q driver's input column to its output gate on track 1.
    set x0 [X q_n c.q_n]
    set x1 [X q_n g.q_n]
    wire m1 q_n $x1 $mid $x1 $t1
    foreach x [list $x0 $x1] {Via q_n $x $t1}
    wire m2 q_n $x0 $t1 $x1 $t1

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
        foreach name {restore latch island_pa island_pb scan si_n si_p rs_n rs_p q_n q_p ck_n ck_p core_n core_p} {
            puts "DUMP $name [set $name]"
        }
        puts "DUMP width $width band_from $band_from island $island_x0 $island_x1"
    }
    if {$failed ne ""} {error [join $failed "; "]}
}

# The x of a strip's contact or the middle of its gate, for element i of a
# key (c.NET or g.NET) of the strip in the caller's variable strip.
proc ::ovrgen::X {strip key {i 0}} {
    upvar 1 $strip s
    set c [lindex [Get $s $key] $i]
    if {[llength $c] == 4} {return [Middle $c]}
    return [lindex $c 0]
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

# Strip elements with @local, @si and @rail replaced for one side.
proc ::ovrgen::Sized {elements side params rail} {
    set map [list @local [dict get $params w${side}_local] @si [dict get $params w${side}_si] @rail $rail]
    return [string map $map $elements]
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

# Via1 with its Metal1 pad upright and its Metal2 pad along dir (h or v).
proc ::ovrgen::Via {net x y {dir h}} {
    ::ovrgen::draw::via1 $net $x $y v $dir
}

# Poly contact on a gate at height y.
proc ::ovrgen::Contact {net gate y} {
    lassign $gate x0 x1 y0 y1
    if {$y > $y1} {
        ::ovrgen::draw::rect poly $x0 $y1 $x1 $y
    } else {
        ::ovrgen::draw::rect poly $x0 $y $x1 $y0
    }
    ::ovrgen::draw::pcon $net [expr {($x0 + $x1) / 2.0}] $y v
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
