source [file join [file dirname [info script]] lib bench.tcl]

# the search's own ring run at a fixed control current, so a sweep of temperature or supply shows the drift with
# no loop around the ring
set ictl [bench::param ictl_drift]
set frequency [bench::ring_frequency $ictl]
set ring [bench::last_ring]

puts "ictl_ua = [format %.3f [expr {$ictl * 1e6}]]"
puts "f_mhz = [format %.3f [expr {$frequency * 1e-6}]]"
puts "tap_amp_mv = [format %.1f [expr {[dict get $ring tap_amp_v] * 1e3}]]"
