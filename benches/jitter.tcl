source [file join [file dirname [info script]] lib bench.tcl]

set f_slow [bench::param f_slow]
set f_op [bench::param f_op]
lassign [bench::operating_point $f_slow] ictl_slow

# code 0 on the array's gate lines: the I cell's positive units on, the Q cell dumped
set code_i "VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD"
set code_q "VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS"
set dump "VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS"

# The chain at code 0 from sleep, as the control-current search runs it, for the period and for the slopes and
# levels at the crossings that OUT's rising edge follows: the I tap and the sum rising through zero, and the
# restoring inverter's input Y falling through the replica's trip level.
# At f_slow the slopes at 150 ns lie within 0.5 % of those at 250 ns at tt, ss_cold and ff_hot. The step is held
# at 20 ps because at 100 ps Y's slope scatters by up to 25 % from cycle to cycle.
proc chain_run {name ictl} {
    global code_i code_q
    set settled 150e-9
    set stop [format %.6g [expr {$settled + 2.5 / [bench::param f_slow]}]]
    set lines [list [bench::header "slopes at the crossings, ICTL = $ictl"]]
    lappend lines [bench::current_source ictl ICTL $ictl] [bench::current_source iref IREF [bench::param iref]]
    lappend lines [bench::logic_input PD 1 {5e-9 0}]
    lappend lines "xchain VDD VSS ICTL IREF PD VSS $code_i $code_q P0 N0 P1 N1 P2 N2 P3 N3 SUM_P SUM_N VBN_W VB_IN CLK_INT OUT dp_chain"
    lappend lines [bench::tree_load]
    lappend lines ".save v(P0) v(N0) v(SUM_P) v(SUM_N) v(xchain.xlim.xcore.Y) v(xchain.xlim.xcore.TRIP)"
    lappend lines ".control" "tran 20p $stop" \
        "let i_tap = v(P0) - v(N0)" "let sum = v(SUM_P) - v(SUM_N)" "let y = v(xchain.xlim.xcore.Y)" \
        "let tap_rate = deriv(i_tap)" "let sum_rate = deriv(sum)" "let y_rate = deriv(y)" \
        "meas tran tap_cross when i_tap=0 rise=1 td=$settled" "meas tran tap_next when i_tap=0 rise=2 td=$settled" \
        "let period = tap_next - tap_cross" {echo "period_s = $&period"} \
        "meas tran tap_slope find tap_rate at=tap_cross" {echo "tap_slope_v_per_s = $&tap_slope"} \
        "meas tran tap_level find v(P0) at=tap_cross" {echo "tap_level_v = $&tap_level"} \
        "meas tran sum_cross when sum=0 rise=1 td=$settled" \
        "meas tran sum_slope find sum_rate at=sum_cross" {echo "sum_slope_v_per_s = $&sum_slope"} \
        "meas tran sum_level find v(SUM_P) at=sum_cross" {echo "sum_level_v = $&sum_level"} \
        "meas tran trip avg v(xchain.xlim.xcore.TRIP) from=$settled to=$stop" {echo "trip_v = $&trip"} \
        "meas tran y_cross when y=\$&trip fall=1 td=$settled" \
        "meas tran y_slope find y_rate at=y_cross" {echo "y_slope_v_per_s = $&y_slope"} ".endc"
    return [bench::figures [bench::run $name [join $lines \n]] \
        {period_s tap_slope_v_per_s tap_level_v sum_slope_v_per_s sum_level_v trip_v y_slope_v_per_s}]
}

set slow [chain_run jitter_chain_slow $ictl_slow]

# ICTL for f_op: the search's own first guess from f_slow, then secants, limited by count
# Within 2 % of f_op is close enough for an estimate. The first guess lands within 1.2 % of it at tt, ss_cold and
# ff_hot, so one chain run is spent.
set points [list [list $ictl_slow [expr {1.0 / [dict get $slow period_s]}]]]
set ictl_op [expr {$ictl_slow * pow($f_op * [dict get $slow period_s], 1.25)}]
for {set run 1} {1} {incr run} {
    set op [chain_run jitter_chain_op_$run $ictl_op]
    set reached [expr {1.0 / [dict get $op period_s]}]
    if {abs($reached / $f_op - 1) < 0.02} {
        break
    }
    if {$run == 3} {
        bench::fail "ICTL for f_op = [format %.4g $f_op] Hz not found in 3 runs (last [format %.4g $reached] Hz)"
    }
    lassign [lindex $points end] previous_ictl previous_frequency
    set slope [expr {log($reached / $previous_frequency) / log($ictl_op / $previous_ictl)}]
    if {$slope <= 0} {
        bench::fail "ring frequency does not rise with ICTL near [format %.3g $ictl_op] A"
    }
    lappend points [list $ictl_op $reached]
    set ictl_op [expr {$ictl_op * pow($f_op / $reached, 1.0 / $slope)}]
}
puts "ictl_op_ua = [format %.3f [expr {$ictl_op * 1e6}]]"

# Noise below a tenth of the frequency moves neighbouring edges together and leaves the period alone.
proc low_limit {figures} {
    return [format %.4g [expr {0.1 / [dict get $figures period_s]}]]
}

# Ring: one stage held at the ring's balanced point, loaded as stage 0 with the next stage, the array and the
# wires, at f_slow's control current and then f_op's. VCP and the inputs come from noiseless sources set from the
# ring's operating point; both only move the stage's common mode, which the differential output does not see.
# The ring itself is there only for that operating point, so its taps carry no array.
# KLU breaks .noise, so both noise decks keep the sparse solver.
regsub { klu} [bench::header "period jitter, the ring's part from .noise of one stage"] {} header
set deck [list $header]
lappend deck [bench::current_source ictl ICTL $ictl_slow] [bench::current_source iref IREF [bench::param iref]]
lappend deck [bench::logic_input PD 0 {}]
lappend deck "xbias VDD VSS ICTL IREF PD VBN_R VBN_W VB_IN dp_bias"
lappend deck "xring VDD VSS VBN_R PD P0 N0 P1 N1 P2 N2 P3 N3 dp_ring"
lappend deck "vip IPT 0 dc 0.9 ac 1" "vin INT 0 dc 0.9" "vcpt VCPT 0 dc 0.5"
lappend deck "xstage VDD VSS IPT INT OPT ONT VCPT VBN_R VDD dp_ring_stage"
lappend deck "xnext VDD VSS OPT ONT OPN ONN VCPT VBN_R VDD dp_ring_stage"
lappend deck "vtap TAP 0 dc 0.9"
lappend deck "xtapload VDD VSS OPT ONT TAP TAP TAP TAP TAP TAP VBN_W VB_IN $dump $dump SUMT_P SUMT_N dp_warray"
lappend deck "cwr_p OPT VSS 10f" "cwr_n ONT VSS 10f" "cwa_p OPT VSS 6f" "cwa_n ONT VSS 6f"
lappend deck ".control"
foreach label {slow op} ictl [list $ictl_slow $ictl_op] figures [list $slow $op] {
    lappend deck "alter iictl dc = $ictl" "op" \
        "let balance = v(P0)" "let load_bias = v(xring.VCP)" "echo \"balance_${label}_v = \$&balance\"" \
        "alter vip dc = balance" "alter vin dc = balance" "alter vtap dc = balance" "alter vcpt dc = load_bias" \
        "noise v(OPT,ONT) vip dec 20 [low_limit $figures] 1e11" "echo \"ring_${label}_sigma_v = \$&onoise_total\""
}
lappend deck ".endc"
set ring [bench::figures [bench::run jitter_noise_ring [join $deck \n]] \
    {balance_slow_v ring_slow_sigma_v balance_op_v ring_op_sigma_v}]

# Array and limiter, each held at its crossing by noiseless sources. The array runs at code 0 with every tap at
# the I tap's level where it crosses, so the I pairs sit balanced as at the sum's zero crossing, and its sums carry
# a limiter and the wires as in dp_chain. The second limiter's inputs sit at the sums' level, where its pre-amplifier
# and the stages after it are balanced and Y rests at the trip level.
regsub { klu} [bench::header "period jitter, the array's and the limiter's parts from .noise"] {} header
set deck [list $header]
lappend deck [bench::current_source ictl ICTL $ictl_slow] [bench::current_source iref IREF [bench::param iref]]
lappend deck [bench::logic_input PD 0 {}]
lappend deck "xbias VDD VSS ICTL IREF PD VBN_R VBN_W VB_IN dp_bias"
lappend deck "cw_vbn_w VBN_W VSS 15f" "cw_vb_in VB_IN VSS 15f"
lappend deck "vtaps TAPS 0 dc [dict get $slow tap_level_v] ac 1"
lappend deck "xarray VDD VSS TAPS TAPS TAPS TAPS TAPS TAPS TAPS TAPS VBN_W VB_IN $code_i $code_q SUM_P SUM_N dp_warray"
lappend deck "xload VDD VSS SUM_P SUM_N VBN_W VB_IN PD VSS LOAD_CLK LOAD_OUT dp_lim"
lappend deck "cw_sum_p SUM_P VSS 5f" "cw_sum_n SUM_N VSS 5f" "cw_load_clk LOAD_CLK VSS 10f" "cw_load_out LOAD_OUT VSS 5f"
lappend deck "vlim_p LIM_P 0 dc [dict get $slow sum_level_v] ac 1" "vlim_n LIM_N 0 dc [dict get $slow sum_level_v]"
lappend deck "xlim VDD VSS LIM_P LIM_N VBN_W VB_IN PD VSS CLK_INT OUT dp_lim"
lappend deck "cw_clk CLK_INT VSS 10f" "cw_out OUT VSS 5f"
lappend deck ".control" "op" {echo "sum_rest_v = $&v(SUM_P)"} {echo "trip_rest_v = $&v(xlim.xcore.TRIP)"}
foreach label {slow op} figures [list $slow $op] {
    lappend deck "alter vtaps dc = [dict get $figures tap_level_v]" \
        "alter vlim_p dc = [dict get $figures sum_level_v]" "alter vlim_n dc = [dict get $figures sum_level_v]" \
        "noise v(SUM_P,SUM_N) vtaps dec 20 [low_limit $figures] 1e11" \
        "echo \"array_${label}_sigma_v = \$&onoise_total\"" \
        "noise v(xlim.xcore.Y) vlim_p dec 20 [low_limit $figures] 1e11" \
        "echo \"limiter_${label}_sigma_v = \$&onoise_total\""
}
lappend deck ".endc"
set parts [bench::figures [bench::run jitter_noise_parts [join $deck \n]] \
    {sum_rest_v trip_rest_v array_slow_sigma_v limiter_slow_sigma_v array_op_sigma_v limiter_op_sigma_v}]

# the held blocks must sit where the running chain crosses, or their noise is not the crossing's
set sum_rest [dict get $parts sum_rest_v]
set sum_level [dict get $slow sum_level_v]
if {abs($sum_rest - $sum_level) > 0.05} {
    bench::fail "the held array's sums rest at [format %.3f $sum_rest] V against [format %.3f $sum_level] V where the chain's sum crosses"
}
set trip_rest [dict get $parts trip_rest_v]
set trip [dict get $slow trip_v]
if {abs($trip_rest - $trip) > 0.05} {
    bench::fail "the held limiter's trip level rests at [format %.3f $trip_rest] V against [format %.3f $trip] V in the chain"
}

# each part's period jitter: the noise over the slope at one crossing, times the root of the crossings a period
puts [format "%-8s %13s %9s %14s %9s %9s" part frequency_mhz sigma_mv slope_v_per_ns crossings jitter_ps]
set figures {}
set totals {}
foreach label {slow op} chain [list $slow $op] {
    set frequency_mhz [expr {1e-6 / [dict get $chain period_s]}]
    set sum_squares 0.0
    foreach part {ring array limiter} sigma [list [dict get $ring ring_${label}_sigma_v] \
            [dict get $parts array_${label}_sigma_v] [dict get $parts limiter_${label}_sigma_v]] \
            slope [list [dict get $chain tap_slope_v_per_s] [dict get $chain sum_slope_v_per_s] \
            [dict get $chain y_slope_v_per_s]] crossings {8 2 2} {
        set jitter [expr {sqrt($crossings) * $sigma / abs($slope)}]
        set sum_squares [expr {$sum_squares + $jitter ** 2}]
        puts [format "%-8s %13.3f %9.4f %14.4f %9d %9.4f" $part $frequency_mhz [expr {$sigma * 1e3}] \
            [expr {abs($slope) * 1e-9}] $crossings [expr {$jitter * 1e12}]]
        lappend figures "jitter_${part}_${label}_ps = [format %.4f [expr {$jitter * 1e12}]]"
    }
    lappend totals [expr {sqrt($sum_squares)}]
    lappend figures "f_${label}_mhz = [format %.3f $frequency_mhz]" \
        "jitter_${label}_ps = [format %.4f [expr {sqrt($sum_squares) * 1e12}]]"
}
puts [join $figures \n]
puts "jitter_ps = [format %.4f [expr {max([lindex $totals 0], [lindex $totals 1]) * 1e12}]]"
puts "note: jitter_ps is an estimate from .noise, not a transient noise run. It is the larger of the totals at\
f_slow and f_op, each the root-sum-square of three parts: the ring (one stage's noise at its crossing over the I\
tap's slope, eight crossings a period), the weighting array at code 0 (SUM_P - SUM_N over the sum's slope, two\
edges a period) and the limiter (Y over its slope through the trip level, two edges a period), with noise from a\
tenth of the frequency to 100 GHz. The output gate and driver after Y are left out."
