namespace eval ::ovrgen {
    variable library [file dirname [file normalize [info script]]]
}

# user errors, reported without a stack trace
proc ::ovrgen::fail {message} {
    throw {OVRGEN} $message
}

# shown names the file in messages, the path itself where it is not given
proc ::ovrgen::slurp {path {shown ""}} {
    if {$shown eq ""} {
        set shown $path
    }
    if {![file isfile $path]} {
        fail "$shown does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A cell name is also a file name and a SPICE subcircuit name.
proc ::ovrgen::cell_name {name} {
    return [regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]
}

# Why a command cannot take a cell: a bad name, or no file at path, which
# ovrgen STEP writes; empty when it can. what names the file.
proc ::ovrgen::cell_input {root cell path what step} {
    if {![cell_name $cell]} {return "\"$cell\" is not a cell name"}
    if {![file isfile $path]} {
        return "no $what for $cell ([relative $root $path]); run ovrgen $step $cell first"
    }
    return ""
}

proc ::ovrgen::relative {root path} {
    set root [file split [file normalize $root]]
    set parts [file split [file normalize $path]]
    if {[llength $parts] > [llength $root] && [lrange $parts 0 [llength $root]-1] eq $root} {
        return [file join {*}[lrange $parts [llength $root] end]]
    }
    return $path
}

proc ::ovrgen::with_environment {settings script} {
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    try {
        uplevel 1 $script
    } finally {
        foreach {name value} $settings {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
    }
}

# $PDK may name another kit on a shared machine, so it is never read here.
proc ::ovrgen::kit {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.-]*$} $kit]} {
        fail "\"$kit\" is not a kit name"
    }
    set folder [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $folder]} {
        fail "unknown kit $kit (no folder $kit under \$PDK_ROOT)"
    }
    return $folder
}

foreach file {xschem.tcl params.tcl results.tcl netlist.tcl layout.tcl inputs.tcl rows.tcl pins.tcl spice.tcl char.tcl program.tcl liberty.tcl verilog.tcl} {
    source [file join $::ovrgen::library $file]
}
unset file

package provide ovrgen 0.1
