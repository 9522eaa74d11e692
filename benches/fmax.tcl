source [file join [file dirname [info script]] lib bench.tcl]

# the top of the tuning range
set f_max 3.0e8
set vdd [bench::param vdd]
lassign [bench::operating_point $f_max] ictl frequency

# PH swaps between 0 and 16 every 5 cycles through the hold, which must neither shorten the
# count nor cut the first pulse; then codes 0 and 4 for 20 cycles each
set release 5e-9
set cycle [expr {1.0 / $frequency}]
set start [expr {$release + 500e-9}]
set codes {}
set code 16
for {set time [expr {$release + 2e-9}]} {$time < $start - 10 * $cycle} {set time [expr {$time + 5 * $cycle}]} {
    lappend codes $time $code
    set code [expr {16 - $code}]
}
lappend codes [expr {$start - 10 * $cycle}] 0 [expr {$start + 20 * $cycle}] 4
set stop [expr {$start + 40 * $cycle + 1e-9}]

set deck [list [bench::header "whole circuit at the top of the tuning range, PH moving through the hold"]]
lappend deck [bench::macro $ictl [list $release 0] $codes]
lappend deck ".save v(xdut.xcore.P0) v(xdut.xcore.N0) v(OUT) v(RDY)"
lappend deck ".control" [bench::tran $stop] \
    "let i_tap = v(xdut.xcore.P0) - v(xdut.xcore.N0)" "let out = v(OUT)" "let rdy = v(RDY)" \
    "set wr_singlescale" "set wr_vecnames" "wrdata fmax.dat i_tap out rdy" ".endc"
bench::run fmax [join $deck \n]

set windows [list [expr {$start + 6 * $cycle}] [expr {$start + 20 * $cycle}] \
    [expr {$start + 26 * $cycle}] [expr {$start + 40 * $cycle}]]
puts [bench::python diophase.wake [file join [bench::dir] fmax.dat] --release $release --vdd $vdd --windows {*}$windows]
