# Rail section of the srdff topology: the Q driver, the slave and master in
# one continuous chain, the D inverter and the clock inverters.

proc ::ovrgen::srdff_rail {x params} {
    namespace import -force ::ovrgen::draw::*
    namespace upvar ::ovrgen::template height height
    dict with params {}

    # HEIGHTS
    set yn 0.48         ;# bottom of the rail NMOS
    set yp 3.30         ;# top of the rail PMOS
    set inset 0.09      ;# supply contacts stop short of the channel
    set low 1.44        ;# poly contacts over the NMOS
    set high 2.35       ;# poly contacts under the narrow PMOS
    set jog 1.77        ;# bottom of the poly that crosses a clock pair
    set apart 0.11      ;# contact column to a via on the next gate, 0.365 centre to centre
    set aside 0.10      ;# poly contact moved off its gate
    set stack 0.09      ;# room for a poly contact beside the next gate
    lassign {1.53 1.94 2.35 2.76} t1 t2 t3 t4

    # The poly contacts keep Cnt.e (0.14) from the devices beside them.
    if {$nf_q != 1} {error "this layout draws the Q driver in one finger"}
    foreach name {wn_q wn_qb wn_slave wn_core wn_tgs wn_master wn_tg wn_d wn_clk} {
        if {$yn + [set $name] + 0.22 > $low + 1e-6} {error "$name is [set $name] um, too wide for the poly contacts above it"}
    }
    foreach name {wp_slave wp_core wp_tg wp_d} {
        if {$yp - [set $name] - 0.22 < $high - 1e-6} {error "$name is [set $name] um, too wide for the poly contacts below it"}
    }
    foreach name {wp_q wp_qb wp_tgs wp_master wp_clk} {
        if {$yp - [set $name] - 0.22 < $t2 - 1e-6} {error "$name is [set $name] um, too wide for the poly contacts below it"}
    }

    # STRIPS
    # The slave and master run as one chain. The clocked pairs around s1
    # and m1 take opposite clocks on the NMOS and PMOS, so each pair is
    # crossed over in poly. A contact column beside a gate with a via keeps
    # M1.b from the via's pad (@apart). Other poly contacts move off their
    # gate towards the supply contact next to it, where Metal1 stays out of
    # the middle.
    set chain {
        {c Q} {g q_n @q} {c @rail} {g s1 @qb} {c q_n} {b}
        {c s2} {g s1 @slave} {c @rail} {g s2 @core} {s @stack} {g @a @core} {s @apart} {c s1} {s @apart}
        {g @b @tgs} {s @apart} {c m2} {s @apart} {g m1 @master} {c @rail} {g m2 @core} {s @stack} {g @b @core}
        {s @apart} {c m1} {s @apart} {g @a @tg} {s @apart} {c d_n} {g D @d} {c @rail} {g clkn @clk} {c clkp} {b}
        {c clkn} {g CLK @clk} {c @rail}
    }
    set strips {}
    foreach {side y align rail a b} [list n $yn b VSS clkn clkp p $yp t VDD clkp clkn] {
        set map [list @apart $apart @stack $stack @rail $rail @a $a @b $b]
        foreach size {qb q slave core tgs tg master d clk} {
            lappend map @$size [dict get $params w${side}_$size]
        }
        lappend strips [strip $side $x $y $align [string map $map $chain] $inset]
    }
    lassign $strips nmos pmos

    # SUPPLIES
    foreach c [Get $nmos c.VSS] {
        lassign $c cx y0 y1
        wire m1 VSS $cx 0 $cx [expr {$y0 + 0.1}]
    }
    foreach c [Get $pmos c.VDD] {
        lassign $c cx y0 y1
        wire m1 VDD $cx [expr {$y1 - 0.1}] $cx $height
    }

    # COLUMNS
    foreach net {Q q_n s2 s1 m2 m1 d_n clkn clkp} {
        foreach cn [Get $nmos c.$net] cp [Get $pmos c.$net] {
            wire m1 $net [lindex $cn 0] [expr {[lindex $cn 2] - 0.1}] [lindex $cp 0] [expr {[lindex $cp 1] + 0.1}]
        }
    }

    # SHARED GATES
    foreach net {q_n s1 s2 m1 m2 D CLK} {
        foreach gn [Get $nmos g.$net] gp [Get $pmos g.$net] {Join $gn $gp}
    }
    Join [lindex [Get $nmos g.clkn] end] [lindex [Get $pmos g.clkn] end]

    # CLOCK CROSSINGS
    # In each pair clkn runs from the NMOS gate of one column to the PMOS
    # gate of the other in poly, under the contact column between them, and
    # takes its via on the lowest track. clkp takes a poly contact on each
    # of its gates and joins them on track 4.
    set crossings [list \
        [lindex [Get $nmos g.clkn] 0] [lindex [Get $pmos g.clkn] 0] \
        [lindex [Get $nmos g.clkp] 0] [lindex [Get $pmos g.clkp] 0] clkn clkp \
        [lindex [Get $nmos g.clkn] 1] [lindex [Get $pmos g.clkn] 1] \
        [lindex [Get $nmos g.clkp] 1] [lindex [Get $pmos g.clkp] 1] clkn clkp]
    foreach {lower upper other_lower other_upper poly metal} $crossings {
        Cross $lower $upper $jog
        Contact $poly $lower $low
        Via $poly [Middle $lower] $t1
        Contact $metal $other_lower $low
        Contact $metal $other_upper $high
        wire m1 $metal [Middle $other_lower] $low [Middle $other_lower] $t4
        wire m1 $metal [Middle $other_upper] $high [Middle $other_upper] $t4
        foreach gate [list $other_lower $other_upper] {Via $metal [Middle $gate] $t4}
        # The fill would keep this short island 0.18 from the s1 and m1 wires
        # beside it, so it runs down its gate for M1.d.
        Pad $poly [Middle $lower] 1.10 $t1
    }

    # Q DRIVER AND SLAVE
    # Q lands over s2, where track 5 is free, with its pad flush with the
    # top of the column.
    set x1 [X nmos c.Q]
    Landing Q $x1 [expr {[lindex [Get $pmos c.Q] 0 2] - 0.125}]

    # s1 joins the two gates that it drives in poly, under the q_n and s2
    # columns. Metal2 from the left ends on the first gate, and Metal1 runs
    # from the second to the s1 column, between the clock contacts of the
    # crossed pair.
    set x1 [Beside [lindex [Get $nmos g.q_n] 0] $low q_n $aside]
    wire m1 q_n $x1 $low [X nmos c.q_n] $low
    lassign [Get $nmos g.s1] driver slave
    set xs1 [Beside $driver $t2 s1 -0.115]
    Via s1 $xs1 $t2
    rect poly [lindex $driver 0] [expr {$t2 - 0.065}] [lindex $slave 1] [expr {$t2 + 0.065}]
    set x1 [Beside $slave $t2 s1 $aside]
    wire m1 s1 $x1 $t2 [X nmos c.s1] $t2

    set xs2 [X nmos c.s2]
    set x1 [Beside [lindex [Get $nmos g.s2] 0] $low s2 -0.08]
    wire m1 s2 $xs2 $low $x1 $low
    Via s2 $xs2 $t4

    # MASTER
    set x1 [Beside [lindex [Get $nmos g.m2] 0] 1.50 m2 -0.08]
    wire m1 m2 [X nmos c.m2] 1.50 $x1 1.50
    set gate [lindex [Get $nmos g.m1] 0]
    Contact m1 $gate $t2
    set x0 [Middle $gate]
    set x1 [X nmos c.m1]
    wire m1 m1 $x0 $t2 $x0 $t3
    foreach x [list $x0 $x1] {Via m1 $x $t3}
    wire m2 m1 $x0 $t3 $x1 $t3

    # D AND CLOCK INVERTERS
    # The clock inverters run from the right edge inwards, CLK outermost,
    # so that no clock track passes over CLK. The D and clkn contacts lean
    # towards the VSS contact between them, so they sit at different
    # heights. D stays low enough to keep Cnt.e from the clock PMOS and
    # lands on track 3 above its contact. The clkn via takes the place and
    # size of a landing pad under the D contact, and CLK lands over its own
    # contact, clear of everything above it.
    set xd [Beside [lindex [Get $nmos g.D] 0] $t2 D $aside]
    set x0 [expr {[X nmos g.D] + 0.15}]
    wire m1 D $xd $t2 $xd $t3
    Landing D $x0 $t3
    set xck [Beside [lindex [Get $nmos g.clkn] end] $low clkn -0.115]
    set yck 1.515
    wire m1 clkn $xck 1.20 $xck $low
    ::ovrgen::draw::via1 clkn [expr {[X nmos g.clkn 2] - 0.15}] $yck h
    set x1 [Beside [lindex [Get $nmos g.CLK] 0] $low CLK 0.115]
    set x2 [expr {[X nmos g.CLK] + 0.185}]
    wire m1 CLK $x1 $low $x1 $t2
    Landing CLK $x2 $t2
    Via clkn [X nmos c.clkn] $t1
    Via clkp [X nmos c.clkp] $t4

    # CLOCK TRACKS
    # clkn leaves the lowest track, beside the VDDR track, as soon as it is
    # past the slave's pair, runs on track 2 over the master and drops back
    # to track 1 at the master's pair, under the D pin.
    set x0 [X nmos g.clkn]
    set x1 [expr {([X nmos g.clkp] + [X nmos c.m2]) / 2.0}]
    set x2 [X nmos g.clkn 1]
    set x3 [expr {[X nmos g.clkn 2] - 0.15}]
    wire m2 clkn $x0 $t1 $x1 $t1 $x1 $t2 $x2 $t2 $x2 $t1 [X nmos c.clkn] $t1
    rect m2 [expr {$x3 - 0.145}] [expr {$yck - 0.10}] [expr {$x3 + 0.145}] $t1
    wire m2 clkp $x0 $t4 [X nmos c.clkp] $t4

    return [dict create right [dict get $nmos right] s1 [list $xs1 $t2] s2 [list $xs2 $t4] \
        nmos $nmos pmos $pmos]
}

# Poly from the NMOS gate of one column to the PMOS gate of the next, with
# the crossing at height y.
proc ::ovrgen::Cross {lower upper y} {
    set top [expr {$y + 0.13}]
    ::ovrgen::draw::rect poly [lindex $lower 0] [lindex $lower 3] [lindex $lower 1] $top
    ::ovrgen::draw::rect poly [expr {min([lindex $lower 0], [lindex $upper 0])}] $y \
        [expr {max([lindex $lower 1], [lindex $upper 1])}] $top
    ::ovrgen::draw::rect poly [lindex $upper 0] $y [lindex $upper 1] [lindex $upper 2]
}

# Poly contact of a gate moved off its column by offset, so that it keeps
# its spacing to the poly and Metal1 on its other side. Returns its x.
proc ::ovrgen::Beside {gate y net offset} {
    set x [expr {[Middle $gate] + $offset}]
    ::ovrgen::draw::pcon $net $x $y v
    return $x
}
