source [file join [file dirname [info script]] lib bench.tcl]

set vdd [bench::param vdd]
lassign [bench::operating_point [bench::param f_slow]] ictl frequency

# KLU breaks .noise, so these decks keep the sparse solver
regsub { klu} [bench::header "period jitter at f_slow, an estimate from .noise of one ring stage"] {} header
set ring [list $header]
lappend ring [bench::current_source ictl ICTL $ictl] [bench::current_source iref IREF [bench::param iref]]

# awake at the operating point, one short sleep at 1 ns so the kick starts the ring
lappend ring [bench::logic_input PD 0 {1e-9 1 2e-9 0}]
lappend ring "xbias VDD VSS ICTL IREF PD VBN_R VBN_W VB_IN dp_bias"
lappend ring "xring VDD VSS VBN_R PD P0 N0 P1 N1 P2 N2 P3 N3 dp_ring"

# every tap carries the array and the wire to it; both cells dump
set dump "VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS"
lappend ring "xarray VDD VSS P0 N0 P1 N1 P2 N2 P3 N3 VBN_W VB_IN $dump $dump SUM_P SUM_N dp_warray"
foreach tap {P0 N0 P1 N1 P2 N2 P3 N3} {
    lappend ring "cw_$tap $tap VSS 6f"
}

# slope of the I tap at its zero crossing and the period, running
set deck $ring
lappend deck ".save v(P0) v(N0)" ".control" "tran 20p 250n" \
    "let i_tap = v(P0) - v(N0)" "let slope = deriv(i_tap)" \
    "meas tran first when i_tap=0 rise=1 td=200n" "meas tran last when i_tap=0 rise=9 td=200n" \
    "meas tran slope_v_per_s find slope at=first" "let period = (last - first) / 8" \
    {echo "slope_v_per_s = $&slope_v_per_s"} {echo "period_s = $&period"} ".endc"
set running [bench::figures [bench::run jitter_slope [join $deck \n]] {slope_v_per_s period_s}]

# one stage held at the ring's balanced point, loaded as stage 0: the next stage, the array and the wires
# VCP and the inputs come from noiseless sources set from the ring's operating point; both only move the
# stage's common mode, which the differential output does not see.
set deck $ring
lappend deck "vip IPT 0 dc 0.9 ac 1" "vin INT 0 dc 0.9" "vcpt VCPT 0 dc 0.5"
lappend deck "xstage VDD VSS IPT INT OPT ONT VCPT VBN_R VDD dp_ring_stage"
lappend deck "xnext VDD VSS OPT ONT OPN ONN VCPT VBN_R VDD dp_ring_stage"
lappend deck "vtap TAP 0 dc 0.9"
lappend deck "xtapload VDD VSS OPT ONT TAP TAP TAP TAP TAP TAP VBN_W VB_IN $dump $dump SUMT_P SUMT_N dp_warray"
lappend deck "cwr_p OPT VSS 10f" "cwr_n ONT VSS 10f" "cwa_p OPT VSS 6f" "cwa_n ONT VSS 6f"

# Noise below a tenth of the frequency moves neighbouring edges together and leaves the period alone.
set f_low [format %.4g [expr {$frequency / 10}]]
lappend deck ".control" "op" \
    "let balance = v(P0)" "let load_bias = v(xring.VCP)" {echo "balance_v = $&balance"} \
    "alter vip dc = balance" "alter vin dc = balance" "alter vtap dc = balance" "alter vcpt dc = load_bias" \
    "noise v(OPT,ONT) vip dec 20 $f_low 1e11" "let sigma_v = onoise_total" \
    {echo "sigma_v = $&sigma_v"} ".endc"
set still [bench::figures [bench::run jitter_noise [join $deck \n]] {balance_v sigma_v}]

set slope [dict get $running slope_v_per_s]
set sigma [dict get $still sigma_v]
set jitter [expr {sqrt(8) * $sigma / $slope}]
puts "sigma_v_mv = [format %.4f [expr {$sigma * 1e3}]]"
puts "slope_v_per_ns = [format %.4f [expr {$slope * 1e-9}]]"
puts "f_ring_mhz = [format %.3f [expr {1e-6 / [dict get $running period_s]}]]"
puts "jitter_ps = [format %.4f [expr {$jitter * 1e12}]]"
puts "note: jitter_ps is an estimate from .noise of one stage at its crossing, eight independent crossings a period, not a transient noise run"
