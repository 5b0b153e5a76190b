package require tcltest 2.5

namespace eval ::ovrgen_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests ovrgen]

    lappend ::auto_path [file join $root lib]
    package require ovrgen

    file delete -force $work
    file mkdir $work

    # SANDBOX ROOTS

    # bin/ovrgen finds its repository root from its own place, so each case
    # runs in a copy of bin, lib and topologies with its own cells.
    proc sandbox {name cells {topologies {}} {layout {}}} {
        variable root
        variable cases
        variable work
        set copy [file join $work $name root]
        file delete -force [file join $work $name]
        foreach folder {bin lib/ovrgen topologies cells} {
            file mkdir [file join $copy $folder]
        }
        file copy [file join $root bin ovrgen] [file join $copy bin]
        foreach file [glob -directory [file join $root lib ovrgen] *.tcl] {
            file copy $file [file join $copy lib ovrgen]
        }
        foreach file [glob -directory [file join $root topologies] srdff.*] {
            file copy $file [file join $copy topologies]
        }
        foreach {cell case} $cells {
            file copy [file join $cases $case] [file join $copy cells $cell.sch]
        }
        foreach {target case} $topologies {
            file copy [file join $cases $case] [file join $copy topologies $target]
        }
        if {$layout ne ""} {
            file mkdir [file join $copy layout]
            file copy [file join $cases $layout] [file join $copy layout build.tcl]
        }
        return $copy
    }

    proc ovrgen {root args} {
        variable work
        set out [file join $work stdout.txt]
        set err [file join $work stderr.txt]
        set status 0
        if {[catch {exec [file join $root bin ovrgen] {*}$args > $out 2> $err} message options]} {
            lassign [dict get $options -errorcode] kind - status
            if {$kind ne "CHILDSTATUS"} {
                error $message
            }
        }
        return [list $status [string trim [::ovrgen::slurp $err]]]
    }

    # home/ holds xschem's settings, not results
    proc results {build} {
        set found {}
        foreach path [glob -nocomplain -directory $build *] {
            if {[file tail $path] eq "home"} {
                continue
            }
            if {[file isdirectory $path]} {
                lappend found {*}[results $path]
            } else {
                lappend found $path
            }
        }
        return $found
    }

    proc refused {name case args} {
        variable work
        set copy [sandbox $name [list $name $case]]
        set build [file join $copy build]
        lassign [ovrgen $copy netlist --build $build {*}$args $name] status message
        return [list $status $message [results $build]]
    }

    proc devices {path} {
        set devices {}
        foreach line [split [::ovrgen::slurp $path] \n] {
            if {[string match X* $line]} {
                dict set devices [string range [lindex $line 0] 1 end] [lrange $line 1 end]
            }
        }
        return $devices
    }

    variable ports {CLK D SI A B RESTORE Q SO VDD VDDR VSS}

    # BAD CELL SCHEMATICS

    test ovrgen-1.1 {a missing parameter is named} -body {
        refused missing_param missing_param.sch
    } -result {1 {ovrgen: cells/missing_param.sch lacks parameter wn_so of topology srdff} {}}

    test ovrgen-1.2 {a parameter the topology does not declare fails} -body {
        refused extra_param extra_param.sch
    } -result {1 {ovrgen: cells/extra_param.sch gives parameter wn_extra, which topology srdff does not declare} {}}

    test ovrgen-1.3 {a width that is not a number fails} -body {
        refused non_numeric non_numeric.sch
    } -result {1 {ovrgen: cells/non_numeric.sch: parameter wn_clk = "wide" is not a positive number} {}}

    test ovrgen-1.4 {a zero width fails} -body {
        refused zero_width zero_width.sch
    } -result {1 {ovrgen: cells/zero_width.sch: parameter wn_tg = "0" is not a positive number} {}}

    test ovrgen-1.5 {a negative width fails} -body {
        refused negative_width negative_width.sch
    } -result {1 {ovrgen: cells/negative_width.sch: parameter wn_tg = "-0.42" is not a positive number} {}}

    test ovrgen-1.6 {a fractional finger count fails} -body {
        refused fraction_fingers fraction_fingers.sch
    } -result {1 {ovrgen: cells/fraction_fingers.sch: parameter nf_q = "1.5" is not a positive integer} {}}

    test ovrgen-2.1 {a file that is not xschem fails} -body {
        refused garbled_text garbled_text.sch
    } -result {1 {ovrgen: cells/garbled_text.sch is not an xschem file} {}}

    test ovrgen-2.2 {an unclosed attribute brace fails} -body {
        refused garbled_brace garbled_brace.sch
    } -result {1 {ovrgen: cells/garbled_brace.sch is garbled: brace opened on line 7 is never closed} {}}

    test ovrgen-2.3 {a schematic without an instance fails} -body {
        refused no_instance no_instance.sch
    } -result {1 {ovrgen: cells/no_instance.sch has no instance; it must place one topology symbol} {}}

    test ovrgen-2.4 {a schematic with two instances fails} -body {
        refused two_instances two_instances.sch
    } -result {1 {ovrgen: cells/two_instances.sch has 2 instances; it must place one topology symbol only} {}}

    test ovrgen-2.5 {a cell without a schematic fails} -body {
        set copy [sandbox no_cell {}]
        set build [file join $copy build]
        list {*}[ovrgen $copy netlist --build $build ovr_nosuch_1] [results $build]
    } -result {1 {ovrgen: no schematic cells/ovr_nosuch_1.sch for cell ovr_nosuch_1} {}}

    test ovrgen-3.1 {an unknown topology fails} -body {
        refused unknown_topology unknown_topology.sch
    } -result {1 {ovrgen: unknown topology nosuch (no symbol topologies/nosuch.sym)} {}}

    test ovrgen-3.2 {a kit symbol is not a topology} -body {
        refused kit_symbol kit_symbol.sch
    } -result {1 {ovrgen: cells/kit_symbol.sch places sg13g2_pr/sg13_lv_nmos.sym, which is not a topology (topologies/NAME.sym)} {}}

    # KIT AND COMMAND LINE

    test ovrgen-4.1 {the kit nokit fails} -body {
        refused nokit contract_srdff.sch --kit nokit
    } -result {1 {ovrgen: unknown kit nokit (no folder nokit under $PDK_ROOT)} {}}

    test ovrgen-4.2 {an option without its value fails} -body {
        ovrgen $root netlist ovr_srdff_1 --kit
    } -result {1 {ovrgen: --kit needs a value
usage: ovrgen netlist|layout|build [--kit KIT] [--build DIR] CELL ...
       ovrgen check [--build DIR] CELL ...
       ovrgen rows [--kit KIT] [--build DIR] [--unstrapped] [--below CELL] CELL ...
       ovrgen pins [--build DIR] [--workers N] CELL ...
       ovrgen char [--build DIR] [--workers N] [--corner CORNER] CELL ...
       ovrgen liberty|verilog [--build DIR] CELL ...}}

    test ovrgen-4.3 {an unknown command fails} -body {
        ovrgen $root simulate ovr_srdff_1
    } -result {1 {ovrgen: unknown command "simulate"
usage: ovrgen netlist|layout|build [--kit KIT] [--build DIR] CELL ...
       ovrgen check [--build DIR] CELL ...
       ovrgen rows [--kit KIT] [--build DIR] [--unstrapped] [--below CELL] CELL ...
       ovrgen pins [--build DIR] [--workers N] CELL ...
       ovrgen char [--build DIR] [--workers N] [--corner CORNER] CELL ...
       ovrgen liberty|verilog [--build DIR] CELL ...}}

    test ovrgen-4.4 {no cell fails} -body {
        ovrgen $root netlist --build [file join $work no_cell_given]
    } -result {1 {ovrgen: no cell given
usage: ovrgen netlist|layout|build [--kit KIT] [--build DIR] CELL ...
       ovrgen check [--build DIR] CELL ...
       ovrgen rows [--kit KIT] [--build DIR] [--unstrapped] [--below CELL] CELL ...
       ovrgen pins [--build DIR] [--workers N] CELL ...
       ovrgen char [--build DIR] [--workers N] [--corner CORNER] CELL ...
       ovrgen liberty|verilog [--build DIR] CELL ...}}

    # NETLIST CHECKS

    test ovrgen-5.1 {an unset variable in a topology fails} -body {
        set copy [sandbox unbound {unbound_cell unbound_cell.sch} \
            {unbound.sch topology_unbound.sch unbound.sym topology_unbound.sym}]
        set build [file join $copy build]
        list {*}[ovrgen $copy netlist --build $build unbound_cell] [results $build]
    } -result {1 {ovrgen: netlist of topology unbound holds an unresolved value: "XMN_a Y G VSS VSS sg13_lv_nmos w=0.5u l=?"} {}}

    test ovrgen-5.17 {a feed-through mark other than true or false fails} -body {
        set copy [sandbox feedthrough_garbled {feedthrough_cell feedthrough_cell.sch} \
            {feedthrough.sch topology_feedthrough.sch feedthrough.sym topology_feedthrough_garbled.sym}]
        set build [file join $copy build]
        list {*}[ovrgen $copy netlist --build $build feedthrough_cell] [results $build]
    } -result {1 {ovrgen: topologies/feedthrough.sym: pin VDD has feedthrough=yes, not true or false} {}}

    test ovrgen-5.18 {a feed-through input fails} -body {
        set copy [sandbox feedthrough_input {feedthrough_cell feedthrough_cell.sch} \
            {feedthrough.sch topology_feedthrough.sch feedthrough.sym topology_feedthrough_input.sym}]
        set build [file join $copy build]
        list {*}[ovrgen $copy netlist --build $build feedthrough_cell] [results $build]
    } -result {1 {ovrgen: topologies/feedthrough.sym: feed-through pin A has dir=in, not inout} {}}

    test ovrgen-5.2 {a symbol that xschem cannot find fails} -body {
        set copy [sandbox missing_symbol {missing_symbol_cell missing_symbol_cell.sch} \
            {missing_symbol.sch topology_missing_symbol.sch missing_symbol.sym topology_missing_symbol.sym}]
        set build [file join $copy build]
        lassign [ovrgen $copy netlist --build $build missing_symbol_cell] status message
        list $status [string match "ovrgen: xschem failed on topology missing_symbol (exit status *)\n*" $message] \
            [string match "*Symbol not found: nosuch/inverter.sym*" $message] [results $build]
    } -result {1 1 1 {}}

    test ovrgen-5.3 {one bad cell stops the good one too} -body {
        set copy [sandbox pair {good contract_srdff.sch bad missing_param.sch}]
        set build [file join $copy build]
        list {*}[ovrgen $copy netlist --build $build good bad] [results $build]
    } -result {1 {ovrgen: cells/bad.sch lacks parameter wn_so of topology srdff} {}}

    variable topology {name t pins {A Y VSS} feedthroughs {}}

    proc check {text} {
        variable topology
        if {[catch {::ovrgen::netlister::devices $text $topology} message options]} {
            return [list [lindex [dict get $options -errorcode] 0] $message]
        }
        return [list ok $message]
    }

    test ovrgen-5.4 {a clean netlist gives its devices} -body {
        check ".subckt t A Y VSS\n*.PININFO A:I\nXM1 Y A VSS VSS sg13_lv_nmos\n+ w=0.42u l=0.13u ng=1 m=1\n.ends\n.end\n"
    } -result {ok {{XM1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1}}}

    test ovrgen-5.5 {tcleval left in a netlist fails} -body {
        check ".subckt t A Y VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=tcleval(0.42)u l=0.13u\n.ends\n"
    } -result {OVRGEN {netlist of topology t holds an unresolved value: "XM1 Y A VSS VSS sg13_lv_nmos w=tcleval(0.42)u l=0.13u"}}

    test ovrgen-5.6 {an @ placeholder fails} -body {
        check ".subckt t A Y VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=@w l=0.13u\n.ends\n"
    } -result {OVRGEN {netlist of topology t holds an unresolved value: "XM1 Y A VSS VSS sg13_lv_nmos w=@w l=0.13u"}}

    test ovrgen-5.7 {a parameter name as a value fails} -body {
        check ".subckt t A Y VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=wn_core l=0.13u\n.ends\n"
    } -result {OVRGEN {netlist of topology t: w=wn_core of XM1 is not a number}}

    test ovrgen-5.8 {a .param card fails} -body {
        check ".subckt t A Y VSS\n.param wn=0.42\nXM1 Y A VSS VSS sg13_lv_nmos w=0.42u\n.ends\n"
    } -result {OVRGEN {netlist of topology t: unexpected card ".param wn=0.42"}}

    test ovrgen-5.9 {a pin on an unlabelled net fails} -body {
        check ".subckt t A Y VSS\nXM1 Y A net3 VSS sg13_lv_nmos w=0.42u\n.ends\n"
    } -result {OVRGEN {netlist of topology t: XM1 has a pin on an unlabelled net (net3)}}

    test ovrgen-5.10 {ports that differ from the symbol fail} -body {
        check ".subckt t Y A VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=0.42u\n.ends\n"
    } -result {OVRGEN {netlist of topology t: ".subckt t Y A VSS" does not match the symbol's pins A Y VSS}}

    test ovrgen-5.11 {a netlist without .ends fails} -body {
        check ".subckt t A Y VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=0.42u\n"
    } -result {OVRGEN {netlist of topology t has no complete .subckt}}

    test ovrgen-5.12 {a missing symbol in the topology fails} -body {
        check ".subckt t A Y VSS\n*  x1 -  inv  IS MISSING !!!!\nXM1 Y A VSS VSS sg13_lv_nmos w=0.42u\n.ends\n"
    } -result {OVRGEN {netlist of topology t: xschem could not place a symbol: "*  x1 -  inv  IS MISSING !!!!"}}

    test ovrgen-5.13 {a port that reaches no device fails} -body {
        check ".subckt t A Y VSS\nXM1 Y Y VSS VSS sg13_lv_nmos w=0.42u\n.ends\n"
    } -result {OVRGEN {netlist of topology t: pin A reaches no device}}

    test ovrgen-5.15 {a feed-through pin that reaches no device passes} -body {
        set topology {name t pins {A Y VDD VSS} feedthroughs VDD}
        check ".subckt t A Y VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=0.42u\n.ends\n"
    } -cleanup {
        set topology {name t pins {A Y VSS} feedthroughs {}}
    } -result {ok {{XM1 Y A VSS VSS sg13_lv_nmos w=0.42u}}}

    test ovrgen-5.16 {a feed-through pin that reaches a device fails} -body {
        set topology {name t pins {A Y VDD VSS} feedthroughs VDD}
        check ".subckt t A Y VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=0.42u\nXM2 Y A VDD VDD sg13_lv_pmos w=0.42u\n.ends\n"
    } -cleanup {
        set topology {name t pins {A Y VSS} feedthroughs {}}
    } -result {OVRGEN {netlist of topology t: feed-through pin VDD reaches a device}}

    test ovrgen-5.14 {two devices of one name fail} -body {
        check ".subckt t A Y VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=0.42u\nXM1 Y A VSS VSS sg13_lv_nmos w=0.42u\n.ends\n"
    } -result {OVRGEN {netlist of topology t has two devices named XM1}}

    # LAYOUT DRIVER

    test ovrgen-6.1 {layout without layout/build.tcl fails} -body {
        set copy [sandbox no_script {ovr_srdff_1 contract_srdff.sch}]
        set build [file join $copy build]
        lassign [ovrgen $copy netlist --build $build ovr_srdff_1] status
        list $status {*}[ovrgen $copy layout --build $build ovr_srdff_1] \
            [lsort [lmap path [results $build] {file tail $path}]]
    } -result {0 1 {ovrgen: layout/build.tcl does not exist, so no layout can be drawn} {ovr_srdff_1.spice ovr_srdff_1.tcl}}

    test ovrgen-6.2 {layout without parameters fails} -body {
        set copy [sandbox no_params {ovr_srdff_1 contract_srdff.sch} {} layout_both.tcl]
        set build [file join $copy build]
        list {*}[ovrgen $copy layout --build $build ovr_srdff_1] [results $build]
    } -result {1 {ovrgen: no parameters for ovr_srdff_1 (build/params/ovr_srdff_1.tcl); run ovrgen netlist ovr_srdff_1 first} {}}

    test ovrgen-6.3 {a layout script that writes nothing fails and keeps the old GDS} -body {
        set copy [sandbox silent {ovr_srdff_1 contract_srdff.sch} {} layout_silent.tcl]
        set build [file join $copy build]
        ovrgen $copy netlist --build $build ovr_srdff_1
        file mkdir [file join $build gds]
        set channel [open [file join $build gds ovr_srdff_1.gds] w]
        puts $channel "old"
        close $channel
        list {*}[ovrgen $copy layout --build $build ovr_srdff_1] \
            [string trim [::ovrgen::slurp [file join $build gds ovr_srdff_1.gds]]] \
            [lsort [lmap path [results $build] {file tail $path}]]
    } -result {1 {ovrgen: magic wrote no build/gds/ovr_srdff_1.gds for ovr_srdff_1} old {ovr_srdff_1.gds ovr_srdff_1.spice ovr_srdff_1.tcl}}

    test ovrgen-6.4 {build with a layout that writes GDS only leaves no file} -body {
        set copy [sandbox gds_only {ovr_srdff_1 contract_srdff.sch} {} layout_gds_only.tcl]
        set build [file join $copy build]
        list {*}[ovrgen $copy build --build $build ovr_srdff_1] [results $build]
    } -result {1 {ovrgen: magic wrote no build/lef/ovr_srdff_1.lef for ovr_srdff_1} {}}

    test ovrgen-6.5 {build runs the layout script from the root with the cell's environment, and the LEF names its generator} -body {
        set copy [sandbox both {ovr_srdff_1 contract_srdff.sch} {} layout_both.tcl]
        set build [file join $copy build]
        set outcome [ovrgen $copy build --build $build ovr_srdff_1]
        list {*}$outcome [string trim [::ovrgen::slurp [file join $build lef ovr_srdff_1.lef]]] \
            [lsort [lmap path [results $build] {file tail $path}]]
    } -result [list 0 {} "# Generated by ovrgen layout from cells/ovr_srdff_1.sch with Magic\n[list ovr_srdff_1 srdff 33 [file join $work both root] [file join $work both root] ihp-sg13g2]" \
        {ovr_srdff_1.gds ovr_srdff_1.lef ovr_srdff_1.spice ovr_srdff_1.tcl}]

    # THE CELL

    # Sizes are checked against the cell's own values, which will move away
    # from the contract's. Test 7.6 holds the contract's numbers on a copy.
    variable real [file join $work real]
    variable cell [::ovrgen::cell $root ovr_srdff_1]
    variable netlisted [ovrgen $root netlist --build $real ovr_srdff_1]

    test ovrgen-7.1 {the cell netlists without a message} -body {
        set netlisted
    } -result {0 {}}

    test ovrgen-7.2 {the netlist names its generator and has the contract's ports} -body {
        set lines [split [string trim [::ovrgen::slurp [file join $real netlist ovr_srdff_1.spice]]] \n]
        list [lindex $lines 0] [lindex $lines 1] [lindex $lines end]
    } -result [list {* Generated by ovrgen netlist from cells/ovr_srdff_1.sch (topology srdff)} \
        ".subckt ovr_srdff_1 $ports" .ends]

    test ovrgen-7.3 {the netlist has 33 NMOS and 19 PMOS} -body {
        set models {}
        dict for {name line} [devices [file join $real netlist ovr_srdff_1.spice]] {
            dict incr models [lindex $line 4]
        }
        set models
    } -result {sg13_lv_pmos 19 sg13_lv_nmos 33}

    test ovrgen-7.4 {named devices carry the cell's sizes} -body {
        set params [dict get $cell params]
        set devices [devices [file join $real netlist ovr_srdff_1.spice]]
        set wrong {}
        foreach {name expected} [list \
            MN_ck1 "clkn CLK VSS VSS sg13_lv_nmos w=[dict get $params wn_clk]u l=0.13u ng=1 m=1" \
            MN_d "d_n D VSS VSS sg13_lv_nmos w=[dict get $params wn_d]u l=0.13u ng=1 m=1" \
            MN_wa1 "s1 A w1 VSS sg13_lv_nmos w=[dict get $params wn_write1]u l=0.13u ng=1 m=1" \
            MN_wa2 "s2 A w2 VSS sg13_lv_nmos w=[dict get $params wn_write2]u l=0.13u ng=1 m=1" \
            MN_wq2 "wr2 r VSS VSS sg13_lv_nmos w=[dict get $params wn_saved]u l=0.13u ng=1 m=1" \
            MN_si "si_n SI VSS VSS sg13_lv_nmos w=[dict get $params wn_si]u l=0.13u ng=1 m=1" \
            MN_bd2 "b2 s2 VSS VSS sg13_lv_nmos w=[dict get $params wn_save]u l=0.13u ng=1 m=1" \
            MP_l1 "r_n r VDDR VDDR sg13_lv_pmos w=[dict get $params wp_ret]u l=[dict get $params l_ret]u ng=1 m=1" \
            MN_q "Q q_n VSS VSS sg13_lv_nmos w=[dict get $params wn_q]u l=0.13u ng=[dict get $params nf_q] m=1" \
            MP_so "SO r_n VDDR VDDR sg13_lv_pmos w=[dict get $params wp_so]u l=[dict get $params l_so]u ng=1 m=1"] {
            if {![dict exists $devices $name] || [dict get $devices $name] ne $expected} {
                lappend wrong $name
            }
        }
        set wrong
    } -result {}

    test ovrgen-7.5 {the parameter file holds every parameter of the cell} -body {
        set lines [split [::ovrgen::slurp [file join $real params ovr_srdff_1.tcl]] \n]
        set reader [interp create -safe]
        $reader eval [::ovrgen::slurp [file join $real params ovr_srdff_1.tcl]]
        set outcome [list [lindex $lines 0] [$reader eval {set cell}] [$reader eval {set topology}] \
            [expr {[list {*}[$reader eval {set params}]] eq [dict get $cell params]}]]
        interp delete $reader
        set outcome
    } -result {{# Generated by ovrgen netlist from cells/ovr_srdff_1.sch} ovr_srdff_1 srdff 1}

    test ovrgen-7.6 {the contract's sizes reach the netlist} -body {
        set copy [sandbox contract {ovr_srdff_1 contract_srdff.sch}]
        set build [file join $copy build]
        ovrgen $copy netlist --build $build ovr_srdff_1
        set devices [devices [file join $build netlist ovr_srdff_1.spice]]
        lmap name {MP_ck1 MN_tm MP_fs1 MN_wq2 MN_l2 MN_b1 MP_q} {
            dict get $devices $name
        }
    } -result {{clkn CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1} {m1 clkn d_n VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1} {s1 clkp fsp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1} {wr2 r VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1} {r r_n VSS VSS sg13_lv_nmos w=0.15u l=0.20u ng=1 m=1} {r_n B b1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1} {Q q_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1}}

    test ovrgen-7.7 {nf_q sets the Q driver's fingers} -body {
        set copy [sandbox fingers {ovr_srdff_1 two_fingers.sch}]
        set build [file join $copy build]
        ovrgen $copy netlist --build $build ovr_srdff_1
        set devices [devices [file join $build netlist ovr_srdff_1.spice]]
        list [dict get $devices MN_q] [dict get $devices MP_q] [dict get $devices MN_so]
    } -result {{Q q_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2 m=1} {Q q_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2 m=1} {SO r_n VSS VSS sg13_lv_nmos w=0.15u l=0.20u ng=1 m=1}}

    cleanupTests
}
namespace delete ::ovrgen_test
