source [file join [file dirname [info script]] lib bench.tcl]

set vdd [bench::param vdd]
lassign [bench::operating_point [bench::param f_slow]] ictl frequency

# asleep from the operating point, released at 20 ns; the last 20 cycles give the settled phase
# The run ends 650 ns after release. RDY comes 370 to 420 ns after release and the phase is settled from the
# first edges, so the 20 cycles fit with room. A wake-up much past 530 ns leaves too few and fails the bench.
set release 20e-9
set stop [expr {$release + 650e-9}]

set data [bench::from_sleep wake "wake-up from sleep at f_slow, whole circuit with the logic" $ictl $release $stop \
    {i_tap {v(xdut.xcore.P0) - v(xdut.xcore.N0)} out v(OUT) rdy v(RDY) vbn_w v(xdut.xcore.VBN_W)}]

puts [bench::python diophase.wake $data --release $release --vdd $vdd --wake --bias vbn_w]
