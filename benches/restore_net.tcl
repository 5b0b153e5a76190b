package require Tcl 8.6

namespace eval ::restore_net {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require ovrgen

    variable cell ovr_srdff_1
    variable bits 8
    variable a_slew 0.3         ;# ns, 20 to 80 %, on A at every pin
    variable input_ramp 0.125   ;# ns, rail to rail at the buffer's input
    variable settle 5.0         ;# ns from A falling to Q being read
    variable max_steps 400000
    variable tolerance 0.002    ;# ns, on RESTORE's lead to A
    variable runs 3

    # 60 um of Metal2 at the set_layer_rc values of the ihp-sg13g2 platform
    # in OpenROAD-flow-scripts, in eight segments with one RESTORE pin at the
    # end of each, as the buffer bench models the B net
    variable segment_r [expr {7.5 * 2.53519}]
    variable segment_c [expr {7.5 * 0.169121e-15}]
}

# SAVED VALUES
# Odd bits save a 1 and even bits a 0. SI of each bit is SO of the one
# before, which holds the opposite of its own saved value, so the scan write
# and the restore are both writes over the opposite value.
proc ::restore_net::saved {bit} {
    return [expr {$bit % 2}]
}

# RESTORE NET
proc ::restore_net::net_lines {} {
    variable bits
    variable segment_r
    variable segment_c
    set lines {}
    for {set bit 1} {$bit <= $bits} {incr bit} {
        set from [expr {$bit == 1 ? "restore" : "restore[expr {$bit - 1}]"}]
        lappend lines "r$bit $from restore$bit [format %.6g $segment_r]" \
            "c$bit restore$bit 0 [format %.6g $segment_c]"
    }
    return $lines
}

proc ::restore_net::bit_lines {} {
    variable cell
    variable bits
    set lines {}
    for {set bit 1} {$bit <= $bits} {incr bit} {
        set si [expr {$bit == 1 ? "si" : "so[expr {$bit - 1}]"}]
        lappend lines "x$bit clk d[saved $bit] $si a b restore$bit q$bit so$bit vdd vdd 0 $cell"
    }
    return $lines
}

proc ::restore_net::deck {title header netlists body stop} {
    variable max_steps
    set lines [list "* $title" ".include $header"]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines {*}$body
    lappend lines ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"
    lappend lines ".meas tran ended find v(vdd) at=[format %.6gn [expr {$stop - 0.01}]]"
    lappend lines ".control" "stop after $max_steps" "tran 1p [format %.6gn $stop] 0 10p" "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# a ramp from rail to rail whose 50 % point is at time, in a pwl list
proc ::restore_net::edge {time ramp from to} {
    return [format "%.6gn %s %.6gn %s" [expr {$time - $ramp / 2.0}] $from [expr {$time + $ramp / 2.0}] $to]
}

# An A pulse of width from 50 % to 50 %. One shorter than its ramp is a
# triangle that peaks below the rail, with the slope of the ramp.
proc ::restore_net::pulse {time width ramp} {
    set rise [expr {min($ramp, $ramp / 2.0 + $width / 2.0)}]
    set peak [expr {min(1.0, 0.5 + $width / (2.0 * $ramp))}]
    set start [expr {$time - $ramp / 2.0}]
    set fall [expr {$time + max($width, $ramp / 2.0 + $width / 2.0 + 0.0001) - $ramp / 2.0}]
    return [format "%.6gn 0 %.6gn {%.6g*vdd} %.6gn {%.6g*vdd} %.6gn 0" \
        $start [expr {$start + $rise}] $peak $fall $peak [expr {$fall + $rise}]]
}

# Capture, save, a scan write of the opposite value, a capture of the
# opposite value and then the restore, with A at width and A crossing 50 %
# at far ns plus setup ns after the buffer's input. far is RESTORE's delay
# to the far pin, which a first run of the same deck measures.
proc ::restore_net::sequence_deck {header netlists far setup width} {
    variable input_ramp
    variable a_slew
    variable settle
    variable bits
    set a_ramp [expr {$a_slew / 0.6}]
    set scan 7.0
    set scan_read [expr {$scan + $width + $settle}]
    set load [expr {$scan_read + 1.0}]
    set restore_in [expr {$load + 3.0}]
    set restore [expr {$restore_in + $far + $setup}]
    set restore_read [expr {$restore + $width + $settle}]
    set stop [expr {$restore_read + 3.0}]

    set body [list "vvdd vdd 0 {vdd}" \
        "vclk clk 0 pwl(0 0 [edge 1.0 0.125 0 {{vdd}}] [edge 2.0 0.125 {{vdd}} 0] [edge $load 0.125 0 {{vdd}}] [edge [expr {$load + 1.0}] 0.125 {{vdd}} 0])" \
        "vb b 0 pwl(0 0 [edge 3.0 0.125 0 {{vdd}}] [edge 4.0 0.125 {{vdd}} 0])" \
        "vd1 d1 0 pwl(0 {vdd} [edge [expr {$load - 0.5}] 0.125 {{vdd}} 0])" \
        "vd0 d0 0 pwl(0 0 [edge [expr {$load - 0.5}] 0.125 0 {{vdd}}])" \
        "vsi si 0 [expr {[saved 1] ? 0 : "{vdd}"}]" \
        "va a 0 pwl(0 0 [pulse $scan $width $a_ramp] [pulse $restore $width $a_ramp])" \
        "vrestore_in restore_in 0 pwl(0 0 [edge $restore_in $input_ramp 0 {{vdd}}] [edge [expr {$restore_read + 1.0}] $input_ramp {{vdd}} 0])" \
        "xbuffer restore_in restore vdd vdd 0 ovr_aonbuf_1" \
        {*}[net_lines] {*}[bit_lines]]
    lappend body ".meas tran far_delay trig v(restore_in) val={vdd/2} rise=1 targ v(restore$bits) val={vdd/2} rise=1"
    lappend body ".meas tran far_slew trig v(restore$bits) val={0.2*vdd} rise=1 targ v(restore$bits) val={0.8*vdd} rise=1"
    lappend body ".meas tran lead trig v(restore$bits) val={vdd/2} rise=1 targ v(a) val={vdd/2} rise=2"
    lappend body ".meas tran a_width trig v(a) val={vdd/2} rise=2 targ v(a) val={vdd/2} fall=2"
    for {set bit 1} {$bit <= $bits} {incr bit} {
        lappend body ".meas tran scan$bit find par('v(q$bit)/vdd') at=[format %.6gn $scan_read]"
        lappend body ".meas tran loaded$bit find par('v(q$bit)/vdd') at=[format %.6gn $restore_in]"
        lappend body ".meas tran restored$bit find par('v(q$bit)/vdd') at=[format %.6gn $restore_read]"
    }
    return [deck "scan write and restore through the RESTORE net of $bits bits" $header $netlists $body $stop]
}

# LIBERTY
# A's high pulse width is a min_pulse_width timing group where the pin has
# one, and otherwise its min_pulse_width_high.
proc ::restore_net::published {liberty restore_slew} {
    variable cell
    variable a_slew
    set setup [::ovrgen::liberty::lookup \
        [::ovrgen::liberty::constraint $liberty $cell RESTORE A non_seq_setup_rising rise_constraint] \
        [list constrained_pin_transition $restore_slew related_pin_transition $a_slew]]
    if {[catch {::ovrgen::liberty::constraint $liberty $cell A A min_pulse_width rise_constraint} table]} {
        set width [::ovrgen::liberty::pin_number $liberty $cell A min_pulse_width_high]
    } else {
        set width [::ovrgen::liberty::lookup $table [list related_pin_transition $a_slew]]
    }
    return [list $setup $width]
}

# FIGURES
# Each figure is the worst bit: the lowest Q of the bits that must read 1
# and the highest of those that must read 0, as a share of VDD.
proc ::restore_net::worst {figures prefix} {
    variable bits
    set one {}
    set zero {}
    for {set bit 1} {$bit <= $bits} {incr bit} {
        set value [dict get $figures $prefix$bit]
        set expected [expr {$prefix eq "restored" ? [saved $bit] : ![saved $bit]}]
        if {$expected} {
            lappend one $value
        } else {
            lappend zero [expr {abs($value)}]
        }
    }
    return [list [tcl::mathfunc::min {*}$one] [tcl::mathfunc::max {*}$zero]]
}

# The restore is only a test where the capture before it loaded the
# opposite value into every bit.
proc ::restore_net::loaded {figures} {
    lassign [worst $figures loaded] one zero
    if {$one < 0.9 || $zero > 0.1} {
        ::ovrgen::fail "the capture ahead of the restore did not load the opposite value (Q at [format %.3g $one] and [format %.3g $zero] of VDD)"
    }
}

proc ::restore_net::run {} {
    variable root
    variable bits
    variable tolerance
    variable runs
    global env
    foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists env($name)]} {
            ::ovrgen::fail "$name is not set"
        }
    }
    set corner $env(SIGNOFF_CORNER)
    set liberty [file join $root views lib ovrgen_$corner.lib]
    set buffer [file join $root build extracted ovr_aonbuf_1.spice]
    if {![file isfile $buffer]} {
        ::ovrgen::fail "$buffer does not exist (make extract writes it)"
    }
    set netlists [list $env(SIGNOFF_NETLIST) $buffer]
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    set folder $env(SIGNOFF_DIR)

    set names {far_delay far_slew lead a_width ended}
    for {set bit 1} {$bit <= $bits} {incr bit} {
        lappend names scan$bit loaded$bit restored$bit
    }

    # RESTORE's edge at the far pin, with A well after it
    set probe [dict get [::ovrgen::spice::pool $kit [file join $folder probe] 1 \
        [list [list probe [sequence_deck $env(SIGNOFF_HEADER) $netlists 0.0 4.0 1.0] $names]]] probe]
    set far [expr {[dict get $probe far_delay] * 1e9}]
    set restore_slew [expr {[dict get $probe far_slew] * 1e9}]
    lassign [published $liberty $restore_slew] setup width

    # A early in RESTORE's edge pulls the far pin a little, so A moves by
    # the lead's error until it is within tolerance ns
    set place 0.0
    for {set run 1} {1} {incr run} {
        set figures [dict get [::ovrgen::spice::pool $kit [file join $folder sequence$run] 1 \
            [list [list sequence [sequence_deck $env(SIGNOFF_HEADER) $netlists $far [expr {$setup + $place}] $width] \
                $names]]] sequence]
        set error [expr {[dict get $figures lead] * 1e9 - $setup}]
        if {abs($error) <= $tolerance} {
            break
        }
        if {$run == $runs} {
            ::ovrgen::fail "RESTORE leads A by [format %.4f [expr {$setup + $error}]] ns, not $setup ns, after $runs runs"
        }
        set place [expr {$place - $error}]
    }
    lassign [worst $figures scan] scan_one scan_zero
    loaded $figures
    lassign [worst $figures restored] restored_one restored_zero

    puts "restore_slew_ns = [format %.4g $restore_slew]"
    puts "published_setup_ns = [format %.4g $setup]"
    puts "published_width_ns = [format %.4g $width]"
    puts "lead_ns = [format %.4g [expr {[dict get $figures lead] * 1e9}]]"
    puts "a_width_ns = [format %.4g [expr {[dict get $figures a_width] * 1e9}]]"
    puts "scan_one_frac = [format %.5g $scan_one]"
    puts "scan_zero_frac = [format %.5g $scan_zero]"
    puts "restored_one_frac = [format %.5g $restored_one]"
    puts "restored_zero_frac = [format %.5g $restored_zero]"
}

if {[info script] eq $::argv0} {
    if {[catch {::restore_net::run} message]} {
        puts stderr "restore_net: $message"
        exit 1
    }
}
