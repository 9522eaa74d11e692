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
    lappend lines "vdd VDD 0 {vdd}" "vss VSS 0 0"
    # bench sources hang on their own supply, so VDD's current is the macro's alone
    lappend lines "vbench VDDB 0 {vdd}"
    return [join $lines \n]
}

# a PMOS mirror output on the bench supply, 1 pF at the pin
proc bench::current_source {name pin value} {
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

proc bench::run {name text} {
    variable runs
    incr runs
    spiceinit
    set deck [file join [dir] $name.sp]
    set out [open $deck w]
    puts $out $text
    puts $out ".end"
    close $out
    set log [file join [dir] $name.log]
    set here [pwd]
    cd [dir]
    set status [catch {exec ngspice -b $name.sp >& $log} message]
    cd $here
    set text [read [set channel [open $log]]][close $channel]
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

# bias, ring and array with the limiter as their load; code 0, output gated off
proc bench::ring_deck {ictl} {
    set lines [list [header "ring frequency at ICTL = $ictl"]]
    lappend lines [current_source ictl ICTL $ictl] [current_source iref IREF {iref}]
    lappend lines [logic_input PD 1 {5e-9 0}]
    lappend lines "xbias VDD VSS ICTL IREF PD VBN_R VBN_W VB_IN dp_bias"
    lappend lines "xring VDD VSS VBN_R PD P0 N0 P1 N1 P2 N2 P3 N3 dp_ring"
    lappend lines "xarray VDD VSS P0 N0 P1 N1 P2 N2 P3 N3 VBN_W VB_IN [gate_lines GI] [gate_lines GQ] SUM_P SUM_N dp_warray"
    lappend lines "xdeci VDD VSS PD VSS VDD VDD VDD VDD [gate_lines GI] dp_wdec"
    lappend lines "xdecq VDD VSS PD VSS VSS VSS VSS VSS [gate_lines GQ] dp_wdec"
    lappend lines "xlim VDD VSS SUM_P SUM_N PD VSS CLK_INT OUT dp_lim"
    lappend lines [tree_load]
    lappend lines ".save v(P0) v(N0)"
    lappend lines ".control" "tran 20p 340n" \
        "meas tran span trig v(P0,N0) val=0 td=200n rise=1 targ v(P0,N0) val=0 td=200n rise=21" \
        "let frequency = 20 / span" {echo "frequency_hz = $&frequency"} ".endc"
    return [join $lines \n]
}

proc bench::gate_lines {prefix} {
    set names {}
    for {set bit 11} {$bit >= 0} {incr bit -1} { lappend names $prefix$bit }
    return [join $names " "]
}

proc bench::ring_frequency {ictl} {
    set text [run ring_[incr ::bench::runs] [ring_deck $ictl]]
    return [dict get [figures $text frequency_hz] frequency_hz]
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

# the macro with its sources and the tree load
proc bench::macro {ictl pd_levels phase_levels} {
    set lines [list [current_source ictl ICTL $ictl] [current_source iref IREF {iref}]]
    lappend lines [logic_input PD 1 $pd_levels]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set levels {}
        foreach {time code} $phase_levels { lappend levels $time [expr {($code >> $bit) & 1}] }
        lappend lines [logic_input PH$bit 0 $levels]
    }
    lappend lines "xdut VDD VSS ICTL IREF PD PH4 PH3 PH2 PH1 PH0 OUT RDY dp_top"
    lappend lines [tree_load]
    return [join $lines \n]
}
