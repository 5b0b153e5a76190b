set build $env(OVRGEN_BUILD)
set cell $env(OVRGEN_CELL)
file mkdir $build/gds
set channel [open $build/gds/$cell.gds w]
puts $channel "stub gds of $cell"
close $channel
