namespace eval bench {
    variable root [pwd]
    variable runs 0
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc bench::param {name} {
    return [env SIGNOFF_[string toupper $name]]
}

proc bench::dir {} {
    return [env SIGNOFF_DIR]
}

proc bench::fail {message} {
    puts stderr "error: $message"
    exit 1
}

# deck text and its run

proc bench::header {title} {
    variable root
    set lines [list "* $title"]
    lappend lines ".include [env SIGNOFF_HEADER]"
    lappend lines ".include [env SIGNOFF_NETLIST]"
    lappend lines ".include $root/circuits/dp_top.spice"
    lappend lines ".option trtol=3 klu"
    lappend lines "vdd VDD 0 {vdd}" "vss VSS 0 0"
    # bench sources hang on their own supply, so VDD's current is the macro's alone
    lappend lines "vbench VDDB 0 {vdd}"
    return [join $lines \n]
}

# a PMOS mirror output on the bench supply, 1 pF at the pin, sized like the plain decks' mirrors
proc bench::current_source {name pin value} {
    if {![string is double -strict $value]} {
        error "current_source: $value is not a number"
    }
    set width [expr {$value > 5e-5 ? 100 : 20}]
    set fingers [expr {$width / 10}]
    set device "sky130_fd_pr__pfet_01v8 w=$width l=1 nf=$fingers ad=[expr {$width * 0.29}] as=[expr {$width * 0.29}] pd=[expr {2 * $width + 0.58 * $fingers}] ps=[expr {2 * $width + 0.58 * $fingers}]"
    return [join [list \
        "i${name} ${name}_diode 0 dc $value" \
        "xm${name}_diode ${name}_diode ${name}_diode VDDB VDDB $device" \
        "xm${name}_out $pin ${name}_diode VDDB VDDB $device" \
        "c${name}_pin $pin 0 1p"] \n]
}

# a logic input through 1 kohm with 100 ps edges; levels is a list of {time value} after t = 0
proc bench::logic_input {pin initial levels} {
    set points [list 0 [expr {$initial ? "{vdd}" : 0}]]
    set previous $initial
    foreach {time value} $levels {
        if {$value == $previous} continue
        lappend points [format %.6g [expr {$time - 50e-12}]] [expr {$previous ? "{vdd}" : 0}]
        lappend points [format %.6g [expr {$time + 50e-12}]] [expr {$value ? "{vdd}" : 0}]
        set previous $value
    }
    return [join [list "v${pin}_drive ${pin}_drive 0 pwl([join $points " "])" "r${pin}_drive ${pin}_drive $pin 1k"] \n]
}

# ngspice takes the print step as its largest step, so a 100 ps print step leaves the step to its error control.
# Its default truncation tolerance (7) then puts OUT's 60 ps edge 2 to 3 deg off. At 3 every code's phase lies
# within 0.3 deg of a run with a 25 ps step, at 60 % of that run's time.
proc bench::tran {stop {largest_step 100e-12}} {
    return "tran [format %.6g $largest_step] [format %.6g $stop]"
}

proc bench::tree_load {} {
    return "rtree OUT TREE {r_tree}\nctree TREE 0 {c_tree}"
}

proc bench::spiceinit {} {
    set path [file join [dir] .spiceinit]
    if {![file exists $path]} {
        set out [open $path w]
        puts $out "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        close $out
    }
}

proc bench::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::run {name text} {
    set deck [file join [dir] $name.sp]
    set out [open $deck w]
    puts $out $text
    puts $out ".end"
    close $out
    return [run_deck $name]
}

# a deck already written to NAME.sp in the run folder
proc bench::run_deck {name} {
    spiceinit
    set deck [file join [dir] $name.sp]
    set log [file join [dir] $name.log]
    set here [pwd]
    cd [dir]
    set status [catch {exec ngspice -b $name.sp >& $log} message]
    cd $here
    set text [read_text $log]
    if {$status} {
        fail "ngspice failed on $deck ($message); see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {measure .* failed|doAnalyses|timestep too small} $line]} {
            fail "ngspice reported '[string trim $line]' on $deck; see $log"
        }
    }
    return $text
}

# "name = number" lines of a log
proc bench::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "the run printed no figure $name"
        }
    }
    return $found
}

proc bench::python {args} {
    variable root
    set ::env(PYTHONPATH) [file join $root python]
    if {[catch {exec python3 -m {*}$args 2>@1} output]} {
        fail "python3 -m [lindex $args 0] failed: $output"
    }
    return $output
}

# the analog chain without the logic at code 0, output gated off
# Ten cycles after 200 ns fit the run down to 79 MHz, and a search's first guess at ss_cold can go below the
# 150 MHz that twenty needed once mismatch is added.
# The array's gate lines sit at code 0's levels, which the decoders hold at the rails: the I cell's positive units
# on and its dump off, the Q cell's dump on. Without the decoders' 248 transistors the run takes half the time; at
# tt and 80 uA the ring ran at 243.973 MHz against 243.972 MHz with them (doc/failures/ci_time.rst).
proc bench::ring_deck {ictl} {
    set lines [list [header "ring frequency at ICTL = $ictl"]]
    lappend lines [current_source ictl ICTL $ictl] [current_source iref IREF [param iref]]
    lappend lines [logic_input PD 1 {5e-9 0}]
    set gi "VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD"
    set gq "VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS"
    lappend lines "xchain VDD VSS ICTL IREF PD VSS $gi $gq P0 N0 P1 N1 P2 N2 P3 N3 SUM_P SUM_N VBN_W VB_IN CLK_INT OUT dp_chain"
    lappend lines [tree_load]
    lappend lines ".save v(P0) v(N0)"
    lappend lines ".control" [tran 340e-9] "let i_tap = v(P0) - v(N0)" \
        "meas tran span trig i_tap val=0 td=200n rise=1 targ i_tap val=0 td=200n rise=11" \
        "let frequency = 10 / span" {echo "frequency_hz = $&frequency"} \
        "meas tran p0_max max v(P0) from=200n to=340n" "meas tran p0_min min v(P0) from=200n to=340n" \
        "meas tran p0_avg avg v(P0) from=200n to=340n" "let tap_amp = (p0_max - p0_min) / 2" \
        {echo "tap_amp_v = $&tap_amp"} {echo "tap_cm_v = $&p0_avg"} ".endc"
    return [join $lines \n]
}

# the last ring run's figures: frequency_hz, and stage 0's amplitude a side and common mode at code 0
namespace eval bench { variable last_ring {} }

proc bench::ring_frequency {ictl} {
    variable last_ring
    set text [run ring_[incr ::bench::runs] [ring_deck $ictl]]
    set last_ring [figures $text {frequency_hz tap_amp_v tap_cm_v}]
    return [dict get $last_ring frequency_hz]
}

proc bench::last_ring {} {
    variable last_ring
    if {$last_ring eq {}} {
        fail "no ring run has been made"
    }
    return $last_ring
}

# secant on log frequency against log current, limited by count
proc bench::search_ictl {target} {
    set low [param ictl_lo]
    set high [param ictl_hi]
    set current [expr {sqrt($low * $high)}]
    set frequency [ring_frequency $current]
    set previous_current [expr {$current * pow($target / $frequency, 1.25)}]
    set previous_frequency [ring_frequency $previous_current]
    for {set step 0} {$step < 8} {incr step} {
        if {abs($previous_frequency / $target - 1) < 0.002} {
            return [list $previous_current $previous_frequency]
        }
        set slope [expr {log($previous_frequency / $frequency) / log($previous_current / $current)}]
        if {$slope <= 0} {
            fail "ring frequency does not rise with ICTL near [format %.3g $current] A"
        }
        set next [expr {$previous_current * pow($target / $previous_frequency, 1.0 / $slope)}]
        set next [expr {min(max($next, 0.5 * $low), 2.0 * $high)}]
        set current $previous_current
        set frequency $previous_frequency
        set previous_current $next
        set previous_frequency [ring_frequency $next]
    }
    fail "ICTL search for [format %.4g $target] Hz did not converge in 10 runs (last [format %.4g $previous_frequency] Hz)"
}

# The logic as an Icarus co-simulation of its mapped netlist, behind bridges with the register's delay and edges
# at the nearest Liberty corner and its input pins as capacitors. Only benches in which the logic loads codes, and
# no row judges it, use it.
namespace eval bench {
    variable liberty_corner [dict create tt tt_025C_1v80 ss ss_n40C_1v60 ff ff_100C_1v95]
}

# the logic of a bench that only loads codes: the bench's argument where one is given, for the events study,
# else events at the processes where that study matched the transistor logic (doc/events.rst), else `otherwise`
proc bench::code_logic {arguments processes {otherwise transistors}} {
    if {[llength $arguments] > 0} {
        return [lindex $arguments 0]
    }
    return [expr {[param process] in $processes ? "events" : $otherwise}]
}

proc bench::logic_events {} {
    variable root
    variable liberty_corner
    set process [param process]
    if {![dict exists $liberty_corner $process]} {
        fail "no Liberty corner is set for the co-simulated logic at process $process"
    }
    set path [file join $root build events dp_ctrl_events_[dict get $liberty_corner $process].spice]
    set image [file join $root build dp_ctrl_events.vvp]
    foreach needed [list $path $image] {
        if {![file exists $needed]} {
            fail "the co-simulated logic's $needed is missing: run make logic"
        }
    }
    # The subcircuit names the Icarus image by its file name alone, since ngspice lowercases the paths in a model
    # line, and ngspice runs in the run folder. The copy takes the time of its copying, so that the folder's span,
    # which .ci/run counts as the run's time, does not start at the image's build.
    set copy [file join [dir] [file tail $image]]
    file copy -force $image $copy
    file mtime $copy [clock seconds]
    return [join [list ".include $path" \
        ".subckt dp_top_events VDD VSS ICTL IREF PD PH4 PH3 PH2 PH1 PH0 OUT RDY" \
        "xcore VDD VSS ICTL IREF PD EN SI MI3 MI2 MI1 MI0 SQ MQ3 MQ2 MQ1 MQ0 CLK_INT OUT dp_core" \
        "xctrl VDD VSS CLK_INT PD PH4 PH3 PH2 PH1 PH0 EN RDY SI MI3 MI2 MI1 MI0 SQ MQ3 MQ2 MQ1 MQ0 dp_ctrl_events" \
        ".ends dp_top_events"] \n]
}

# the macro with its sources and the tree load, its logic as transistors or as events
proc bench::macro {ictl pd_levels phase_levels {logic transistors}} {
    set lines [list [current_source ictl ICTL $ictl] [current_source iref IREF [param iref]]]
    lappend lines [logic_input PD 1 $pd_levels]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set levels {}
        foreach {time code} $phase_levels { lappend levels $time [expr {($code >> $bit) & 1}] }
        lappend lines [logic_input PH$bit 0 $levels]
    }
    switch -- $logic {
        transistors { set top dp_top }
        events {
            lappend lines [logic_events]
            set top dp_top_events
        }
        default { error "macro: logic is transistors or events, not $logic" }
    }
    lappend lines "xdut VDD VSS ICTL IREF PD PH4 PH3 PH2 PH1 PH0 OUT RDY $top"
    lappend lines [tree_load]
    return [join $lines \n]
}

# the whole circuit asleep from t = 0 and released at `release`, with PH from phase_levels; vectors holds
# name and expression pairs, written to NAME.dat
proc bench::from_sleep {name title ictl release stop vectors {phase_levels {}} {logic transistors}} {
    set nodes {}
    set lets {}
    foreach {vector expression} $vectors {
        lappend lets "let $vector = $expression"
        lappend nodes {*}[regexp -all -inline {v\([^)]+\)} $expression]
    }
    set deck [list [header $title] [macro $ictl [list $release 0] $phase_levels $logic]]
    lappend deck ".save [join [lsort -unique $nodes]]"
    lappend deck ".control" [tran $stop] {*}$lets \
        "set wr_singlescale" "set wr_vecnames" "wrdata $name.dat [dict keys $vectors]" ".endc"
    run $name [join $deck \n]
    return [file join [dir] $name.dat]
}

# control current for a frequency, printed with what the search reached
proc bench::operating_point {target} {
    lassign [search_ictl $target] ictl frequency
    puts "ictl_ua = [format %.3f [expr {$ictl * 1e6}]]"
    puts "f_search_mhz = [format %.3f [expr {$frequency * 1e-6}]]"
    return [list $ictl $frequency]
}
