# Layout of the srdff topology: a transmission-gate master-slave flip-flop on
# the rail, with a scan and retention latch on VDDR in an NWell island.

proc ::ovrgen::srdff {cell params} {
    namespace import -force ::ovrgen::draw::*
    namespace upvar ::ovrgen::template island island site site \
        island_edge_clearance edge_clearance island_nwell_clearance well_clearance
    dict with params {}

    # BANDS
    set yn 0.48         ;# bottom of the rail NMOS
    set yp 3.30         ;# top of the rail PMOS
    set yu 1.90         ;# bottom of the NMOS above the island
    set yi 0.70         ;# bottom of the island PMOS
    set well_gap 0.31   ;# NW.c, NW.d
    set act_gap 0.21    ;# Act.b
    if {max($wn_write, $wn_save, $wn_ret, $wn_so, $wn_inv) > 1.18} {
        error "NMOS above the island must be at most 1.18 um wide"
    }

    # WRITE NETWORK, RESTORE PATHS AND A
    set x0 0.61
    set restore [strip n $x0 $yu b [list \
        {c s2} [list g A $wn_write] {c w2} [list g RESTORE $wn_write] [list g r_n $wn_write] \
        {c VSS} [list g r $wn_write] [list g RESTORE $wn_write] {c w1} [list g A $wn_write] {c s1}]]

    # RETENTION LATCH, SAVE STACKS AND SO
    set xl [expr {[dict get $restore right] + $act_gap}]
    set latch [strip n $xl $yu b [list \
        {c SO} [list g r_n $wn_so] {c VSS} [list g r_n $wn_ret $l_ret] {c r} \
        [list g B $wn_save] [list g s1 $wn_save] {c VSS} [list g s2 $wn_save] [list g B $wn_save] \
        {c r_n} [list g r $wn_ret $l_ret] {c VSS}]]
    set island_pa [strip p $xl $yi b [list \
        {c SO} [list g r_n $wp_so] {c VDDR} [list g r_n $wp_ret $l_ret] {c r}]]
    set xb [expr {[lindex [dict get $latch c.r_n] 0 0] - 0.15}]
    set island_pb [strip p $xb $yi b [list {c r_n} [list g r $wp_ret $l_ret] {c VDDR}]]
    set xtap [lindex [dict get $latch c.VSS] 1 0]
    rect nsd [expr {$xtap - 0.15}] 0.77 [expr {$xtap + 0.15}] 1.21
    rect nsc [expr {$xtap - 0.08}] 0.84 [expr {$xtap + 0.08}] 1.14
    rect m1 [expr {$xtap - 0.08}] 0.79 [expr {$xtap + 0.08}] 1.19
    set island_x0 [expr {$xl - $well_gap}]
    set island_x1 [expr {[dict get $latch right] + $well_gap}]
    if {$island_x0 < $edge_clearance} {error "the island is closer than $edge_clearance to the cell edge"}
    rect nwell $island_x0 [lindex $island 0] $island_x1 [lindex $island 1]
    set band_from [expr {$island_x1 + $well_clearance}]

    # SCAN PATHS
    set xs [expr {$island_x1 + $well_gap}]
    set scan [strip n $xs $yn b [list \
        {c w2} [list g restore_n $wn_write] [list g si_n $wn_write] {c VSS} \
        [list g SI $wn_write] [list g restore_n $wn_write] {c w1}]]

    # SI_N AND RESTORE_N INVERTERS
    set xc [expr {max([dict get $scan right] + $act_gap, $band_from + $well_gap)}]
    set inv_n [strip n $xc $yn b [list {c si_n} [list g SI $wn_inv] {c VSS} [list g RESTORE $wn_inv] {c restore_n}]]
    set inv_p [strip p $xc $yp t [list {c si_n} [list g SI $wp_inv] {c VDD} [list g RESTORE $wp_inv] {c restore_n}]]

    # Q DRIVER
    set xc [expr {[dict get $inv_n right] + $act_gap}]
    set qn {{c VSS}}
    set qp {{c VDD}}
    for {set i 0} {$i < $nf_q} {incr i} {
        set end [expr {$i % 2 ? "VSS" : "Q"}]
        lappend qn [list g s1 [expr {$wn_q / $nf_q}]] [list c $end]
        lappend qp [list g s1 [expr {$wp_q / $nf_q}]] [list c [string map {VSS VDD} $end]]
    }
    set q_n [strip n $xc $yn b $qn]
    set q_p [strip p $xc $yp t $qp]

    # MASTER AND SLAVE
    set xc [expr {[dict get $q_n right] + $act_gap}]
    set ms_n [strip n $xc $yn b [list \
        {c s2} [list g s1 $wn_core] {c VSS} [list g s2 $wn_core] [list g clkn $wn_core] {c s1} \
        [list g clkp $wn_tg] {c m2} [list g m1 $wn_core] {c VSS} [list g m2 $wn_core] \
        [list g clkp $wn_core] {c m1} [list g clkn $wn_tg] {c D}]]
    set ms_p [strip p $xc $yp t [list \
        {c s2} [list g s1 $wp_core] {c VDD} [list g s2 $wp_core] [list g clkp $wp_core] {c s1} \
        [list g clkn $wp_tg] {c m2} [list g m1 $wp_core] {c VDD} [list g m2 $wp_core] \
        [list g clkn $wp_core] {c m1} [list g clkp $wp_tg] {c D}]]

    # CLOCK INVERTERS
    set xc [expr {[dict get $ms_n right] + $act_gap}]
    set ck_n [strip n $xc $yn b [list {c clkp} [list g clkn $wn_clk] {c VSS} [list g CLK $wn_clk] {c clkn}]]
    set ck_p [strip p $xc $yp t [list {c clkp} [list g clkn $wp_clk] {c VDD} [list g CLK $wp_clk] {c clkn}]]

    # FRAME
    set right [expr {[dict get $ck_n right] + 0.15}]
    set width [expr {ceil($right / $site - 1e-6) * $site}]
    frame $width $band_from
    if {[info exists ::env(OVRGEN_DUMP)]} {
        foreach name {restore latch island_pa island_pb scan inv_n inv_p q_n q_p ms_n ms_p ck_n ck_p} {
            puts "DUMP $name [set $name]"
        }
        puts "DUMP width $width band_from $band_from island $island_x0 $island_x1"
    }
}
