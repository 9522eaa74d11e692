source [file join [file dirname [info script]] lib bench.tcl]

# the top of the tuning range
set f_max 3.0e8
set vdd [bench::param vdd]
lassign [bench::operating_point $f_max] ictl frequency

# PH swaps between 0 and 16 every 5 cycles through the hold, which must neither shorten the count nor cut
# the first pulse; then codes 0 and 4 for 20 cycles each
# RDY follows the limiter's start, which its own row holds within 100 ns, by the 64-cycle count and the
# synchroniser's few cycles, so the swapping stops 100 ns and 72 cycles after release.
set release 5e-9
set cycle [expr {1.0 / $frequency}]
set start [expr {$release + 100e-9 + 82 * $cycle}]
set codes {}
set code 16
for {set time [expr {$release + 2e-9}]} {$time < $start - 10 * $cycle} {set time [expr {$time + 5 * $cycle}]} {
    lappend codes $time $code
    set code [expr {16 - $code}]
}
set schedule [list [expr {$start - 10 * $cycle}] 0 [expr {$start + 20 * $cycle}] 4]

# code changes of 90 deg, 180 deg and one step, both ways, each code held for the cycles beside it
# The 90 and 180 deg changes are held 45 cycles (150 ns) because the phase was seen still moving 55 ns after
# one. Counting lost cycles needs only about 20, which the one-step changes get.
set time [expr {$start + 40 * $cycle}]
foreach {code held} {12 45 4 45 20 45 4 45 3 20 4 20} {
    lappend schedule $time $code
    set time [expr {$time + $held * $cycle}]
}
lappend codes {*}$schedule
set stop $time

set data [bench::from_sleep fmax "whole circuit at the top of the tuning range, PH moving through the hold" \
    $ictl $release [expr {$stop + 1e-9}] \
    {i_tap {v(xdut.xcore.P0) - v(xdut.xcore.N0)} out v(OUT) rdy v(RDY) \
     cm {(v(xdut.xcore.SUM_P) + v(xdut.xcore.SUM_N)) / 2}} $codes]

set windows [list [expr {$start + 6 * $cycle}] [expr {$start + 20 * $cycle}] \
    [expr {$start + 26 * $cycle}] [expr {$start + 40 * $cycle}]]
set wake [bench::python diophase.wake $data --release $release --vdd $vdd --windows {*}$windows]
puts $wake
set ready [expr {[dict get [bench::figures $wake t_ready_ns] t_ready_ns] * 1e-9 + $release}]
if {$ready > $start - 10 * $cycle} {
    bench::fail "RDY rose at [format %.4g $ready] s, after PH stopped moving at [format %.4g [expr {$start - 10 * $cycle}]] s"
}
puts [bench::python diophase.change $data --vdd $vdd --stop $stop --table --codes {*}$schedule]
