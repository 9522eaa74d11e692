source [file join [file dirname [info script]] lib bench.tcl]

# The limiter is driven with the sum it sees at this corner: the control current is searched for f_op on the
# analog chain, and the search's last run gives stage 0's amplitude a side and common mode at code 0, with the
# array as its load. The sine sources of the deck take them.
lassign [bench::operating_point [bench::param f_op]] ictl frequency
set ring [bench::last_ring]
set amplitude [dict get $ring tap_amp_v]
set common [dict get $ring tap_cm_v]
puts "tap_amp_mv = [format %.2f [expr {$amplitude * 1e3}]]"
puts "tap_cm_v = [format %.4f $common]"

set body [bench::read_text [file join $bench::root benches lamp.sp]]
set deck [list [bench::header "limiter delay against its input amplitude, driven through the weighting array"]]
lappend deck ".include [file join $bench::root benches lib mirror.spice]"
lappend deck ".param tap_amp = [format %.6g $amplitude]" ".param tap_cm = [format %.6g $common]" $body
set text [bench::run lamp [join $deck \n]]

set names {sum_mv preamp_mv limit_mv delay_low_deg delay_mid_deg delay_high_deg ampm_stage_deg ampm_deg \
    duty_pct clock_duty_pct}
set found [bench::figures $text $names]
foreach name $names {
    puts "$name = [dict get $found $name]"
}
