namespace eval ::ovrgen::netlister {}

# NETLIST CELLS

proc ::ovrgen::netlist {root kit build cells} {
    set kitdir [kit $kit]
    set rcfile [file join $kitdir libs.tech xschem xschemrc]
    if {![file isfile $rcfile]} {
        fail "kit $kit has no xschemrc (libs.tech/xschem/xschemrc)"
    }

    set models {}
    foreach cell [lsort -unique $cells] {
        lappend models [cell $root $cell]
    }

    set home [file join $build home]
    file mkdir [file join $home .xschem]
    set scratch [file join $home run-[pid]]
    file delete -force $scratch
    file mkdir $scratch

    set batch [results::batch $scratch]
    try {
        foreach model $models {
            set cell [dict get $model cell]
            set topology [dict get $model topology]
            set source [relative $root [dict get $model schematic]]

            set text [netlister::run $kit $rcfile $topology [dict get $model params] $home \
                [file join $scratch xschem-$cell]]
            set devices [netlister::devices $text $topology]

            results::stage batch [file join $build netlist $cell.spice] \
                [netlister::spice $cell $source $topology $devices]
            results::stage batch [file join $build params $cell.tcl] \
                [netlister::params $cell $source [dict get $topology name] [dict get $model params]]
            puts "ovrgen: $cell netlisted from $source, [llength $devices] devices"
        }
        results::commit batch
    } on error {message options} {
        results::rollback batch
        return -options $options $message
    } finally {
        file delete -force $scratch
    }
    return $batch
}

# XSCHEM BATCH RUN

# xschem writes into HOME/.xschem, and HOME may be missing or read-only in CI,
# so it gets a HOME inside the build folder. The kit's xschemrc reads $PDK to
# find its own folders, and $PDK on a shared machine may name another kit.
proc ::ovrgen::netlister::run {kit rcfile topology params home folder} {
    set name [dict get $topology name]
    file mkdir $folder
    set log [file join $folder xschem.log]
    set netlist [file join $folder $name.spice]

    set script {set undo_type memory; set top_is_subckt 1}
    dict for {param value} $params {
        append script "; [list set $param $value]"
    }

    set command [list timeout 300 xschem -n -s -q -x -r --rcfile $rcfile --tcl $script \
        -o $folder -N $name.spice [dict get $topology schematic]]
    set failed [::ovrgen::with_environment [list HOME $home PDK $kit] {
        catch {exec {*}$command < /dev/null >& $log} message options
    }]
    if {$failed && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
        set message [expr {$status == 124 ? "no netlist after 300 s" : "exit status $status"}]
    }

    set output {}
    if {[file isfile $log]} {
        set channel [open $log r]
        set output [read $channel]
        close $channel
    }
    set lines [split $output \n]
    set problems [concat \
        [lsearch -all -inline -regexp $lines {not found|SKIP}] \
        [lsearch -all -inline -regexp $lines {^Error|open net|undriven|failed|warning}]]
    if {$failed} {
        ::ovrgen::fail "xschem failed on topology $name ($message)[tail $problems]"
    }
    if {[llength $problems]} {
        ::ovrgen::fail "xschem reported problems in topology $name:[tail $problems]"
    }
    if {![file isfile $netlist]} {
        ::ovrgen::fail "xschem wrote no netlist for topology $name[tail [split $output \n]]"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::ovrgen::netlister::tail {lines} {
    set lines [lsearch -all -inline -not -exact $lines {}]
    if {![llength $lines]} {
        return ""
    }
    set more [expr {[llength $lines] > 10 ? "\n  ..." : ""}]
    return "\n  [join [lrange $lines 0 9] "\n  "]$more"
}

# CHECK THE NETLIST

# xschem writes ? for a variable that is not set, and nets it had to name
# itself (net1) mean an unlabelled pin.
proc ::ovrgen::netlister::devices {text topology} {
    set name [dict get $topology name]
    set pins [dict get $topology pins]

    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set state header
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match {*IS MISSING*} $line]} {
            ::ovrgen::fail "netlist of topology $name: xschem could not place a symbol: \"[string trim $line]\""
        }
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set card [string tolower [lindex $words 0]]
        switch -- $state {
            header {
                if {$card ne ".subckt"} {
                    ::ovrgen::fail "netlist of topology $name: expected .subckt, found \"$line\""
                }
                if {[lindex $words 1] ne $name || [lrange $words 2 end] ne $pins} {
                    ::ovrgen::fail "netlist of topology $name: \"$line\" does not match the symbol's pins $pins"
                }
                set state body
            }
            body {
                if {$card eq ".ends"} {
                    set state ends
                } else {
                    lappend devices [device $name $line $words]
                }
            }
            ends {
                if {$card ne ".end"} {
                    ::ovrgen::fail "netlist of topology $name: unexpected \"$line\" after .ends"
                }
                set state end
            }
            end {
                ::ovrgen::fail "netlist of topology $name: unexpected \"$line\" after .end"
            }
        }
    }
    if {$state ni {ends end}} {
        ::ovrgen::fail "netlist of topology $name has no complete .subckt"
    }
    if {![llength $devices]} {
        ::ovrgen::fail "netlist of topology $name has no devices"
    }

    set used {}
    set names {}
    foreach line $devices {
        set words [regexp -all -inline {\S+} $line]
        if {[dict exists $names [lindex $words 0]]} {
            ::ovrgen::fail "netlist of topology $name has two devices named [lindex $words 0]"
        }
        dict set names [lindex $words 0] 1
        foreach node [lrange $words 1 end] {
            dict set used $node 1
        }
    }
    set feedthroughs [dict get $topology feedthroughs]
    foreach pin $pins {
        if {$pin in $feedthroughs} {
            if {[dict exists $used $pin]} {
                ::ovrgen::fail "netlist of topology $name: feed-through pin $pin reaches a device"
            }
        } elseif {![dict exists $used $pin]} {
            ::ovrgen::fail "netlist of topology $name: pin $pin reaches no device"
        }
    }
    return $devices
}

proc ::ovrgen::netlister::device {name line words} {
    if {[regexp {tcleval|[@?$\{\}'"]} $line]} {
        ::ovrgen::fail "netlist of topology $name holds an unresolved value: \"$line\""
    }
    if {[string index [lindex $words 0] 0] eq "."} {
        ::ovrgen::fail "netlist of topology $name: unexpected card \"$line\""
    }
    if {![regexp {^[A-Za-z]} [lindex $words 0]]} {
        ::ovrgen::fail "netlist of topology $name: \"$line\" is not a device"
    }

    set number {^[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?(?:meg|[afpnumkgt])?$}
    set positional {}
    set seen_parameter 0
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> key value]} {
            set seen_parameter 1
            if {![regexp -nocase $number $value]} {
                ::ovrgen::fail "netlist of topology $name: $key=$value of [lindex $words 0] is not a number"
            }
        } elseif {$seen_parameter || [string first = $word] >= 0} {
            ::ovrgen::fail "netlist of topology $name: garbled device line \"$line\""
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 3} {
        ::ovrgen::fail "netlist of topology $name: \"$line\" has too few nodes"
    }
    foreach node [lrange $positional 0 end-1] {
        if {[regexp {^net[0-9]+$|#} $node]} {
            ::ovrgen::fail "netlist of topology $name: [lindex $words 0] has a pin on an unlabelled net ($node)"
        }
    }
    return [join $words " "]
}

# RESULT FILES

proc ::ovrgen::netlister::spice {cell source topology devices} {
    set pins [dict get $topology pins]
    set text "* Generated by ovrgen netlist from $source (topology [dict get $topology name])\n"
    append text ".subckt $cell [join $pins { }]\n"

    set letters {in I out O inout B}
    set info {}
    foreach pin $pins {
        lappend info $pin:[dict get $letters [dict get $topology directions $pin]]
    }
    append text "*.PININFO [join $info { }]\n"

    append text [join $devices \n] \n
    append text ".ends\n"
    return $text
}

proc ::ovrgen::netlister::params {cell source topology params} {
    set text "# Generated by ovrgen netlist from $source\n"
    append text [list set cell $cell] \n
    append text [list set topology $topology] \n
    append text "set params \{\n"
    dict for {param value} $params {
        append text "    [list $param $value]\n"
    }
    append text "\}\n"
    return $text
}
