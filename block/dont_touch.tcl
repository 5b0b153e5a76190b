# Both nets of each always-on signal, port to buffer and buffer to loads,
# and the buffers themselves, so that no port buffer, repair or buffer
# removal puts a rail-powered stage on them (finding R6). The scan chain
# nets are driven from VDDR by SO and stay unbuffered for the same reason.
set block [ord::get_db_block]
set buffers 0
set inputs {}
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {$master eq "ovr_aonbuf_1"} {
    incr buffers
    $inst setDoNotTouch 1
    foreach pin {A X} {
      set net [[$inst findITerm $pin] getNet]
      if {$net eq "NULL"} {
        error "dont_touch: [$inst getName] has no net on $pin"
      }
      $net setDoNotTouch 1
      if {$pin eq "A"} {
        lappend inputs [$net getName]
      }
    }
  } elseif {$master eq "ovr_srdff_1"} {
    set net [[$inst findITerm SO] getNet]
    if {$net ne "NULL"} {
      $net setDoNotTouch 1
    }
  }
}
if {$buffers != 3} {
  error "dont_touch: expected ovr_aonbuf_1 on B, RESTORE and SLEEP, found $buffers"
}
if {[lsort $inputs] ne {B RESTORE SLEEP}} {
  error "dont_touch: the ovr_aonbuf_1 inputs are [join [lsort $inputs] {, }], not B, RESTORE and SLEEP"
}
