package require tcltest 2.5

namespace eval ::pins_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests pins]
    variable build [file join $work build]

    lappend ::auto_path [file join $root lib]
    package require ovrgen

    file delete -force $work
    file mkdir [file join $build lef]
    foreach path [glob -directory $cases pins_*.lef] {
        file copy $path [file join $build lef]
    }

    # RUNS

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

    proc pins {args} {
        variable build
        ovrgen pins --build $build {*}$args
    }

    # The stand-ins are copied and made executable here, so that a checkout
    # without the mode bits still runs them.
    proc with_openroad {name script} {
        variable cases
        variable work
        set folder [file join $work bin_$name]
        file mkdir $folder
        file copy -force [file join $cases pins_openroad_$name.sh] [file join $folder openroad]
        file attributes [file join $folder openroad] -permissions 0755
        ::ovrgen::with_environment [list PATH $folder:$::env(PATH)] {
            uplevel 1 $script
        }
    }

    proc outcome {script} {
        if {[catch {uplevel 1 $script} message options]} {
            return [list [lindex [dict get $options -errorcode] 0] $message]
        }
        return [list ok $message]
    }

    proc signal_pins {name} {
        variable cases
        set path [file join $cases $name.lef]
        outcome {::ovrgen::pins::signal_pins [::ovrgen::slurp $path] $name.lef $name}
    }

    # a run's output with every placement found and the summary last,
    # changed by map
    proc output {{map {}}} {
        set lines {}
        foreach placement [::ovrgen::pins::placements] {
            lassign $placement name row orient phase
            lappend lines "pins: placement $name row $row orient $orient phase $phase access found"
        }
        lappend lines "pins: summary pins_open P without 0 unpatterned 0 placed 224 unique 112 reported 0"
        return [string map $map [join $lines \n]\n]
    }

    proc judge {text {status 0}} {
        outcome {::ovrgen::pins::judge $text pins_open P $status}
    }

    # SYNTHETIC CELLS IN OPENROAD

    test pins-1.1 {a pin without obstructions has access in every placement} -body {
        pins pins_open
    } -result {0 {ovrgen: pins_open P: 0 of 224 placements fail (0 without an access point, 0 without a valid access pattern)} {}}

    test pins-1.2 {Metal2 bars 0.745 apart box the pin in half the placements} -body {
        lassign [pins pins_boxed_0p745] status out err
        list $status $out [lindex [split $err \n] 0]
    } -result {1 {ovrgen: pins_boxed_0p745 P: 112 of 224 placements fail (112 without an access point, 0 without a valid access pattern)} {ovrgen: pin access fails on 1 of 1 signal pins:}}

    test pins-1.3 {bars 0.750 apart leave access in every placement} -body {
        pins pins_boxed_0p750
    } -result {0 {ovrgen: pins_boxed_0p750 P: 0 of 224 placements fail (0 without an access point, 0 without a valid access pattern)} {}}

    test pins-1.4 {a kit cell pin has access in every placement} -body {
        set folder [file join $work kit]
        file mkdir $folder
        set platform [::ovrgen::pins::platform]
        set status 0
        if {[catch {
            exec env -C $folder PINS_PLATFORM=$platform PINS_CELL=sg13g2_and2_1 PINS_PIN=A \
                openroad -threads 1 -exit -no_init [file join $::ovrgen::library pin_access.tcl] 2>@1
        } text]} {
            set status failed
        }
        outcome {::ovrgen::pins::judge $text sg13g2_and2_1 A $status}
    } -result {ok {failed 0 without 0 unpatterned 0 placed 224 unique 112 reported 0}}

    test pins-1.5 {OpenROAD stops on a LEF it discards} -body {
        set folder [file join $work garbled]
        file mkdir $folder
        set status 0
        catch {
            exec env -C $folder PINS_PLATFORM=[::ovrgen::pins::platform] PINS_CELL=pins_garbled PINS_PIN=P \
                PINS_LEFS=[file join $cases pins_garbled.lef] \
                openroad -threads 1 -exit -no_init [file join $::ovrgen::library pin_access.tcl] 2>@1
        } text options
        list [lindex [dict get $options -errorcode] 0] [regexp -all -inline -line {^pins: .*$} $text]
    } -match glob -result {CHILDSTATUS {{pins: error: read_lef */pins_garbled.lef: ODB-0292}}}

    # INPUTS THAT STOP THE CHECK

    test pins-2.1 {a missing LEF fails before any run} -body {
        pins pins_none
    } -result {1 {} {ovrgen: no LEF for pins_none (build/tests/pins/build/lef/pins_none.lef); run ovrgen layout pins_none first}}

    test pins-2.2 {a truncated LEF fails} -body {
        pins pins_garbled
    } -result {1 {} {ovrgen: build/tests/pins/build/lef/pins_garbled.lef is truncated: "LAYER Metal1" has no semicolon}}

    test pins-2.3 {a LEF without a signal pin fails} -body {
        pins pins_nosignal
    } -result {1 {} {ovrgen: build/tests/pins/build/lef/pins_nosignal.lef lists no signal pin of pins_nosignal}}

    test pins-2.4 {without openroad on PATH the check fails} -body {
        set folder [file join $work bin_none]
        file mkdir $folder
        foreach tool {tclsh nproc} {
            file link -symbolic [file join $folder $tool] [auto_execok $tool]
        }
        ::ovrgen::with_environment [list PATH $folder] {
            pins pins_open
        }
    } -result {1 {} {ovrgen: openroad is not on PATH, so pin access cannot be checked}}

    test pins-2.5 {a folder in place of the LEF fails} -body {
        file mkdir [file join $build lef pins_folder.lef]
        pins pins_folder
    } -result {1 {} {ovrgen: no LEF for pins_folder (build/tests/pins/build/lef/pins_folder.lef); run ovrgen layout pins_folder first}}

    test pins-2.6 {the LEF of another cell fails} -body {
        file copy -force [file join $cases pins_open.lef] [file join $build lef pins_other.lef]
        pins pins_other
    } -result {1 {} {ovrgen: build/tests/pins/build/lef/pins_other.lef defines macros pins_open, not pins_other alone}}

    test pins-2.7 {without FLOW_HOME the check fails} -body {
        ::ovrgen::with_environment {FLOW_HOME {}} {
            pins pins_open
        }
    } -result {1 {} {ovrgen: FLOW_HOME is not set, so the ihp-sg13g2 platform cannot be found}}

    # OPENROAD RUNS THAT CANNOT BE JUDGED

    test pins-3.1 {an openroad that ends early fails} -body {
        with_openroad early {pins pins_open}
    } -result {1 {} {ovrgen: pin access fails on 1 of 1 signal pins:
  pins_open P: openroad ended without the summary of pin_access.tcl (build/tests/pins/build/pins/pins_open/P/openroad.log)}}

    test pins-3.2 {an openroad that prints garbage fails} -body {
        with_openroad garbage {pins pins_open}
    } -result {1 {} {ovrgen: pin access fails on 1 of 1 signal pins:
  pins_open P: cannot read "pins: placement u_0_R0_0 row 0 orient R0 phase 0 access maybe" (build/tests/pins/build/pins/pins_open/P/openroad.log)}}

    test pins-3.3 {an openroad that crashes fails} -body {
        with_openroad crash {pins pins_open}
    } -result {1 {} {ovrgen: pin access fails on 1 of 1 signal pins:
  pins_open P: openroad was killed by SIGSEGV (build/tests/pins/build/pins/pins_open/P/openroad.log)}}

    test pins-3.4 {one placement short of 224 fails} -body {
        with_openroad short {pins pins_open}
    } -result {1 {} {ovrgen: pin access fails on 1 of 1 signal pins:
  pins_open P: 223 placements reported and 223 summed up, not the 224 placed (build/tests/pins/build/pins/pins_open/P/openroad.log)}}

    # JUDGING THE OUTPUT

    test pins-4.1 {the output of a clean run passes} -body {
        judge [output]
    } -result {ok {failed 0 without 0 unpatterned 0 placed 224 unique 112 reported 0}}

    test pins-4.2 {a placement without access counts} -body {
        judge [output {"u_3_MX_4 row 3 orient MX phase 4 access found" "u_3_MX_4 row 3 orient MX phase 4 access unpatterned"
            "unpatterned 0" "unpatterned 1"}]
    } -result {ok {failed 1 without 0 unpatterned 1 placed 224 unique 112 reported 0}}

    test pins-4.3 {a summary that counts other than the lines fails} -body {
        judge [output {"access found\npins: summary" "access none\npins: summary"}]
    } -result {NONE {the summary counts 0 placements without an access point and 0 without a pattern, the lines 1 and 0}}

    test pins-4.4 {a placement that was not made fails} -body {
        judge [output {"u_0_R0_0 row 0 orient R0" "u_0_R0_0 row 0 orient MX"}]
    } -result {NONE {placement u_0_R0_0 in row 0, MX, phase 0 was not asked for}}

    test pins-4.5 {a placement reported twice fails} -body {
        judge [output {"phase 1 access found" "phase 0 access found"}]
    } -result {NONE {placement u_0_R0_1 in row 0, R0, phase 0 was not asked for}}

    test pins-4.6 {an error of another tool fails} -body {
        judge "\[ERROR GRT-0119\] Routing congestion too high.\n[output]"
    } -result {NONE {openroad reported "[ERROR GRT-0119] Routing congestion too high."}}

    test pins-4.7 {a line after the summary fails} -body {
        judge "[output]pins: placement u_0_R0_0 row 0 orient R0 phase 0 access found\n"
    } -result {NONE {a line follows the summary: "pins: placement u_0_R0_0 row 0 orient R0 phase 0 access found"}}

    test pins-4.8 {a stop of the script fails with its reason} -body {
        judge "pins: error: no LEF read defines pins_open\n" "exited with status 1"
    } -result {NONE {pin_access.tcl stopped, no LEF read defines pins_open}}

    test pins-4.9 {a run that exits with an error fails though its output is whole} -body {
        judge [output] "exited with status 1"
    } -result {NONE {openroad exited with status 1}}

    # LEF PINS

    test pins-5.1 {the signal pins of the committed flip-flop are read in LEF order} -body {
        set path [file join $root views lef ovr_srdff_1.lef]
        outcome {::ovrgen::pins::signal_pins [::ovrgen::slurp $path] ovr_srdff_1.lef ovr_srdff_1}
    } -result {ok {CLK D SI A B RESTORE Q SO}}

    test pins-5.2 {power and ground pins are left out} -body {
        signal_pins pins_open
    } -result {ok P}

    test pins-5.3 {a PIN closed by the wrong name fails} -body {
        outcome {::ovrgen::pins::signal_pins [string map {"END P" "END Q"} [::ovrgen::slurp [file join $cases pins_open.lef]]] pins_open.lef pins_open}
    } -result {OVRGEN {pins_open.lef is garbled: END Q does not close PIN P}}

    test pins-5.4 {a pin with an unknown USE fails} -body {
        outcome {::ovrgen::pins::signal_pins [string map {"USE SIGNAL" "USE ANALOG"} [::ovrgen::slurp [file join $cases pins_open.lef]]] pins_open.lef pins_open}
    } -result {OVRGEN {pins_open.lef: pin P of pins_open has USE ANALOG, which ovrgen pins does not check}}

    cleanupTests
}
namespace delete ::pins_test
