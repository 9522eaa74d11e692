set gds_out build/layout/dp_warray.gds

# trunk positions, symmetric about x = 0
set node_trunk_x [dict create i_dp -6.0 q_dp -3.6 q_dn 3.6 i_dn 6.0]
set sum_trunk_x [dict create SUM_P -1.2 SUM_N 1.2]
set tail_trunk_x [dict create d1_tail -10.0 i_tail -8.0 q_tail 8.0 d3_tail 10.0]
set vss_trunk_x 17.95
set tap_trunk_x [list -$vss_trunk_x -4.8 -2.4 2.4 4.8 $vss_trunk_x]
set gate_trunk_x 19.0
set gate_trunk_pitch 0.7
set gate_lines 12

# divider columns, outward from the array
set link_channel_x 27.6
set link_pitch 1.6
set bottom_cap_x 40.0
set divider_vss_x 47.0
set resistor_lane_x 48.5
set resistor_lane_pitch 2.0
set vb_in_trunk_x 56.5

# drawing in um on the 5 nm grid

set grid_per_um 200.0

proc to_grid {um} {
    global grid_per_um
    return [expr {int(round($um * $grid_per_um))}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [to_grid $x1] [to_grid $y1] [to_grid $x2] [to_grid $y2]
    paint $layer
}

proc square {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# half width and half height of each layer of a via
# Metal1 runs vertically and metal2 horizontally at every via1.
set via_layers [dict create \
    via1 {m1 {0.13 0.16} m2 {0.16 0.13} via1 {0.13 0.13}} \
    via2 {m2 {0.185 0.14} m3 {0.165 0.165} via2 {0.14 0.14}} \
    via3 {m3 {0.16 0.19} m4 {0.165 0.165} via3 {0.16 0.16}}]
set metal1_half_width 0.13
set metal1_via_half_height 0.16
set metal2_half_height 0.13

proc via {cut x y} {
    global via_layers
    dict for {layer size} [dict get $via_layers $cut] {
        square $layer $x $y {*}$size
    }
}

proc place {cell x y {orient ""}} {
    box values [to_grid $x] [to_grid $y] [to_grid $x] [to_grid $y]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [to_grid $x] [to_grid $y]
    } else {
        getcell $cell $orient child 0 0 parent [to_grid $x] [to_grid $y]
    }
}

set pin_half_size 0.2

proc pin {name layer x y} {
    global pin_half_size
    square $layer $x $y $pin_half_size $pin_half_size
    box values [to_grid $x] [to_grid $y] [to_grid $x] [to_grid $y]
    label $name c $layer
    port make
}

# trunks are drawn last, from their lowest to their highest point

set trunks [dict create]
set trunk_half_width 0.2
set sum_trunk_half_width 0.3
set trunk_overhang 0.2

proc trunk_point {net x y {with_via 1}} {
    global trunks
    dict lappend trunks "$net $x" $y
    if {$with_via} {via via2 $x $y}
}

proc trunk_top {net x} {
    global trunks
    return [tcl::mathfunc::max {*}[dict get $trunks "$net $x"]]
}

proc draw_trunks {} {
    global trunks trunk_half_width sum_trunk_half_width trunk_overhang
    dict for {key points} $trunks {
        lassign $key net x
        set half_width $trunk_half_width
        if {$net in {SUM_P SUM_N}} {set half_width $sum_trunk_half_width}
        rect m3 [expr {$x - $half_width}] [expr {[tcl::mathfunc::min {*}$points] - $trunk_overhang}] \
            [expr {$x + $half_width}] [expr {[tcl::mathfunc::max {*}$points] + $trunk_overhang}]
    }
}

# device cells

set geometry [dict create]

proc nfet {cell width length fingers} {
    global geometry
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [dict create w $width l $length nf $fingers guard 0 topc 1 botc 0]]
    dict set geometry $cell [list $width $length $fingers]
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
# item: cell x gate strip-nets, and a gate of "" is a dummy tied to vss
# links: net -> x of the trunks that its tracks reach

# source and drain tracks
set strip_track_pitch 0.6
set strip_track_half_height 0.2
set strip_gap 0.1
set strip_reach 0.2

# kit cell above the strip line
set cell_offset 0.155
set gate_pad_bottom 0.16
set gate_pad_top 0.39
set gate_pad_inset 0.02
set contact_pitch 0.29

# gate tracks
set gate_track_gap 0.58
set gate_track_pitch 0.46
set gate_track_half_height 0.13
set track_overhang 0.25
set dummy_strap_overhang 0.115

# substrate tap
set tap_gap 0.6
set tap_half_height 0.285
set tap_li_half_height 0.085
set tap_pad_half_size 0.16
set tap_contact_half_size 0.085
set tap_overhang_devices 1.2
set tap_overhang_trunks 0.5
set tap_contact_inset 0.2
set tap_contact_clearance 0.4
set tap_contact_min_length 0.17
set row_gap 0.4

proc strip_tracks {bottom below} {
    global strip_track_pitch strip_track_half_height
    set tracks {}
    set index 0
    foreach net $below {
        set y [expr {$bottom + $strip_track_pitch / 2 + $strip_track_pitch * $index}]
        lappend tracks $net $y $strip_track_half_height
        incr index
    }
    return $tracks
}

proc gate_tracks {gate_y above} {
    global gate_track_pitch gate_track_half_height
    set tracks {}
    set index 0
    foreach net $above {
        lappend tracks $net [expr {$gate_y + $gate_track_pitch * $index}] $gate_track_half_height
        incr index
    }
    return $tracks
}

# returns the highest gate pad top and the row's span
proc place_devices {items strip_y} {
    global geometry cell_offset gate_pad_top
    set pad_top 0
    set x_min 1e9
    set x_max -1e9
    foreach item $items {
        lassign $item cell x gate nets
        lassign [dict get $geometry $cell] width length fingers
        place $cell $x [expr {$strip_y + $width / 2.0 + $cell_offset}]
        set pad_top [expr {max($pad_top, $strip_y + $width + $gate_pad_top)}]
        set x_min [expr {min($x_min, $x)}]
        set x_max [expr {max($x_max, $x)}]
    }
    return [list $pad_top $x_min $x_max]
}

# strips and gate strapped in metal1 and run out to the vss trunk on the dummy's side
proc draw_dummy {x pitch strip_top pad_top tap_y} {
    global vss_trunk_x metal1_half_width tap_pad_half_size dummy_strap_overhang strip_reach
    set half [expr {$pitch / 2.0 + $dummy_strap_overhang}]
    set side [expr {$x < 0 ? -1 : 1}]
    set bottom [expr {$strip_top - $strip_reach}]
    rect m1 [expr {$x - $half}] $bottom [expr {$x + $half}] $pad_top
    rect m1 $x $bottom [expr {$side * ($vss_trunk_x + $metal1_half_width)}] $pad_top
    rect m1 [expr {$side * $vss_trunk_x - $metal1_half_width}] $bottom \
        [expr {$side * $vss_trunk_x + $metal1_half_width}] [expr {$tap_y + $tap_pad_half_size}]
}

# Strips go down to their tracks, and the gate goes up to its track at the first, middle and last
# finger. Each via is added to the dict that vias_name names, under its net.
proc draw_device {x gate nets width length fingers strip_y track vias_name} {
    global contact_pitch metal1_half_width metal1_via_half_height gate_pad_bottom gate_pad_top \
        gate_pad_inset strip_reach
    upvar $vias_name vias
    set pitch [expr {$length + $contact_pitch}]
    set pad_bottom [expr {$strip_y + $width + $gate_pad_bottom}]
    set pad_top [expr {$strip_y + $width + $gate_pad_top}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set net [lindex $nets [expr {$strip % [llength $nets]}]]
        set strip_x [expr {$x + ($strip - $fingers / 2.0) * $pitch}]
        set track_y [dict get $track $net]
        rect m1 [expr {$strip_x - $metal1_half_width}] [expr {$track_y - $metal1_via_half_height}] \
            [expr {$strip_x + $metal1_half_width}] [expr {$strip_y + $strip_reach}]
        via via1 $strip_x $track_y
        dict lappend vias $net $strip_x
    }

    set pad_half_width [expr {$length / 2.0 - $gate_pad_inset}]
    set first_gate_x [expr {$x - ($fingers - 1) / 2.0 * $pitch}]
    if {$fingers > 1} {
        rect m1 [expr {$first_gate_x - $pad_half_width}] $pad_bottom \
            [expr {$first_gate_x + ($fingers - 1) * $pitch + $pad_half_width}] $pad_top
    }
    set track_y [dict get $track $gate]
    foreach finger [lsort -unique -integer [list 0 [expr {$fingers / 2}] [expr {$fingers - 1}]]] {
        set gate_x [expr {$first_gate_x + $finger * $pitch}]
        rect m1 [expr {$gate_x - $metal1_half_width}] $pad_bottom \
            [expr {$gate_x + $metal1_half_width}] [expr {$track_y + $metal1_via_half_height}]
        via via1 $gate_x $track_y
        dict lappend vias $gate $gate_x
    }
}

# vss tracks are drawn as shields even with no device on them
proc draw_tracks {tracks vias links} {
    global track_overhang
    foreach {net track_y half_height} $tracks {
        set via_positions {}
        if {[dict exists $vias $net]} {set via_positions [dict get $vias $net]}
        if {$via_positions eq {} && $net ne "VSS"} continue
        set trunk_positions {}
        if {[dict exists $links $net]} {set trunk_positions [dict get $links $net]}
        set all [concat $via_positions $trunk_positions]
        rect m2 [expr {[tcl::mathfunc::min {*}$all] - $track_overhang}] [expr {$track_y - $half_height}] \
            [expr {[tcl::mathfunc::max {*}$all] + $track_overhang}] [expr {$track_y + $half_height}]
        foreach trunk_x $trunk_positions {trunk_point $net $trunk_x $track_y}
    }
}

# returns the next row's bottom
proc draw_substrate_tap {tap_y x_min x_max} {
    global vss_trunk_x tap_trunk_x tap_half_height tap_li_half_height tap_pad_half_size \
        tap_contact_half_size tap_overhang_devices tap_overhang_trunks tap_contact_inset \
        tap_contact_clearance tap_contact_min_length row_gap
    set x1 [expr {min($x_min - $tap_overhang_devices, -$vss_trunk_x - $tap_overhang_trunks)}]
    set x2 [expr {max($x_max + $tap_overhang_devices, $vss_trunk_x + $tap_overhang_trunks)}]
    rect psd $x1 [expr {$tap_y - $tap_half_height}] $x2 [expr {$tap_y + $tap_half_height}]
    rect li $x1 [expr {$tap_y - $tap_li_half_height}] $x2 [expr {$tap_y + $tap_li_half_height}]

    # contacts between the trunks
    set contact_start [expr {$x1 + $tap_contact_inset}]
    foreach trunk_x [concat $tap_trunk_x [expr {$x2 + $tap_contact_inset}]] {
        set contact_end [expr {$trunk_x - $tap_contact_clearance}]
        if {$contact_end - $contact_start >= $tap_contact_min_length} {
            rect psc $contact_start [expr {$tap_y - $tap_li_half_height}] \
                $contact_end [expr {$tap_y + $tap_li_half_height}]
        }
        set contact_start [expr {$trunk_x + $tap_contact_clearance}]
    }

    foreach trunk_x $tap_trunk_x {
        square m1 $trunk_x $tap_y $tap_pad_half_size $tap_pad_half_size
        square mcon $trunk_x $tap_y $tap_contact_half_size $tap_contact_half_size
        via via1 $trunk_x $tap_y
        trunk_point VSS $trunk_x $tap_y
    }
    return [expr {$tap_y + $tap_half_height + $row_gap}]
}

proc row {bottom items below above links} {
    global geometry strip_track_pitch strip_gap gate_track_gap gate_track_pitch gate_track_half_height \
        tap_gap tap_half_height contact_pitch gate_pad_top
    set strip_y [expr {$bottom + $strip_track_pitch * [llength $below] + $strip_gap}]
    lassign [place_devices $items $strip_y] pad_top x_min x_max
    set gate_y [expr {$pad_top + $gate_track_gap}]
    set tracks [concat [strip_tracks $bottom $below] [gate_tracks $gate_y $above]]
    set tap_y [expr {$gate_y + $gate_track_pitch * ([llength $above] - 1) + $gate_track_half_height \
        + $tap_gap + $tap_half_height}]
    set track [dict create]
    foreach {net y half_height} $tracks {
        if {![dict exists $track $net]} {dict set track $net $y}
    }

    set vias [dict create]
    foreach item $items {
        lassign $item cell x gate nets
        lassign [dict get $geometry $cell] width length fingers
        if {$gate eq ""} {
            draw_dummy $x [expr {$length + $contact_pitch}] [expr {$strip_y + $width}] \
                [expr {$strip_y + $width + $gate_pad_top}] $tap_y
        } else {
            draw_device $x $gate $nets $width $length $fingers $strip_y $track vias
        }
    }
    draw_tracks $tracks $vias $links
    return [draw_substrate_tap $tap_y $x_min $x_max]
}

# tails: two rows, each tail split into 12 and 13 fingers, mirrored so that I and Q share their centroid along the rows

set tail_below {VSS d1_tail i_tail q_tail d3_tail}
set tail_links [dict merge $tail_trunk_x [dict create VSS $tap_trunk_x VBN_W 0.0]]
set tail_widths [dict create 12 9.77 13 10.56]
set tail_gap 0.4

proc tail_row {bottom order} {
    global tail_below tail_links tail_widths tail_gap
    set total [expr {-$tail_gap}]
    foreach {tail fingers} $order {set total [expr {$total + [dict get $tail_widths $fingers] + $tail_gap}]}
    set x [expr {-$total / 2.0}]
    set items {}
    foreach {tail fingers} $order {
        set width [dict get $tail_widths $fingers]
        lappend items [list dp_warray_tail$fingers [expr {$x + $width / 2.0}] VBN_W [list VSS $tail]]
        set x [expr {$x + $width + $tail_gap}]
    }
    return [row $bottom $items $tail_below {VBN_W} $tail_links]
}

set y [tail_row 0.0 {d3_tail 12 q_tail 13 i_tail 12 d1_tail 13}]
set y [tail_row $y {d1_tail 12 i_tail 13 q_tail 12 d3_tail 13}]

# input pairs: one row, each device in two halves placed about the centre, dummies at the ends
# the gate tracks of different taps are kept apart by vss shields

set device_pitch 1.4
set pair_centre 8.5
set pair_nets [dict create \
    ip {i_gp i_tail i_dn} in {i_gn i_tail i_dp} \
    qp {q_gp q_tail q_dn} qn {q_gn q_tail q_dp} \
    d1p {d1_gp d1_tail VDD} d1n {d1_gn d1_tail VDD} \
    d3p {d3_gp d3_tail VDD} d3n {d3_gn d3_tail VDD}]
set half_order {d1p d3n qp in ip qn d3p d1n}
set items [list [list dp_warray_pair [expr {-$pair_centre * $device_pitch}] "" {}]]
set position 1
foreach half [concat $half_order [lreverse $half_order]] {
    lassign [dict get $pair_nets $half] gate source drain
    lappend items [list dp_warray_pair [expr {($position - $pair_centre) * $device_pitch}] $gate [list $source $drain]]
    incr position
}
lappend items [list dp_warray_pair [expr {$pair_centre * $device_pitch}] "" {}]

set pairs {d1 i q d3}
set pair_links [dict merge $tail_trunk_x $node_trunk_x [dict create VDD 0.0]]
set shields $tap_trunk_x
for {set shield 0} {$shield <= [llength $pairs]} {incr shield} {
    lappend shields [expr {-$link_channel_x - $link_pitch * $shield}] [expr {$link_channel_x + $link_pitch * $shield}]
}
dict set pair_links VSS $shields
set index 0
foreach pair $pairs {
    dict set pair_links ${pair}_gp [expr {-$link_channel_x - $link_pitch / 2 - $link_pitch * $index}]
    dict set pair_links ${pair}_gn [expr {$link_channel_x + $link_pitch / 2 + $link_pitch * $index}]
    incr index
}
set y [row $y $items {d1_tail i_tail q_tail d3_tail i_dp i_dn VDD q_dp q_dn} \
    {d1_gp d1_gn VSS i_gp i_gn VSS q_gp q_gn VSS d3_gp d3_gn} $pair_links]
set pair_gate_drop 3.6
set pair_gate_y [expr {$y - $pair_gate_drop}]

# steering rows: each node's units split over two rows mirrored about the array's axis
# slot codes: p and n steer to the sums, dp and dn are the dump halves, the digit is the bit

set slots_a {n3 p3 dp3 n2 p1 n3 p3 dn3 p2 dp2 dp0 p0 dp1 dn2 p2 dn3 p3 n3 n1 n2 dp3 p3 n3}
set partner [dict create p0 n0 dp0 dn0 dp1 dn1]
set slots_b {}
foreach slot [lreverse $slots_a] {
    if {[dict exists $partner $slot]} {set slot [dict get $partner $slot]}
    lappend slots_b $slot
}
set steer_centre 12

# gate line and drain of a slot, the sums swapped on the _dn nodes
proc slot_gate_and_drain {slot swap} {
    regexp {([a-z]+)([0-3])} $slot -> kind bit
    switch $kind {
        p {return [list $bit [expr {$swap ? "SUM_N" : "SUM_P"}]]}
        n {return [list [expr {$bit + 4}] [expr {$swap ? "SUM_P" : "SUM_N"}]]}
        dp {return [list [expr {$bit + 8}] SUM_P]}
        dn {return [list [expr {$bit + 8}] SUM_N]}
    }
}

proc steer_row {bottom node half} {
    global slots_a slots_b node_trunk_x sum_trunk_x gate_trunk_x gate_trunk_pitch gate_lines \
        device_pitch steer_centre
    set side [string index $node 0]
    set prefix [expr {$side eq "i" ? "GI" : "GQ"}]
    set swap [string match *_dn $node]
    set slots [expr {$half eq "a" ? $slots_a : $slots_b}]
    set items [list [list dp_warray_unit [expr {-$steer_centre * $device_pitch}] "" {}]]
    set position 1
    foreach slot $slots {
        lassign [slot_gate_and_drain $slot $swap] gate drain
        set cell [expr {$slot in {dp0 dn0} ? "dp_warray_half" : "dp_warray_unit"}]
        set x [expr {($position - $steer_centre) * $device_pitch}]
        lappend items [list $cell $x $prefix$gate [list $node $drain]]
        incr position
    }
    lappend items [list dp_warray_unit [expr {$steer_centre * $device_pitch}] "" {}]
    set links [dict merge $sum_trunk_x [dict create $node [dict get $node_trunk_x $node]]]
    set above {}
    for {set line 0} {$line < $gate_lines} {incr line} {
        lappend above $prefix$line
        dict set links $prefix$line [expr {($side eq "i" ? -1 : 1) * ($gate_trunk_x + $gate_trunk_pitch * $line)}]
    }
    set below [expr {$half eq "a" ? [list SUM_P $node SUM_N] : [list SUM_N $node SUM_P]}]
    return [row $bottom $items $below $above $links]
}

foreach {node half} {i_dp a q_dp a i_dn a q_dn a q_dn b i_dn b q_dp b i_dp b} {
    set y [steer_row $y $node $half]
}

# load: R_L and C_L mirrored about the array's axis

set load_gap 0.6
set load_resistor_half_length 3.58
set load_resistor_contact 2.5
set load_resistor_y [expr {$y + $load_gap + $load_resistor_half_length}]
dict for {net x} $sum_trunk_x {
    place dp_warray_rload $x $load_resistor_y
    via via1 $x [expr {$load_resistor_y - $load_resistor_contact}]
    trunk_point $net $x [expr {$load_resistor_y - $load_resistor_contact}]
    via via1 $x [expr {$load_resistor_y + $load_resistor_contact}]
    rect m2 $x [expr {$load_resistor_y + $load_resistor_contact - $metal2_half_height}] \
        0 [expr {$load_resistor_y + $load_resistor_contact + $metal2_half_height}]
}
trunk_point VDD 0.0 [expr {$load_resistor_y + $load_resistor_contact}]

set load_margin 0.2
set load_axis_gap 1.85
set load_half [expr {$load_side / 2 + $load_margin}]
set load_cap_y [expr {$load_resistor_y + $load_resistor_half_length + $load_gap + $load_half}]
set load_x [expr {$load_axis_gap + $load_half}]
place dp_warray_cload -$load_x $load_cap_y
place dp_warray_cload $load_x $load_cap_y h
dict for {net x} $sum_trunk_x {
    trunk_point $net $x $load_cap_y 0
}

# VDD bus above the capacitors, strapped to their top plates
set vdd_bus_gap 1.0
set vdd_bus_half_height 0.5
set vdd_bus_half_length 17.0
set vdd_strap_x 9.5
set vdd_strap_half_width 1.0
set vdd_strap_overlap 1.35
set vdd_y [expr {$load_cap_y + $load_half + $vdd_bus_gap}]
foreach x [list -$vdd_strap_x $vdd_strap_x] {
    rect m4 [expr {$x - $vdd_strap_half_width}] [expr {$load_cap_y + $load_half - $vdd_strap_overlap}] \
        [expr {$x + $vdd_strap_half_width}] $vdd_y
}
rect m4 -$vdd_bus_half_length [expr {$vdd_y - $vdd_bus_half_height}] \
    $vdd_bus_half_length [expr {$vdd_y + $vdd_bus_half_height}]
via via3 0.0 $vdd_y
trunk_point VDD 0.0 $vdd_y 0

# Divider columns, p halves on the left and n halves on the right, dummy taps at the ends.
# Each unit is the bottom cap with the top cap above it and R1 in its own lane outside.
# Its node reaches the pair row on a link between vss shields.

set divider_inputs [dict create i_gp P0 i_gn N0 d1_gp P1 d1_gn N1 q_gp P2 q_gn N2 d3_gp P3 d3_gn N3]
set divider_drop 35.0
set divider_pitch 17.5
set top_cap_offset 1.0
set top_cap_rise 8.7
set input_pin_offset 0.7
set plate_link_inner 3.18
set plate_link_outer 3.66
set plate_link_foot 3.9
set plate_link_head 2.6
set stub_inner 3.5
set stub_outer 4.6
set stub_half_height 0.5
set link_via_offset 4.4
set resistor_via_offset 4.3
set resistor_foot 1.0
set resistor_centre_rise 27.0
set resistor_head 53.0
set shield_clearance 0.8
set bottom_plate_reach 5.2
set bottom_plate_half_height 1.0

set column_y [expr {$pair_gate_y - $divider_drop}]
foreach sign {-1 1} {
    set side [expr {$sign < 0 ? "p" : "n"}]
    set orient [expr {$sign < 0 ? "" : "h"}]
    set bottom_x [expr {$sign * $bottom_cap_x}]
    set top_x [expr {$sign * ($bottom_cap_x + $top_cap_offset)}]
    set vss_x [expr {$sign * $divider_vss_x}]
    set index 0
    foreach pair $pairs {
        set net ${pair}_g$side
        set bottom_y [expr {$column_y + $divider_pitch * $index}]
        set top_y [expr {$bottom_y + $top_cap_rise}]
        place dp_warray_cbot $bottom_x $bottom_y $orient
        place dp_warray_ctop $top_x $top_y $orient
        pin [dict get $divider_inputs $net] m4 [expr {$top_x + $sign * $input_pin_offset}] $top_y

        # top cap's bottom plate to the bottom cap's top plate
        rect m4 [expr {$top_x - $sign * $plate_link_inner}] [expr {$bottom_y + $plate_link_foot}] \
            [expr {$top_x - $sign * $plate_link_outer}] [expr {$top_y - $plate_link_head}]

        # to the link
        set link_x [expr {$sign * ($link_channel_x + $link_pitch / 2 + $link_pitch * $index)}]
        rect m3 [expr {$top_x - $sign * $stub_inner}] [expr {$top_y - $stub_half_height}] \
            [expr {$top_x - $sign * $stub_outer}] [expr {$top_y + $stub_half_height}]
        via via2 [expr {$top_x - $sign * $link_via_offset}] $top_y
        rect m2 [expr {$top_x - $sign * $link_via_offset}] [expr {$top_y - $metal2_half_height}] \
            $link_x [expr {$top_y + $metal2_half_height}]
        trunk_point $net $link_x $top_y
        for {set shield 0} {$shield <= [llength $pairs]} {incr shield} {
            set shield_x [expr {$sign * ($link_channel_x + $link_pitch * $shield)}]
            trunk_point VSS $shield_x [expr {$top_y - $shield_clearance}] 0
            trunk_point VSS $shield_x [expr {$top_y + $shield_clearance}] 0
        }

        # R1, from this unit up its lane to VB_IN
        set resistor_x [expr {$sign * ($resistor_lane_x + $resistor_lane_pitch * $index)}]
        set foot_y [expr {$top_y + $resistor_foot}]
        set head_y [expr {$top_y + $resistor_head}]
        place dp_warray_rdiv $resistor_x [expr {$top_y + $resistor_centre_rise}]
        via via1 $resistor_x $foot_y
        rect m3 [expr {$top_x + $sign * $stub_inner}] [expr {$foot_y - $stub_half_height}] \
            [expr {$top_x + $sign * $stub_outer}] [expr {$foot_y + $stub_half_height}]
        via via2 [expr {$top_x + $sign * $resistor_via_offset}] $foot_y
        rect m2 $resistor_x [expr {$foot_y - $metal2_half_height}] \
            [expr {$top_x + $sign * $resistor_via_offset}] [expr {$foot_y + $metal2_half_height}]
        via via1 $resistor_x $head_y
        rect m2 $resistor_x [expr {$head_y - $metal2_half_height}] \
            [expr {$sign * $vb_in_trunk_x}] [expr {$head_y + $metal2_half_height}]
        trunk_point VB_IN [expr {$sign * $vb_in_trunk_x}] $head_y

        # bottom cap's bottom plate to vss
        rect m3 [expr {$bottom_x + $sign * $bottom_plate_reach}] [expr {$bottom_y - $bottom_plate_half_height}] \
            $vss_x [expr {$bottom_y + $bottom_plate_half_height}]
        trunk_point VSS $vss_x $bottom_y 0
        incr index
    }
}

# vss and VB_IN buses under everything

set bottom_cap_half 4.55
set bus_gap 1.5
set bus_pitch 1.2
set bus_half_width 0.3
set vss_bus_y [expr {$column_y - $bottom_cap_half - $bus_gap}]
set vb_in_bus_y [expr {$vss_bus_y - $bus_pitch}]
foreach x [list -$divider_vss_x -$vss_trunk_x $vss_trunk_x $divider_vss_x] {
    trunk_point VSS $x $vss_bus_y
}
rect m2 [expr {-$divider_vss_x - $bus_half_width}] [expr {$vss_bus_y - $bus_half_width}] \
    [expr {$divider_vss_x + $bus_half_width}] [expr {$vss_bus_y + $bus_half_width}]
pin VSS m2 0 $vss_bus_y
foreach x [list -$vb_in_trunk_x $vb_in_trunk_x] {
    trunk_point VB_IN $x $vb_in_bus_y
}
rect m2 [expr {-$vb_in_trunk_x - $bus_half_width}] [expr {$vb_in_bus_y - $bus_half_width}] \
    [expr {$vb_in_trunk_x + $bus_half_width}] [expr {$vb_in_bus_y + $bus_half_width}]
pin VB_IN m2 0 $vb_in_bus_y

draw_trunks

# ports on the trunks
set port_rise 0.18
set sum_port_drop 1.5
set vdd_port_x 5.0
for {set line 0} {$line < $gate_lines} {incr line} {
    foreach {prefix sign} {GI -1 GQ 1} {
        set x [expr {$sign * ($gate_trunk_x + $gate_trunk_pitch * $line)}]
        pin $prefix$line m3 $x [expr {[trunk_top $prefix$line $x] + $port_rise}]
    }
}
dict for {net x} $sum_trunk_x {
    pin $net m3 $x [expr {$load_resistor_y - $sum_port_drop}]
}
pin VBN_W m3 0.0 [expr {[trunk_top VBN_W 0.0] + $port_rise}]
pin VDD m4 $vdd_port_x $vdd_y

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
