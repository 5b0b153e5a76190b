package require Tcl 8.6

set folder [file dirname [file normalize [info script]]]

# LISTED MISSES

# known failing cases, "FILE TEST" per line
set misses {
    timing.test timing-3.2
}
set listed {}
foreach {file test} $misses {
    lappend listed "$file $test"
}

# RUN EVERY FILE

# A file without a tcltest summary line has crashed and fails as a whole.
set passed 0
set failed 0
set skipped 0
set failures {}
set missed {}

foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    set name [file tail $file]
    set crashed [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output

    set summary "^[string map {. \\.} $name]:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)\\s*$"
    if {![regexp -line $summary $output -> total file_passed file_skipped file_failed]} {
        lappend failures "$name (no tcltest summary[expr {$crashed ? ", exited abnormally" : ""}])"
        incr failed
        continue
    }
    incr passed $file_passed
    incr skipped $file_skipped

    set named 0
    foreach {- test} [regexp -all -line -inline {^==== (\S+) FAILED\s*$} $output] {
        incr named
        if {"$name $test" in $listed} {
            lappend missed "$name $test"
        } else {
            lappend failures "$name $test"
            incr failed
        }
    }
    if {$named != $file_failed} {
        lappend failures "$name ([expr {$file_failed - $named}] failures without a name)"
        incr failed [expr {$file_failed - $named}]
    }
}

if {![llength [glob -nocomplain -directory $folder *.test]]} {
    lappend failures "no test files in [file tail $folder]"
    incr failed
}

# SUMMARY

foreach miss $listed {
    if {$miss in $missed} {
        puts "listed miss: $miss"
    } else {
        puts "listed miss did not fail: $miss"
    }
}
foreach failure $failures {
    puts "FAILED: $failure"
}
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
