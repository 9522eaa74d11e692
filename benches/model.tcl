source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib model.tcl]

# the periods each state holds, the settling before its window of one period and the first state's wait can be
# set, for the comparison of shorter block runs in the cycles study
if {[llength $argv] == 3} {
    lassign $argv model::hold_periods model::settle_periods model::settle_start
} elseif {[llength $argv] != 0} {
    bench::fail "usage: model.tcl ?hold_periods settle_periods settle_start?"
}

lassign [bench::operating_point [bench::param f_op]] ictl frequency
set text [model::run $ictl $frequency]
puts $text

# a mismatch sample prints the same figure under the name that the mismatch row reads
set found [bench::figures $text model_rms_err_deg]
puts "rms_err_deg = [dict get $found model_rms_err_deg]"
puts "mc_rms_err_deg = [dict get $found model_rms_err_deg]"
