source [file join [file dirname [info script]] lib bench.tcl]

set work [bench::dir]
set log [file join $work flow_run.log]
if {[catch {exec tclsh flow/run.tcl $work 1 >& $log} message]} {
    bench::fail "the flow script failed ($message); see $log"
}

proc required {path} {
    if {![file isfile $path]} {
        bench::fail "the flow left no $path"
    }
    return [bench::read_text $path]
}

# one number from a "name = number" line of a corner's check log
# A slack of the timer's infinity means that nothing was timed, so a slack must lie within 100 ns.
proc check_figure {corner name} {
    set text [required [file join [bench::dir] checks $corner.log]]
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    set value [lindex $values 1]
    if {[llength $values] != 2 || ![regexp {^-?[0-9]+(\.[0-9]+)?$} $value] ||
        ([string match *_ns $name] && abs($value) >= 100) || (![string match *_ns $name] && ![string is integer $value])} {
        bench::fail "the $corner check printed no single usable number for $name"
    }
    return $value
}

# routing
set reports [file join $work reports sky130hd dp_ctrl base]
set drc [regexp -all -line {^\s*violation type:} [required [file join $reports 5_route_drc.rpt]]]
set counts [regexp -all -inline {Number of violations = (\d+)\.} [required [file join $work logs sky130hd dp_ctrl base 5_2_route.log]]]
if {$counts eq "" || [lindex $counts end] != $drc} {
    bench::fail "the router's last violation count does not match the $drc markers of 5_route_drc.rpt"
}

# timing and the routed nets, each corner on its own
set violations $drc
set setup {}
set hold {}
foreach corner {slow fast} {
    set check [string trim [required [file join $work checks ${corner}_setup_check.rpt]]]
    if {$check ne ""} {
        bench::fail "check_setup at the $corner corner is not clean: [lindex [split $check \n] 0]"
    }
    if {$corner eq "slow"} {
        incr violations [check_figure $corner antenna_nets]
        incr violations [check_figure $corner unrouted_nets]
    }
    lappend setup [check_figure $corner setup_slack_ns]
    lappend hold [check_figure $corner hold_slack_ns]
}

puts "violations = $violations"
puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
