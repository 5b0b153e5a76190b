package require tcltest 2.5

namespace eval ::benches_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests benches]
    variable vdd 1.2

    lappend ::auto_path [file join $root lib]
    package require ovrgen

    file delete -force $work
    file mkdir $work

    # FILES

    proc spill {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    proc shown {path} {
        variable root
        return [string range $path [string length $root/] end]
    }

    proc kit {} {
        ::ovrgen::kit ihp-sg13g2
    }

    # A run that failed fails every test that needs it, without a second try.
    variable done {}
    proc once {key script} {
        variable done
        if {![dict exists $done $key]} {
            set failed [catch {uplevel 1 $script} outcome]
            dict set done $key [list $failed $outcome]
        }
        lassign [dict get $done $key] failed outcome
        if {$failed} {
            error $outcome
        }
        return $outcome
    }

    # PRINTED FIGURES

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    proc figures {text names} {
        ::ovrgen::spice::figures $text $names
    }

    # RUNNING NGSPICE

    proc netlist {} {
        once netlist {
            variable root
            variable work
            set build [file join $work build]
            set cells {ovr_srdff_1 ovr_hdr_4 ovr_aonbuf_1}
            exec [file join $root bin ovrgen] netlist --build $build {*}$cells 2>@1
            lmap cell $cells {file join $build netlist $cell.spice}
        }
    }

    # The corner lines go after the title line, as the sign-off tool puts them.
    proc deck {source {lines {}}} {
        variable root
        variable vdd
        set text [::ovrgen::slurp [file join $root $source]]
        set title [string range $text 0 [string first \n $text]]
        set header [list \
            ".lib [file join [kit] libs.tech ngspice models cornerMOSlv.lib] mos_tt" \
            ".option seed=1" \
            ".temp 25" \
            ".param vdd=$vdd" \
            {*}[lmap path [netlist] {string cat ".include " $path}] {*}$lines]
        return "$title[join $header \n]\n[string range $text [string length $title] end]"
    }

    proc kit_cells {} {
        return ".include [file join [kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    }

    # One run folder per run and one thread per run.
    proc ngspice {name text {names {}}} {
        variable work
        set folder [file join $work $name]
        file delete -force $folder
        file mkdir $folder
        spill [file join $folder .spiceinit] \
            "set num_threads=1\n[::ovrgen::slurp [file join [kit] libs.tech ngspice .spiceinit]]"
        spill [file join $folder deck.sp] $text

        set log [file join $folder run.log]
        if {[catch {exec env -C $folder PDK=ihp-sg13g2 ngspice -b deck.sp >& $log} message options]} {
            lassign [dict get $options -errorcode] kind - status
            if {$kind ne "CHILDSTATUS"} {
                error "ngspice could not be run for $name: $message"
            }
            error "ngspice exited with status $status on $name ([shown $log])"
        }
        if {[catch {figures [::ovrgen::slurp $log] $names} message]} {
            error "$name: $message ([shown $log])"
        }
        return $message
    }

    # WAVEFORMS

    # wrdata output with wr_singlescale and wr_vecnames: a header line, then
    # time and one column per vector.
    proc waveform {path} {
        variable number
        set lines [split [string trim [::ovrgen::slurp $path]] \n]
        set header [lindex $lines 0]
        set columns [dict create]
        foreach name $header {
            dict set columns $name {}
        }
        if {[lindex $header 0] ne "time" || [dict size $columns] < 2} {
            error "[file tail $path] has no header of time and vectors"
        }
        set row 1
        foreach line [lrange $lines 1 end] {
            incr row
            if {[llength $line] != [llength $header]} {
                error "[file tail $path] line $row has [llength $line] columns, not [llength $header]"
            }
            foreach name $header value $line {
                if {![regexp "^$number\$" $value]} {
                    error "[file tail $path] line $row: \"$value\" is not a number"
                }
                dict lappend columns $name $value
            }
        }
        if {$row < 3} {
            error "[file tail $path] holds fewer than two samples"
        }
        return $columns
    }

    # first crossing of level later than after, interpolated between samples
    proc crossing {wave vector level sense after} {
        set times [dict get $wave time]
        set values [dict get $wave $vector]
        for {set index 1} {$index < [llength $times]} {incr index} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            set v0 [lindex $values $index-1]
            set v1 [lindex $values $index]
            if {$sense eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
                set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                if {$time > $after} {
                    return $time
                }
            }
        }
        error "$vector does not $sense through $level V after [format %.4g $after] s"
    }

    # delay in ps from rising CLK edge number edge to the next Q edge of sense
    proc delay {wave edge sense} {
        variable vdd
        set half [expr {$vdd / 2}]
        set clock -1.0
        for {set count 1} {$count <= $edge} {incr count} {
            if {[catch {crossing $wave v(clk) $half rise $clock} clock]} {
                error "v(clk) has no rising edge $edge"
            }
        }
        set output [crossing $wave v(q) $half $sense $clock]
        return [expr {($output - $clock) * 1e12}]
    }

    proc compare {ours reference tolerance unit} {
        if {abs($ours - $reference) <= $tolerance} {
            return agree
        }
        return [format "%.2f %s against %.2f %s" $ours $unit $reference $unit]
    }

    # MEASUREMENT CODE ON SAVED OUTPUT

    proc saved {log names} {
        variable cases
        figures [::ovrgen::slurp [file join $cases $log]] $names
    }

    test benches-1.1 {a clean log gives the figures asked for} -body {
        saved benches_clean.log {rise_ps fall_ps rise}
    } -result {rise_ps 205.169 fall_ps 191.579 rise 2.051688e-10}

    test benches-1.2 {a failed measure fails the whole log} -body {
        saved benches_failed_measure.log rise_ps
    } -returnCodes error -result {ngspice reported "Error: measure  fall  trig(TRIG) : out of interval"}

    test benches-1.3 {a garbled value fails} -body {
        saved benches_garbled.log {rise_ps fall_ps}
    } -returnCodes error -result {fall_ps = "1.9l579e+02" is not a number}

    test benches-1.4 {a figure that was not printed fails} -body {
        saved benches_missing.log {rise_ps fall_ps}
    } -returnCodes error -result {fall_ps was not printed}

    test benches-1.5 {a figure printed twice fails} -body {
        figures "q_end = 1.2\nq_end = 5.4e-08\n" q_end
    } -returnCodes error -result {q_end was printed 2 times}

    test benches-1.6 {trailing text after a value fails} -body {
        figures "rise_ps = 205 ps\n" rise_ps
    } -returnCodes error -result {rise_ps = "205 ps" is not a number}

    test benches-1.7 {ngspice exiting with an error fails} -body {
        ngspice unknown_subckt [::ovrgen::slurp [file join $cases benches_unknown_subckt.sp]]
    } -returnCodes error -result {ngspice exited with status 1 on unknown_subckt (build/tests/benches/unknown_subckt/run.log)}

    # CROSSINGS ON SAVED WAVEFORMS

    test benches-2.1 {a delay is interpolated between samples} -body {
        format %.3f [delay [waveform [file join $cases benches_wave_clean.txt]] 1 rise]
    } -result 200.000

    test benches-2.2 {an edge that never comes fails} -body {
        delay [waveform [file join $cases benches_wave_clean.txt]] 1 fall
    } -returnCodes error -result {v(q) does not fall through 0.6 V after 1.05e-09 s}

    test benches-2.3 {a missing clock edge fails} -body {
        delay [waveform [file join $cases benches_wave_clean.txt]] 2 rise
    } -returnCodes error -result {v(clk) has no rising edge 2}

    test benches-2.4 {a garbled sample fails} -body {
        waveform [file join $cases benches_wave_garbled.txt]
    } -returnCodes error -result {benches_wave_garbled.txt line 5: "2.0000O000e-01" is not a number}

    test benches-2.5 {a short row fails} -body {
        waveform [file join $cases benches_wave_short.txt]
    } -returnCodes error -result {benches_wave_short.txt line 5 has 2 columns, not 3}

    # CLOCK TO Q

    proc clkq_bench {} {
        once clkq_bench {
            ngspice clkq [deck benches/clkq.sp [list [kit_cells]]] {rise_ps fall_ps}
        }
    }

    proc clkq_single {} {
        once clkq_single {
            variable work
            ngspice clkq_single [deck tests/cases/benches_clkq_single.sp [list [kit_cells]]]
            set wave [waveform [file join $work clkq_single clkq.txt]]
            list [delay $wave 1 rise] [delay $wave 2 fall]
        }
    }

    # Both decks step at up to 4 ps. The bench measures with .meas, the single
    # deck by interpolating its written waveform here.
    test benches-3.1 {clock to Q rising agrees with rise_ps within 2 ps} -body {
        compare [lindex [clkq_single] 0] [dict get [clkq_bench] rise_ps] 2.0 ps
    } -result agree

    test benches-3.2 {clock to Q falling agrees with fall_ps within 2 ps} -body {
        compare [lindex [clkq_single] 1] [dict get [clkq_bench] fall_ps] 2.0 ps
    } -result agree

    test benches-3.3 {rise and fall swapped would not agree within 2 ps} -body {
        lassign [clkq_single] rise fall
        list [expr {[compare $rise [dict get [clkq_bench] fall_ps] 2.0 ps] ne "agree"}] \
            [expr {[compare $fall [dict get [clkq_bench] rise_ps] 2.0 ps] ne "agree"}]
    } -result {1 1}

    # STANDBY CURRENT

    proc retention_bench {} {
        once retention_bench {
            ngspice retention [deck benches/retention.sp] {standby_saved1_pa standby_saved0_pa}
        }
    }

    proc standby_op {} {
        once standby_op {
            ngspice standby_op [deck tests/cases/benches_standby_op.sp] \
                {standby_saved1_pa standby_saved0_pa saved1_r_frac saved0_r_frac}
        }
    }

    test benches-4.1 {standby currents are positive and the OP latch holds its nodeset} -body {
        set bench [retention_bench]
        set op [standby_op]
        list {*}[lmap name {standby_saved1_pa standby_saved0_pa} {
            list [expr {[dict get $bench $name] > 0}] [expr {[dict get $op $name] > 0}]
        }] [expr {[dict get $op saved1_r_frac] > 0.9}] [expr {[dict get $op saved0_r_frac] < 0.1}]
    } -result {{1 1} {1 1} 1 1}

    # The bench averages VDDR over the last 1 us of a 20 us sleep. A shorter
    # sleep leaves floating nodes of the collapsed domain below ground, and
    # its current then differs from the OP value.
    test benches-4.2 {standby current with a saved 1 agrees with the OP within 20 %} -body {
        set bench [dict get [retention_bench] standby_saved1_pa]
        compare [dict get [standby_op] standby_saved1_pa] $bench [expr {0.2 * $bench}] pA
    } -result agree

    test benches-4.3 {standby current with a saved 0 agrees with the OP within 20 %} -body {
        set bench [dict get [retention_bench] standby_saved0_pa]
        compare [dict get [standby_op] standby_saved0_pa] $bench [expr {0.2 * $bench}] pA
    } -result agree

    # WRITE MARGIN

    proc write_margin_bench {} {
        once write_margin_bench {
            ngspice write_margin [deck benches/write_margin.sp] {scan1_min_a_ns restore0_min_a_ns}
        }
    }

    # Q after one A pulse of width ns: written, kept, or where it ended up.
    proc write {name width value restore} {
        set figures [ngspice $name [deck tests/cases/benches_write_single.sp \
            [list ".param width=${width}n value=$value restore=$restore"]] {before_frac after_frac}]
        set before [dict get $figures before_frac]
        set after [dict get $figures after_frac]
        set old [expr {1 - $value}]
        if {abs($before - $old) > 0.1} {
            return "Q at $before of VDD before A"
        }
        if {abs($after - $value) < 0.1} {
            return written
        }
        if {abs($after - $old) < 0.1} {
            return kept
        }
        return "Q at $after of VDD after A"
    }

    test benches-5.1 {a scan write of 1 at scan1_min_a_ns succeeds} -body {
        write scan1_figure [dict get [write_margin_bench] scan1_min_a_ns] 1 0
    } -result written

    test benches-5.2 {a scan write of 1 at 70 % of scan1_min_a_ns fails} -body {
        write scan1_short [expr {0.7 * [dict get [write_margin_bench] scan1_min_a_ns]}] 1 0
    } -result kept

    test benches-5.3 {a restore of 0 at restore0_min_a_ns succeeds} -body {
        write restore0_figure [dict get [write_margin_bench] restore0_min_a_ns] 0 1
    } -result written

    test benches-5.4 {a restore of 0 at 70 % of restore0_min_a_ns fails} -body {
        write restore0_short [expr {0.7 * [dict get [write_margin_bench] restore0_min_a_ns]}] 0 1
    } -result kept

    cleanupTests
}
namespace delete ::benches_test
