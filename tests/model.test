package require tcltest 2.5

namespace eval ::model_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable model [file join $root views verilog ovr_srdff_1.v]
    variable work [file join $root build tests model]

    # BENCH RUNS

    # Every line that a testbench prints is "case Q SO". Anything else, a warning
    # from iverilog or a missing tool fails every case of that bench.
    proc simulate {bench} {
        variable root
        variable model
        variable work
        variable printed
        if {[info exists printed($bench)]} {
            return $printed($bench)
        }

        file mkdir $work
        set binary [file join $work $bench.vvp]
        file delete $binary
        exec iverilog -g2005 -Wall -I [file join $root tests cases] -o $binary $model [file join $root tests cases $bench.v]
        set output [exec vvp -n $binary]

        set cases {}
        foreach line [split [string trim $output] \n] {
            if {![regexp {^(\w+) ([01xz]) ([01xz])$} $line -> name q so]} {
                error "$bench: unparsed line \"$line\""
            }
            if {[dict exists $cases $name]} {
                error "$bench: case $name printed twice"
            }
            dict set cases $name [list $q $so]
        }
        if {![dict size $cases]} {
            error "$bench: printed nothing"
        }
        set printed($bench) $cases
    }

    proc outputs {bench name} {
        set cases [simulate $bench]
        if {![dict exists $cases $name]} {
            error "$bench: case $name not printed"
        }
        dict get $cases $name
    }

    # EXPECTED Q AND SO

    variable expected {
        model_modes capture_one         {1 x}   "rising CLK loads a 1"
        model_modes capture_zero        {0 x}   "rising CLK loads a 0"
        model_modes shift_one_a         {1 x}   "A loads SI = 1 into Q"
        model_modes shift_one_b         {1 1}   "B copies the 1 to SO"
        model_modes shift_zero_a        {0 1}   "A loads SI = 0 into Q"
        model_modes shift_zero_b        {0 0}   "B copies the 0 to SO"
        model_modes capture_keeps_so    {1 0}   "a CLK capture leaves SO alone"
        model_modes save_one            {1 1}   "B saves a 1"
        model_modes load_zero           {0 1}   "CLK loads the opposite value, SO holds"
        model_modes restore_one         {1 1}   "A with RESTORE brings back the 1, not SI"
        model_modes save_zero           {0 0}   "B saves a 0"
        model_modes load_one            {1 0}   "CLK loads the opposite value, SO holds"
        model_modes restore_zero        {0 0}   "A with RESTORE brings back the 0, not SI"
        model_power sleep_one           {x 1}   "VDD off, Q unknown, SO holds 1"
        model_power wake_one            {x 1}   "VDD back, main state still unknown"
        model_power restored_one        {1 1}   "restore after wake gives 1"
        model_power sleep_zero          {x 0}   "VDD off, Q unknown, SO holds 0"
        model_power wake_zero           {x 0}   "VDD back, main state still unknown"
        model_power restored_zero       {0 0}   "restore after wake gives 0"
        model_power vddr_off            {0 x}   "VDDR off, SO unknown, Q holds"
        model_power vddr_on             {0 x}   "VDDR back, saved state lost"
        model_power vddr_restore        {x x}   "restoring a lost state gives X"
        model_power vddr_save_again     {1 1}   "a new save after VDDR returns"
        model_power clk_while_off       {x 1}   "CLK edge while VDD is off writes nothing"
        model_power a_while_off         {x 1}   "A with RESTORE while VDD is off writes nothing"
        model_power a_while_off_restore {1 1}   "a restore after wake still works"
        model_power b_while_off         {x x}   "B while VDD is off saves an unknown state"
        model_power vss_high            {x x}   "VSS at 1 makes both states unknown"
        model_power vss_low             {x x}   "both stay unknown after VSS returns"
    }

    foreach {bench name result description} $expected {
        test model-$name $description -body [list outputs $bench $name] -result $result
    }

    # COMPLETENESS AND READERS

    test model-all-cases "every printed case has an expected value" -body {
        set unchecked {}
        foreach bench [lsort -unique [lmap {bench name result description} $expected {set bench}]] {
            dict for {name value} [simulate $bench] {
                if {[lsearch -exact $expected $name] < 0} {
                    lappend unchecked $bench/$name
                }
            }
        }
        set unchecked
    } -result {}

    test model-yosys "Yosys reads the model" -body {
        exec yosys -q -p "read_verilog -sv $model"
    } -result {}

    file delete -force $work
    cleanupTests
}

namespace delete ::model_test
