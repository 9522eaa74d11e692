source [file join [file dirname [info script]] lib bench.tcl]

set root [pwd]
set dir [bench::dir]
set sources [file join $root benches logic]
set cells [file join [bench::env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd verilog]
set netlist [file join $root build dp_ctrl.v]
set names {hold_count en_low_phase rdy_follows_en pd_in_count pd_released pd_glitch ph_at_edge ph_through_hold
    decoder_table}

foreach path [list [file join $root rtl dp_ctrl.sv] $netlist [file join $cells primitives.v] \
        [file join $cells sky130_fd_sc_hd.v]] {
    if {![file exists $path]} {
        bench::fail "$path is missing (make logic writes the netlist)"
    }
}

# the design as RTL, and as the mapped netlist on the kit's functional cell models with 100 ps flops
set views [dict create \
    rtl [list {} [list [file join $root rtl dp_ctrl.sv]]] \
    netlist [list {-DFUNCTIONAL -DUNIT_DELAY=#0.1} \
        [list $netlist [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]]]]

proc compile {name defines files} {
    global dir
    set log [file join $dir $name.compile.log]
    if {[catch {exec iverilog -g2012 {*}$defines -o [file join $dir $name.vvp] {*}$files >& $log} message]} {
        bench::fail "iverilog failed for $name ($message); see $log"
    }
}

proc simulate {name run args} {
    global dir
    set log [file join $dir $run.log]
    if {[catch {exec vvp -n [file join $dir $name.vvp] {*}$args >& $log} message]} {
        bench::fail "vvp failed for $run ($message); see $log"
    }
    set text [bench::read_text $log]
    if {[regexp -line {^(error|FATAL|ERROR).*$} $text line]} {
        bench::fail "$run reported '$line'; see $log"
    }
    return $text
}

proc figure {text name log} {
    if {![regexp -line "^$name = (\[0-9\]+)\$" $text -> value]} {
        bench::fail "$log printed no $name"
    }
    return $value
}

# self-checking bench against the reference model
set failures 0
foreach {view setup} $views {
    lassign $setup defines files
    set files [concat [list [file join $sources dp_ctrl_model.sv] [file join $sources dp_ctrl_tb.sv]] $files]
    compile bench_$view $defines $files
    set text [simulate bench_$view bench_$view]
    set total 0
    foreach name $names {
        if {![regexp -line "^case $name: (\[0-9\]+) mismatches in (\[0-9\]+) checks\$" $text -> count checks]} {
            bench::fail "bench_$view.log has no line for case $name"
        }
        if {$checks == 0} {
            bench::fail "case $name made no check in bench_$view"
        }
        dict set cases $name $view [list $count $checks]
        incr total $count
    }
    if {[figure $text failures bench_$view.log] != $total} {
        bench::fail "bench_$view.log gives failures unequal to the sum of its cases"
    }
    incr failures $total
}

# reset test, with the clock running and stopped in sleep
set unknown 0
foreach {view setup} $views {
    lassign $setup defines files
    compile reset_$view $defines [concat [list [file join $sources dp_ctrl_reset.sv]] $files]
    foreach clock {running stopped} {
        set run reset_${view}_$clock
        set text [simulate reset_$view $run +$clock]
        if {[figure $text checked_times $run.log] == 0} {
            bench::fail "$run checked nothing"
        }
        set count [figure $text unknown_outputs $run.log]
        puts "reset $view, clock $clock in sleep: $count unknown output bits"
        incr unknown $count
    }
}

foreach name $names {
    lassign [dict get $cases $name rtl] rtl_count rtl_checks
    lassign [dict get $cases $name netlist] netlist_count netlist_checks
    puts "case $name: $rtl_count mismatches on the RTL in $rtl_checks checks, $netlist_count on the netlist in $netlist_checks"
}
puts "unknown_outputs = $unknown"
puts "failures = $failures"
