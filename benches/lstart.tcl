source [file join [file dirname [info script]] lib bench.tcl]

set vdd [bench::param vdd]
lassign [bench::operating_point [bench::param f_op]] ictl frequency

# asleep from the start, released at 20 ns with code 0
# The run ends 150 ns after release: a start at the row's 100 ns still leaves the ten whole cycles that confirm it.
set release 20e-9
set stop [expr {$release + 150e-9}]

set data [bench::from_sleep lstart "limiter start-up with the whole chain waking from sleep" $ictl $release $stop \
    {i_tap {v(xdut.xcore.P0) - v(xdut.xcore.N0)} clk v(xdut.CLK_INT)}]

puts [bench::python diophase.start $data --release $release --vdd $vdd]
