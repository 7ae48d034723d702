# Post script of the tone bench: reads tone.dat from the run folder and prints the figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl tone.tcl]

proc usage {} {
    puts stderr "usage: tclsh bench/tone_post.tcl ?-flo Hz? ?-ratio n? ?-load ohm? ?-file path?"
    exit 2
}

set options {}
set path {}
if {[llength $argv] % 2} {
    usage
}
foreach {key value} $argv {
    switch -- $key {
        -flo - -ratio - -load {
            dict set options $key $value
        }
        -file {
            set path $value
        }
        default {
            usage
        }
    }
}
if {$path eq {}} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq {}} {
        puts stderr "tone_post: SIGNOFF_DIR is not set and no -file given"
        exit 1
    }
    set path [file join $env(SIGNOFF_DIR) tone.dat]
}

# Nothing is printed unless every figure could be computed.
if {[catch {
    set figures [tone::figures [tone::read_table $path] {*}$options]
} message]} {
    puts stderr "tone_post: $message"
    exit 1
}
puts [tone::format_figures $figures]
