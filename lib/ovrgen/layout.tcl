# LAYOUT CELLS

# Magic exits with 0 even when its script fails, so a cell passes only when
# it has written both its GDS and its LEF. Old files are set aside first, so
# that a stale one cannot pass.
proc ::ovrgen::layout {root kit build cells} {
    set kitdir [kit $kit]
    set rcfile [file join $kitdir libs.tech magic $kit.magicrc]
    if {![file isfile $rcfile]} {
        fail "kit $kit has no Magic startup file (libs.tech/magic/$kit.magicrc)"
    }
    if {![file isfile [file join $root layout build.tcl]]} {
        fail "layout/build.tcl does not exist, so no layout can be drawn"
    }

    set build [file normalize $build]
    set cells [lsort -unique $cells]
    foreach cell $cells {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
            fail "\"$cell\" is not a cell name"
        }
        set params [file join $build params $cell.tcl]
        if {![file isfile $params]} {
            fail "no parameters for $cell ([relative $root $params]); run ovrgen netlist $cell first"
        }
    }

    set batch [results::batch {}]
    set here [pwd]
    try {
        foreach cell $cells {
            set outputs [list [file join $build gds $cell.gds] [file join $build lef $cell.lef]]
            foreach path $outputs {
                results::set_aside batch $path
            }

            set start [clock seconds]
            set settings [list OVRGEN_CELL $cell OVRGEN_BUILD $build OVRGEN_ROOT $root PDK $kit]
            cd $root
            set failed [with_environment $settings {
                catch {
                    exec magic -dnull -noconsole -rcfile $rcfile layout/build.tcl \
                        < /dev/null >@ stdout 2>@ stderr
                } message
            }]
            cd $here
            if {$failed} {
                fail "magic failed on $cell: $message"
            }

            foreach path $outputs {
                if {![file isfile $path] || [file mtime $path] < $start} {
                    fail "magic wrote no [relative $root $path] for $cell"
                }
            }
            puts "ovrgen: $cell laid out, [relative $root [lindex $outputs 0]] and [relative $root [lindex $outputs 1]]"
        }
    } on error {message options} {
        cd $here
        results::rollback batch
        return -options $options $message
    }
    return $batch
}
