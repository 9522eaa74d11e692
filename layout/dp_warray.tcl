# dp_warray, the weighting array, drawn from the kit's device generators
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dp_warray.tcl

set gds_out build/layout/dp_warray.gds

# x of the vertical metal3 trunks; the array is symmetric about x = 0
set xnode [dict create i_dp -6.0 q_dp -3.6 q_dn 3.6 i_dn 6.0]
set xsum [dict create SUM_P -1.2 SUM_N 1.2]
set xtail [dict create d1_tail -10.0 i_tail -8.0 q_tail 8.0 d3_tail 10.0]
set xvss 17.95
set xtaps {-17.95 -4.8 -2.4 2.4 4.8 17.95}
set xgate 19.0

# divider columns, outward from the array
set xchannel 27.6
set xcbot 40.0
set xvssdiv 47.0
set xlane 48.5
set xvbin 56.5

# drawing in um on the 5 nm grid

proc u {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc square {layer x y hw hh} {
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# metal1 runs vertically and metal2 horizontally at every via1
proc via1 {x y} {
    square m1 $x $y 0.13 0.16
    square m2 $x $y 0.16 0.13
    square via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.185 0.14
    square m3 $x $y 0.165 0.165
    square via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.16 0.19
    square m4 $x $y 0.165 0.165
    square via3 $x $y 0.16 0.16
}

proc place {cell x y {orient ""}} {
    box values [u $x] [u $y] [u $x] [u $y]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orient child 0 0 parent [u $x] [u $y]
    }
}

proc pin {name layer x y} {
    square $layer $x $y 0.2 0.2
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

# trunks are drawn last, from their lowest to their highest point

set trunks [dict create]

proc trunk_point {net x y {via 1}} {
    global trunks
    dict lappend trunks "$net $x" $y
    if {$via} {via2 $x $y}
}

proc trunk_top {net x} {
    global trunks
    return [tcl::mathfunc::max {*}[dict get $trunks "$net $x"]]
}

proc draw_trunks {} {
    global trunks
    dict for {key ys} $trunks {
        lassign $key net x
        set hw 0.2
        if {$net in {SUM_P SUM_N}} {set hw 0.3}
        rect m3 [expr {$x - $hw}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + $hw}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

# device cells

set geom [dict create]

proc nfet {cell w l nf} {
    global geom
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [dict create w $w l $l nf $nf guard 0 topc 1 botc 0]]
    dict set geom $cell [list $w $l $nf]
}

proc device {cell type params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}

# A 12/0.45 pair device is drawn as two 6 um halves on either side of the centre, and a
# tail as 12 and 13 fingers in the two tail rows. LVS merges the parallel pieces.
nfet dp_warray_unit 4 0.5 1
nfet dp_warray_half 2 0.5 1
nfet dp_warray_pair 6 0.45 1
nfet dp_warray_tail12 2 0.5 12
nfet dp_warray_tail13 2 0.5 13
device dp_warray_rdiv sky130_fd_pr__res_high_po_0p35 {l 50 guard 0}
device dp_warray_rload sky130_fd_pr__res_high_po_1p41 {l 3 guard 0}
device dp_warray_ctop sky130_fd_pr__cap_mim_m3_1 {w 5.5 l 5.5}
device dp_warray_cbot sky130_fd_pr__cap_mim_m3_1 {w 8.7 l 8.7}
set load_side 10.4
device dp_warray_cload sky130_fd_pr__cap_mim_m3_1 [list w $load_side l $load_side]

load dp_warray -silent
snap internal

# One row of transistors. Source and drain strips drop to metal2 tracks below, gates
# rise to tracks above, and a substrate tap on top ties to the vss trunks.
# item: cell x gate strip-nets; a gate of "" is a dummy tied to vss
# links: net -> x of the trunks that its tracks reach

proc row {yb items below above links} {
    global geom xvss xtaps
    set ystrip [expr {$yb + 0.6 * [llength $below] + 0.1}]
    set tracks {}
    set i 0
    foreach net $below {
        lappend tracks $net [expr {$yb + 0.3 + 0.6 * $i}] 0.2
        incr i
    }

    # devices
    set padtop 0
    set xmin 1e9
    set xmax -1e9
    foreach item $items {
        lassign $item cell x gate nets
        lassign [dict get $geom $cell] w l nf
        place $cell $x [expr {$ystrip + $w / 2.0 + 0.155}]
        set padtop [expr {max($padtop, $ystrip + $w + 0.39)}]
        set xmin [expr {min($xmin, $x)}]
        set xmax [expr {max($xmax, $x)}]
    }
    set ygate [expr {$padtop + 0.58}]
    set i 0
    foreach net $above {
        lappend tracks $net [expr {$ygate + 0.46 * $i}] 0.13
        incr i
    }
    set ytap [expr {$ygate + 0.46 * ([llength $above] - 1) + 0.13 + 0.6 + 0.285}]
    set track [dict create]
    foreach {net y hh} $tracks {
        if {![dict exists $track $net]} {dict set track $net $y}
    }

    # strips and gates
    set vias [dict create]
    foreach item $items {
        lassign $item cell x gate nets
        lassign [dict get $geom $cell] w l nf
        set pitch [expr {$l + 0.29}]
        set stop [expr {$ystrip + $w}]
        set pbot [expr {$ystrip + $w + 0.16}]
        set ptop [expr {$ystrip + $w + 0.39}]
        if {$gate eq ""} {
            set half [expr {$pitch / 2.0 + 0.115}]
            set side [expr {$x < 0 ? -1 : 1}]
            rect m1 [expr {$x - $half}] [expr {$stop - 0.2}] [expr {$x + $half}] $ptop
            rect m1 $x [expr {$stop - 0.2}] [expr {$side * ($xvss + 0.13)}] $ptop
            rect m1 [expr {$side * $xvss - 0.13}] [expr {$stop - 0.2}] \
                [expr {$side * $xvss + 0.13}] [expr {$ytap + 0.16}]
            continue
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $nets [expr {$k % [llength $nets]}]]
            set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set yt [dict get $track $net]
            rect m1 [expr {$xs - 0.13}] [expr {$yt - 0.16}] [expr {$xs + 0.13}] [expr {$ystrip + 0.2}]
            via1 $xs $yt
            dict lappend vias $net $xs
        }
        set phw [expr {$l / 2.0 - 0.02}]
        set x0 [expr {$x - ($nf - 1) / 2.0 * $pitch}]
        if {$nf > 1} {
            rect m1 [expr {$x0 - $phw}] $pbot [expr {$x0 + ($nf - 1) * $pitch + $phw}] $ptop
        }
        set yt [dict get $track $gate]
        foreach k [lsort -unique -integer [list 0 [expr {$nf / 2}] [expr {$nf - 1}]]] {
            set xg [expr {$x0 + $k * $pitch}]
            rect m1 [expr {$xg - 0.13}] $pbot [expr {$xg + 0.13}] [expr {$yt + 0.16}]
            via1 $xg $yt
            dict lappend vias $gate $xg
        }
    }

    # tracks and their trunks; vss tracks are drawn as shields even with no device on them
    foreach {net yt hh} $tracks {
        set xs {}
        if {[dict exists $vias $net]} {set xs [dict get $vias $net]}
        if {$xs eq {} && $net ne "VSS"} continue
        set ts {}
        if {[dict exists $links $net]} {set ts [dict get $links $net]}
        set all [concat $xs $ts]
        rect m2 [expr {[tcl::mathfunc::min {*}$all] - 0.25}] [expr {$yt - $hh}] \
            [expr {[tcl::mathfunc::max {*}$all] + 0.25}] [expr {$yt + $hh}]
        foreach xt $ts {trunk_point $net $xt $yt}
    }

    # substrate tap
    set x1 [expr {min($xmin - 1.2, -$xvss - 0.5)}]
    set x2 [expr {max($xmax + 1.2, $xvss + 0.5)}]
    rect psd $x1 [expr {$ytap - 0.285}] $x2 [expr {$ytap + 0.285}]
    rect li $x1 [expr {$ytap - 0.085}] $x2 [expr {$ytap + 0.085}]
    set c1 [expr {$x1 + 0.2}]
    foreach xs [concat $xtaps [expr {$x2 + 0.2}]] {
        set c2 [expr {$xs - 0.4}]
        if {$c2 - $c1 >= 0.17} {rect psc $c1 [expr {$ytap - 0.085}] $c2 [expr {$ytap + 0.085}]}
        set c1 [expr {$xs + 0.4}]
    }
    foreach xs $xtaps {
        square m1 $xs $ytap 0.16 0.16
        square mcon $xs $ytap 0.085 0.085
        via1 $xs $ytap
        trunk_point VSS $xs $ytap
    }
    return [expr {$ytap + 0.285 + 0.4}]
}

# tails: two rows, each tail split into 12 and 13 fingers, mirrored so that I and Q share their centroid along the rows

set tail_below {VSS d1_tail i_tail q_tail d3_tail}
set tail_links [dict merge $xtail [dict create VSS $xtaps VBN_W 0.0]]

proc tail_row {yb order} {
    global tail_below tail_links
    set widths [dict create 12 9.77 13 10.56]
    set total -0.4
    foreach {tail nf} $order {set total [expr {$total + [dict get $widths $nf] + 0.4}]}
    set x [expr {-$total / 2.0}]
    set items {}
    foreach {tail nf} $order {
        set width [dict get $widths $nf]
        lappend items [list dp_warray_tail$nf [expr {$x + $width / 2.0}] VBN_W [list VSS $tail]]
        set x [expr {$x + $width + 0.4}]
    }
    return [row $yb $items $tail_below {VBN_W} $tail_links]
}

set y [tail_row 0.0 {d3_tail 12 q_tail 13 i_tail 12 d1_tail 13}]
set y [tail_row $y {d1_tail 12 i_tail 13 q_tail 12 d3_tail 13}]

# input pairs: one row, each device in two halves placed about the centre, dummies at the ends
# the gate tracks of different taps are kept apart by vss shields

set pair_nets [dict create \
    ip {i_gp i_tail i_dn} in {i_gn i_tail i_dp} \
    qp {q_gp q_tail q_dn} qn {q_gn q_tail q_dp} \
    d1p {d1_gp d1_tail VDD} d1n {d1_gn d1_tail VDD} \
    d3p {d3_gp d3_tail VDD} d3n {d3_gn d3_tail VDD}]
set half_order {d1p d3n qp in ip qn d3p d1n}
set items [list [list dp_warray_pair -11.9 "" {}]]
set k 1
foreach dev [concat $half_order [lreverse $half_order]] {
    lassign [dict get $pair_nets $dev] gate source drain
    lappend items [list dp_warray_pair [expr {($k - 8.5) * 1.4}] $gate [list $source $drain]]
    incr k
}
lappend items [list dp_warray_pair 11.9 "" {}]

set pair_links [dict merge $xtail $xnode [dict create VDD 0.0]]
set shields $xtaps
for {set j 0} {$j < 5} {incr j} {
    lappend shields [expr {-$xchannel - 1.6 * $j}] [expr {$xchannel + 1.6 * $j}]
}
dict set pair_links VSS $shields
set k 0
foreach pair {d1 i q d3} {
    dict set pair_links ${pair}_gp [expr {-$xchannel - 0.8 - 1.6 * $k}]
    dict set pair_links ${pair}_gn [expr {$xchannel + 0.8 + 1.6 * $k}]
    incr k
}
set ypair $y
set y [row $y $items {d1_tail i_tail q_tail d3_tail i_dp i_dn VDD q_dp q_dn} \
    {d1_gp d1_gn VSS i_gp i_gn VSS q_gp q_gn VSS d3_gp d3_gn} $pair_links]
set ygate_mid [expr {$y - 3.6}]

# steering rows: each node's units split over two rows mirrored about the array's axis
# slot codes: p and n steer to the sums, dp and dn are the dump halves, the digit is the bit

set slots_a {n3 p3 dp3 n2 p1 n3 p3 dn3 p2 dp2 dp0 p0 dp1 dn2 p2 dn3 p3 n3 n1 n2 dp3 p3 n3}
set partner [dict create p0 n0 dp0 dn0 dp1 dn1]
set slots_b {}
foreach slot [lreverse $slots_a] {
    if {[dict exists $partner $slot]} {set slot [dict get $partner $slot]}
    lappend slots_b $slot
}

proc steer_row {yb node half} {
    global slots_a slots_b xnode xsum xgate xtaps
    set side [string index $node 0]
    set g [expr {$side eq "i" ? "GI" : "GQ"}]
    set swap [string match *_dn $node]
    set slots [expr {$half eq "a" ? $slots_a : $slots_b}]
    set items [list [list dp_warray_unit -16.8 "" {}]]
    set k 1
    foreach slot $slots {
        regexp {([a-z]+)([0-3])} $slot -> kind bit
        switch $kind {
            p {set gate $bit; set drain [expr {$swap ? "SUM_N" : "SUM_P"}]}
            n {set gate [expr {$bit + 4}]; set drain [expr {$swap ? "SUM_P" : "SUM_N"}]}
            dp {set gate [expr {$bit + 8}]; set drain SUM_P}
            dn {set gate [expr {$bit + 8}]; set drain SUM_N}
        }
        set cell [expr {$slot in {dp0 dn0} ? "dp_warray_half" : "dp_warray_unit"}]
        lappend items [list $cell [expr {($k - 12) * 1.4}] $g$gate [list $node $drain]]
        incr k
    }
    lappend items [list dp_warray_unit 16.8 "" {}]
    set links [dict merge $xsum [dict create $node [dict get $xnode $node]]]
    set above {}
    for {set b 0} {$b < 12} {incr b} {
        lappend above $g$b
        dict set links $g$b [expr {($side eq "i" ? -1 : 1) * ($xgate + 0.7 * $b)}]
    }
    set below [expr {$half eq "a" ? [list SUM_P $node SUM_N] : [list SUM_N $node SUM_P]}]
    return [row $yb $items $below $above $links]
}

foreach {node half} {i_dp a q_dp a i_dn a q_dn a q_dn b i_dn b q_dp b i_dp b} {
    set y [steer_row $y $node $half]
}

# load: R_L and C_L mirrored about the array's axis

set yrl [expr {$y + 0.6 + 3.58}]
dict for {net x} $xsum {
    place dp_warray_rload $x $yrl
    via1 $x [expr {$yrl - 2.5}]
    trunk_point $net $x [expr {$yrl - 2.5}]
    via1 $x [expr {$yrl + 2.5}]
    rect m2 $x [expr {$yrl + 2.37}] 0 [expr {$yrl + 2.63}]
}
trunk_point VDD 0.0 [expr {$yrl + 2.5}]
set load_half [expr {$load_side / 2 + 0.2}]
set ycl [expr {$yrl + 3.58 + 0.6 + $load_half}]
set load_x [expr {1.85 + $load_half}]
place dp_warray_cload -$load_x $ycl
place dp_warray_cload $load_x $ycl h
dict for {net x} $xsum {
    trunk_point $net $x $ycl 0
}
set yvdd [expr {$ycl + $load_half + 1.0}]
foreach x {-9.5 9.5} {
    rect m4 [expr {$x - 1.0}] [expr {$ycl + $load_half - 1.35}] [expr {$x + 1.0}] $yvdd
}
rect m4 -17.0 [expr {$yvdd - 0.5}] 17.0 [expr {$yvdd + 0.5}]
via3 0.0 $yvdd
trunk_point VDD 0.0 $yvdd 0

# Divider columns, p halves on the left and n halves on the right, dummy taps at the ends.
# Each unit is the bottom cap with the top cap above it and R1 in its own lane outside.
# Its node reaches the pair row on a link between vss shields.

set divider_inputs [dict create i_gp P0 i_gn N0 d1_gp P1 d1_gn N1 q_gp P2 q_gn N2 d3_gp P3 d3_gn N3]
set ycolumn [expr {$ygate_mid - 35.0}]
foreach s {-1 1} {
    set side [expr {$s < 0 ? "p" : "n"}]
    set orient [expr {$s < 0 ? "" : "h"}]
    set xcb [expr {$s * $xcbot}]
    set xct [expr {$s * ($xcbot + 1.0)}]
    set xvs [expr {$s * $xvssdiv}]
    set k 0
    foreach pair {d1 i q d3} {
        set net ${pair}_g$side
        set ycb [expr {$ycolumn + 17.5 * $k}]
        set yct [expr {$ycb + 8.7}]
        place dp_warray_cbot $xcb $ycb $orient
        place dp_warray_ctop $xct $yct $orient
        pin [dict get $divider_inputs $net] m4 [expr {$xct + $s * 0.7}] $yct

        # top cap's bottom plate to the bottom cap's top plate
        rect m4 [expr {$xct - $s * 3.18}] [expr {$ycb + 3.9}] [expr {$xct - $s * 3.66}] [expr {$yct - 2.6}]

        # to the link
        set xlk [expr {$s * ($xchannel + 0.8 + 1.6 * $k)}]
        rect m3 [expr {$xct - $s * 3.5}] [expr {$yct - 0.5}] [expr {$xct - $s * 4.6}] [expr {$yct + 0.5}]
        via2 [expr {$xct - $s * 4.4}] $yct
        rect m2 [expr {$xct - $s * 4.4}] [expr {$yct - 0.13}] $xlk [expr {$yct + 0.13}]
        trunk_point $net $xlk $yct
        for {set j 0} {$j < 5} {incr j} {
            set xsh [expr {$s * ($xchannel + 1.6 * $j)}]
            trunk_point VSS $xsh [expr {$yct - 0.8}] 0
            trunk_point VSS $xsh [expr {$yct + 0.8}] 0
        }

        # R1, from this unit up its lane to VB_IN
        set xr [expr {$s * ($xlane + 2.0 * $k)}]
        place dp_warray_rdiv $xr [expr {$yct + 27.0}]
        via1 $xr [expr {$yct + 1.0}]
        rect m3 [expr {$xct + $s * 3.5}] [expr {$yct + 0.5}] [expr {$xct + $s * 4.6}] [expr {$yct + 1.5}]
        via2 [expr {$xct + $s * 4.3}] [expr {$yct + 1.0}]
        rect m2 $xr [expr {$yct + 0.87}] [expr {$xct + $s * 4.3}] [expr {$yct + 1.13}]
        via1 $xr [expr {$yct + 53.0}]
        rect m2 $xr [expr {$yct + 52.87}] [expr {$s * $xvbin}] [expr {$yct + 53.13}]
        trunk_point VB_IN [expr {$s * $xvbin}] [expr {$yct + 53.0}]

        # bottom cap's bottom plate to vss
        rect m3 [expr {$xcb + $s * 5.2}] [expr {$ycb - 1.0}] $xvs [expr {$ycb + 1.0}]
        trunk_point VSS $xvs $ycb 0
        incr k
    }
}

# vss and VB_IN buses under everything

set yvss [expr {$ycolumn - 4.55 - 1.5}]
set yvbin [expr {$yvss - 1.2}]
foreach x [list -$xvssdiv -$xvss $xvss $xvssdiv] {
    trunk_point VSS $x $yvss
}
rect m2 [expr {-$xvssdiv - 0.3}] [expr {$yvss - 0.3}] [expr {$xvssdiv + 0.3}] [expr {$yvss + 0.3}]
pin VSS m2 0 $yvss
foreach x [list -$xvbin $xvbin] {
    trunk_point VB_IN $x $yvbin
}
rect m2 [expr {-$xvbin - 0.3}] [expr {$yvbin - 0.3}] [expr {$xvbin + 0.3}] [expr {$yvbin + 0.3}]
pin VB_IN m2 0 $yvbin

draw_trunks

# ports on the trunks
for {set b 0} {$b < 12} {incr b} {
    foreach {g s} {GI -1 GQ 1} {
        set x [expr {$s * ($xgate + 0.7 * $b)}]
        pin $g$b m3 $x [expr {[trunk_top $g$b $x] + 0.18}]
    }
}
dict for {net x} $xsum {
    pin $net m3 $x [expr {$yrl - 1.5}]
}
pin VBN_W m3 0.0 [expr {[trunk_top VBN_W 0.0] + 0.18}]
pin VDD m4 5.0 $yvdd

# magic's own check, then the GDS
select top cell
drc catchup
puts "drc count: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes])"
}
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
