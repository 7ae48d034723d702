# Deliberate test bug, the build half of segment2_one_unit (see its patch):
# segment 2 of the drawn segment array gets one unit's devices instead of
# two, as a layout drawn to the patched schematic would. The script halves
# every device of segment 2 in the built, merged extraction that the benches
# simulate.

set path build/extracted/mixer_path_merged.spice
set channel [open $path]
set lines [split [read $channel] \n]
close $channel

set changed 0
set result {}
foreach line $lines {
    if {[regexp {^X} $line] && [regexp {\m(da2_[pn]|ra2_[pn]|xseg2_\w+)\M} $line]} {
        foreach key {w ng ad as pd ps} {
            if {[regexp "\\m$key=(\[0-9.eE+-\]+)(u?)" $line -> value unit]} {
                set half [expr {$key eq "ng" ? $value / 2 : $value / 2.0}]
                set line [regsub "\\m$key=\[0-9.eE+-\]+u?" $line "$key=$half$unit"]
            }
        }
        incr changed
    }
    lappend result $line
}
if {$changed == 0} {
    puts stderr "segment2_one_unit: no device of segment 2 in $path"
    exit 1
}

set channel [open $path w]
puts -nonewline $channel [join $result \n]
close $channel
puts "segment2_one_unit: $changed devices of segment 2 halved in $path"
