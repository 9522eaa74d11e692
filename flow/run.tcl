# tclsh flow/run.tcl WORK_DIR ?CORES?

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh flow/run.tcl WORK_DIR ?CORES?"
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize [lindex $argv 0]]
set cores [expr {[llength $argv] == 2 ? [lindex $argv 1] : 2}]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name does not name a folder"
    }
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed ($message); see $log"
    }
}

# stock flow
# Yosys's abc can hang under a long TMPDIR when TERM is unset, as it is in CI.
# The flow's own make lvs is never run because its deck can't read a resistor of the cells' CDL.
file mkdir $work
foreach folder {logs objects reports results checks} {
    file delete -force [file join $work $folder]
}
set ::env(TMPDIR) /tmp
run $work/flow.log make -C $work -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
    WORK_HOME=$work NUM_CORES=$cores
set results $work/results/sky130hd/dp_ctrl/base
set drc_report $work/reports/sky130hd/dp_ctrl/base/5_route_drc.rpt
foreach file [list $results/6_final.odb $results/6_final.gds $drc_report] {
    if {![file exists $file]} {
        fail "the flow left no $file"
    }
}

# sign-off timing, one corner a session
# Each corner is read alone with its own RC rules and the SDC's derate, because the flow's last report mixes both
# corners on one nominal extraction.
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
set corners [dict create \
    slow [list $liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib $rules.max.calibre] \
    fast [list $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib $rules.min.calibre]]
file mkdir $work/checks

dict for {corner files} $corners {
    lassign $files lib rc
    set out [open $work/checks/$corner.tcl w]
    puts $out [subst -nocommands {
read_db $results/6_final.odb
read_liberty $lib
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rc
write_spef $work/checks/$corner.spef
read_spef $work/checks/$corner.spef
read_sdc $root/flow/dp_ctrl.sdc
set_propagated_clock [all_clocks]

sta::redirect_file_begin $work/checks/${corner}_setup_check.rpt
check_setup -verbose
sta::redirect_file_end
report_checks -path_delay max -group_path_count 20 -fields {slew cap fanout} > $work/checks/${corner}_max.rpt
report_checks -path_delay min -group_path_count 20 -fields {slew cap fanout} > $work/checks/${corner}_min.rpt
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[\$net getSigType] in {POWER GROUND}} continue
    if {[llength [\$net getITerms]] + [llength [\$net getBTerms]] < 2} continue
    if {[\$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = \$unrouted"
puts "antenna_nets = [check_antennas -report_file $work/checks/${corner}_antennas.rpt]"
    }]
    close $out
    run $work/checks/$corner.log openroad -no_init -exit -threads 1 $work/checks/$corner.tcl
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

foreach corner [dict keys $corners] {
    foreach line [split [read_text $work/checks/$corner.log] \n] {
        if {[regexp {^[a-z_]+ = } $line]} { puts "$corner $line" }
    }
}
set drc [regexp -all -line {^\s*violation type:} [read_text $drc_report]]
puts "routing_drc = $drc"
