# TOPOLOGY

proc ::ovrgen::topology {root name} {
    set symbol [file join $root topologies $name.sym]
    set schematic [file join $root topologies $name.sch]
    set shown [relative $root $symbol]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name] || ![file isfile $symbol]} {
        fail "unknown topology $name (no symbol topologies/$name.sym)"
    }
    if {![file isfile $schematic]} {
        fail "topology $name has a symbol but no schematic [relative $root $schematic]"
    }

    set records [xschem::read $symbol $shown]
    set header [lsearch -inline -index 0 $records K]
    if {[catch {xschem::attributes [lindex $header 1]} attributes]} {
        fail "$shown: $attributes"
    }
    if {![dict exists $attributes type] || [dict get $attributes type] ne "subcircuit"} {
        fail "$shown is not a subcircuit symbol"
    }
    if {![dict exists $attributes template]} {
        fail "$shown has no template, so it declares no parameters"
    }
    if {[catch {xschem::attributes [dict get $attributes template]} template]} {
        fail "$shown: template: $template"
    }

    set params [named $template "$shown declares"]
    dict for {param value} $params {
        if {[set problem [check_value $param $value]] ne ""} {
            fail "$shown: default $problem"
        }
    }
    if {![dict size $params]} {
        fail "$shown declares no parameters"
    }

    if {[catch {xschem::pins $records} pairs]} {
        fail "$shown: $pairs"
    }
    if {![llength $pairs]} {
        fail "$shown has no pins"
    }
    set pins {}
    set directions {}
    foreach {pin direction} $pairs {
        if {$pin in $pins} {
            fail "$shown has a pin name twice"
        }
        if {$direction eq ""} {
            fail "$shown: pin $pin has no dir (in, out or inout)"
        }
        if {$direction ni {in out inout}} {
            fail "$shown: pin $pin has dir=$direction, not in, out or inout"
        }
        lappend pins $pin
        dict set directions $pin $direction
    }

    if {[catch {xschem::feedthroughs $records} feedthroughs]} {
        fail "$shown: $feedthroughs"
    }
    foreach pin $feedthroughs {
        if {[dict get $directions $pin] ne "inout"} {
            fail "$shown: feed-through pin $pin has dir=[dict get $directions $pin], not inout"
        }
    }

    return [dict create name $name symbol $symbol schematic $schematic pins $pins \
        directions $directions feedthroughs $feedthroughs params $params]
}

# PARAMETER VALUES

# the parameters of an attribute list, without the instance name; whose
# ("FILE declares" or "FILE gives") begins the message for a repeated one
proc ::ovrgen::named {attributes whose} {
    set params {}
    foreach {param value} $attributes {
        if {$param eq "name"} {
            continue
        }
        if {[dict exists $params $param]} {
            fail "$whose parameter $param twice"
        }
        dict set params $param $value
    }
    return $params
}

# Parameters named nf... are finger counts, all others are sizes in um.
proc ::ovrgen::check_value {param value} {
    if {[string match nf* $param]} {
        if {![regexp {^[1-9][0-9]*$} $value]} {
            return "parameter $param = \"$value\" is not a positive integer"
        }
        return ""
    }
    set number {^(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    if {![regexp $number $value] || !(double($value) > 0.0 && double($value) < Inf)} {
        return "parameter $param = \"$value\" is not a positive number"
    }
    return ""
}

# CELL

proc ::ovrgen::cell {root cell} {
    if {![cell_name $cell]} {
        fail "\"$cell\" is not a cell name"
    }
    set schematic [file join $root cells $cell.sch]
    set shown [relative $root $schematic]
    if {![file isfile $schematic]} {
        fail "no schematic $shown for cell $cell"
    }
    set records [xschem::read $schematic $shown]

    set instances [lsearch -all -inline -index 0 $records C]
    if {![llength $instances]} {
        fail "$shown has no instance; it must place one topology symbol"
    }
    if {[llength $instances] > 1} {
        fail "$shown has [llength $instances] instances; it must place one topology symbol only"
    }
    lassign [lindex $instances 0] - reference - - - - text

    if {![regexp {^topologies/([A-Za-z][A-Za-z0-9_]*)\.sym$} $reference -> name]} {
        fail "$shown places $reference, which is not a topology (topologies/NAME.sym)"
    }
    set topology [topology $root $name]

    if {[catch {xschem::attributes $text} attributes]} {
        fail "$shown: $attributes"
    }
    set given [named $attributes "$shown gives"]

    set declared [dict get $topology params]
    set missing {}
    foreach param [dict keys $declared] {
        if {![dict exists $given $param]} {
            lappend missing $param
        }
    }
    if {[llength $missing] == 1} {
        fail "$shown lacks parameter $missing of topology $name"
    } elseif {[llength $missing]} {
        fail "$shown lacks parameters [join $missing {, }] of topology $name"
    }
    foreach param [dict keys $given] {
        if {![dict exists $declared $param]} {
            fail "$shown gives parameter $param, which topology $name does not declare"
        }
    }

    set params {}
    foreach param [dict keys $declared] {
        set value [dict get $given $param]
        if {[set problem [check_value $param $value]] ne ""} {
            fail "$shown: $problem"
        }
        dict set params $param $value
    }

    return [dict create cell $cell schematic $schematic topology $topology params $params]
}
