proc stop {message} {
  puts "pins: error: $message"
  exit 1
}

proc gcd {a b} {
  while {$b} {
    lassign [list $b [expr {$a % $b}]] a b
  }
  return $a
}

# INPUTS
foreach name {PINS_PLATFORM PINS_CELL PINS_PIN} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    stop "$name is not set"
  }
}
set platform $::env(PINS_PLATFORM)
set cell $::env(PINS_CELL)
set pin $::env(PINS_PIN)
set lefs {}
if {[info exists ::env(PINS_LEFS)]} {
  set lefs $::env(PINS_LEFS)
}
set rows 16
set core_x 9.6
set core_y 11.34

foreach lef [list $platform/lef/sg13g2_tech.lef $platform/lef/sg13g2_stdcell.lef {*}$lefs] {
  if {![file readable $lef]} {
    stop "cannot read $lef"
  }
  if {[catch {read_lef $lef} message]} {
    stop "read_lef $lef: $message"
  }
}

# OpenROAD skips parts of a LEF it cannot parse with no more than a
# warning, so the master and its pin are looked up again.
set db [ord::get_db]
set tech [$db getTech]
set master [$db findMaster $cell]
if {$master eq "NULL"} {
  stop "no LEF read defines $cell"
}
set term [$master findMTerm $pin]
if {$term eq "NULL"} {
  stop "$cell has no pin $pin"
}
if {[$term getSigType] ni {SIGNAL CLOCK}} {
  stop "$cell pin $pin is a [$term getSigType] pin, not a signal pin"
}
if {![llength [$term getMPins]]} {
  stop "$cell pin $pin has no shapes"
}
set site [$master getSite]
if {$site eq "NULL" || [$site getName] ne "CoreSite"} {
  stop "$cell is not placed on CoreSite"
}

# PHASES
# The platform's tracks are not those of the tech LEF (Metal2 has a pitch
# of 0.42 in make_tracks.tcl, 0.48 in the LEF). A placement is seen by its
# offset to the Metal2 tracks, which repeats after seven sites of 0.48.
set phases 7
set site_width [$site getWidth]
set sites [expr {([$master getWidth] + $site_width - 1) / $site_width}]
set slot [expr {($sites + $phases - 1) / $phases * $phases + $phases}]

# NETLIST
# Only the pin under test is connected, because DRT stops at the first pin
# of an instance that has no access point and would hide the others.
set placements {}
for {set row 0} {$row < $rows} {incr row} {
  foreach orient [expr {$row % 2 ? {MX R180} : {R0 MY}}] {
    for {set phase 0} {$phase < $phases} {incr phase} {
      lappend placements u_${row}_${orient}_$phase $row $orient $phase
    }
  }
}
set placed [expr {[llength $placements] / 4}]

set netlist [file join [pwd] pins.v]
set channel [open $netlist w]
puts $channel "module pins ();"
set net 0
foreach {name row orient phase} $placements {
  puts $channel "  wire n$net;"
  puts $channel "  $cell $name (.$pin\(n$net\));"
  incr net
}
puts $channel "endmodule"
close $channel
read_verilog $netlist
link_design pins

# FLOORPLAN
# Every instance has a slot of whole Metal2 periods with one period spare,
# so its start site modulo the period is its phase.
set micron [$tech getDbUnitsPerMicron]
set per_row [expr {2 * $phases}]
set width [expr {($per_row + 1) * $slot * $site_width / double($micron)}]
set height [expr {$rows * [$site getHeight] / double($micron)}]
initialize_floorplan -site CoreSite \
  -die_area [list 0 0 [expr {$width + 2 * $core_x}] [expr {$height + 2 * $core_y}]] \
  -core_area [list $core_x $core_y [expr {$core_x + $width}] [expr {$core_y + $height}]]
source $platform/make_tracks.tcl

# as the platform's fastroute.tcl sets them for the flow
set_routing_layers -signal Metal2-Metal5

set block [ord::get_db_block]
set grid [$block findTrackGrid [$tech findLayer Metal2]]
set columns [$grid getGridX]
if {[llength $columns] < 2} {
  stop "make_tracks.tcl made no vertical Metal2 tracks"
}
set pitch [expr {[lindex $columns 1] - [lindex $columns 0]}]
if {$pitch / [gcd $pitch $site_width] != $phases} {
  stop "Metal2 tracks of pitch $pitch repeat after [expr {$pitch / [gcd $pitch $site_width]}] sites, not $phases"
}
set grid [$block findTrackGrid [$tech findLayer Metal1]]
set lines [$grid getGridY]
if {[llength $lines] < 2} {
  stop "make_tracks.tcl made no horizontal Metal1 tracks"
}
set row_pitch [expr {[lindex $lines 1] - [lindex $lines 0]}]

# PLACE
set bottom_up [lsort -integer -index 1 [lmap row [$block getRows] {
  list $row [lindex [$row getOrigin] 1]
}]]
if {[llength $bottom_up] != $rows} {
  stop "initialize_floorplan made [llength $bottom_up] rows, not $rows"
}
set classes {}
foreach {name row orient phase} $placements {
  lassign [lindex $bottom_up $row] record y
  if {[$record getOrient] ne [expr {$row % 2 ? "MX" : "R0"}]} {
    stop "row $row is [$record getOrient]"
  }
  set column [expr {[lindex [$record getOrigin] 0] / $site_width}]
  set first [expr {($column + $phases - 1) / $phases * $phases}]
  set index [expr {$phase + ($orient in {MY R180} ? $phases : 0)}]
  set instance [$block findInst $name]
  set iterm [$instance findITerm $pin]
  if {$iterm eq "NULL" || [$iterm getNet] eq "NULL"} {
    stop "$name/$pin is not connected"
  }
  $instance setOrient $orient
  $instance setLocation [expr {($first + $index * $slot + $phase) * $site_width}] $y
  $instance setPlacementStatus FIRM

  # DRT computes the access of one instance per class of the same master,
  # orientation and offsets to the preferred tracks, and names only that
  # instance when it fails.
  lassign [$instance getOrigin] x y
  dict lappend classes [list $orient [expr {$x % $pitch}] [expr {$y % $row_pitch}]] $name
}

# PIN ACCESS
utl::teeStringBegin
set failed [catch {pin_access} message]
set log [utl::teeStringEnd]

set unique [regexp -all -inline -line {Number of unique instances = (\d+)\.?\s*$} $log]
if {[llength $unique] != 2} {
  stop "DRT did not report its number of unique instances once"
}
set unique [lindex $unique 1]
if {$unique != [dict size $classes]} {
  stop "DRT found $unique unique instances, not the [dict size $classes] classes placed"
}

# DRT-0073 names the first instance of every class whose pin has no access
# point, and pin_access ends there. Only when every class has access points
# does it look for patterns, and DRT-0085 then names each instance for which
# none is valid, one per line below the message.
set names {}
foreach {name row orient phase} $placements {
  dict set names $name $row
}
set reported {}
set unpatterned {}
set listing 0
foreach line [split $log \n] {
  if {$listing && [dict exists $names [string trim $line]]} {
    lappend unpatterned [string trim $line]
    continue
  }
  set listing 0
  if {[regexp {^\[ERROR DRT-0073\] No access point for ([^/ ]+)/(\S+) \((\S+)\)\.$} $line -> name term named]} {
    if {$term ne $pin || $named ne $cell || ![dict exists $names $name]} {
      stop "DRT names a pin that was not placed: $line"
    }
    lappend reported $name
  } elseif {[regexp {^\[ERROR DRT-0085\] Valid access pattern combination not found for\s*(.*)$} $line -> rest]} {
    foreach name $rest {
      if {![dict exists $names $name]} {
        stop "DRT names an instance that was not placed: $line"
      }
      lappend unpatterned $name
    }
    set listing 1
  } elseif {[string match {\[ERROR*} $line] || [string match {\[CRITICAL*} $line]} {
    stop "DRT: $line"
  }
}
if {[llength $reported] && [llength $unpatterned]} {
  stop "DRT reported pins without access points and instances without patterns together"
}
if {[llength [lsort -unique $reported]] != [llength $reported]
    || [llength [lsort -unique $unpatterned]] != [llength $unpatterned]} {
  stop "DRT named an instance twice"
}
if {$failed && ![llength $reported] && ![llength $unpatterned]} {
  stop "pin_access failed without naming an instance: $message"
}
if {!$failed && ([llength $reported] || [llength $unpatterned])} {
  stop "pin_access named instances without access but did not fail"
}
if {!$failed && ![regexp -line {^\[INFO DRT-0166\] Complete pin access\.$} $log]} {
  stop "pin_access ended without completing"
}

# DRT leaves out a pin that no net reaches, so a clean run must have
# counted every placed one.
if {!$failed && (![regexp -line {^#stdCellPinCnt\s*=\s*(\d+)\s*$} $log -> counted] || $counted != $placed)} {
  stop "pin_access counted [expr {[info exists counted] ? $counted : "no"}] pins, not the $placed placed"
}

# RESULTS
set without {}
dict for {key members} $classes {
  set named [lmap name $reported {expr {$name in $members ? $name : [continue]}}]
  if {[llength $named] > 1} {
    stop "DRT named [join $named {, }] of one class"
  }
  if {[llength $named]} {
    lappend without {*}$members
  }
}
foreach {name row orient phase} $placements {
  set access found
  if {$name in $without} {
    set access none
  } elseif {$name in $unpatterned} {
    set access unpatterned
  }
  puts "pins: placement $name row $row orient $orient phase $phase access $access"
}
puts "pins: summary $cell $pin without [llength $without] unpatterned [llength $unpatterned] placed $placed unique $unique reported [llength $reported]"
