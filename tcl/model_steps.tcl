# The model's gain steps and range against the specification's bounds for
# the transistors' steps and range, from the model bench's log:
#   tclsh tcl/model_steps.tcl LOG [LIMITS]
# LIMITS is the specification's limits file, signoff/upconverter.limits.toml
# by default; every figure out of its bounds is printed, and any fails.

source [file join [file dirname [file normalize [info script]]] noise.tcl]

# min and max of each named [[spec]] entry of a limits file
proc spec_bounds {path names} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set bounds [dict create]
    foreach block [split [regsub -all {\n\[} \n$text "\x01\["] \x01] {
        if {![regexp {^\[\[spec\]\]} $block]} {
            continue
        }
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name] || $name ni $names} {
            continue
        }
        foreach key {min max} {
            if {![regexp -line "^$key\\s*=\\s*(\\S+)\\s*\$" $block -> value] || ![string is double -strict $value]} {
                error "$path: spec $name has no numeric $key"
            }
            dict set bounds $name $key $value
        }
    }
    foreach name $names {
        if {![dict exists $bounds $name]} {
            error "$path has no spec $name"
        }
    }
    return $bounds
}

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh tcl/model_steps.tcl LOG \[LIMITS\]"
    exit 2
}
set path [lindex $argv 0]
set limits [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $root signoff upconverter.limits.toml]}]

# model figure, specification row, words
set checks {
    model_step_1_2_db step_1_2 {model step from 1 to 2 units}
    model_step_2_4_db step_2_4 {model step from 2 to 4 units}
    model_step_4_8_db step_4_8 {model step from 4 to 8 units}
    model_range_db gain_range {model gain range}
}
if {[catch {
    set figures {}
    set rows {}
    foreach {figure row words} $checks {
        lappend figures $figure
        lappend rows $row
    }
    set bounds [spec_bounds $limits $rows]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [noise::parse_values $text $figures [file tail $path]]
} message]} {
    puts stderr "model steps: $message"
    exit 1
}

set failed 0
foreach {figure row words} $checks {
    set value [dict get $values $figure]
    set low [dict get $bounds $row min]
    set high [dict get $bounds $row max]
    puts [format "%s: %.4f dB" $words $value]
    if {$value < $low || $value > $high} {
        puts "$words out of bounds ($low to $high dB)"
        set failed 1
    }
}
exit $failed
