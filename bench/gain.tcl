# Gain steps: the tone bench at 1, 2, 4 and 8 active units

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl tone.tcl]

proc fail {message} {
    puts stderr "gain: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)

set handle [open [file join $root bench tone.sp]]
set template [read $handle]
close $handle

# segment enables for each setting: units g1 g2 g4
set settings {
    1 0 0 0
    2 1 0 0
    4 1 1 0
    8 1 1 1
}

# Each deck is the tone bench with its enables set and its own data file.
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
        append text $line \n
    }
    if {$found != 4} {
        error "the tone bench no longer has the enable sources and data file that this bench edits"
    }
    return $text
}

# The four settings run as four ngspice processes at once, one thread each.
proc launch {folder units text} {
    set path [file join $folder gain_$units.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set log [file join $folder gain_$units.log]
    return [open [list |ngspice -b -o $log $path 2>@1] r]
}

proc finish {folder units channel} {
    read $channel
    if {[catch {close $channel} message]} {
        error "ngspice failed at $units units: $message"
    }
    set log [file join $folder gain_$units.log]
    set handle [open $log]
    set output [read $handle]
    close $handle
    foreach pattern {{(?n)^Error} {(?n)^ERROR} {Transient op finished} {timestep too small}} {
        if {[regexp $pattern $output]} {
            error "ngspice log at $units units matches '$pattern', see $log"
        }
    }
    return [tone::figures [tone::read_table [file join $folder gain_$units.dat]]]
}

cd $folder
set power {}
if {[catch {
    set running {}
    foreach {units g1 g2 g4} $settings {
        dict set running $units [launch $folder $units [deck $template $units $g1 $g2 $g4]]
    }
    dict for {units channel} $running {
        set figures [finish $folder $units $channel]
        dict set power $units [dict get $figures usb_dbm]
    }
} message]} {
    fail $message
}

foreach units {1 2 4 8} {
    puts [format "usb_%d_dbm = %.4f" $units [dict get $power $units]]
}
puts [format "step_1_2_db = %.4f" [expr {[dict get $power 2] - [dict get $power 1]}]]
puts [format "step_2_4_db = %.4f" [expr {[dict get $power 4] - [dict get $power 2]}]]
puts [format "step_4_8_db = %.4f" [expr {[dict get $power 8] - [dict get $power 4]}]]
puts [format "range_db = %.4f" [expr {[dict get $power 8] - [dict get $power 1]}]]
