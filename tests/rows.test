package require tcltest 2.5

namespace eval ::rows_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests rows]
    variable build [file join $work build]

    lappend ::auto_path [file join $root lib]
    package require ovrgen

    file delete -force $work
    file mkdir $work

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

    # The skeleton cell is drawn once, into the scratch build folder.
    variable drawn 0
    proc skeleton {} {
        variable cases
        variable build
        variable drawn
        if {!$drawn} {
            if {![info exists ::env(PYTHON_EXE)]} {
                error "PYTHON_EXE is not set, so the skeleton cell cannot be drawn"
            }
            file mkdir [file join $build gds]
            exec $::env(PYTHON_EXE) [file join $cases skeleton_vddr.py] \
                [file join $build gds skeleton_vddr.gds] 2>@1
            exec $::env(PYTHON_EXE) [file join $cases skeleton_vddr.py] \
                [file join $build gds skeleton_wide.gds] skeleton_wide 9.60 3.00 2>@1
            set drawn 1
        }
        return $build
    }

    proc outcome {script} {
        if {[catch {uplevel 1 $script} message options]} {
            return [list [lindex [dict get $options -errorcode] 0] $message]
        }
        return [list ok $message]
    }

    proc judge {case {status 0} {output ""}} {
        variable cases
        outcome {
            ::ovrgen::rows::judge [file join $cases $case] $case skeleton_vddr_rows \
                "skeleton_vddr, two strapped rows" $status $output drc.log
        }
    }

    # rule and count of every line of a failure message
    proc counts {message} {
        set found {}
        foreach line [lrange [split $message \n] 1 end] {
            lappend found {*}[string trim $line]
        }
        return $found
    }

    # THE SKELETON IN TWO ROWS

    test rows-1.1 {the strapped pair of the skeleton is clean} -body {
        lassign [ovrgen rows --build [skeleton] skeleton_vddr] status out err
        list $status [regexp {skeleton_vddr_rows strapped at x = 1\.20, 3\.60, 6\.48} $out] \
            [regexp {skeleton_vddr, two strapped rows: clean in the ihp-sg13g2 KLayout deck \(\d+ rules of ihp-sg13g2\.drc and sg13g2_maximal\.drc, flat mode, density off\), judged build/tests/rows/build/rows/skeleton_vddr_rows/skeleton_vddr_rows\.gds} $out] \
            $err
    } -result {0 1 1 {}}

    test rows-1.2 {the unstrapped pair reports NW.b1 and fails} -body {
        lassign [ovrgen rows --build [skeleton] --unstrapped skeleton_vddr] status out err
        list $status [lindex [split $err \n] 0] [counts $err]
    } -result {1 {ovrgen: skeleton_vddr, two unstrapped rows: 1 error in build/tests/rows/build/rows/skeleton_vddr_rows_unstrapped/drc/skeleton_vddr_rows_unstrapped_skeleton_vddr_rows_unstrapped_full.lyrdb} {NW.b1 1}}

    # A SECOND CELL IN THE LOWER ROW

    test rows-1.3 {the strapped skeleton over the wide one is clean} -body {
        lassign [ovrgen rows --build [skeleton] --below skeleton_wide skeleton_vddr] status out err
        list $status [regexp {skeleton_vddr_over_skeleton_wide_rows strapped at x = 1\.20, 3\.60, 6\.48} $out] \
            [regexp {skeleton_vddr over skeleton_wide, two strapped rows: clean in the ihp-sg13g2 KLayout deck} $out] \
            $err
    } -result {0 1 1 {}}

    test rows-1.4 {unstrapped, the skeleton over the wide one reports NW.b1 and fails} -body {
        lassign [ovrgen rows --build [skeleton] --unstrapped --below skeleton_wide skeleton_vddr] status out err
        list $status [regexp {^ovrgen: skeleton_vddr over skeleton_wide, two unstrapped rows: 1 error in } $err] [counts $err]
    } -result {1 1 {NW.b1 1}}

    test rows-2.5 {a lower cell with no layout fails before any run} -body {
        lrange [ovrgen rows --build [skeleton] --below skeleton_none skeleton_vddr] 0 2
    } -result {1 {} {ovrgen: no layout for skeleton_none (build/tests/rows/build/gds/skeleton_none.gds); run ovrgen layout skeleton_none first}}

    test rows-2.6 {--below belongs to rows} -body {
        lindex [split [lindex [ovrgen layout --below skeleton_wide skeleton_vddr] 2] \n] 0
    } -result {ovrgen: --below applies to rows only}

    # RUNS THAT CANNOT BE JUDGED

    test rows-2.1 {a missing GDS fails} -body {
        lrange [ovrgen rows --build [file join $work empty] skeleton_vddr] 0 2
    } -result {1 {} {ovrgen: no layout for skeleton_vddr (build/tests/rows/empty/gds/skeleton_vddr.gds); run ovrgen layout skeleton_vddr first}}

    test rows-2.2 {an interpreter that does not end fails at the bound} -body {
        set build [skeleton]
        set limit $::ovrgen::rows::layout_limit
        set ::ovrgen::rows::layout_limit 1
        try {
            ::ovrgen::with_environment [list PYTHON_EXE [file join $cases rows_stalled_python]] {
                outcome {::ovrgen::rows $root ihp-sg13g2 $build skeleton_vddr 0}
            }
        } finally {
            set ::ovrgen::rows::layout_limit $limit
        }
    } -result {OVRGEN {rows.py did not end within 1 s on skeleton_vddr}}

    test rows-2.3 {an empty PYTHON_EXE fails} -body {
        ::ovrgen::with_environment {PYTHON_EXE {}} {
            outcome {::ovrgen::rows $root ihp-sg13g2 [skeleton] skeleton_vddr 0}
        }
    } -result {OVRGEN {PYTHON_EXE is not set, so the klayout module cannot be reached}}

    test rows-2.4 {--unstrapped belongs to rows} -body {
        lindex [ovrgen layout --unstrapped skeleton_vddr] 2
    } -result {ovrgen: --unstrapped applies to rows only
usage: ovrgen netlist|layout|build [--kit KIT] [--build DIR] CELL ...
       ovrgen check [--build DIR] CELL ...
       ovrgen rows [--kit KIT] [--build DIR] [--unstrapped] [--below CELL] CELL ...
       ovrgen pins [--build DIR] [--workers N] CELL ...
       ovrgen char [--build DIR] [--workers N] [--corner CORNER] CELL ...
       ovrgen liberty|verilog [--build DIR] CELL ...}

    # RESULT DATABASES

    test rows-3.1 {a report without items passes} -body {
        judge rows_clean.lyrdb
    } -result {ok 5}

    test rows-3.2 {a report with exactly one item fails} -body {
        judge rows_one_error.lyrdb
    } -result {OVRGEN {skeleton_vddr, two strapped rows: 1 error in rows_one_error.lyrdb
  NW.b1            1}}

    test rows-3.3 {a truncated report fails} -body {
        judge rows_truncated.lyrdb
    } -result {OVRGEN {rows_truncated.lyrdb is truncated: the markup on line 55 is never closed}}

    test rows-3.4 {a garbled report fails} -body {
        judge rows_garbled.lyrdb
    } -result {OVRGEN {rows_garbled.lyrdb is garbled: </cell> on line 53 does not close <category>}}

    test rows-3.5 {an item of a rule the report does not list fails} -body {
        judge rows_unlisted_rule.lyrdb
    } -result {OVRGEN {rows_unlisted_rule.lyrdb: an item names rule NW.b2, which the report does not list}}

    test rows-3.6 {a report without the extra rules fails} -body {
        judge rows_main_only.lyrdb
    } -result {OVRGEN {rows_main_only.lyrdb has no rule M3.c1, so it is not a full run of the kit deck}}

    test rows-3.7 {a clean report from a run that failed fails} -body {
        judge rows_clean.lyrdb 1
    } -result {OVRGEN {run_drc.py exited with status 1 on skeleton_vddr_rows, but rows_clean.lyrdb holds no error (log drc.log)}}

    test rows-3.8 {a clean report from a run that logged errors fails} -body {
        judge rows_clean.lyrdb 0 "22-Dec-2026 18:53:52 | ERROR   | Error parsing 'a.lyrdb': no element found. Skipping."
    } -result {OVRGEN {run_drc.py logged errors on skeleton_vddr_rows, so its clean report is not trusted:
  22-Dec-2026 18:53:52 | ERROR   | Error parsing 'a.lyrdb': no element found. Skipping.}}

    test rows-3.9 {a missing report fails} -body {
        judge rows_nosuch.lyrdb 1
    } -result {OVRGEN {run_drc.py wrote no rows_nosuch.lyrdb (exit status 1, log drc.log)}}

    cleanupTests
}
namespace delete ::rows_test
