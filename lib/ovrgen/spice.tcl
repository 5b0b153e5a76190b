namespace eval ::ovrgen::spice {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# PRINTED FIGURES

# A measure prints "name = value", sometimes followed by its position
# (targ=, trig=, at=), so the rest of a line must be such pairs. Any name
# asked for must be printed exactly once. A measure named in optional may
# fail (an output that never crosses in a disturbed run) and is then left
# out of the result.
proc ::ovrgen::spice::figures {text names {optional {}}} {
    variable number
    set printed {}
    foreach line [split $text \n] {
        if {[regexp {Error|failed|interrupted|[Aa]borted|too small} $line]} {
            set excused 0
            if {[regexp {^\s*Error: measure\s+(\w+)\s} $line -> name]
                    || [regexp {^\s*\.meas\S*\s+\w+\s+(\w+)\s.*failed!\s*$} $line -> name]} {
                set excused [expr {[string tolower $name] in [string tolower $optional]}]
            }
            if {!$excused} {
                error "ngspice reported \"[string trim $line]\""
            }
            continue
        }
        if {[regexp {^\s*(\w+)\s*=(.*)$} $line -> name value]} {
            dict lappend printed [string tolower $name] [string trim $value]
        }
    }

    set found {}
    foreach name [concat $names $optional] {
        set key [string tolower $name]
        if {![dict exists $printed $key]} {
            if {$name in $optional} {
                continue
            }
            error "$name was not printed"
        }
        set values [dict get $printed $key]
        if {[llength $values] > 1} {
            error "$name was printed [llength $values] times"
        }
        set value [lindex $values 0]
        if {![regexp "^($number)((?:\\s+\[a-z\]+=\\s*$number)*)\$" $value -> figure]} {
            error "$name = \"$value\" is not a number"
        }
        dict set found $name [expr {double($figure)}]
    }
    return $found
}

# RUN FOLDERS

# Every worker has a folder of its own with the kit's ngspice start-up file,
# limited to one thread.
proc ::ovrgen::spice::folder {kit path} {
    file mkdir $path
    set init [file join $kit libs.tech ngspice .spiceinit]
    set channel [open [file join $path .spiceinit] w]
    puts -nonewline $channel "set num_threads=1\n[::ovrgen::slurp $init]"
    close $channel
    return $path
}

# POOL

# jobs is a list of {name deck figures ?optional?}. Each deck runs in the
# folder of the worker that takes it, as NAME.sp with its log in NAME.log.
# A run that exits with an error, or whose log lacks a figure, fails the
# whole pool once the running jobs have ended. The result maps each name to
# its figures.
proc ::ovrgen::spice::pool {kit folder workers jobs {ngspice ngspice}} {
    variable state
    if {$workers < 1} {
        error "a pool needs at least one worker"
    }
    set state [dict create waiting $jobs running {} results {} failures {}]
    set free {}
    for {set index 0} {$index < $workers} {incr index} {
        lappend free [folder $kit [file join $folder worker$index]]
    }

    while {[llength [dict get $state waiting]] || [dict size [dict get $state running]]} {
        while {[llength $free] && [llength [dict get $state waiting]] && ![llength [dict get $state failures]]} {
            set free [lassign $free place]
            set rest [lassign [dict get $state waiting] job]
            dict set state waiting $rest
            start $kit $place $job $ngspice
        }
        if {![dict size [dict get $state running]]} {
            break
        }
        vwait ::ovrgen::spice::event
        lassign $::ovrgen::spice::event channel
        set entry [dict get $state running $channel]
        dict unset state running $channel
        lappend free [dict get $entry place]
        finish $entry $channel
    }

    if {[llength [dict get $state failures]]} {
        error [join [dict get $state failures] \n]
    }
    return [dict get $state results]
}

proc ::ovrgen::spice::start {kit place job ngspice} {
    variable state
    lassign $job name deck names optional
    set channel [open [file join $place $name.sp] w]
    puts -nonewline $channel $deck
    close $channel
    # the kit's start-up file finds its models through $PDK_ROOT/$PDK
    set command [list env -C $place PDK=[file tail $kit] $ngspice -b $name.sp 2>@1]
    set channel [open |$command r]
    set ::ovrgen::spice::output($channel) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::ovrgen::spice::readable $channel]
    dict set state running $channel [dict create name $name place $place names $names optional $optional]
}

proc ::ovrgen::spice::readable {channel} {
    append ::ovrgen::spice::output($channel) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        set ::ovrgen::spice::event [list $channel]
    }
}

proc ::ovrgen::spice::finish {entry channel} {
    variable state
    set name [dict get $entry name]
    set log [file join [dict get $entry place] $name.log]
    set output $::ovrgen::spice::output($channel)
    unset ::ovrgen::spice::output($channel)
    set file [open $log w]
    puts -nonewline $file $output
    close $file
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind eq "CHILDSTATUS"} {
            dict lappend state failures "$name: ngspice exited with status $status ($log)"
        } else {
            dict lappend state failures "$name: ngspice could not be run: $message"
        }
        return
    }
    if {[catch {figures $output [dict get $entry names] [dict get $entry optional]} found]} {
        dict lappend state failures "$name: $found ($log)"
        return
    }
    dict set state results $name $found
}
