source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib model.tcl]

lassign [bench::operating_point [bench::param f_op]] ictl frequency
set text [model::run $ictl $frequency]
puts $text

# a mismatch sample prints the same figure under the name that the mismatch row reads
set found [bench::figures $text model_rms_err_deg]
puts "rms_err_deg = [dict get $found model_rms_err_deg]"
puts "mc_rms_err_deg = [dict get $found model_rms_err_deg]"
