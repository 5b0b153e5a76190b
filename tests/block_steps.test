package require tcltest 2.5

namespace eval ::block_steps_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests block_steps]

    file delete -force $work
    file mkdir $work

    # RUNS

    # One OpenROAD run of a flow step of block/ on the design that setup
    # builds with tests/cases/block_design.tcl. The answer is the outcome (ok
    # or error), the step's error message, its own report lines and the
    # probe's lines.
    proc step {name setup step probe} {
        variable root
        variable cases
        variable work
        set script [file join $work $name.tcl]
        set channel [open $script w]
        puts $channel "source [list [file join $cases block_design.tcl]]"
        puts $channel $setup
        puts $channel [list run_step $step $probe]
        close $channel

        if {[catch {exec env OVRGEN_ROOT=$root timeout 60 openroad -exit -no_init $script 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                error "openroad exited with status [lindex $code 2] on $name:\n[join [lrange [split $output \n] end-5 end] \n]"
            }
            error "openroad did not run on $name: $output"
        }

        set outcome ""
        set message ""
        set said {}
        set probes {}
        foreach line [split $output \n] {
            if {[regexp {^outcome: (ok|error)$} $line -> outcome]} {
                continue
            }
            if {[regexp {^message: (.*)$} $line -> message]} {
                continue
            }
            if {[regexp {^probe: (.*)$} $line -> found]} {
                lappend probes $found
                continue
            }
            if {[regexp {^(headers|vddr_vias|placement|dont_touch): } $line]} {
                lappend said $line
            }
        }
        if {$outcome eq ""} {
            error "openroad gave no outcome on $name:\n[join [lrange [split $output \n] end-5 end] \n]"
        }
        return [dict create outcome $outcome message $message said $said probes $probes]
    }

    proc verdict {run} {
        list [dict get $run outcome] [dict get $run message]
    }

    # HEADERS

    variable buffer {cell u_sleep_buf ovr_aonbuf_1 A SLEEP X sleep_buffered}

    # width of a cell in sites, from its committed LEF
    proc lef_sites {cell} {
        variable root
        set channel [open [file join $root views lef $cell.lef]]
        set text [read $channel]
        close $channel
        if {![regexp {SIZE\s+([0-9.]+)\s+BY} $text -> width]} {
            error "no SIZE in the LEF of $cell"
        }
        return [expr {round($width / 0.48)}]
    }

    test block_steps-1.1 {eight rows get a header in rows 1, 2, 5 and 6, on the buffer's SLEEP} -body {
        set run [step headers_eight "read_cells\nmake_rows 8\n$buffer" headers.tcl headers]
        list [verdict $run] [dict get $run probes] [lindex [dict get $run said] end]
    } -result {{ok {}} {{u_header_0 ROW_1 MX FIRM sleep_buffered 1 1} {u_header_1 ROW_2 R0 FIRM sleep_buffered 1 1} {u_header_2 ROW_5 MX FIRM sleep_buffered 1 1} {u_header_3 ROW_6 R0 FIRM sleep_buffered 1 1}} {headers: 4 ovr_hdr_4 on 4 VDD rail lines}}

    test block_steps-1.2 {five rows make a top rail line of one row, which gets its header} -body {
        set run [step headers_five "read_cells\nmake_rows 5\n$buffer" headers.tcl headers]
        list [verdict $run] [lmap header [dict get $run probes] {lrange $header 0 2}] [dict get $run said]
    } -result {{ok {}} {{u_header_0 ROW_1 MX} {u_header_1 ROW_2 R0} {u_header_2 ROW_4 R0}} {{headers: u_header_0 in row ROW_1 (MX) at 9600 15120} {headers: u_header_1 in row ROW_2 (R0) at 9600 18900} {headers: u_header_2 in row ROW_4 (R0) at 9600 26460} {headers: 3 ovr_hdr_4 on 3 VDD rail lines}}}

    test block_steps-1.3 {one row gets one header} -body {
        set run [step headers_one "read_cells\nmake_rows 1\n$buffer" headers.tcl headers]
        list [verdict $run] [lmap header [dict get $run probes] {lrange $header 0 2}]
    } -result {{ok {}} {{u_header_0 ROW_0 R0}}}

    test block_steps-1.4 {rows exactly as wide as the header pass} -body {
        set run [step headers_23_sites "read_cells\nmake_rows 4 23\n$buffer" headers.tcl headers]
        list [verdict $run] [llength [dict get $run probes]]
    } -result {{ok {}} 2}

    test block_steps-1.5 {rows one site narrower than the header fail} -body {
        verdict [step headers_22_sites "read_cells\nmake_rows 4 22\n$buffer" headers.tcl headers]
    } -result {error {headers: row ROW_1 is narrower than ovr_hdr_4}}

    # dont_touch.tcl runs first in the flow and leaves the SLEEP net dont_touch.
    test block_steps-1.6 {after dont_touch.tcl the headers still join the protected SLEEP net} -body {
        set setup "read_cells\nmake_rows 2\n$buffer
            cell u_b_buf ovr_aonbuf_1 A B X b_buffered
            cell u_restore_buf ovr_aonbuf_1 A RESTORE X restore_buffered
            source \$root/block/dont_touch.tcl"
        set run [step headers_protected $setup headers.tcl headers]
        list [verdict $run] [dict get $run probes]
    } -result {{ok {}} {{u_header_0 ROW_1 MX FIRM sleep_buffered 1 1}}}

    test block_steps-2.1 {no u_sleep_buf fails} -body {
        verdict [step headers_no_buffer "read_cells\nmake_rows 8\ncell u_other_buf ovr_aonbuf_1 A SLEEP X sleep_buffered" headers.tcl headers]
    } -result {error {headers: no u_sleep_buf in the netlist}}

    test block_steps-2.9 {a u_sleep_buf that is a kit buffer fails} -body {
        verdict [step headers_kit_buffer "read_cells\nmake_rows 8\ncell u_sleep_buf sg13g2_buf_1 A SLEEP X sleep_buffered" headers.tcl headers]
    } -result {error {headers: u_sleep_buf is sg13g2_buf_1, not ovr_aonbuf_1}}

    test block_steps-2.2 {a u_sleep_buf whose X has no net fails} -body {
        verdict [step headers_no_net "read_cells\nmake_rows 8\ncell u_sleep_buf ovr_aonbuf_1 A SLEEP" headers.tcl headers]
    } -result {error {headers: u_sleep_buf drives no net}}

    test block_steps-2.3 {without the header's LEF the step fails} -body {
        verdict [step headers_no_lef "read_cells {ovr_srdff_1 ovr_aonbuf_1}\nmake_rows 8\n$buffer" headers.tcl headers]
    } -result {error {headers: no ovr_hdr_4 in the loaded LEF}}

    test block_steps-2.4 {a core without rows fails} -body {
        verdict [step headers_no_rows "read_cells\n$buffer" headers.tcl headers]
    } -result {error {headers: the core has no rows}}

    test block_steps-2.5 {a lowest row in MX fails} -body {
        verdict [step headers_mx_first "read_cells\nhand_rows {MX R0 MX R0}\n$buffer" headers.tcl headers]
    } -result {error {headers: row ROW_0 is MX where R0 was expected}}

    test block_steps-2.6 {an R0 row over an R0 row fails} -body {
        verdict [step headers_r0_twice "read_cells\nhand_rows {R0 R0 MX R0}\n$buffer" headers.tcl headers]
    } -result {error {headers: row ROW_1 is R0 where MX was expected}}

    test block_steps-2.7 {an R0 row in place of the top MX row fails} -body {
        verdict [step headers_r0_top "read_cells\nhand_rows {R0 MX R0 R0}\n$buffer" headers.tcl headers]
    } -result {error {headers: row ROW_3 is R0 where MX was expected}}

    # VDDR VIAS

    # Two ovr_srdff_1 face each other across the VSS rail of rows 1 and 2,
    # with an sg13g2_and2_1 beside the lower one, in four rows of 120 sites.
    variable pair {
        read_cells
        make_rows 4 120
        cell u_low ovr_srdff_1
        cell u_high ovr_srdff_1
        cell u_and sg13g2_and2_1
        place u_low 1 0
        place u_high 2 10
        place u_and 1 100
    }

    test block_steps-3.1 {the flow's grid gives every VDDR cell two Via2} -body {
        set run [step vias_clean "$pair\nblock_grid" vddr_vias.tcl vias_per_cell]
        list [verdict $run] [dict get $run probes] [dict get $run said]
    } -result {{ok {}} {{u_high 2} {u_low 2}} {{vddr_vias: Via2 onto the VDDR track of 2 cells} {placement: VDDR cells facing across a VSS rail: u_low/u_high} {placement: sg13g2_and2_1 in rows with VDDR cells: u_and}}}

    test block_steps-3.2 {each ovrgen cell gets two Via2 in R0, MX, R180 and MY} -body {
        set setup "$pair
            cell u_header ovr_hdr_4
            cell u_buffer ovr_aonbuf_1
            cell u_turned ovr_srdff_1
            cell u_mirrored ovr_hdr_4
            place u_header 0 60
            place u_buffer 3 70
            place u_turned 1 60 R180
            place u_mirrored 2 80 MY
            block_grid"
        set run [step vias_orients $setup vddr_vias.tcl vias_per_cell]
        list [verdict $run] [dict get $run probes]
    } -result {{ok {}} {{u_buffer 2} {u_header 2} {u_high 2} {u_low 2} {u_mirrored 2} {u_turned 2}}}

    test block_steps-3.3 {a cell beyond the end of rails cut short fails} -body {
        set setup "$pair
            cell u_far ovr_srdff_1
            place u_far 2 70
            connect_power
            rail 1 9.6 40
            rail 2 9.6 40"
        verdict [step vias_short $setup vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: no Metal3 rail over the VDDR track of u_far}}

    # u_high starts at 14.40, and its two Via2 sit at a third and two thirds
    # of the width of ovr_srdff_1 in views/lef, 0.145 either side in Metal3.
    variable srdff_sites [lef_sites ovr_srdff_1]
    proc via_edge {fraction side} {
        variable srdff_sites
        set width [expr {round($srdff_sites * 480)}]
        set x [expr {14400 + round($width * $fraction / 10.0) * 10 + $side * 145}]
        return [format %.3f [expr {$x / 1000.0}]]
    }
    variable first_end [via_edge 0.333 1]
    variable first_short [format %.3f [expr {$first_end - 0.005}]]
    variable second_start [via_edge 0.667 -1]
    variable second_short [format %.3f [expr {$second_start + 0.005}]]
    test block_steps-3.4 {a rail that ends at the edge of the first via passes with one via} -body {
        set run [step vias_end_limit "$pair\nconnect_power\nrail 1 9.6 67.2\nrail 2 9.6 $first_end" vddr_vias.tcl vias_per_cell]
        list [verdict $run] [dict get $run probes]
    } -result {{ok {}} {{u_high 1} {u_low 2}}}

    test block_steps-3.5 {a rail that ends 5 nm short of the first via fails} -body {
        verdict [step vias_end_short "$pair\nconnect_power\nrail 1 9.6 67.2\nrail 2 9.6 $first_short" vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: no Metal3 rail over the VDDR track of u_high}}

    test block_steps-3.6 {a rail that starts at the edge of the second via passes with one via} -body {
        set run [step vias_start_limit "$pair\nconnect_power\nrail 1 9.6 67.2\nrail 2 $second_start 67.2" vddr_vias.tcl vias_per_cell]
        list [verdict $run] [dict get $run probes]
    } -result {{ok {}} {{u_high 1} {u_low 2}}}

    test block_steps-3.7 {a rail that starts 5 nm past the second via fails} -body {
        verdict [step vias_start_short "$pair\nconnect_power\nrail 1 9.6 67.2\nrail 2 $second_short 67.2" vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: no Metal3 rail over the VDDR track of u_high}}

    test block_steps-3.8 {a row without a rail fails} -body {
        verdict [step vias_no_row_rail "$pair\nconnect_power\nrail 1 9.6 67.2" vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: no Metal3 rail over the VDDR track of u_high}}

    test block_steps-3.9 {a rail over the MX track of an R0 row fails} -body {
        verdict [step vias_wrong_track "$pair\nconnect_power\nrail 1 9.6 67.2\nrail 2 9.6 67.2 MX" vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: no Metal3 rail over the VDDR track of u_high}}

    test block_steps-4.1 {VDDR without a Metal3 rail fails} -body {
        verdict [step vias_no_rail "$pair\nconnect_power" vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: VDDR has no Metal3 rail}}

    test block_steps-4.2 {Metal3 rails of VDDV only fail} -body {
        verdict [step vias_other_net "$pair\nconnect_power\nrail 1 9.6 67.2 {} VDDV\nrail 2 9.6 67.2 {} VDDV" vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: VDDR has no Metal3 rail}}

    test block_steps-4.3 {a VDDR pin left on no net fails} -body {
        verdict [step vias_pin_open "$pair\npower_nets\nrail 1 9.6 67.2\nrail 2 9.6 67.2" vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: the VDDR pin is not on VDDR in u_low (no net), u_high (no net)}}

    test block_steps-4.4 {a VDDR pin on VDDV fails} -body {
        set setup "$pair\nconnect_power\nrail 1 9.6 67.2\nrail 2 9.6 67.2
            set pin \[\[\[ord::get_db_block\] findInst u_low\] findITerm VDDR\]
            \$pin disconnect
            \$pin connect \[net VDDV\]"
        verdict [step vias_pin_vddv $setup vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: the VDDR pin is not on VDDR in u_low (VDDV)}}

    test block_steps-4.5 {no VDDR net fails} -body {
        verdict [step vias_no_net $pair vddr_vias.tcl {}]
    } -result {error {vddr_vias: no VDDR net}}

    # PLACEMENT CHECKS

    proc placed {low_row low_site high_row high_site {and_row 1}} {
        return "
            read_cells
            make_rows 5 120
            cell u_low ovr_srdff_1
            cell u_high ovr_srdff_1
            cell u_and sg13g2_and2_1
            place u_low $low_row $low_site
            place u_high $high_row $high_site
            place u_and $and_row 110
            block_grid"
    }

    # the width of ovr_srdff_1 in sites, and one site less
    variable touch $srdff_sites
    variable overlap [expr {$srdff_sites - 1}]
    test block_steps-5.1 {VDDR cells that share the VDD rail of rows 0 and 1 fail} -body {
        verdict [step facing_vdd [placed 0 0 1 10 0] vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: no two VDDR cells face each other across a VSS rail}}

    test block_steps-5.2 {VDDR cells that share the VDD rail of rows 2 and 3 fail} -body {
        verdict [step facing_vdd_upper [placed 2 0 3 10 2] vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: no two VDDR cells face each other across a VSS rail}}

    test block_steps-5.3 {VDDR cells in rows 1 and 4, which do not touch, fail} -body {
        verdict [step facing_apart [placed 1 0 4 10] vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: no two VDDR cells face each other across a VSS rail}}

    test block_steps-5.4 {an upper cell that touches the lower one on its right fails} -body {
        verdict [step facing_touch_right [placed 1 0 2 $touch] vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: no two VDDR cells face each other across a VSS rail}}

    test block_steps-5.5 {an upper cell that touches the lower one on its left fails} -body {
        verdict [step facing_touch_left [placed 1 $touch 2 0] vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: no two VDDR cells face each other across a VSS rail}}

    test block_steps-5.6 {an upper cell one site over the lower one's right end passes} -body {
        set run [step facing_overlap_right [placed 1 0 2 $overlap] vddr_vias.tcl vias_per_cell]
        list [verdict $run] [lindex [dict get $run said] 1]
    } -result {{ok {}} {placement: VDDR cells facing across a VSS rail: u_low/u_high}}

    test block_steps-5.7 {an upper cell one site over the lower one's left end passes} -body {
        set run [step facing_overlap_left [placed 1 $overlap 2 0] vddr_vias.tcl vias_per_cell]
        list [verdict $run] [lindex [dict get $run said] 1]
    } -result {{ok {}} {placement: VDDR cells facing across a VSS rail: u_low/u_high}}

    test block_steps-6.1 {no sg13g2_and2_1 in a VDDR row fails} -body {
        verdict [step and_elsewhere [placed 1 0 2 10 4] vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: no sg13g2_and2_1 in a row that holds VDDR cells}}

    test block_steps-6.2 {no sg13g2_and2_1 at all fails} -body {
        set setup "[placed 1 0 2 10]\nodb::dbInst_destroy \[\[ord::get_db_block\] findInst u_and\]"
        verdict [step and_none $setup vddr_vias.tcl vias_per_cell]
    } -result {error {vddr_vias: no sg13g2_and2_1 in a row that holds VDDR cells}}

    test block_steps-6.3 {an sg13g2_and2_1 in the upper VDDR row passes} -body {
        set run [step and_upper [placed 1 0 2 10 2] vddr_vias.tcl vias_per_cell]
        list [verdict $run] [lindex [dict get $run said] end]
    } -result {{ok {}} {placement: sg13g2_and2_1 in rows with VDDR cells: u_and}}

    # DONT TOUCH

    # B, RESTORE and SLEEP buffers and two flip-flops on a scan chain, the
    # second with its SO open.
    proc buffers {count {open_pin ""}} {
        set setup "read_cells\nmake_rows 2
            cell u_ff0 ovr_srdff_1 CLK clk SI scan_in SO scan_0 Q q0
            cell u_ff1 ovr_srdff_1 CLK clk SI scan_0 Q q1"
        foreach name [lrange {b restore sleep spare} 0 [expr {$count - 1}]] {
            set pins [dict create A [string toupper $name] X ${name}_buffered]
            if {$name eq "restore" && $open_pin ne ""} {
                dict unset pins $open_pin
            }
            append setup "\ncell u_${name}_buf ovr_aonbuf_1 $pins"
        }
        return $setup
    }

    test block_steps-7.1 {three buffers pass, with their nets and the SO net dont_touch} -body {
        set run [step dont_touch_three [buffers 3] dont_touch.tcl marks]
        list [verdict $run] [dict get $run probes]
    } -result {{ok {}} {{B 1} {RESTORE 1} {SLEEP 1} {b_buffered 1} {clk 0} {q0 0} {q1 0} {restore_buffered 1} {scan_0 1} {scan_in 0} {sleep_buffered 1} {u_b_buf 1} {u_ff0 0} {u_ff1 0} {u_restore_buf 1} {u_sleep_buf 1}}}

    test block_steps-7.7 {three buffers with one on another net than SLEEP fail} -body {
        set setup [string map {"A SLEEP" "A CLEAR"} [buffers 3]]
        verdict [step dont_touch_clear $setup dont_touch.tcl marks]
    } -result {error {dont_touch: the ovr_aonbuf_1 inputs are B, CLEAR, RESTORE, not B, RESTORE and SLEEP}}

    test block_steps-7.2 {two buffers fail} -body {
        verdict [step dont_touch_two [buffers 2] dont_touch.tcl marks]
    } -result {error {dont_touch: expected ovr_aonbuf_1 on B, RESTORE and SLEEP, found 2}}

    test block_steps-7.3 {four buffers fail} -body {
        verdict [step dont_touch_four [buffers 4] dont_touch.tcl marks]
    } -result {error {dont_touch: expected ovr_aonbuf_1 on B, RESTORE and SLEEP, found 4}}

    test block_steps-7.4 {no buffer fails} -body {
        verdict [step dont_touch_none [buffers 0] dont_touch.tcl marks]
    } -result {error {dont_touch: expected ovr_aonbuf_1 on B, RESTORE and SLEEP, found 0}}

    test block_steps-7.5 {a buffer with no net on X fails} -body {
        verdict [step dont_touch_open_x [buffers 3 X] dont_touch.tcl marks]
    } -result {error {dont_touch: u_restore_buf has no net on X}}

    test block_steps-7.6 {a buffer with no net on A fails} -body {
        verdict [step dont_touch_open_a [buffers 3 A] dont_touch.tcl marks]
    } -result {error {dont_touch: u_restore_buf has no net on A}}

    cleanupTests
}
namespace delete ::block_steps_test
