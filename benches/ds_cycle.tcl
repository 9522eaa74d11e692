source [file join [file dirname [info script]] lib bench.tcl]

# the frequency parameter, f_op unless named
set rate [expr {$argc > 0 ? [lindex $argv 0] : "f_op"}]
set vdd [bench::param vdd]
lassign [bench::operating_point [bench::param $rate]] ictl frequency
set cycle [expr {1.0 / $frequency}]

# VDD ramps with PD high, PD falls at 100 ns, and the power is averaged over 40 cycles as in the power bench
set ramp 50e-9
set release 100e-9
set start [expr {$release + 100e-9 + 72 * $cycle}]
set stop [expr {$start + 40 * $cycle}]

# after the average, PD rises a tenth of a period into a released high phase, and the pins are read 50 to 100 ns
# into the sleep that follows
set delay [expr {0.1 * $cycle}]
set asleep [expr {$stop + 2 * $cycle + 50e-9}]
set end [expr {$asleep + 50e-9}]

proc number {value} {
    return [format %.6g $value]
}

set header [bench::header "power-up with PD high, wake, power at $rate, PD raised in a high phase, pins asleep"]
if {[regsub -line {^vdd VDD 0 \{vdd\}$} $header "vdd VDD 0 pwl(0 0 [number $ramp] {vdd})" header] != 1} {
    bench::fail "the bench header holds no supply line to ramp"
}
set deck [list $header]

# sources through ammeters
lappend deck [bench::current_source ictl ICTL_SRC $ictl] "vsense_ictl ICTL_SRC ICTL 0"
lappend deck [bench::current_source iref IREF_SRC [bench::param iref]] "vsense_iref IREF_SRC IREF 0"
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend deck [bench::logic_input PH$bit 0 {}]
}

# PD follows VDD until the release, and again once the latch is set
# OUT is copied through a matched 50 ohm line of a tenth of a period, which halves it, so the copy is sliced at a
# quarter of VDD. The latch is armed in a low phase of the copy after the average and set at its next rise, so PD
# starts rising a tenth of a period after OUT's own rise. Arm and latch each ramp in about 100 ps.
set quarter_vdd [number [expr {$vdd / 4}]]
set high_of "(0.5 + 0.5 * tanh((v(OUT_LATE) - $quarter_vdd) / 0.05))"
set low_of "(0.5 - 0.5 * tanh((v(OUT_LATE) - $quarter_vdd) / 0.05))"
lappend deck \
    "vplan PLAN 0 pwl(0 1 [number [expr {$release - 50e-12}]] 1 [number [expr {$release + 50e-12}]] 0)" \
    "bpd PD_DRIVE 0 v = v(VDD) * min(1, v(PLAN) + v(LATCH))" \
    "rpd PD_DRIVE PD 1k" \
    "eout OUT_COPY 0 OUT 0 1" \
    "rline OUT_COPY OUT_LINE 50" \
    "tdelay OUT_LINE 0 OUT_LATE 0 z0=50 td=[number $delay]" \
    "rend OUT_LATE 0 50" \
    "barm 0 ARM i = 0.1m * (0.5 + 0.5 * tanh((time - [number $stop]) / 20p)) * $low_of * (0.5 + 0.5 * tanh((0.98 - v(ARM)) / 0.01))" \
    "carm ARM 0 10f" "rarm ARM 0 1t" \
    "blatch 0 LATCH i = 0.1m * (0.5 + 0.5 * tanh((v(ARM) - 0.5) / 0.05)) * $high_of * (0.5 + 0.5 * tanh((0.98 - v(LATCH)) / 0.01))" \
    "clatch LATCH 0 10f" "rlatch LATCH 0 1t"

lappend deck "xdut VDD VSS ICTL IREF PD PH4 PH3 PH2 PH1 PH0 OUT RDY dp_top" [bench::tree_load]
lappend deck ".save v(VDD) v(OUT) v(TREE) v(RDY) v(PD) v(LATCH) v(ICTL) v(IREF) v(xdut.CLK_INT) i(vdd) i(vsense_ictl) i(vsense_iref)"

set control {
    meas tran rdy_ramp max v(RDY) from=0 to=@RAMP
    meas tran rdy_down when v(RDY)=@LOW fall=last from=0 to=@RAMP
    meas tran vdd_rdy_low find v(VDD) at=$&rdy_down
    meas tran out_ramp max v(OUT) from=0 to=@RAMP
    meas tran rdy_asleep max v(RDY) from=@RAMP to=@RELEASE
    meas tran out_asleep max v(OUT) from=@RAMP to=@RELEASE
    meas tran clk_asleep max v(xdut.CLK_INT) from=@RAMP to=@RELEASE
    meas tran ready when v(RDY)=@HALF rise=1

    meas tran supply avg i(vdd) from=@START to=@STOP
    meas tran ictl_awake avg i(vsense_ictl) from=@START to=@STOP
    meas tran iref_awake avg i(vsense_iref) from=@START to=@STOP
    meas tran vctl_awake avg v(ICTL) from=@START to=@STOP
    meas tran vref_awake avg v(IREF) from=@START to=@STOP

    meas tran up when v(OUT)=@HALF rise=1 td=@START
    meas tran down when v(OUT)=@HALF fall=1 td=$&up
    meas tran up_next when v(OUT)=@HALF rise=2 td=@START
    meas tran rise_low when v(OUT)=@LOW rise=1 td=@START
    meas tran rise_high when v(OUT)=@HIGH rise=1 td=$&rise_low
    meas tran fall_high when v(OUT)=@HIGH fall=1 td=@START
    meas tran fall_low when v(OUT)=@LOW fall=1 td=$&fall_high
    meas tran tree_rise_low when v(TREE)=@LOW rise=1 td=@START
    meas tran tree_rise_high when v(TREE)=@HIGH rise=1 td=$&tree_rise_low
    meas tran tree_fall_high when v(TREE)=@HIGH fall=1 td=@START
    meas tran tree_fall_low when v(TREE)=@LOW fall=1 td=$&tree_fall_high
    let i_tree = (v(OUT) - v(TREE)) / @RTREE
    meas tran source_peak max i_tree from=@START to=@STOP
    meas tran sink_peak min i_tree from=@START to=@STOP

    meas tran latched when v(LATCH)=0.5 rise=1
    let look = latched - @DELAY - 0.05 * @CYCLE
    meas tran cut_up when v(OUT)=@HALF rise=1 td=$&look
    meas tran pd_rise when v(PD)=@HALF rise=1 td=@STOP
    meas tran cut_down when v(OUT)=@HALF fall=1 td=$&cut_up
    meas tran rdy_fall when v(RDY)=@HALF fall=1 td=@STOP
    let after = cut_down + 1e-9
    meas tran out_after max v(OUT) from=$&after to=@END
    meas tran clk_after max v(xdut.CLK_INT) from=$&after to=@END
    meas tran ictl_asleep avg i(vsense_ictl) from=@ASLEEP to=@END
    meas tran iref_asleep avg i(vsense_iref) from=@ASLEEP to=@END
    meas tran vctl_asleep avg v(ICTL) from=@ASLEEP to=@END
    meas tran vref_asleep avg v(IREF) from=@ASLEEP to=@END

    let t_rdy_ns = (ready - @RELEASE) * 1e9
    let rdy_cycles = (ready - @RELEASE) / @CYCLE
    let p_active_mw = -supply * @VDD * 1e3
    let high_ns = (down - up) * 1e9
    let duty_pct = 100 * (down - up) / (up_next - up)
    let out_rise_ps = (rise_high - rise_low) * 1e12
    let out_fall_ps = (fall_low - fall_high) * 1e12
    let tree_rise_ps = (tree_rise_high - tree_rise_low) * 1e12
    let tree_fall_ps = (tree_fall_low - tree_fall_high) * 1e12
    let source_peak_ma = source_peak * 1e3
    let sink_peak_ma = -sink_peak * 1e3
    let cut_high_ns = (cut_down - cut_up) * 1e9
    let pd_after_rise_ns = (pd_rise - cut_up) * 1e9
    let out_fall_after_pd_ns = (cut_down - pd_rise) * 1e9
    let rdy_fall_after_pd_ns = (rdy_fall - pd_rise) * 1e9
    let ictl_awake_ua = ictl_awake * 1e6
    let iref_awake_ua = iref_awake * 1e6
    let ictl_asleep_ua = ictl_asleep * 1e6
    let iref_asleep_ua = iref_asleep * 1e6
}
set control [string map [list @HALF [number [expr {$vdd / 2}]] @LOW [number [expr {0.1 * $vdd}]] \
    @HIGH [number [expr {0.9 * $vdd}]] @RTREE [bench::param r_tree] @VDD $vdd @CYCLE [number $cycle] \
    @DELAY [number $delay] @RAMP [number $ramp] @RELEASE [number $release] @START [number $start] \
    @STOP [number $stop] @ASLEEP [number $asleep] @END [number $end]] $control]

set volts {rdy_ramp vdd_rdy_low out_ramp rdy_asleep out_asleep clk_asleep out_after clk_after vctl_awake vref_awake
    vctl_asleep vref_asleep}
set others {t_rdy_ns rdy_cycles p_active_mw high_ns duty_pct out_rise_ps out_fall_ps tree_rise_ps tree_fall_ps
    source_peak_ma sink_peak_ma cut_high_ns pd_after_rise_ns out_fall_after_pd_ns rdy_fall_after_pd_ns
    ictl_awake_ua iref_awake_ua ictl_asleep_ua iref_asleep_ua}
set names [concat {ready} $volts $others]
set echoes {}
foreach name $names {
    lappend echoes "echo \"$name = \$&$name\""
}
lappend deck ".control" [bench::tran $end] {*}[split [string trim $control] \n] {*}$echoes ".endc"
set found [bench::figures [bench::run ds_cycle [join $deck \n]] $names]

if {[dict get $found ready] > $start} {
    bench::fail "RDY rose at [dict get $found ready] s, after the averaging starts at $start s"
}
if {[dict get $found pd_after_rise_ns] <= 0} {
    bench::fail "PD rose before the high phase that it was to cut"
}

foreach name $volts {
    puts "${name}_v = [format %.4f [dict get $found $name]]"
}
foreach name $others {
    puts "$name = [format %.4g [dict get $found $name]]"
}
