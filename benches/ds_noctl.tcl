source [file join [file dirname [info script]] lib bench.tcl]

set vdd [bench::param vdd]

# ICTL left open with only its 1 pF, released from sleep at 20 ns and watched for 1 us, the wake-up limit
# Once the bias has settled nothing should move, so the step may grow to 1 ns as in the pd bench.
set release 20e-9
set stop [expr {$release + 1e-6}]
set after [format %.6g [expr {$release + 1e-9}]]
set late [format %.6g [expr {$release + 200e-9}]]
set window [format %.6g [expr {$stop - 100e-9}]]
set end [format %.6g $stop]

set deck [list [bench::header "wake-up with ICTL open"]]
lappend deck "cictl_pin ICTL 0 1p" [bench::current_source iref IREF [bench::param iref]]
lappend deck [bench::logic_input PD 1 [list $release 0]]
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend deck [bench::logic_input PH$bit 0 {}]
}
lappend deck "xdut VDD VSS ICTL IREF PD PH4 PH3 PH2 PH1 PH0 OUT RDY dp_top" [bench::tree_load]
lappend deck ".save v(OUT) v(RDY) v(ICTL) v(xdut.CLK_INT) v(xdut.xcore.P0) v(xdut.xcore.N0)"

lappend deck ".control" "tran 100p $end 0 1n" \
    "let tap = v(xdut.xcore.P0) - v(xdut.xcore.N0)" \
    "meas tran clk_max max v(xdut.CLK_INT) from=$after to=$end" \
    "meas tran clk_late max v(xdut.CLK_INT) from=$late to=$end" \
    "meas tran rdy_max max v(RDY) from=$after to=$end" \
    "meas tran out_max max v(OUT) from=$after to=$end" \
    "meas tran tap_max max tap from=$window to=$end" \
    "meas tran tap_min min tap from=$window to=$end" \
    "meas tran ictl_pin avg v(ICTL) from=$window to=$end" \
    "let tap_pp_mv = (tap_max - tap_min) * 1e3" \
    "set wr_singlescale" "set wr_vecnames" "wrdata clk.dat v(xdut.CLK_INT)" \
    {echo "clk_max_v = $&clk_max"} {echo "clk_late_v = $&clk_late"} {echo "rdy_max_v = $&rdy_max"} \
    {echo "out_max_v = $&out_max"} {echo "tap_pp_mv = $&tap_pp_mv"} {echo "ictl_pin_v = $&ictl_pin"} ".endc"
set names {clk_max_v clk_late_v rdy_max_v out_max_v tap_pp_mv ictl_pin_v}
set found [bench::figures [bench::run ds_noctl [join $deck \n]] $names]

# rising mid-supply crossings of CLK_INT over the whole run
set channel [open [file join [bench::dir] clk.dat]]
gets $channel
set edges 0
set previous 0
while {[gets $channel line] >= 0} {
    set level [lindex $line 1]
    if {$previous < $vdd / 2 && $level >= $vdd / 2} {
        incr edges
    }
    set previous $level
}
close $channel

puts "clk_edges = $edges"
foreach name {clk_max_v clk_late_v rdy_max_v out_max_v ictl_pin_v} {
    puts "$name = [format %.4f [dict get $found $name]]"
}
puts "tap_pp_mv = [format %.4g [dict get $found tap_pp_mv]]"
