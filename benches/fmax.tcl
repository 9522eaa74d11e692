source [file join [file dirname [info script]] lib bench.tcl]

# The hold and the first released pulse are judged on the transistor logic. Where the events study matched the
# transistor logic, the code changes run in a transient of their own with the logic as events; elsewhere they
# follow the hold in one transient on transistors, which costs less than two. The study sets the mode:
# events or transistors for the changes' own run, or whole.
set vdd [bench::param vdd]
set mode [bench::code_logic $argv {tt ff} whole]
if {$mode ni {events transistors whole}} {
    bench::fail "fmax: the mode is events, transistors or whole, not $mode"
}

# the top of the tuning range
set f_max 3.0e8
lassign [bench::operating_point $f_max] ictl frequency
set cycle [expr {1.0 / $frequency}]

# PH swaps between 0 and 16 every 5 cycles through the hold, which must neither shorten the count nor cut
# the first pulse; then codes 0 and 4 for 20 cycles each, in which OUT must rise once a cycle
# RDY follows the limiter's start, which its own row holds within 100 ns, by the 64-cycle count and the
# synchroniser's few cycles, so the swapping stops 100 ns and 72 cycles after release.
set release 5e-9
set start [expr {$release + 100e-9 + 82 * $cycle}]
set swap_stop [expr {$start - 10 * $cycle}]
set codes {}
set code 16
for {set time [expr {$release + 2e-9}]} {$time < $swap_stop} {set time [expr {$time + 5 * $cycle}]} {
    lappend codes $time $code
    set code [expr {16 - $code}]
}
set settled [list $swap_stop 0 [expr {$start + 20 * $cycle}] 4]
lappend codes {*}$settled
set hold_stop [expr {$start + 40 * $cycle}]

# changes of one step, 90 deg and 180 deg, both ways, each code held for the cycles beside it
# The 90 and 180 deg changes are held 45 cycles (150 ns) because the phase was seen still moving 55 ns after
# one. Counting lost cycles needs only about 20, which the one-step changes get.
proc changes {time cycle} {
    set schedule {}
    foreach {code held} {12 45 4 45 20 45 4 45 3 20 4 20} {
        lappend schedule $time $code
        set time [expr {$time + $held * $cycle}]
    }
    return [list $schedule $time]
}

set vectors {i_tap {v(xdut.xcore.P0) - v(xdut.xcore.N0)} out v(OUT) rdy v(RDY)}
set common_mode {cm {(v(xdut.xcore.SUM_P) + v(xdut.xcore.SUM_N)) / 2}}
if {$mode eq "whole"} {
    lassign [changes $hold_stop $cycle] schedule stop
    set schedule [concat $settled $schedule]
    lappend codes {*}[lrange $schedule 4 end]
    set data [bench::from_sleep fmax "whole circuit at the top of the tuning range, PH moving through the hold" \
        $ictl $release [expr {$stop + 1e-9}] [concat $vectors $common_mode] $codes]
} else {
    set data [bench::from_sleep fmax "whole circuit at the top of the tuning range, PH moving through the hold" \
        $ictl $release [expr {$hold_stop + 1e-9}] $vectors $codes]
}

set windows [list [expr {$start + 6 * $cycle}] [expr {$start + 20 * $cycle}] \
    [expr {$start + 26 * $cycle}] [expr {$start + 40 * $cycle}]]
set wake [bench::python diophase.wake $data --release $release --vdd $vdd --windows {*}$windows]
puts $wake
set ready [expr {[dict get [bench::figures $wake t_ready_ns] t_ready_ns] * 1e-9 + $release}]
if {$ready > $swap_stop} {
    bench::fail "RDY rose at [format %.4g $ready] s, after PH stopped moving at [format %.4g $swap_stop] s"
}

# the changes' own run: code 0 from sleep, 20 cycles of it from 6 cycles after the hold's RDY above, then code 4
# for 20 cycles ahead of the changes
if {$mode ne "whole"} {
    set first [expr {$ready + 6 * $cycle}]
    lassign [changes [expr {$first + 40 * $cycle}] $cycle] schedule stop
    set schedule [concat [list $first 0 [expr {$first + 20 * $cycle}] 4] $schedule]
    set data [bench::from_sleep fmax_changes \
        "whole circuit at the top of the tuning range, code changes, the logic as $mode" \
        $ictl $release [expr {$stop + 1e-9}] [concat $vectors $common_mode] [lrange $schedule 2 end] $mode]

    set changes_wake [bench::python diophase.wake $data --release $release --vdd $vdd]
    set changes_ready [expr {[dict get [bench::figures $changes_wake t_ready_ns] t_ready_ns] * 1e-9 + $release}]
    puts "the code changes' run, logic as $mode: RDY [format %.3f [expr {($changes_ready - $release) * 1e9}]] ns after release"
    if {$changes_ready > $first} {
        bench::fail "RDY rose at [format %.4g $changes_ready] s in the code changes' run, after its first code at [format %.4g $first] s"
    }
}
puts [bench::python diophase.change $data --vdd $vdd --stop $stop --table --codes {*}$schedule]
