# block run of the analog chain for the phase-domain model, and the model over the 32 codes

namespace eval model {
    variable settle_start 150e-9
    variable hold_periods 2
    variable settle_periods 0.95
}

# rest, the I cell at every signed weight with Q at zero, rest, the same for Q, rest
proc model::states {} {
    set states [list {rest 0}]
    foreach cell {i q} {
        foreach sign {1 -1} {
            for {set magnitude 1} {$magnitude <= 15} {incr magnitude} {
                lappend states [list $cell [expr {$sign * $magnitude}]]
            }
        }
        lappend states {rest 0}
    }
    return $states
}

# Each state holds two periods, so the extraction's window of one period starts 0.95 of a period after the
# step and ends before the next one. The first state waits for the bias and the ring amplitude to settle.
proc model::block_deck {ictl frequency schedule_path} {
    variable settle_start
    variable hold_periods
    set hold [expr {$hold_periods / $frequency}]
    set levels [dict create SI {} MI3 {} MI2 {} MI1 {} MI0 {} SQ {} MQ3 {} MQ2 {} MQ1 {} MQ0 {}]
    set schedule [open $schedule_path w]
    set time $settle_start
    foreach state [states] {
        lassign $state cell weight
        set sign [expr {$weight < 0}]
        set magnitude [expr {abs($weight)}]
        set bits [dict create SI 0 SQ 0 MI3 0 MI2 0 MI1 0 MI0 0 MQ3 0 MQ2 0 MQ1 0 MQ0 0]
        if {$cell ne "rest"} {
            set side [string toupper $cell]
            dict set bits S$side $sign
            for {set bit 0} {$bit < 4} {incr bit} {
                dict set bits M$side$bit [expr {($magnitude >> $bit) & 1}]
            }
        }
        dict for {pin value} $bits {
            dict lappend levels $pin $time $value
        }
        puts $schedule [format "%s %+d %.9g %.9g" $cell $weight $time [expr {$time + $hold}]]
        set time [expr {$time + $hold}]
    }
    close $schedule

    set lines [list [bench::header "block run for the phase-domain model at ICTL = $ictl"]]
    lappend lines [bench::current_source ictl ICTL $ictl] [bench::current_source iref IREF [bench::param iref]]
    lappend lines [bench::logic_input PD 1 {5e-9 0}] [bench::logic_input EN 1 {}]
    dict for {pin pin_levels} $levels {
        lappend lines [bench::logic_input $pin 0 $pin_levels]
    }
    lappend lines "xcore VDD VSS ICTL IREF PD EN SI MI3 MI2 MI1 MI0 SQ MQ3 MQ2 MQ1 MQ0 CLK_INT OUT dp_core"
    lappend lines [bench::tree_load]
    lappend lines ".save v(xcore.P0) v(xcore.N0) v(xcore.P2) v(xcore.N2) v(xcore.SUM_P) v(xcore.SUM_N) v(OUT)"
    lappend lines ".control" [bench::tran [expr {$time + 1e-9}]] \
        "let i_tap = v(xcore.P0) - v(xcore.N0)" "let q_tap = v(xcore.P2) - v(xcore.N2)" \
        "let sum = v(xcore.SUM_P) - v(xcore.SUM_N)" "let out = v(OUT)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata model_block.dat i_tap q_tap sum out" ".endc"
    return [join $lines \n]
}

proc model::osdi {} {
    set path [file join $bench::root build dp_model.osdi]
    if {![file exists $path]} {
        bench::fail "the compiled model $path is missing: run make model"
    }
    return $path
}

# the block run at this control current, its parameters, and the model's error over the codes
proc model::run {ictl frequency} {
    variable settle_periods
    set osdi [osdi]
    set dir [bench::dir]
    set schedule [file join $dir model_states.txt]
    bench::run model_block [block_deck $ictl $frequency $schedule]

    set parameters [file join $dir model_parameters.txt]
    set text [bench::python diophase.model extract [file join $dir model_block.dat] $schedule \
        --vdd [bench::param vdd] --settle $settle_periods --out $parameters]
    puts $text
    bench::python diophase.model deck $parameters --osdi $osdi --out [file join $dir model_codes.sp]
    bench::run_deck model_codes
    return [bench::python diophase.model errors [file join $dir model_codes.log] --table --prefix model_]
}
