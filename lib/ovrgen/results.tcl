namespace eval ::ovrgen::results {}

# Results are staged under temporary names and renamed into place only when
# the whole batch commits. Replaced files are kept aside until the batch is
# finished, so that a later failure (the layout after the netlist) can still
# restore them.

proc ::ovrgen::results::batch {scratch} {
    return [dict create scratch $scratch entries {} folders {}]
}

proc ::ovrgen::results::stage {batchVar path content} {
    upvar 1 $batchVar batch
    set staged [file join [dict get $batch scratch] [llength [dict get $batch entries]].[file tail $path]]
    set channel [open $staged w]
    puts -nonewline $channel $content
    close $channel
    dict lappend batch entries [dict create path $path staged $staged backup {} done 0]
}

proc ::ovrgen::results::set_aside {batchVar path} {
    upvar 1 $batchVar batch
    set backup {}
    if {[file exists $path]} {
        set backup $path.old.[pid]
        file rename -force $path $backup
    }
    dict lappend batch entries [dict create path $path staged {} backup $backup done 1]
}

proc ::ovrgen::results::commit {batchVar} {
    upvar 1 $batchVar batch
    set entries {}
    set failure {}
    foreach entry [dict get $batch entries] {
        if {$failure eq "" && ![dict get $entry done]} {
            set path [dict get $entry path]
            if {[catch {
                set folder [file dirname $path]
                if {![file isdirectory $folder]} {
                    file mkdir $folder
                    dict lappend batch folders $folder
                }
                if {[file exists $path]} {
                    dict set entry backup $path.old.[pid]
                    file rename -force $path [dict get $entry backup]
                }
                file rename -force [dict get $entry staged] $path
                dict set entry done 1
            } message]} {
                set failure "cannot write $path: $message"
            }
        }
        lappend entries $entry
    }
    dict set batch entries $entries
    if {$failure ne ""} {
        rollback batch
        ::ovrgen::fail $failure
    }
}

proc ::ovrgen::results::finish {batchVar} {
    upvar 1 $batchVar batch
    foreach entry [dict get $batch entries] {
        if {[dict get $entry backup] ne ""} {
            file delete -force [dict get $entry backup]
        }
    }
    dict set batch entries {}
    dict set batch folders {}
}

proc ::ovrgen::results::rollback {batchVar} {
    upvar 1 $batchVar batch
    foreach entry [lreverse [dict get $batch entries]] {
        set path [dict get $entry path]
        if {[dict get $entry staged] ne ""} {
            file delete -force [dict get $entry staged]
        }
        if {[dict get $entry done]} {
            file delete -force $path
            if {[dict get $entry backup] ne ""} {
                file rename -force [dict get $entry backup] $path
            }
        }
    }
    foreach folder [lreverse [dict get $batch folders]] {
        catch {file delete $folder}
    }
    dict set batch entries {}
    dict set batch folders {}
}
