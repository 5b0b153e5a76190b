set build $env(OVRGEN_BUILD)
set cell $env(OVRGEN_CELL)
source $build/params/$cell.tcl
foreach {folder extension} {gds gds lef lef} {
    file mkdir $build/$folder
    set channel [open $build/$folder/$cell.$extension w]
    puts $channel [list $cell $topology [dict size $params] [pwd] $env(OVRGEN_ROOT) $env(PDK)]
    close $channel
}
