source [file join [file dirname [info script]] lib bench.tcl]

set vdd [bench::param vdd]
lassign [bench::operating_point [bench::param f_slow]] ictl frequency

# asleep from the operating point, released at 20 ns; the last 20 cycles give the settled phase
set release 20e-9
set stop [expr {$release + 1100e-9}]

set deck [list [bench::header "wake-up from sleep at f_slow, whole circuit with the logic"]]
lappend deck [bench::macro $ictl [list $release 0] {}]
lappend deck ".save v(xdut.xcore.P0) v(xdut.xcore.N0) v(OUT) v(RDY) v(xdut.xcore.VBN_W)"
lappend deck ".control" [bench::tran $stop] \
    "let i_tap = v(xdut.xcore.P0) - v(xdut.xcore.N0)" "let out = v(OUT)" "let rdy = v(RDY)" "let vbn_w = v(xdut.xcore.VBN_W)" \
    "set wr_singlescale" "set wr_vecnames" "wrdata wake.dat i_tap out rdy vbn_w" ".endc"
bench::run wake [join $deck \n]

puts [bench::python diophase.wake [file join [bench::dir] wake.dat] --release $release --vdd $vdd --wake --bias vbn_w]
