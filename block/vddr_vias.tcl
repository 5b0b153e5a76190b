# A Via2 from the Metal3 VDDR rail onto the Metal2 VDDR track of every cell
# that has one. This runs after the last detailed placement, because cells
# still move in the CTS and global routing stages. pdngen makes no such via,
# since it connects only its own shapes and the pins of blocks (PDN-1041).
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$block getDbUnitsPerMicron]
set metal2 [$tech findLayer Metal2]
set via2 [$tech findLayer Via2]
set metal3 [$tech findLayer Metal3]
set vddr [$block findNet VDDR]
if {$vddr eq "NULL"} {
  error "vddr_vias: no VDDR net"
}

# PIN NETS
# A cut onto a VDDR pin that global_connect left off the net would short
# that pin's net to VDDR.
set strays {}
foreach inst [$block getInsts] {
  set iterm [$inst findITerm VDDR]
  if {$iterm eq "NULL"} {
    continue
  }
  set net [$iterm getNet]
  if {$net ne $vddr} {
    lappend strays "[$inst getName] ([expr {$net eq "NULL" ? "no net" : [$net getName]}])"
  }
}
if {[llength $strays]} {
  error "vddr_vias: the VDDR pin is not on VDDR in [join $strays {, }]"
}

# VIA
# one 0.19 um cut, with 0.05 um of Metal2 and Metal3 around it
set cut [expr {round(0.095 * $dbu)}]
set enclosure [expr {round(0.05 * $dbu)}]
set via [$block findVia ovr_vddr_via2]
if {$via eq "NULL"} {
  set via [odb::dbVia_create $block ovr_vddr_via2]
  odb::dbBox_create $via $via2 [expr {-$cut}] [expr {-$cut}] $cut $cut
  foreach layer [list $metal2 $metal3] {
    odb::dbBox_create $via $layer [expr {-$cut - $enclosure}] [expr {-$cut - $enclosure}] \
      [expr {$cut + $enclosure}] [expr {$cut + $enclosure}]
  }
}

# METAL3 RAILS
set rails {}
foreach swire [$vddr getSWires] {
  foreach box [$swire getWires] {
    if {[$box isVia] || [$box getTechLayer] ne $metal3} {
      continue
    }
    lappend rails [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
  }
}
if {![llength $rails]} {
  error "vddr_vias: VDDR has no Metal3 rail"
}

# VIAS
# Two cuts per cell, at a third and two thirds of its width, each on the
# track and inside a rail.
set swire [odb::dbSWire_create $vddr ROUTED]
set cells 0
set missing {}
foreach inst [$block getInsts] {
  set mterm [[$inst getMaster] findMTerm VDDR]
  if {$mterm eq "NULL"} {
    continue
  }
  incr cells
  set box [$inst getBBox]
  set width [[$inst getMaster] getWidth]
  set height [[$inst getMaster] getHeight]
  set orient [$inst getOrient]
  set tracks {}
  foreach mpin [$mterm getMPins] {
    foreach shape [$mpin getGeometry] {
      if {[$shape getTechLayer] ne $metal2} {
        continue
      }
      lassign [list [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]] x0 y0 x1 y1
      if {$orient in {MY R180}} {
        lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
      }
      if {$orient in {MX R180}} {
        lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
      }
      lappend tracks [list [expr {[$box xMin] + $x0}] [expr {[$box yMin] + $y0}] \
                           [expr {[$box xMin] + $x1}] [expr {[$box yMin] + $y1}]]
    }
  }

  set placed 0
  foreach track $tracks {
    lassign $track x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    foreach fraction {0.333 0.667} {
      set x [expr {$x0 + round(($x1 - $x0) * $fraction / 10.0) * 10}]
      foreach rail $rails {
        lassign $rail rx0 ry0 rx1 ry1
        if {$x - $cut - $enclosure >= $rx0 && $x + $cut + $enclosure <= $rx1 &&
            $y - $cut - $enclosure >= $ry0 && $y + $cut + $enclosure <= $ry1 &&
            $y - $cut - $enclosure >= $y0 && $y + $cut + $enclosure <= $y1} {
          odb::dbSBox_create $swire $via $x $y COREWIRE
          incr placed
          break
        }
      }
    }
  }
  if {$placed == 0} {
    lappend missing [$inst getName]
  }
}

if {[llength $missing]} {
  error "vddr_vias: no Metal3 rail over the VDDR track of [join $missing {, }]"
}
puts "vddr_vias: Via2 onto the VDDR track of $cells cells"

# PLACEMENT CHECKS
# Two VDDR cells must face each other across a shared VSS rail (finding R1),
# and an sg13g2_and2_1 must sit in a row under a Metal3 VDDR rail that holds
# VDDR cells (finding R3), so that the routed DRC covers both.
set vddr_cells {}
set vddr_rows {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] findMTerm VDDR] ne "NULL"} {
    lappend vddr_cells $inst
    lappend vddr_rows [[$inst getBBox] yMin]
  }
}
set facing {}
foreach lower $vddr_cells {
  if {[$lower getOrient] ni {MX R180}} {
    continue
  }
  set low [$lower getBBox]
  foreach upper $vddr_cells {
    set high [$upper getBBox]
    if {[$upper getOrient] in {R0 MY} && [$high yMin] == [$low yMax] &&
        [$high xMin] < [$low xMax] && [$low xMin] < [$high xMax]} {
      lappend facing "[$lower getName]/[$upper getName]"
    }
  }
}
if {![llength $facing]} {
  error "vddr_vias: no two VDDR cells face each other across a VSS rail"
}
puts "placement: VDDR cells facing across a VSS rail: [join $facing {, }]"

set and_cells {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "sg13g2_and2_1" && [[$inst getBBox] yMin] in $vddr_rows} {
    lappend and_cells [$inst getName]
  }
}
if {![llength $and_cells]} {
  error "vddr_vias: no sg13g2_and2_1 in a row that holds VDDR cells"
}
puts "placement: sg13g2_and2_1 in rows with VDDR cells: [join $and_cells {, }]"
