# Synthetic tone record of the plots tests: tclsh tests/cases/plots_tone.tcl FILE

set pi [expr {acos(-1.0)}]
set flo 2e9
set fbb [expr {$flo / 64}]

# one baseband period at 8 GS/s
set step 0.125e-9
set samples 256

# offset in fbb from the LO, dBc against 0.25 V peak (-2.041 dBm), phase
set lines {
    1 0 0.3
    -1 -40 1.1
    0 -50 -0.7
    -3 -45 2.0
    5 -60 0.0
    -7 -70 -2.5
}

set channel [open [lindex $argv 0] w]
puts $channel "time vrf"
for {set n 0} {$n < $samples} {incr n} {
    set t [expr {$n * $step}]
    set v 0.0
    foreach {offset dbc phase} $lines {
        set amplitude [expr {0.25 * 10 ** ($dbc / 20.0)}]
        set v [expr {$v + $amplitude * cos(2 * $pi * ($flo + $offset * $fbb) * $t + $phase)}]
    }
    puts $channel [format "%.9e %.9e" [expr {20e-9 + $t}] $v]
}
close $channel
