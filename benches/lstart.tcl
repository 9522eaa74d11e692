source [file join [file dirname [info script]] lib bench.tcl]

set vdd [bench::param vdd]
lassign [bench::operating_point [bench::param f_op]] ictl frequency

# asleep from the start, released at 20 ns with code 0
set release 20e-9
set stop [expr {$release + 250e-9}]

set deck [list [bench::header "limiter start-up with the whole chain waking from sleep"]]
lappend deck [bench::macro $ictl [list $release 0] {}]
lappend deck ".save v(xdut.xcore.P0) v(xdut.xcore.N0) v(xdut.CLK_INT)"
lappend deck ".control" [bench::tran $stop] \
    "let i_tap = v(xdut.xcore.P0) - v(xdut.xcore.N0)" "let clk = v(xdut.CLK_INT)" \
    "set wr_singlescale" "set wr_vecnames" "wrdata lstart.dat i_tap clk" ".endc"
bench::run lstart [join $deck \n]

puts [bench::python diophase.start [file join [bench::dir] lstart.dat] --release $release --vdd $vdd]
