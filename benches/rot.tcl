source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib model.tcl]

# The logic only loads codes here, but the events study did not match the transistor logic within 0.1 deg a code at
# any corner (doc/events.rst), so the sign-off keeps the transistors. The study sets the logic and the largest step.
set logic [bench::code_logic $argv {}]
set largest_step [expr {[llength $argv] > 1 ? [lindex $argv 1] : 100e-12}]
set vdd [bench::param vdd]
lassign [bench::operating_point [bench::param f_op]] ictl frequency

# release at 5 ns, code 0 from the start
# The sweep starts near RDY: 64 cycles of hold, a few more for the synchroniser, and 100 ns for the bias and
# the limiter to wake. Code 0 is loaded before the hold, so only its last four cycles need the output released.
set release 5e-9
set cycle [expr {1.0 / $frequency}]
set start [expr {$release + 68 * $cycle + 100e-9}]
set step [expr {10 * $cycle}]
set stop [expr {$start + 32 * $step + 1e-9}]
set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes [expr {$start + $code * $step}] $code
}

set deck [list [bench::header "32 codes at f_op, whole circuit with the logic as $logic"]]
lappend deck [bench::macro $ictl [list $release 0] $codes $logic]
lappend deck ".save v(xdut.xcore.P0) v(xdut.xcore.N0) v(OUT) v(RDY)"
lappend deck ".control" [bench::tran $stop $largest_step] \
    "meas tran ready when v(RDY)=[expr {$vdd / 2}] rise=1" \
    {echo "t_ready_s = $&ready"} \
    "let i_tap = v(xdut.xcore.P0) - v(xdut.xcore.N0)" "let out = v(OUT)" \
    "set wr_singlescale" "set wr_vecnames" "wrdata rot.dat i_tap out" ".endc"
set text [bench::run rot [join $deck \n]]

set ready [dict get [bench::figures $text t_ready_s] t_ready_s]
if {$ready > $start + 3 * $cycle} {
    bench::fail "RDY rose at [format %.4g $ready] s, too late for code 0, whose window starts at [format %.4g [expr {$start + 6 * $cycle}]] s"
}
puts "t_ready_ns = [format %.3f [expr {($ready - $release) * 1e9}]]"

set text [bench::python diophase.phase [file join [bench::dir] rot.dat] --start $start --step $step --vdd $vdd \
    --table --plot [file join [bench::dir] rot.png] --title "phase error against code, $::env(SIGNOFF_CORNER), schematic"]
puts $text

# the phase-domain model from block runs at the same control current
set model [model::run $ictl $frequency]
puts $model
set transistors [dict get [bench::figures $text rms_err_deg] rms_err_deg]
set modelled [dict get [bench::figures $model model_rms_err_deg] model_rms_err_deg]
puts "model_diff_deg = [format %.4f [expr {abs($modelled - $transistors)}]]"
