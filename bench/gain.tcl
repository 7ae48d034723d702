# Gain steps: the tone bench at 1, 2, 4 and 8 active units, and the
# real-number model against it with parameters from block runs at this corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl blocks.tcl]

proc fail {message} {
    puts stderr "gain: $message"
    exit 1
}

set model_binary [file join $root build model upconverter_tb]
bench_environment gain [list $model_binary]

set handle [open [file join $root bench tone.sp]]
set template [read $handle]
close $handle

# transistors

# Each deck is the tone bench with its enables set, its own data file and
# half a baseband period of record, because the wanted line alone is read.
proc deck {template units g1 g2 g4} {
    global env
    set lines [split $template \n]
    set body [lrange $lines 1 end]
    set text "Up-converter gain bench at $units units\n"
    append text ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    set found 0
    foreach line $body {
        foreach {pin level} [list g1 $g1 g2 $g2 g4 $g4] {
            if {[regexp "^v$pin ${pin}x 0 \\{vdd\\}\$" $line]} {
                set line "v$pin ${pin}x 0 [expr {$level ? {{vdd}} : 0}]"
                incr found
            }
        }
        if {[regexp {^wrdata tone\.dat } $line]} {
            set line [regsub {tone\.dat} $line "gain_$units.dat"]
            incr found
        }
        if {[regexp {^\.param flo=.* trec=\{1/fbb\} } $line]} {
            set line [regsub {trec=\{1/fbb\}} $line "trec={0.5/fbb}"]
            incr found
        }
        append text $line \n
    }
    if {$found != 5} {
        error "the tone bench no longer has the enable sources, record and data file that this bench edits"
    }
    return $text
}


# Load power of the wanted line over half a baseband period. The strong
# lines are fitted with it, because half a period does not hold whole
# periods of them: image, LO, counter-IM and third harmonic near the LO, the
# third LO harmonic's line at 3 fLO - fbb (about -26 dBc, which alone moved
# the wanted line by 0.02 dB) and 2 fLO. Every fourth sample of the 1 ps
# grid is plenty below 6 GHz.
proc wanted_dbm {table} {
    global flo fbb
    set time [tone::column $table time]
    set voltage [tone::column $table vrf]
    set step [expr {([lindex $time end] - [lindex $time 0]) / ([llength $time] - 1)}]
    set span [expr {[lindex $time end] - [lindex $time 0]}]
    if {abs($span * $fbb - 0.5) > 0.01} {
        error [format "tone record spans %.4g s, not half a baseband period" $span]
    }
    set samples {}
    for {set index 0} {$index < [llength $voltage] - 1} {incr index 4} {
        lappend samples [lindex $voltage $index]
    }
    set lines [list [expr {$flo + $fbb}] [expr {$flo - $fbb}] $flo [expr {$flo - 3 * $fbb}] \
        [expr {$flo + 3 * $fbb}] [expr {3 * $flo - $fbb}] [expr {2 * $flo}]]
    lassign [lindex [tone::fit_lines $samples [expr {4 * $step}] $lines] 0] re im
    return [tone::dbm [expr {hypot($re, $im)}]]
}

# settings: units g1 g2 g4
set settings {
    1 0 0 0
    2 1 0 0
    4 1 1 0
    8 1 1 1
}

cd $folder
set power {}
if {[catch {
    set tones {}
    foreach {units g1 g2 g4} $settings {
        dict set tones $units [launch gain_$units [deck $template $units $g1 $g2 $g4]]
    }
    run_blocks
    dict for {units channel} $tones {
        finish gain_$units $channel
        dict set power $units [wanted_dbm [tone::read_table [file join $folder gain_$units.dat]]]
    }
} message]} {
    fail $message
}
if {[catch parameters message]} {
    fail "parameters: $message"
}
if {[catch run_model message]} {
    fail "model: $message"
}

foreach units {1 2 4 8} {
    puts [format "usb_%d_dbm = %.4f" $units [dict get $power $units]]
}
puts [format "step_1_2_db = %.4f" [expr {[dict get $power 2] - [dict get $power 1]}]]
puts [format "step_2_4_db = %.4f" [expr {[dict get $power 4] - [dict get $power 2]}]]
puts [format "step_4_8_db = %.4f" [expr {[dict get $power 8] - [dict get $power 4]}]]
puts [format "range_db = %.4f" [expr {[dict get $power 8] - [dict get $power 1]}]]

set worst 0.0
foreach units {1 2 4 8} {
    set error [expr {[dict get $model model_usb_${units}_dbm] - [dict get $power $units]}]
    puts [format "model_error_%d_db = %.4f" $units $error]
    set worst [expr {max($worst, abs($error))}]
}
puts [format "model_error_db = %.4f" $worst]
dict for {name value} $model {
    puts [format "%s = %.4f" $name $value]
}
dict for {name value} $network {
    puts [format "%s = %.4f" $name $value]
}
foreach key $params::keys {
    puts [format "param_%s = %.6g" $key [dict get $values $key]]
}
