set root $::env(OVRGEN_ROOT)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set site_width 0.48
set row_height 3.78
set core_x 9.6
set core_y 11.34

# LIBRARY
proc read_cells {{cells {ovr_srdff_1 ovr_hdr_4 ovr_aonbuf_1}}} {
  global root platform
  set lefs [list $platform/lef/sg13g2_tech.lef $platform/lef/sg13g2_stdcell.lef]
  foreach cell $cells {
    lappend lefs $root/views/lef/$cell.lef
  }
  foreach lef $lefs {
    if {![file readable $lef]} {
      error "block_design: cannot read $lef"
    }
    read_lef $lef
  }

  # an empty top level, so that OpenROAD has a linked design
  set channel [file tempfile netlist block_design.v]
  puts $channel "module block_design ();\nendmodule"
  close $channel
  read_verilog $netlist
  link_design block_design
  file delete $netlist
}

# FLOORPLAN
proc make_rows {count {sites 190}} {
  global core_x core_y site_width row_height
  set width [expr {$sites * $site_width}]
  set height [expr {$count * $row_height}]
  initialize_floorplan -site CoreSite \
    -die_area [list 0 0 [expr {2 * $core_x + $width}] [expr {2 * $core_y + $height}]] \
    -core_area [list $core_x $core_y [expr {$core_x + $width}] [expr {$core_y + $height}]]
  source $::platform/make_tracks.tcl
}

# Rows of the given orientations from the bottom up, for floorplans that
# initialize_floorplan does not make.
proc hand_rows {orients {sites 190}} {
  global core_x core_y row_height
  make_rows [llength $orients] $sites
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set site [[lindex [$block getRows] 0] getSite]
  foreach old [$block getRows] {
    odb::dbRow_destroy $old
  }
  set index 0
  foreach orient $orients {
    odb::dbRow_create $block ROW_$index $site [expr {round($core_x * $dbu)}] \
      [expr {round(($core_y + $index * $row_height) * $dbu)}] $orient HORIZONTAL $sites [$site getWidth]
    incr index
  }
}

proc row {index} {
  set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
  }}} [[ord::get_db_block] getRows]]
  set found [lindex $rows $index]
  if {$found eq ""} {
    error "block_design: no row $index"
  }
  return $found
}

# NETLIST
proc net {name} {
  set block [ord::get_db_block]
  set found [$block findNet $name]
  if {$found eq "NULL"} {
    set found [odb::dbNet_create $block $name]
  }
  return $found
}

proc cell {name master args} {
  set found [[ord::get_db] findMaster $master]
  if {$found eq "NULL"} {
    error "block_design: no master $master"
  }
  set inst [odb::dbInst_create [ord::get_db_block] $found $name]
  foreach {pin net_name} $args {
    [$inst findITerm $pin] connect [net $net_name]
  }
  return $inst
}

# The cell goes at a site of a row, in the row's orientation unless told.
proc place {name row_index site {orient ""}} {
  global site_width
  set block [ord::get_db_block]
  set inst [$block findInst $name]
  set target [row $row_index]
  if {$orient eq ""} {
    set orient [$target getOrient]
  }
  $inst setOrient $orient
  $inst setLocation [expr {[lindex [$target getOrigin] 0] + round($site * $site_width * [$block getDbUnitsPerMicron])}] \
    [lindex [$target getOrigin] 1]
  $inst setPlacementStatus PLACED
}

# POWER
proc power_nets {} {
  foreach {name type} {VDDV POWER VDDR POWER VSS GROUND} {
    set found [net $name]
    $found setSpecial
    $found setSigType $type
  }
}

# The flow's global connections and grid definition, without pdngen, for
# rails drawn by hand.
proc connect_power {} {
  power_nets
  source $::root/block/pdn.tcl
}

proc block_grid {} {
  connect_power
  pdngen
}

# A Metal3 rail by hand, 0.40 wide over the Metal2 VDDR track of a row
# (0.79 to 1.19 from the bottom of an R0 row, mirrored in an MX row), from
# x0 to x1 in microns.
proc rail {row_index x0 x1 {orient ""} {net_name VDDR}} {
  global row_height
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set target [row $row_index]
  if {$orient eq ""} {
    set orient [$target getOrient]
  }
  set bottom [expr {[lindex [$target getOrigin] 1] / double($dbu)}]
  if {$orient eq "MX"} {
    set low [expr {$bottom + $row_height - 1.19}]
  } else {
    set low [expr {$bottom + 0.79}]
  }
  odb::dbSBox_create [odb::dbSWire_create [net $net_name] ROUTED] \
    [[[ord::get_db] getTech] findLayer Metal3] \
    [expr {round($x0 * $dbu)}] [expr {round($low * $dbu)}] \
    [expr {round($x1 * $dbu)}] [expr {round(($low + 0.40) * $dbu)}] STRIPE
}

# RUN THE STEP
# The step's error is caught and printed, so that a crash of OpenROAD (no
# outcome line) is told apart from a check that stopped the flow.
proc run_step {step probe} {
  if {[catch {uplevel #0 [list source $::root/block/$step]} message]} {
    puts "outcome: error"
    puts "message: [join [split $message \n] { }]"
  } else {
    puts "outcome: ok"
  }
  foreach line [uplevel #0 $probe] {
    puts "probe: $line"
  }
}

# PROBES
# Via2 cuts of the step per cell with a VDDR pin, counted by centre.
proc vias_per_cell {} {
  set block [ord::get_db_block]
  set centres {}
  foreach swire [[$block findNet VDDR] getSWires] {
    foreach box [$swire getWires] {
      if {[$box isVia] && [$box getBlockVia] ne "NULL" &&
          [[$box getBlockVia] getName] eq "ovr_vddr_via2"} {
        lappend centres [list [expr {([$box xMin] + [$box xMax]) / 2}] \
                              [expr {([$box yMin] + [$box yMax]) / 2}]]
      }
    }
  }
  set counts {}
  foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
    if {[[$inst getMaster] findMTerm VDDR] eq "NULL"} {
      continue
    }
    set box [$inst getBBox]
    set count 0
    foreach centre $centres {
      lassign $centre x y
      if {$x > [$box xMin] && $x < [$box xMax] && $y > [$box yMin] && $y < [$box yMax]} {
        incr count
      }
    }
    lappend counts "[$inst getName] $count"
  }
  return $counts
}

# every header: its row, orientation, SLEEP net and the dont_touch marks
proc headers {} {
  set block [ord::get_db_block]
  set found {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "ovr_hdr_4"} {
      continue
    }
    set row_name ""
    foreach candidate [$block getRows] {
      if {[lindex [$candidate getOrigin] 1] == [[$inst getBBox] yMin]} {
        set row_name [$candidate getName]
      }
    }
    set sleep [[$inst findITerm SLEEP] getNet]
    lappend found [list [$inst getName] $row_name [$inst getOrient] [$inst getPlacementStatus] \
      [expr {$sleep eq "NULL" ? "none" : [$sleep getName]}] \
      [$inst isDoNotTouch] [expr {$sleep eq "NULL" ? 0 : [$sleep isDoNotTouch]}]]
  }
  return [lsort -index 0 $found]
}

# dont_touch marks of every instance and net, as name and mark
proc marks {} {
  set block [ord::get_db_block]
  set found {}
  foreach object [concat [$block getInsts] [$block getNets]] {
    lappend found [list [$object getName] [$object isDoNotTouch]]
  }
  return [lsort -index 0 $found]
}
