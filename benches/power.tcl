source [file join [file dirname [info script]] lib bench.tcl]

set vdd [bench::param vdd]
lassign [bench::operating_point [bench::param f_op]] ictl frequency

# 40 cycles averaged once the output is released
# RDY follows the limiter's start, which its own row holds within 100 ns, by the 64-cycle count and the
# synchroniser's few cycles, so the average can start 100 ns and 72 cycles after release.
set release 5e-9
set cycle [expr {1.0 / $frequency}]
set start [expr {$release + 100e-9 + 72 * $cycle}]
set stop [expr {$start + 40 * $cycle}]

set deck [list [bench::header "active power at f_op into the tree load"]]
lappend deck [bench::macro $ictl [list $release 0] {}]
lappend deck ".save v(RDY) i(vdd)"
lappend deck ".control" [bench::tran $stop] \
    "meas tran ready when v(RDY)=[expr {$vdd / 2}] rise=1" \
    "meas tran supply avg i(vdd) from=[format %.6g $start] to=[format %.6g $stop]" \
    "let power = -supply * $vdd * 1e3" \
    {echo "t_ready_s = $&ready"} {echo "p_active_mw = $&power"} ".endc"
set text [bench::run power [join $deck \n]]

set found [bench::figures $text {t_ready_s p_active_mw}]
if {[dict get $found t_ready_s] > $start} {
    bench::fail "RDY rose at [dict get $found t_ready_s] s, after the averaging starts at $start s"
}
puts "p_active_mw = [format %.4f [dict get $found p_active_mw]]"
