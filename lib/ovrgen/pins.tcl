namespace eval ::ovrgen::pins {
    variable rows 16
    variable phases 7                   ;# of the Metal2 tracks, 0.42 on sites of 0.48
}

# PIN ACCESS OF EVERY SIGNAL PIN

# Runs lib/ovrgen/pin_access.tcl once per signal pin, because DRT stops at
# the first pin of a master that has no access point. Every pin is judged
# before the command fails.
proc ::ovrgen::pins {root build cells workers} {
    if {[auto_execok openroad] eq ""} {
        fail "openroad is not on PATH, so pin access cannot be checked"
    }
    set platform [pins::platform]

    set jobs {}
    set problems {}
    foreach cell [lsort -unique $cells] {
        set lef [file join $build lef $cell.lef]
        set problem [cell_input $root $cell $lef LEF layout]
        if {$problem eq ""} {
            set shown [relative $root $lef]
            try {
                foreach pin [pins::signal_pins [pins::load $lef $shown] $shown $cell] {
                    lappend jobs [list $cell $pin $lef [file join $build pins $cell $pin]]
                }
            } trap {OVRGEN} message {
                set problem $message
            }
        }
        if {$problem ne ""} {
            lappend problems $problem
        }
    }
    if {[llength $problems]} {
        fail [join $problems \n]
    }

    set results [pins::pool $root $platform $workers $jobs]

    set failures {}
    foreach job $jobs {
        lassign $job cell pin
        set result [dict get $results "$cell $pin"]
        if {[dict exists $result problem]} {
            lappend failures "$cell $pin: [dict get $result problem]"
            continue
        }
        dict with result {
            set line "$cell $pin: $failed of $placed placements fail ($without without an access point,\
                $unpatterned without a valid access pattern)"
        }
        puts "ovrgen: $line"
        if {[dict get $result failed]} {
            lappend failures "$line, [dict get $result log]"
        }
    }
    if {[llength $failures]} {
        fail "pin access fails on [llength $failures] of [llength $jobs] signal pins:\n  [join $failures "\n  "]"
    }
}

proc ::ovrgen::pins::platform {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        ::ovrgen::fail "FLOW_HOME is not set, so the ihp-sg13g2 platform cannot be found"
    }
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    foreach file {lef/sg13g2_tech.lef lef/sg13g2_stdcell.lef make_tracks.tcl} {
        if {![file readable [file join $platform $file]]} {
            ::ovrgen::fail "the ihp-sg13g2 platform has no readable $file ($platform)"
        }
    }
    return $platform
}

proc ::ovrgen::pins::load {path shown} {
    if {![file readable $path]} {
        ::ovrgen::fail "$shown cannot be read"
    }
    if {[catch {::ovrgen::slurp $path $shown} text]} {
        ::ovrgen::fail "$shown cannot be read: $text"
    }
    return $text
}

# LEF PINS

# Gives the signal and clock pins of the cell's macro in LEF order. The
# reader knows the statements of a cell LEF and fails on anything else,
# because a pin lost to a garbled file would never be checked.
proc ::ovrgen::pins::signal_pins {text shown cell} {
    set tokens {}
    foreach line [split $text \n] {
        set hash [string first # $line]
        if {$hash >= 0} {
            set line [string range $line 0 $hash-1]
        }
        lappend tokens {*}[regexp -all -inline {"[^"]*"|[^\s"]+|"} $line]
    }
    if {"\"" in $tokens} {
        ::ovrgen::fail "$shown is garbled: a quote is never closed"
    }

    set stack {}                        ;# open blocks, each {KIND name}
    set macros {}
    set pins {}
    set ended 0
    set index 0
    set count [llength $tokens]
    while {$index < $count} {
        set word [lindex $tokens $index]
        if {$ended} {
            ::ovrgen::fail "$shown is garbled: \"$word\" after END LIBRARY"
        }
        set kind [lindex $stack end 0]
        set name [lindex $stack end 1]

        if {$word eq "END"} {
            if {$kind eq ""} {
                if {[lindex $tokens $index+1] ne "LIBRARY"} {
                    ::ovrgen::fail "$shown is garbled: END [lindex $tokens $index+1] closes nothing open"
                }
                set ended 1
                incr index 2
                continue
            }
            if {$kind in {PORT OBS}} {
                set stack [lrange $stack 0 end-1]
                incr index
                continue
            }
            if {$index + 1 >= $count} {
                ::ovrgen::fail "$shown is truncated: END of $kind $name has no name"
            }
            if {[lindex $tokens $index+1] ne $name} {
                ::ovrgen::fail "$shown is garbled: END [lindex $tokens $index+1] does not close $kind $name"
            }
            set stack [lrange $stack 0 end-1]
            incr index 2
            continue
        }

        if {($kind eq "" && $word eq "MACRO") || ($kind eq "MACRO" && $word eq "PIN")} {
            if {$index + 1 >= $count} {
                ::ovrgen::fail "$shown is truncated after $word"
            }
            set block [lindex $tokens $index+1]
            lappend stack [list $word $block]
            if {$word eq "MACRO"} {
                lappend macros $block
            } elseif {$name eq $cell} {
                if {[dict exists $pins $block]} {
                    ::ovrgen::fail "$shown defines pin $block of $cell twice"
                }
                dict set pins $block {use "" shapes 0}
            }
            incr index 2
            continue
        }
        if {($kind eq "MACRO" && $word eq "OBS") || ($kind eq "PIN" && $word eq "PORT")} {
            lappend stack [list $word $name]
            incr index
            continue
        }

        # a statement runs to its semicolon
        set end [lsearch -exact -start $index $tokens {;}]
        if {$end < 0} {
            ::ovrgen::fail "$shown is truncated: \"[lrange $tokens $index end]\" has no semicolon"
        }
        set statement [lrange $tokens $index $end-1]
        set index [expr {$end + 1}]
        if {![llength $statement]} {
            ::ovrgen::fail "$shown is garbled: an empty statement in [expr {$kind eq "" ? "the library" : "$kind $name"}]"
        }
        if {[lsearch -exact $statement END] >= 0} {
            ::ovrgen::fail "$shown is garbled: END inside \"[join $statement]\""
        }
        set pin [lindex $stack 1 1]
        if {[lindex $stack 0 1] ne $cell || [lindex $stack 1 0] ne "PIN"} {
            continue
        }
        if {$kind eq "PIN" && [lindex $statement 0] eq "USE"} {
            dict set pins $pin use [lindex $statement 1]
        }
        if {$kind eq "PORT" && [lindex $statement 0] in {RECT POLYGON}} {
            dict set pins $pin shapes 1
        }
    }
    if {[llength $stack]} {
        ::ovrgen::fail "$shown is truncated: [lindex $stack end 0] [lindex $stack end 1] is never closed"
    }
    if {!$ended} {
        ::ovrgen::fail "$shown is truncated: it has no END LIBRARY"
    }
    if {$macros ne [list $cell]} {
        ::ovrgen::fail "$shown defines [expr {[llength $macros] ? "macros [join $macros {, }]" : "no macro"}], not $cell alone"
    }

    set signals {}
    dict for {pin attributes} $pins {
        set use [dict get $attributes use]
        if {$use in {POWER GROUND}} {
            continue
        }
        if {$use ni {SIGNAL CLOCK}} {
            ::ovrgen::fail "$shown: pin $pin of $cell has [expr {$use eq "" ? "no USE" : "USE $use"}], which ovrgen pins does not check"
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
            ::ovrgen::fail "$shown: pin \"$pin\" of $cell is not a plain Verilog name"
        }
        if {![dict get $attributes shapes]} {
            ::ovrgen::fail "$shown: pin $pin of $cell has no shapes"
        }
        lappend signals $pin
    }
    if {![llength $signals]} {
        ::ovrgen::fail "$shown lists no signal pin of $cell"
    }
    return $signals
}

# POOL

# jobs is a list of {cell pin lef folder}. Up to workers OpenROAD runs at a
# time, each on one thread. The result maps "cell pin" to the judged run,
# which holds problem when it could not be judged.
proc ::ovrgen::pins::pool {root platform workers jobs} {
    variable running
    variable output
    set running {}
    set results {}
    set waiting $jobs
    set script [file join $::ovrgen::library pin_access.tcl]

    while {[llength $waiting] || [dict size $running]} {
        while {[dict size $running] < $workers && [llength $waiting]} {
            set waiting [lassign $waiting job]
            lassign $job cell pin lef folder
            file delete -force $folder
            file mkdir $folder
            set command [list env -C $folder PINS_PLATFORM=$platform PINS_CELL=$cell PINS_PIN=$pin \
                PINS_LEFS=$lef openroad -threads 1 -exit -no_init $script < /dev/null 2>@1]
            if {[catch {open |$command r} channel]} {
                ::ovrgen::fail "cannot run openroad: $channel"
            }
            set output($channel) ""
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::ovrgen::pins::readable $channel]
            dict set running $channel $job
        }
        vwait ::ovrgen::pins::event
        set channel $::ovrgen::pins::event
        lassign [dict get $running $channel] cell pin lef folder
        dict unset running $channel
        set log [file join $folder openroad.log]
        set text $output($channel)
        unset output($channel)
        set file [open $log w]
        puts -nonewline $file $text
        close $file

        set shown [::ovrgen::relative $root $log]
        fconfigure $channel -blocking 1
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            switch -- [lindex $code 0] {
                CHILDSTATUS {set status "exited with status [lindex $code 2]"}
                CHILDKILLED {set status "was killed by [lindex $code 2]"}
                default {set status "failed: $message"}
            }
        }
        if {[catch {judge $text $cell $pin $status} result]} {
            set result [dict create problem "$result ($shown)"]
        }
        dict set result log $shown
        dict set results "$cell $pin" $result
    }
    return $results
}

# name, row, orientation and phase of every placement that
# pin_access.tcl makes
proc ::ovrgen::pins::placements {} {
    variable rows
    variable phases
    set placements {}
    for {set row 0} {$row < $rows} {incr row} {
        foreach orient [expr {$row % 2 ? {MX R180} : {R0 MY}}] {
            for {set phase 0} {$phase < $phases} {incr phase} {
                lappend placements [list u_${row}_${orient}_$phase $row $orient $phase]
            }
        }
    }
    return $placements
}

proc ::ovrgen::pins::readable {channel} {
    variable output
    append output($channel) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        set ::ovrgen::pins::event $channel
    }
}

# JUDGE ONE RUN

# Gives the counts of a run's output (failed is without plus unpatterned). status is 0
# or how openroad ended ("exited with status 1"). The script's own lines
# start with "pins:", and every one of them must be read.
proc ::ovrgen::pins::judge {text cell pin status} {
    set expected [placements]
    set placements [llength $expected]

    set stops [regexp -all -inline -line {^pins: error: .*$} $text]
    if {[llength $stops]} {
        error "pin_access.tcl stopped, [string range [lindex $stops 0] 13 end]"
    }
    if {$status ne "0"} {
        error "openroad $status"
    }
    foreach line [split $text \n] {
        if {([regexp {^\[(ERROR|CRITICAL) (\S+)\]} $line -> - code] && $code ni {DRT-0073 DRT-0085})
                || [regexp {^Error: } $line]} {
            error "openroad reported \"[string trim $line]\""
        }
    }

    set seen {}
    set counts {found 0 none 0 unpatterned 0}
    set summary ""
    foreach line [split $text \n] {
        if {![string match "pins:*" $line]} {
            continue
        }
        if {$summary ne ""} {
            error "a line follows the summary: \"$line\""
        }
        if {[regexp {^pins: placement (\S+) row (\d+) orient (\S+) phase (\d+) access (found|none|unpatterned)$} \
                $line -> name row orient phase access]} {
            if {[lsearch -exact $expected [list $name $row $orient $phase]] < 0} {
                error "placement $name in row $row, $orient, phase $phase was not asked for"
            }
            if {[dict exists $seen $name]} {
                error "placement $name is reported twice"
            }
            dict set seen $name $access
            dict incr counts $access
        } elseif {[regexp {^pins: summary (\S+) (\S+) without (\d+) unpatterned (\d+) placed (\d+) unique (\d+) reported (\d+)$} \
                $line -> summary_cell summary_pin without unpatterned placed unique reported]} {
            set summary $line
        } else {
            error "cannot read \"$line\""
        }
    }
    if {$summary eq ""} {
        error "openroad ended without the summary of pin_access.tcl"
    }
    if {$summary_cell ne $cell || $summary_pin ne $pin} {
        error "the summary is of $summary_cell $summary_pin"
    }
    if {[dict size $seen] != $placements || $placed != $placements} {
        error "[dict size $seen] placements reported and $placed summed up, not the $placements placed"
    }
    if {$without != [dict get $counts none] || $unpatterned != [dict get $counts unpatterned]} {
        error "the summary counts $without placements without an access point and $unpatterned without a pattern,\
            the lines [dict get $counts none] and [dict get $counts unpatterned]"
    }
    if {$reported > $without || ($without && !$reported) || ($without && $unpatterned)
            || $unique < 1 || $unique > $placed} {
        error "the summary does not add up: \"$summary\""
    }
    return [dict create failed [expr {$without + $unpatterned}] without $without unpatterned $unpatterned \
        placed $placed unique $unique reported $reported]
}
