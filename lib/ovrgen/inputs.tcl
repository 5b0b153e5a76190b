namespace eval ::ovrgen::inputs {
    variable mos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable terminals {drain gate source bulk}
    variable letters {I in O out B inout}
}

# CHECK CELLS

# A cell that fails does not stop the others, because the check writes
# nothing and every cell's problems are wanted in one run.
proc ::ovrgen::check {root build cells} {
    set reports {}
    foreach cell [lsort -unique $cells] {
        set path [file join $build netlist $cell.spice]
        set problem [cell_input $root $cell $path netlist netlist]
        if {$problem ne ""} {
            lappend reports $problem
            continue
        }
        set shown [relative $root $path]

        try {
            set netlist [inputs::read $path $shown]
            if {[dict get $netlist cell] ne $cell} {
                fail "$shown holds subckt [dict get $netlist cell], not $cell"
            }
            set violations [inputs::review $netlist]
        } trap {OVRGEN} message {
            lappend reports $message
            continue
        }

        if {[llength $violations]} {
            lappend reports "$cell has inputs that reach more than MOS gates:\n  [join $violations "\n  "]"
            continue
        }
        set count [llength [inputs::input_ports $netlist]]
        set devices [llength [dict get $netlist devices]]
        set counts "$count input[expr {$count == 1 ? "" : "s"}], $devices device[expr {$devices == 1 ? "" : "s"}]"
        puts "ovrgen: $cell inputs reach gates only ($counts)"
    }
    if {[llength $reports]} {
        fail [join $reports \n]
    }
}

proc ::ovrgen::inputs::violations {path} {
    return [review [read $path $path]]
}

# READ A NETLIST

proc ::ovrgen::inputs::read {path shown} {
    set text [::ovrgen::slurp $path $shown]

    # join continuations
    set lines {}
    set last -1
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {$last < 0} {
                ::ovrgen::fail "$shown line $number: continuation with no line before it"
            }
            lset lines $last 1 "[lindex $lines $last 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
        if {$line ne "" && [string index $line 0] ne "*"} {
            set last [expr {[llength $lines] - 1}]
        }
    }

    set state header
    set cell ""
    set ports {}
    set info ""
    set devices {}
    foreach pair $lines {
        lassign $pair number line
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq "*.pininfo"} {
            if {$state ne "body"} {
                ::ovrgen::fail "$shown line $number: *.PININFO outside the .subckt"
            }
            if {$info ne ""} {
                ::ovrgen::fail "$shown line $number: a second *.PININFO line"
            }
            set info [list $number [lrange $words 1 end]]
            continue
        }
        if {![llength $words] || [string index $card 0] eq "*"} {
            continue
        }
        switch -- $state {
            header {
                if {$card ne ".subckt"} {
                    ::ovrgen::fail "$shown line $number: expected .subckt, found \"$line\""
                }
                set ports [lassign [lrange $words 1 end] cell]
                if {![llength $ports]} {
                    ::ovrgen::fail "$shown line $number: .subckt $cell has no ports"
                }
                set seen {}
                foreach port $ports {
                    if {![regexp {^[A-Za-z0-9_][^=\s]*$} $port]} {
                        ::ovrgen::fail "$shown line $number: garbled .subckt line \"$line\""
                    }
                    if {[string tolower $port] in $seen} {
                        ::ovrgen::fail "$shown line $number: port $port is listed twice"
                    }
                    lappend seen [string tolower $port]
                }
                set state body
            }
            body {
                if {$card eq ".ends"} {
                    set state ends
                } elseif {[string index $card 0] eq "."} {
                    ::ovrgen::fail "$shown line $number: unknown card \"$line\""
                } else {
                    lappend devices [device $shown $number $line $words]
                }
            }
            ends {
                if {$card ne ".end"} {
                    ::ovrgen::fail "$shown line $number: unexpected \"$line\" after .ends"
                }
                set state end
            }
            end {
                ::ovrgen::fail "$shown line $number: unexpected \"$line\" after .end"
            }
        }
    }
    if {$state eq "header"} {
        ::ovrgen::fail "$shown has no .subckt"
    }
    if {$state eq "body"} {
        ::ovrgen::fail "$shown has no .ends"
    }
    if {$info eq ""} {
        ::ovrgen::fail "$shown has no *.PININFO line"
    }

    return [dict create shown $shown cell $cell ports $ports \
        directions [directions $shown {*}$info $ports] devices $devices]
}

proc ::ovrgen::inputs::directions {shown number entries ports} {
    variable letters
    set given {}
    foreach entry $entries {
        set letter ""
        regexp {^([^:]*):?(.*)$} $entry -> port letter
        if {$letter eq ""} {
            ::ovrgen::fail "$shown line $number: *.PININFO gives port $port no direction"
        }
        set letter [string toupper $letter]
        if {![dict exists $letters $letter]} {
            ::ovrgen::fail "$shown line $number: *.PININFO gives $port direction $letter, not I, O or B"
        }
        if {[dict exists $given $port]} {
            ::ovrgen::fail "$shown line $number: *.PININFO names $port twice"
        }
        if {$port ni $ports} {
            ::ovrgen::fail "$shown line $number: *.PININFO names $port, which is not a port"
        }
        dict set given $port [dict get $letters $letter]
    }

    set directions {}
    foreach port $ports {
        if {![dict exists $given $port]} {
            ::ovrgen::fail "$shown line $number: *.PININFO gives port $port no direction"
        }
        dict set directions $port [dict get $given $port]
    }
    return $directions
}

# DEVICE LINES

# The kit netlists every device, resistors and diodes too, as a subcircuit
# call, so the model alone tells a MOS from anything else. Plain R, C, L
# and D lines are read as two-terminal devices. Any other card is refused,
# because its nodes cannot be told from its values.
proc ::ovrgen::inputs::device {shown number line words} {
    variable mos
    variable terminals
    set name [lindex $words 0]
    if {![regexp {^[A-Za-z][^=\s]*$} $name]} {
        ::ovrgen::fail "$shown line $number: garbled device line \"$line\""
    }

    set positional {}
    set named 0
    foreach word [lrange $words 1 end] {
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*=[^=]+$} $word]} {
            set named 1
        } elseif {$named || ![regexp {^[A-Za-z0-9_][A-Za-z0-9_.:#!<>\[\]/+-]*$} $word]} {
            ::ovrgen::fail "$shown line $number: garbled device line \"$line\""
        } else {
            lappend positional $word
        }
    }

    set kind [string tolower [string index $name 0]]
    switch -- $kind {
        x {
            if {[llength $positional] < 2} {
                ::ovrgen::fail "$shown line $number: garbled device line \"$line\""
            }
            set nodes [lrange $positional 0 end-1]
            set model [string tolower [lindex $positional end]]
            if {$model in $mos} {
                if {[llength $nodes] != 4} {
                    ::ovrgen::fail "$shown line $number: $name has [llength $nodes] nodes, a MOS has 4"
                }
                return [dict create name $name model $model mos 1 nodes $nodes terminals $terminals]
            }
        }
        r - c - l - d {
            if {[llength $positional] ni {2 3} || ($kind eq "d" && [llength $positional] != 3)} {
                ::ovrgen::fail "$shown line $number: garbled device line \"$line\""
            }
            set nodes [lrange $positional 0 1]
            set model [dict get {r resistor c capacitor l inductor d diode} $kind]
        }
        default {
            ::ovrgen::fail "$shown line $number: unknown card \"$line\""
        }
    }

    set labels {}
    for {set index 1} {$index <= [llength $nodes]} {incr index} {
        lappend labels "pin $index"
    }
    return [dict create name $name model $model mos 0 nodes $nodes terminals $labels]
}

# REVIEW THE INPUTS

proc ::ovrgen::inputs::input_ports {netlist} {
    set inputs {}
    dict for {port direction} [dict get $netlist directions] {
        if {$direction eq "in"} {
            lappend inputs $port
        }
    }
    return $inputs
}

# Node names are compared without case, because SPICE folds them.
proc ::ovrgen::inputs::review {netlist} {
    set inputs {}
    foreach port [input_ports $netlist] {
        dict set inputs [string tolower $port] $port
    }

    set reached {}
    set violations {}
    foreach device [dict get $netlist devices] {
        foreach node [dict get $device nodes] terminal [dict get $device terminals] {
            set key [string tolower $node]
            if {![dict exists $inputs $key]} {
                continue
            }
            set port [dict get $inputs $key]
            dict set reached $port 1
            set name [dict get $device name]
            set model [dict get $device model]
            if {![dict get $device mos]} {
                lappend violations "$port reaches $terminal of $name ($model), which is not a MOS"
            } elseif {$terminal ne "gate"} {
                lappend violations "$port reaches the $terminal of $name ($model)"
            }
        }
    }

    foreach port [dict values $inputs] {
        if {![dict exists $reached $port]} {
            ::ovrgen::fail "[dict get $netlist shown]: input $port reaches no device"
        }
    }
    return $violations
}
