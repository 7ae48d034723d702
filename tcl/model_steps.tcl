# The model's step from 2 to 4 units against the step bounds, from the
# model bench's log: tclsh tcl/model_steps.tcl LOG

source [file join [file dirname [file normalize [info script]]] noise.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tcl/model_steps.tcl LOG"
    exit 2
}
set path [lindex $argv 0]
if {[catch {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set step [dict get [noise::parse_values $text model_step_2_4_db [file tail $path]] model_step_2_4_db]
} message]} {
    puts stderr "model steps: $message"
    exit 1
}

puts [format "model step from 2 to 4 units: %.4f dB" $step]
if {$step < 5.5 || $step > 6.5} {
    puts "model step from 2 to 4 units out of bounds (5.5 to 6.5 dB)"
    exit 1
}
