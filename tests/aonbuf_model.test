package require tcltest 2.5

namespace eval ::aonbuf_model_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable model [file join $root views verilog ovr_aonbuf_1.v]
    variable work [file join $root build tests aonbuf_model]

    # BENCH RUN

    # Every line that the testbench prints is "case X". Anything else, a
    # warning from iverilog or a missing tool fails every case.
    proc simulate {} {
        variable root
        variable model
        variable work
        variable printed
        if {[info exists printed]} {
            return $printed
        }

        file mkdir $work
        set binary [file join $work aonbuf_model.vvp]
        file delete $binary
        exec iverilog -g2005 -Wall -o $binary $model [file join $root tests cases aonbuf_model.v]
        set output [exec vvp -n $binary]

        set cases {}
        foreach line [split [string trim $output] \n] {
            if {![regexp {^(\w+) ([01xz])$} $line -> name value]} {
                error "unparsed line \"$line\""
            }
            if {[dict exists $cases $name]} {
                error "case $name printed twice"
            }
            dict set cases $name $value
        }
        if {![dict size $cases]} {
            error "the testbench printed nothing"
        }
        set printed $cases
    }

    proc output {name} {
        set cases [simulate]
        if {![dict exists $cases $name]} {
            error "case $name not printed"
        }
        dict get $cases $name
    }

    # EXPECTED VDD

    variable expected {
        low             0   "A low gives X low"
        high            1   "A high gives X high"
        rail_low        1   "the rail at 0, as in sleep, leaves X driven"
        rail_x          1   "an unknown rail leaves X driven"
        rail_x_low      0   "X follows A with the rail unknown"
        rail_z          1   "a floating rail leaves X driven"
        input_x         x   "an unknown A gives an unknown X"
        input_z         x   "a floating A gives an unknown X"
        vddr_low        x   "VDDR at 0 gives an unknown X"
        vddr_x          x   "an unknown VDDR gives an unknown X"
        vddr_z          x   "a floating VDDR gives an unknown X"
        vddr_back       1   "VDDR back at 1 drives X again"
        vss_high        x   "VSS at 1 gives an unknown X"
        vss_x           x   "an unknown VSS gives an unknown X"
        vss_low         1   "VSS back at 0 drives X again"
    }

    foreach {name result description} $expected {
        test aonbuf-model-$name $description -body [list output $name] -result $result
    }

    # COMPLETENESS AND READERS

    test aonbuf-model-all-cases "every printed case has an expected value" -body {
        lmap name [dict keys [simulate]] {
            if {[lsearch -exact $expected $name] >= 0} continue
            set name
        }
    } -result {}

    test aonbuf-model-specify "the model's specify block gives A to X" -body {
        regexp {\(A => X\) = \([0-9.]+, [0-9.]+\);} [::tcltest::viewFile $model]
    } -result 1

    test aonbuf-model-yosys "Yosys reads the model" -body {
        exec yosys -q -p "read_verilog -sv $model"
    } -result {}

    file delete -force $work
    cleanupTests
}

namespace delete ::aonbuf_model_test
