#!/usr/bin/env tclsh
# writes dp_ctrl_events, the mapped logic as an Icarus co-simulation behind XSPICE bridges, for one Liberty corner
package require json

proc fail {message} {
    puts stderr "ctrl_events: $message"
    exit 1
}

if {[llength $argv] != 4} {
    fail "usage: tclsh scripts/ctrl_events.tcl build/dp_ctrl.json LIBERTY build/dp_ctrl_events.vvp OUT.spice"
}
lassign $argv json_path liberty_path vvp_path spice_path

set inputs {CLK PD PH4 PH3 PH2 PH1 PH0}
set outputs {EN RDY SI MI3 MI2 MI1 MI0 SQ MQ3 MQ2 MQ1 MQ0}

# the weight register's flop sets the outputs' delay and edges
set register_cell sky130_fd_sc_hd__dfrtn_1
set register_clock CLK_N
set clock_transition_ns 0.1
set output_load_pf 0.005

proc read_file {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path: $handle"
    }
    set text [read $handle]
    close $handle
    return $text
}

# the text between the brace that follows `start` and its partner
proc group_body {text start} {
    set open [string first "\{" $text $start]
    if {$open < 0} {
        fail "no group after offset $start"
    }
    set depth 0
    set length [string length $text]
    for {set index $open} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text [expr {$open + 1}] [expr {$index - 1}]]
                }
            }
        }
    }
    fail "unbalanced group after offset $start"
}

# every group `kind ("name")` or `kind ()` directly or deeper inside text, as name and body pairs
proc groups {text kind} {
    set found {}
    foreach match [regexp -all -indices -inline "\\m$kind \\(\"?(\[^\")\]*)\"?\\)\\s*\\\{" $text] {
        lappend found $match
    }
    set result {}
    foreach {whole name} $found {
        lappend result [string range $text {*}$name] [group_body $text [lindex $whole 0]]
    }
    return $result
}

proc attribute {text name} {
    if {![regexp "\\m$name\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" $text -> value]} {
        return ""
    }
    return [string trim $value]
}

proc numbers {text name} {
    if {![regexp "\\m$name\\s*\\((\[^)\]*)\\)" $text -> list]} {
        fail "no $name in a table"
    }
    return [regexp -all -inline {[-+0-9.eE]+} $list]
}

# bilinear lookup in a Liberty table of input transition against output load
proc lookup {table transition load} {
    set rows [numbers $table index_1]
    set columns [numbers $table index_2]
    set values [numbers $table values]
    set row [bracket $rows $transition]
    set column [bracket $columns $load]
    lassign $row r0 r1 rt
    lassign $column c0 c1 ct
    set width [llength $columns]
    set v00 [lindex $values [expr {$r0 * $width + $c0}]]
    set v01 [lindex $values [expr {$r0 * $width + $c1}]]
    set v10 [lindex $values [expr {$r1 * $width + $c0}]]
    set v11 [lindex $values [expr {$r1 * $width + $c1}]]
    return [expr {(1 - $rt) * ((1 - $ct) * $v00 + $ct * $v01) + $rt * ((1 - $ct) * $v10 + $ct * $v11)}]
}

# the two grid points around x and x's fraction between them, extrapolated at the ends
proc bracket {grid x} {
    set last [expr {[llength $grid] - 2}]
    for {set index 0} {$index < $last} {incr index} {
        if {$x <= [lindex $grid [expr {$index + 1}]]} break
    }
    set low [lindex $grid $index]
    set high [lindex $grid [expr {$index + 1}]]
    return [list $index [expr {$index + 1}] [expr {($x - $low) / ($high - $low)}]]
}

# the cells that the design uses, and the register
set design [json::json2dict [read_file $json_path]]
set module [dict get $design modules dp_ctrl]
set liberty [read_file $liberty_path]
set library [dict create]
set used [list $register_cell]
dict for {instance cell} [dict get $module cells] {
    lappend used [dict get $cell type]
}
foreach type [lsort -unique $used] {
    set start [string first "cell (\"$type\")" $liberty]
    if {$start < 0} {
        fail "$type is not a cell of [file tail $liberty_path]"
    }
    dict set library $type [group_body $liberty $start]
}

proc pin_capacitance {cell pin} {
    foreach {name body} [groups [dict get $::library $cell] pin] {
        if {$name eq $pin} {
            set capacitance [attribute $body capacitance]
            if {$capacitance eq ""} {
                fail "$cell pin $pin has no capacitance"
            }
            return $capacitance
        }
    }
    fail "$cell has no pin $pin"
}

# clock-to-output arc of the register
set arc ""
foreach {name body} [groups [dict get $library $register_cell] pin] {
    if {$name ne "Q"} continue
    foreach {unused timing} [groups $body timing] {
        if {[attribute $timing related_pin] eq $register_clock && [attribute $timing timing_type] eq "falling_edge"} {
            set arc $timing
        }
    }
}
if {$arc eq ""} {
    fail "$register_cell has no arc from $register_clock to Q"
}
set figures [dict create]
foreach table {cell_rise cell_fall rise_transition fall_transition} {
    set found [groups $arc $table]
    if {[llength $found] != 2} {
        fail "$register_cell's arc has no single $table table"
    }
    dict set figures $table [lookup [lindex $found 1] $clock_transition_ns $output_load_pf]
}

# Liberty transitions run from 20 to 80 % of the supply, a bridge's edge from rail to rail
set delay [expr {(([dict get $figures cell_rise] + [dict get $figures cell_fall]) / 2) * 1e-9}]
set rise [expr {[dict get $figures rise_transition] / 0.6 * 1e-9}]
set fall [expr {[dict get $figures fall_transition] / 0.6 * 1e-9}]

# pin loads that the mapped netlist puts on each input
set net_of [dict create]
dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    set width [llength $bits]
    for {set index 0} {$index < $width} {incr index} {
        set name [expr {$width > 1 ? "$port[expr {$width - 1 - $index}]" : $port}]
        dict set net_of [lindex $bits end-$index] $name
    }
}
set load [dict create]
foreach pin $inputs { dict set load $pin 0.0 }
dict for {instance cell} [dict get $module cells] {
    set type [dict get $cell type]
    dict for {pin bits} [dict get $cell connections] {
        set bit [lindex $bits 0]
        if {[dict exists $net_of $bit] && [dict get $net_of $bit] in $inputs} {
            dict set load [dict get $net_of $bit] \
                [expr {[dict get $load [dict get $net_of $bit]] + [pin_capacitance $type $pin]}]
        }
    }
}

# netlist
set lines [list "* generated by scripts/ctrl_events.tcl from $json_path and [file tail $liberty_path]"]
lappend lines "* $register_cell from $register_clock: delay [format %.4g $delay] s, edges [format %.4g $rise] s and\
    [format %.4g $fall] s, at a [format %g $clock_transition_ns] ns clock edge and [format %g $output_load_pf] pF"
lappend lines ".subckt dp_ctrl_events VDD VSS [join $inputs] [join $outputs]"
foreach pin $inputs {
    lappend lines "c[string tolower $pin]_pins $pin VSS [format %.4g [expr {[dict get $load $pin] * 1e-12}]]"
}
set digital_in [lmap pin $inputs {string tolower ${pin}_event}]
set digital_out [lmap pin $outputs {string tolower ${pin}_event}]
set threshold_in [lmap pin $inputs {string tolower ${pin}_threshold}]
foreach pin $inputs node $threshold_in {
    lappend lines "athreshold_[string tolower $pin] $pin $node events_threshold"
}
lappend lines "asample \[[join $threshold_in]\] \[[join $digital_in]\] events_sample"
lappend lines "alogic \[[join $digital_in]\] \[[join $digital_out]\] events_logic"
lappend lines "adrive \[[join $digital_out]\] \[[join $outputs]\] events_drive"
# A tenth of the supply of hysteresis either side of mid-supply, so that CLK_INT, which rests near the restoring
# inverter's threshold while the limiter starts, gives edges only once it swings as a flop's clock must.
lappend lines ".model events_threshold hyst(in_low={vdd/2-1m} in_high={vdd/2+1m} hyst={vdd/10} out_lower_limit=0\
    out_upper_limit=1 fraction=false input_domain=1m)"
lappend lines ".model events_sample adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)"
# ngspice lowercases the strings of a model line, so an absolute path with capitals (a clone under mktemp's
# /tmp/tmp.AbC) names no file. The image goes by its lowercase file name, and bench::logic_events copies it into
# the run folder, where ngspice runs.
set vvp_name [file tail $vvp_path]
if {$vvp_name ne [string tolower $vvp_name]} {
    fail "the Icarus image's file name $vvp_name has capitals, which ngspice's lowercased deck would lose"
}
lappend lines ".model events_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp_name\"\]\
    delay=[format %.4g $delay]"
lappend lines ".model events_drive dac_bridge(out_low=0 out_high={vdd} t_rise=[format %.4g $rise]\
    t_fall=[format %.4g $fall])"
lappend lines ".ends dp_ctrl_events"

set handle [open $spice_path w]
puts $handle [join $lines \n]
close $handle
puts "ctrl_events: [file tail $liberty_path], delay [format %.4g $delay] s, edges [format %.4g $rise] and\
    [format %.4g $fall] s, CLK load [format %.4g [dict get $load CLK]] pF"
