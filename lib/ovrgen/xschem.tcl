namespace eval ::ovrgen::xschem {}

# READ A FILE

proc ::ovrgen::xschem::read {path shown} {
    set text [::ovrgen::slurp $path $shown]

    if {![regexp {^v \{xschem version=[0-9]} $text]} {
        ::ovrgen::fail "$shown is not an xschem file"
    }
    if {[catch {records $text} records]} {
        ::ovrgen::fail "$shown is garbled: $records"
    }
    return $records
}

# A brace field ends at the first unescaped close brace, because xschem
# escapes braces inside fields instead of balancing them.
proc ::ovrgen::xschem::records {text} {
    set records {}
    set record {}
    set length [string length $text]
    set line 1
    set index 0
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq "\n"} {
            if {[llength $record]} {
                lappend records [check $record $line]
                set record {}
            }
            incr line
            incr index
        } elseif {[string is space $char]} {
            incr index
        } elseif {$char eq "\{"} {
            set start $line
            set value {}
            incr index
            while 1 {
                if {$index >= $length} {
                    error "brace opened on line $start is never closed"
                }
                set char [string index $text $index]
                if {$char eq "\\" && $index + 1 < $length} {
                    set next [string index $text [expr {$index + 1}]]
                    if {$next ni {"\{" "\}"}} {
                        append value $char
                    }
                    append value $next
                    if {$next eq "\n"} {
                        incr line
                    }
                    incr index 2
                    continue
                }
                incr index
                if {$char eq "\}"} {
                    break
                }
                if {$char eq "\n"} {
                    incr line
                }
                append value $char
            }
            lappend record $value
        } else {
            regexp -start $index -indices {\S+} $text span
            set word [string range $text {*}$span]
            if {[string first "\}" $word] >= 0} {
                error "stray close brace on line $line"
            }
            lappend record $word
            set index [expr {[lindex $span 1] + 1}]
        }
    }
    if {[llength $record]} {
        lappend records [check $record $line]
    }
    return $records
}

proc ::ovrgen::xschem::check {record line} {
    set counts {v 1 G 1 K 1 V 1 S 1 E 1 F 1 L 6 B 6 A 7 P -1 T 8 N 5 C 6}
    set tag [lindex $record 0]
    if {![dict exists $counts $tag]} {
        error "unknown record \"$tag\" on line $line"
    }
    set count [dict get $counts $tag]
    if {$count >= 0 && [llength $record] != $count + 1} {
        error "record $tag on line $line has [expr {[llength $record] - 1}] fields, not $count"
    }
    return $record
}

# ATTRIBUTES

proc ::ovrgen::xschem::attributes {text} {
    set result {}
    set length [string length $text]
    set index 0
    while 1 {
        if {![regexp -start $index -indices {\S} $text span]} {
            break
        }
        set index [lindex $span 0]
        if {![regexp -start $index -indices {\A([A-Za-z_][A-Za-z0-9_]*)=} $text match name]} {
            set rest [lindex [split [string range $text $index end] \n] 0]
            error "attribute \"$rest\" is not of the form name=value"
        }
        set name [string range $text {*}$name]
        set index [expr {[lindex $match 1] + 1}]
        set value {}
        if {[string index $text $index] eq "\""} {
            incr index
            while 1 {
                if {$index >= $length} {
                    error "the quoted value of $name is never closed"
                }
                set char [string index $text $index]
                incr index
                if {$char eq "\\" && $index < $length} {
                    append value [string index $text $index]
                    incr index
                } elseif {$char eq "\""} {
                    break
                } else {
                    append value $char
                }
            }
        } elseif {[regexp -start $index -indices {\A\S+} $text span]} {
            set value [string range $text {*}$span]
            set index [expr {[lindex $span 1] + 1}]
        }
        lappend result $name $value
    }
    return $result
}

# SYMBOL PINS

# the attributes of every pin box of a symbol, in file order
proc ::ovrgen::xschem::pin_attributes {records} {
    set found {}
    foreach record $records {
        if {[lindex $record 0] eq "B" && [lindex $record 1] == 5} {
            set attributes [attributes [lindex $record 6]]
            if {![dict exists $attributes name]} {
                error "a pin has no name"
            }
            lappend found $attributes
        }
    }
    return $found
}

# xschem orders the .subckt line by the symbol's pin boxes in file order.
# Pins come back as name and direction pairs, with "" for a pin without dir.
proc ::ovrgen::xschem::pins {records} {
    set pins {}
    foreach attributes [pin_attributes $records] {
        set direction ""
        if {[dict exists $attributes dir]} {
            set direction [dict get $attributes dir]
        }
        lappend pins [dict get $attributes name] $direction
    }
    return $pins
}

# Pins marked feedthrough=true, such as a rail that crosses a cell whose
# devices all run from another supply.
proc ::ovrgen::xschem::feedthroughs {records} {
    set pins {}
    foreach attributes [pin_attributes $records] {
        if {![dict exists $attributes feedthrough]} {
            continue
        }
        set value [dict get $attributes feedthrough]
        if {$value ni {true false}} {
            error "pin [dict get $attributes name] has feedthrough=$value, not true or false"
        }
        if {$value} {
            lappend pins [dict get $attributes name]
        }
    }
    return $pins
}
