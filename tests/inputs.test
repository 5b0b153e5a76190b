package require tcltest 2.5

namespace eval ::inputs_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests inputs]

    lappend ::auto_path [file join $root lib]
    package require ovrgen

    file delete -force $work
    file mkdir $work

    # RUN THE CHECK

    proc ovrgen {args} {
        variable root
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
        return [list $status [string trim [::ovrgen::slurp $out]] [string trim [::ovrgen::slurp $err]]]
    }

    # Each case gets its own build folder, with the case as the netlist of
    # the cell of the same name.
    proc checked {name} {
        variable cases
        variable work
        set build [file join $work $name]
        file delete -force $build
        file mkdir [file join $build netlist]
        file copy [file join $cases $name.spice] [file join $build netlist $name.spice]
        return [ovrgen check --build $build $name]
    }

    proc shown {name} {
        return "build/tests/inputs/$name/netlist/$name.spice"
    }

    # INPUTS THAT REACH MORE THAN GATES

    test inputs-1.1 {an input through a transmission gate fails on both devices} -body {
        checked inputs_tgate
    } -result {1 {} {ovrgen: inputs_tgate has inputs that reach more than MOS gates:
  D reaches the source of XMN_tg (sg13_lv_nmos)
  D reaches the drain of XMP_tg (sg13_lv_pmos)}}

    test inputs-1.2 {an input on the source of one NMOS fails} -body {
        checked inputs_source
    } -result {1 {} {ovrgen: inputs_source has inputs that reach more than MOS gates:
  A reaches the source of XM1 (sg13_lv_nmos)}}

    test inputs-1.3 {an input on a bulk fails} -body {
        checked inputs_bulk
    } -result {1 {} {ovrgen: inputs_bulk has inputs that reach more than MOS gates:
  NW reaches the bulk of XMP (sg13_lv_pmos)}}

    test inputs-1.4 {an input on a kit resistor fails} -body {
        checked inputs_resistor
    } -result {1 {} {ovrgen: inputs_resistor has inputs that reach more than MOS gates:
  A reaches pin 1 of XR1 (rsil), which is not a MOS}}

    test inputs-1.5 {an input on a plain capacitor fails even beside gates} -body {
        checked inputs_capacitor
    } -result {1 {} {ovrgen: inputs_capacitor has inputs that reach more than MOS gates:
  A reaches pin 2 of C1 (capacitor), which is not a MOS}}

    test inputs-1.6 {of two inputs only the bad second one is named} -body {
        checked inputs_second_bad
    } -result {1 {} {ovrgen: inputs_second_bad has inputs that reach more than MOS gates:
  B reaches the drain of XMK (sg13_lv_nmos)}}

    test inputs-1.7 {of two inputs only the bad first one is named} -body {
        checked inputs_first_bad
    } -result {1 {} {ovrgen: inputs_first_bad has inputs that reach more than MOS gates:
  A reaches the drain of XMK (sg13_lv_nmos)}}

    test inputs-1.8 {a source on a continuation line is found} -body {
        checked inputs_continued
    } -result {1 {} {ovrgen: inputs_continued has inputs that reach more than MOS gates:
  A reaches the source of XMN (sg13_lv_nmos)}}

    test inputs-1.9 {the proc gives the violations of one file} -body {
        ::ovrgen::inputs::violations [file join $cases inputs_tgate.spice]
    } -result {{D reaches the source of XMN_tg (sg13_lv_nmos)} {D reaches the drain of XMP_tg (sg13_lv_pmos)}}

    # CLEAN NETLISTS

    test inputs-2.1 {a clean inverter passes} -body {
        checked inputs_inverter
    } -result {0 {ovrgen: inputs_inverter inputs reach gates only (1 input, 2 devices)} {}}

    test inputs-2.2 {the proc gives no violations for a clean inverter} -body {
        ::ovrgen::inputs::violations [file join $cases inputs_inverter.spice]
    } -result {}

    # NETLISTS THAT CANNOT BE CHECKED

    test inputs-3.1 {a missing netlist fails} -body {
        file mkdir [file join $work empty]
        ovrgen check --build [file join $work empty] ovr_nosuch_1
    } -result {1 {} {ovrgen: no netlist for ovr_nosuch_1 (build/tests/inputs/empty/netlist/ovr_nosuch_1.spice); run ovrgen netlist ovr_nosuch_1 first}}

    test inputs-3.2 {the proc fails on a missing file} -body {
        catch {::ovrgen::inputs::violations [file join $work nosuch.spice]} message options
        list [dict get $options -errorcode] $message
    } -result [list OVRGEN "[file join $work nosuch.spice] does not exist"]

    test inputs-3.3 {a netlist without a PININFO line fails} -body {
        checked inputs_no_pininfo
    } -result [list 1 {} "ovrgen: [shown inputs_no_pininfo] has no *.PININFO line"]

    test inputs-3.4 {a PININFO that disagrees with the ports fails} -body {
        checked inputs_pininfo_ports
    } -result [list 1 {} "ovrgen: [shown inputs_pininfo_ports] line 3: *.PININFO names Z, which is not a port"]

    test inputs-3.5 {a port without a direction fails} -body {
        checked inputs_no_direction
    } -result [list 1 {} "ovrgen: [shown inputs_no_direction] line 2: *.PININFO gives port Y no direction"]

    test inputs-3.6 {a garbled device line fails} -body {
        checked inputs_garbled
    } -result [list 1 {} "ovrgen: [shown inputs_garbled] line 4: garbled device line\
        \"XMN Y A w=0.42u VSS VSS sg13_lv_nmos l=0.13u ng=1 m=1\""]

    test inputs-3.7 {a netlist without .ends fails} -body {
        checked inputs_truncated
    } -result [list 1 {} "ovrgen: [shown inputs_truncated] has no .ends"]

    test inputs-3.8 {an unknown card fails} -body {
        checked inputs_unknown_card
    } -result [list 1 {} "ovrgen: [shown inputs_unknown_card] line 5: unknown card \"Q1 Y A VSS npn13G2\""]

    test inputs-3.9 {an input that reaches no device fails} -body {
        checked inputs_unreached
    } -result [list 1 {} "ovrgen: [shown inputs_unreached]: input B reaches no device"]

    test inputs-3.10 {a netlist of another cell fails} -body {
        set build [file join $work renamed]
        file mkdir [file join $build netlist]
        file copy -force [file join $cases inputs_inverter.spice] [file join $build netlist ovr_other_1.spice]
        ovrgen check --build $build ovr_other_1
    } -result {1 {} {ovrgen: build/tests/inputs/renamed/netlist/ovr_other_1.spice holds subckt inputs_inverter, not ovr_other_1}}

    test inputs-3.11 {check takes no kit} -body {
        ovrgen check --kit ihp-sg13g2 ovr_srdff_1
    } -result {1 {} {ovrgen: check takes no --kit
usage: ovrgen netlist|layout|build [--kit KIT] [--build DIR] CELL ...
       ovrgen check [--build DIR] CELL ...
       ovrgen rows [--kit KIT] [--build DIR] [--unstrapped] [--below CELL] CELL ...
       ovrgen pins [--build DIR] [--workers N] CELL ...
       ovrgen char [--build DIR] [--workers N] [--corner CORNER] CELL ...
       ovrgen liberty|verilog [--build DIR] CELL ...}}

    # SYMBOL PIN DIRECTIONS

    # Each case is a root of its own with a copy of srdff whose symbol has
    # one pin's dir attribute rewritten.
    proc topology {name from to} {
        variable root
        variable work
        set copy [file join $work $name root]
        file mkdir [file join $copy topologies]
        file copy [file join $root topologies srdff.sch] [file join $copy topologies]
        set text [string map [list $from $to] [::ovrgen::slurp [file join $root topologies srdff.sym]]]
        set channel [open [file join $copy topologies srdff.sym] w]
        puts -nonewline $channel $text
        close $channel
        if {[catch {::ovrgen::topology $copy srdff} message options]} {
            return [list [lindex [dict get $options -errorcode] 0] $message]
        }
        return [list ok [dict get $message directions]]
    }

    test inputs-4.1 {the topology gives every pin its direction in order} -body {
        dict get [::ovrgen::topology $root srdff] directions
    } -result {CLK in D in SI in A in B in RESTORE in Q out SO out VDD inout VDDR inout VSS inout}

    test inputs-4.2 {a symbol pin without dir fails} -body {
        topology no_dir {name=D dir=in} {name=D}
    } -result {OVRGEN {topologies/srdff.sym: pin D has no dir (in, out or inout)}}

    test inputs-4.3 {a symbol pin with another dir fails} -body {
        topology bad_dir {name=Q dir=out} {name=Q dir=bidir}
    } -result {OVRGEN {topologies/srdff.sym: pin Q has dir=bidir, not in, out or inout}}

    # THE CELL

    variable real [file join $work real]

    test inputs-5.1 {the netlist of the cell has the PININFO of its symbol} -body {
        ovrgen netlist --build $real ovr_srdff_1
        lindex [split [::ovrgen::slurp [file join $real netlist ovr_srdff_1.spice]] \n] 2
    } -result {*.PININFO CLK:I D:I SI:I A:I B:I RESTORE:I Q:O SO:O VDD:B VDDR:B VSS:B}

    test inputs-5.2 {the inputs of the cell reach gates only} -body {
        set netlisted [ovrgen netlist --build $real ovr_srdff_1]
        list $netlisted [ovrgen check --build $real ovr_srdff_1]
    } -result {{0 {ovrgen: ovr_srdff_1 netlisted from cells/ovr_srdff_1.sch, 52 devices} {}} {0 {ovrgen: ovr_srdff_1 inputs reach gates only (6 inputs, 52 devices)} {}}}

    cleanupTests
}
namespace delete ::inputs_test
