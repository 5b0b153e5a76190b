# GLOBAL CONNECTIONS
# The rail pin is VDD in every cell, ours and the kit's, and carries the
# switched VDDV. The headers' VDD is their output onto it.
add_global_connection -net VDDV -pin_pattern {^VDD$} -power
add_global_connection -net VDDR -pin_pattern {^VDDR$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground

# global_connect skips dont_touch instances (ODB-0383), and every buffer and
# header is one, so they are released for the connection only.
set protected {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[$inst isDoNotTouch]} {
    lappend protected $inst
    $inst setDoNotTouch 0
  }
}
global_connect
foreach inst $protected {
  $inst setDoNotTouch 1
}

set_voltage_domain -name CORE -power VDDV -ground VSS -secondary_power VDDR

# GRID
set row_height 3.78
set track_centre 0.99  ;# the VDDR Metal2 track of an R0 row
set track_width 0.40

define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins

# Metal3 VDDR rails over the track of every row, R0 and MX
add_pdn_stripe -grid core -layer Metal3 -width $track_width -pitch [expr {2 * $row_height}] \
  -offset $track_centre -nets VDDR -extend_to_boundary
add_pdn_stripe -grid core -layer Metal3 -width $track_width -pitch [expr {2 * $row_height}] \
  -offset [expr {2 * $row_height - $track_centre}] -nets VDDR -extend_to_boundary

# VDDV, VSS and VDDR stripes. The VDDV stripes tie all the rail lines,
# because rails of different row pairs meet nowhere else (finding R5).
add_pdn_stripe -grid core -layer TopMetal1 -width 1.80 -spacing 2.00 -pitch 30.00 \
  -offset 6.00 -nets {VDDV VSS VDDR}

add_pdn_connect -grid core -layers {Metal1 TopMetal1}
add_pdn_connect -grid core -layers {Metal3 TopMetal1}
