# One ovr_hdr_4 at the left end of every VDD rail line. pdngen inserts no
# one-row switch (PDN-0223), so the flow places them itself. Lines alternate
# between their upper and lower row, so that the headers of lines 0 and 1,
# 2 and 3 and so on face each other across the VSS rail between them, which
# is the island spacing of finding R1.
set block [ord::get_db_block]
set master [[ord::get_db] findMaster ovr_hdr_4]
if {$master eq "NULL"} {
  error "headers: no ovr_hdr_4 in the loaded LEF"
}

set sleep_buffer [$block findInst u_sleep_buf]
if {$sleep_buffer eq "NULL"} {
  error "headers: no u_sleep_buf in the netlist"
}
if {[[$sleep_buffer getMaster] getName] ne "ovr_aonbuf_1"} {
  error "headers: u_sleep_buf is [[$sleep_buffer getMaster] getName], not ovr_aonbuf_1"
}
set sleep_net [[$sleep_buffer findITerm X] getNet]
if {$sleep_net eq "NULL"} {
  error "headers: u_sleep_buf drives no net"
}

# RAIL LINES
set rows [lsort -command {apply {{a b} {
  expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]
set lines {}
for {set index 0} {$index < [llength $rows]} {incr index} {
  set row [lindex $rows $index]
  if {[$row getOrient] ne "R0"} {
    error "headers: row [$row getName] is [$row getOrient] where R0 was expected"
  }
  set upper [lindex $rows [expr {$index + 1}]]
  if {$upper eq ""} {
    lappend lines [list $row]
  } elseif {[$upper getOrient] eq "MX"} {
    lappend lines [list $row $upper]
    incr index
  } else {
    error "headers: row [$upper getName] is [$upper getOrient] where MX was expected"
  }
}

# PLACEMENT
set header_width [$master getWidth]
$sleep_net setDoNotTouch 0
set line_index 0
foreach line $lines {
  set row [lindex $line [expr {$line_index % 2 == 0 ? [llength $line] - 1 : 0}]]
  set origin [$row getOrigin]
  set box [$row getBBox]
  if {[$box xMax] - [lindex $origin 0] < $header_width} {
    error "headers: row [$row getName] is narrower than ovr_hdr_4"
  }

  set inst [odb::dbInst_create $block $master u_header_$line_index]
  $inst setOrient [$row getOrient]
  $inst setLocation {*}$origin
  $inst setPlacementStatus FIRM
  [$inst findITerm SLEEP] connect $sleep_net
  $inst setDoNotTouch 1
  puts "headers: [$inst getName] in row [$row getName] ([$row getOrient]) at [lindex $origin 0] [lindex $origin 1]"
  incr line_index
}
$sleep_net setDoNotTouch 1

if {$line_index == 0} {
  error "headers: the core has no rows"
}
puts "headers: $line_index ovr_hdr_4 on $line_index VDD rail lines"
