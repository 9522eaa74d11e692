source [file join [file dirname [info script]] lib bench.tcl]

set root [pwd]
set gds [file join $root build layout dp_warray.gds]
if {![file exists $gds]} {
    bench::fail "$gds is missing (make layout draws it)"
}

# subcircuits of the schematics, continuation lines joined and comments dropped
set lines {}
set home [dict create]
foreach path [glob [file join $root circuits *.spice]] {
    set text [regsub -all {\n\+} [bench::read_text $path] " "]
    foreach line [split $text \n] {
        set line [string trim [regsub {\$.*$} $line ""]]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            dict set home $current [file tail $path]
            dict set lines $current {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            unset current
        } elseif {[info exists current] && [regexp -nocase {^x} $line]} {
            dict lappend lines $current [string tolower $line]
        }
    }
}

# Drawn area of one kit device: a transistor's width by its length plus 0.5 um of contacted diffusion, a
# capacitor's or resistor's body
proc device_area {line} {
    set model [lsearch -inline -glob $line sky130_fd_pr__*]
    set values [dict create]
    foreach {-> key value} [regexp -all -inline {(\w+)=([-0-9.e]+)} $line] {
        dict set values $key $value
    }
    switch -glob -- $model {
        *fet_01v8 { return [expr {[dict get $values w] * ([dict get $values l] + 0.5)}] }
        *cap_mim_m3_1 { return [expr {[dict get $values w] * [dict get $values l]}] }
        *res_high_po_* {
            regexp {_(\d+)p(\d+)$} $model -> whole fraction
            return [expr {"$whole.$fraction" * [dict get $values l]}]
        }
    }
    bench::fail "no area rule for $model"
}

proc child_of {line} {
    global lines
    foreach word [lreverse $line] {
        if {[dict exists $lines $word]} {
            return $word
        }
    }
    bench::fail "no subcircuit found for '$line'"
}

proc area {name} {
    global lines
    set total 0.0
    foreach line [dict get $lines $name] {
        if {[string match *sky130_fd_pr__* $line]} {
            set total [expr {$total + [device_area $line]}]
        } else {
            set total [expr {$total + [area [child_of $line]]}]
        }
    }
    return $total
}

# the blocks of dp_core, down to the subcircuits that have a file of their own
proc blocks {name} {
    global lines home
    set found {}
    foreach line [dict get $lines $name] {
        if {[string match *sky130_fd_pr__* $line]} continue
        set child [child_of $line]
        if {[dict get $home $child] eq [dict get $home $name]} {
            lappend found {*}[blocks $child]
        } else {
            lappend found $child
        }
    }
    return $found
}

# the drawn array's bounding box
set script "import klayout.db as db\nlayout = db.Layout()\nlayout.read('$gds')\nbox = layout.top_cell().dbbox()\nprint(box.width(), box.height())"
if {[catch {exec [bench::env PYTHON_EXE] -c $script} output]} {
    bench::fail "reading $gds failed: $output"
}
lassign $output width height
set drawn [expr {$width * $height}]
set array_devices [area dp_warray]
set ratio [expr {$drawn / $array_devices}]

puts "array_width_um = [format %.2f $width]"
puts "array_height_um = [format %.2f $height]"
puts "array_um2 = [format %.0f $drawn]"
puts "array_devices_um2 = [format %.0f $array_devices]"
puts "array_ratio = [format %.3f $ratio]"

# every other block scaled by the array's ratio of drawn to device area
set counts [dict create]
foreach block [blocks dp_core] {
    dict incr counts $block
}
set others 0.0
dict for {block count} $counts {
    if {$block eq "dp_warray"} continue
    set devices [expr {$count * [area $block]}]
    set others [expr {$others + $devices}]
    puts "${block}_count = $count"
    puts "${block}_devices_um2 = [format %.0f $devices]"
    puts "${block}_estimate_um2 = [format %.0f [expr {$devices * $ratio}]]"
}
puts "others_estimate_um2 = [format %.0f [expr {$others * $ratio}]]"
puts "analog_estimate_um2 = [format %.0f [expr {$drawn + $others * $ratio}]]"
