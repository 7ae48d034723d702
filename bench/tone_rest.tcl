# The tone bench started from rest: bench/tone.sp without its .ic on vpump,
# without the sources that hold the LO detector's nodes and without its
# 20 ns of settling, over 24 baseband periods (768 ns) from
# the operating point with the LO and the tone starting at t = 0. The tone
# figures are taken over each baseband period in turn, and the bench prints
# those of the last period and, for each figure, the end of the first period
# from which every later period stays within its tolerance of the last:
# 0.05 dB for the output power, 1 % of supply, and 0.5 dB for the dBc
# figures, or under -60 dBc in both periods, because the nominal circuit's
# image and LO lines sit near -120 and -63 dBc, where a period's figure
# wanders by more than 0.5 dB.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl blocks.tcl]

proc fail {message} {
    puts stderr "tone_rest: $message"
    exit 1
}

bench_environment tone_rest

set periods 24
set handle [open [file join $root bench tone.sp]]
set template [read $handle]
close $handle

# The tone deck with the edits above; every edited line must be found.
proc rest_deck {template} {
    global env periods
    set text "Up-converter tone from rest\n"
    append text ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    set found 0
    set detector 0
    foreach line [lrange [split $template \n] 1 end] {
        if {[regexp {^\.ic v\(xdut\.xcasc\.vpump\)} $line]} {
            incr found
            continue
        }
        if {[regexp {^vhold_\w+ xdut\.xlodet\.} $line]} {
            incr detector
            continue
        }
        if {[regexp {^\.param flo=.* trec=\{1/fbb\} tsettle=20n$} $line]} {
            set line [regsub {trec=\{1/fbb\} tsettle=20n} $line "trec={$periods/fbb} tsettle=0"]
            incr found
        }
        if {[regexp {^\.tran 1p } $line]} {
            set line [regsub {^\.tran 1p } $line ".tran 5p "]
            incr found
        }
        if {[regexp {^wrdata tone\.dat } $line]} {
            set line [regsub {tone\.dat} $line tone_rest.dat]
            incr found
        }
        append text $line \n
    }
    if {$found != 4 || $detector == 0} {
        error "the tone bench no longer has the .ic, detector holds, settling, step and data file that this bench edits"
    }
    return $text
}

cd $folder
if {[catch {
    finish tone_rest [launch tone_rest [rest_deck $template]]
    set table [tone::read_table [file join $folder tone_rest.dat]]
} message]} {
    fail $message
}

# figures of each baseband period, on the 5 ps grid of the record
set time [tone::column $table time]
set step [expr {([lindex $time end] - [lindex $time 0]) / ([llength $time] - 1)}]
set per [expr {round(1.0 / $fbb / $step)}]
if {abs($per * $step * $fbb - 1.0) > 1e-6 || [llength $time] < $periods * $per} {
    fail [format "record of %d samples at %.4g s does not hold %d baseband periods" [llength $time] $step $periods]
}
set names [dict get $table names]
set rows {}
for {set k 0} {$k < $periods} {incr k} {
    set first [expr {$k * $per}]
    set last [expr {$first + $per - 1}]
    set columns [dict create]
    foreach name $names {
        dict set columns $name [lrange [tone::column $table $name] $first $last]
    }
    if {[catch {tone::figures [dict create names $names columns $columns rows $per]} figures]} {
        fail "period $k: $figures"
    }
    lappend rows $figures
}

set tolerances {usb_dbm 0.05 image_dbc 0.5 lo_dbc 0.5 cim3_dbc 0.5 supply_mw 0.01}
set final [lindex $rows end]
foreach {name tolerance} $tolerances {
    set limit [expr {$name eq "supply_mw" ? $tolerance * [dict get $final $name] : $tolerance}]
    set settled $periods
    for {set k [expr {$periods - 1}]} {$k >= 0} {incr k -1} {
        set value [dict get [lindex $rows $k] $name]
        set both_low [expr {[string match *_dbc $name] && $value < -60 && [dict get $final $name] < -60}]
        if {abs($value - [dict get $final $name]) > $limit && !$both_low} {
            break
        }
        set settled $k
    }
    puts [format "rest_%s = %.4f" $name [dict get $final $name]]
    puts [format "rest_%s_ns = %.1f" $name [expr {($settled + 1) / $fbb * 1e9}]]
}
for {set k 0} {$k < $periods} {incr k} {
    puts [format "period_%02d_usb_dbm = %.4f" $k [dict get [lindex $rows $k] usb_dbm]]
}
