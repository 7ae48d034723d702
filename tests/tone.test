package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl tone.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1.0)}]

# Synthetic tone table. lines maps frequency to {amplitude phase} of vrf;
# the other columns are set by options.
proc write_tone {path lines args} {
    global pi
    set options [dict merge {
        -step 1e-12 -rows 32001 -start 10e-9
        -vdd 1.2 -ivdd 0.03 -vddhv 1.5 -ivddhv 0.02
        -iout 3.2e-3 -fout 2.03125e9 -common 0.0
    } $args]
    dict with options {}
    set channel [open $path w]
    puts $channel " time vrf i_vdd i_vddhv v_vdd v_vddhv i_outp i_outn"
    for {set n 0} {$n < ${-rows}} {incr n} {
        set t [expr {$n * ${-step}}]
        set v 0.0
        dict for {freq line} $lines {
            lassign $line amplitude phase
            set v [expr {$v + $amplitude * cos(2.0 * $pi * $freq * $t + $phase)}]
        }
        set carrier [expr {cos(2.0 * $pi * ${-fout} * $t)}]
        set ip [expr {${-common} + ${-iout} * $carrier}]
        set in [expr {${-common} - ${-iout} * $carrier}]
        puts $channel [format "%.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e" \
            [expr {${-start} + $t}] $v ${-ivdd} ${-ivddhv} ${-vdd} ${-vddhv} $ip $in]
    }
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Lines of the usual record: fLO 2 GHz, fbb 31.25 MHz
set flo 2e9
set fbb 31.25e6
set usb [expr {$flo + $fbb}]
set lsb [expr {$flo - $fbb}]
set cim [expr {$flo - 3 * $fbb}]
set hd3 [expr {$flo + 3 * $fbb}]

# 0.25 V peak is -2.04 dBm in 50 ohm; image -30, LO -40, CIM3 -50, HD3 -60 dBc
set full [file join [temporaryDirectory] full.dat]
write_tone $full [dict create \
    $usb {0.25 0.3} $lsb {0.0079057 1.1} $flo {0.0025 -0.7} \
    $cim {0.00079057 2.0} $hd3 {0.00025 0.0}]
set coarse [file join [temporaryDirectory] coarse.dat]

# reader

test read-1 {columns are read by name} -body {
    set table [tone::read_table $full]
    list [dict get $table rows] [lrange [dict get $table names] 0 2]
} -result {32001 {time vrf i_vdd}}

test read-2 {missing file fails} -body {
    tone::read_table [file join $cases no_such_tone.dat]
} -returnCodes error -match glob -result {cannot read*}

test read-3 {a garbled number fails} -body {
    tone::read_table [file join $cases tone_garbled.dat]
} -returnCodes error -match glob -result {*line 4: '1.0e-1x' is not a finite number}

test read-4 {a short row fails} -body {
    tone::read_table [file join $cases tone_short_row.dat]
} -returnCodes error -match glob -result {*line 3: 7 fields, header has 8}

test read-5 {nan fails} -body {
    tone::read_table [file join $cases tone_nan.dat]
} -returnCodes error -match glob -result {*'nan' is not a finite number}

test read-6 {a table without a header fails} -body {
    tone::read_table [file join $cases tone_no_header.dat]
} -returnCodes error -result "[file join $cases tone_no_header.dat]: no header line of names"

test read-7 {an empty file fails} -body {
    tone::read_table [file join $cases tone_empty.dat]
} -returnCodes error -match glob -result {*is empty}

test read-8 {a missing column is named} -body {
    tone::column [tone::read_table [file join $cases tone_no_vrf.dat]] vrf
} -returnCodes error -match glob -result {no column vrf*}

# record length

test record-1 {closed record drops its end point} -body {
    set time {}
    for {set n 0} {$n <= 64} {incr n} {lappend time [expr {5e-9 + $n * 0.5e-9}]}
    tone::record $time 31.25e6
} -result {count 64 step 5e-10 periods 1}

test record-2 {open record keeps every sample} -body {
    set time {}
    for {set n 0} {$n < 64} {incr n} {lappend time [expr {$n * 0.5e-9}]}
    dict get [tone::record $time 31.25e6] count
} -result 64

test record-3 {two periods are accepted} -body {
    set time {}
    for {set n 0} {$n < 128} {incr n} {lappend time [expr {$n * 0.5e-9}]}
    dict get [tone::record $time 31.25e6] periods
} -result 2

test record-4 {a record two samples short fails} -body {
    set time {}
    for {set n 0} {$n < 62} {incr n} {lappend time [expr {$n * 0.5e-9}]}
    tone::record $time 31.25e6
} -returnCodes error -match glob -result {*not a whole number of baseband periods*}

test record-5 {half a period fails} -body {
    set time {}
    for {set n 0} {$n < 32} {incr n} {lappend time [expr {$n * 0.5e-9}]}
    tone::record $time 31.25e6
} -returnCodes error -match glob -result {*not a whole number*}

test record-6 {a gap in the time grid fails} -body {
    set time {}
    for {set n 0} {$n < 65} {incr n} {lappend time [expr {$n * 0.5e-9}]}
    tone::record [lreplace $time 10 10 [expr {10.4 * 0.5e-9}]] 31.25e6
} -returnCodes error -match glob -result {time grid is not uniform*}

# DFT

test dft-1 {peak amplitude and phase of a cosine on a bin} -body {
    set x {}
    for {set n 0} {$n < 100} {incr n} {lappend x [expr {0.3 * cos(2 * $pi * 7 * $n / 100.0 + 0.5)}]}
    lassign [tone::dft $x 1e-12 7e10] re im
    list [near [expr {hypot($re, $im)}] 0.3 1e-12] [near [expr {atan2($im, $re)}] 0.5 1e-9]
} -result {1 1}

test dft-2 {lines on other bins do not leak} -body {
    set x {}
    for {set n 0} {$n < 100} {incr n} {lappend x [expr {cos(2 * $pi * 8 * $n / 100.0) + 0.5}]}
    list [near [tone::amplitude $x 1e-12 7e10] 0 1e-12] [near [tone::amplitude $x 1e-12 0] 0.5 1e-12]
} -result {1 1}

test dft-3 {a frequency off the bins fails} -body {
    tone::amplitude [lrepeat 100 1.0] 1e-12 7.5e10
} -returnCodes error -match glob -result {*not on a bin*}

test fit-lines-1 {lines half a bin apart over half a period are found again} -body {
    # 16 ns of a record whose lines are 31.25 MHz apart, with a DC offset
    set x {}
    set step 10e-12
    for {set n 0} {$n < 1600} {incr n} {
        set t [expr {$n * $step}]
        lappend x [expr {0.02 + 0.3 * cos(2 * $pi * 2.03125e9 * $t + 0.4) \
            + 0.01 * cos(2 * $pi * 2.0e9 * $t - 1.0) + 0.003 * cos(2 * $pi * 1.96875e9 * $t)}]
    }
    set result {}
    foreach phasor [tone::fit_lines $x $step {2.03125e9 2.0e9 1.96875e9 1.90625e9}] {
        lassign $phasor re im
        lappend result [format %.6f [expr {hypot($re, $im)}]]
    }
    set result
} -result {0.300000 0.010000 0.003000 0.000000}

test fit-lines-2 {a line given twice makes the fit singular} -body {
    set x {}
    for {set n 0} {$n < 100} {incr n} {lappend x [expr {cos(0.1 * $n)}]}
    tone::fit_lines $x 1e-12 {1e9 1e9}
} -returnCodes error -result {line fit is singular: lines too close for the record}

test dft-4 {dBm of 1 V peak in 50 ohm} -body {
    format %.4f [tone::dbm 1.0]
} -result 10.0000

# figures on the full 1 ps record
set figures_full [tone::figures [tone::read_table $full]]

test figures-1 {every line of a known spectrum} -body {
    set figures $figures_full
    set result {}
    foreach {name expected} {usb_dbm -2.0412 image_dbc -30 lo_dbc -40 cim3_dbc -50 hd3_dbc -60} {
        lappend result $name [near [dict get $figures $name] $expected 0.01]
    }
    set result
} -result {usb_dbm 1 image_dbc 1 lo_dbc 1 cim3_dbc 1 hd3_dbc 1}

test figures-2 {supply power per rail and in all} -body {
    set figures $figures_full
    list [near [dict get $figures vdd_mw] 36 1e-6] [near [dict get $figures vddhv_mw] 30 1e-6] \
        [near [dict get $figures supply_mw] 66 1e-6]
} -result {1 1 1}

test figures-3 {output current is half the difference at the wanted line} -body {
    set figures $figures_full
    near [dict get $figures iout_ma] 3.2 1e-6
} -result 1

# shorter records on a 20 ps grid for the cases below
test figures-4 {a wanted line below the LO reads as a strong image} -body {
    write_tone $coarse [dict create $lsb {0.25 0} $usb {0.025 0}] -step 20e-12 -rows 1600
    set figures [tone::figures [tone::read_table $coarse]]
    list [near [dict get $figures image_dbc] 20 0.01] [near [dict get $figures usb_dbm] -22.0412 0.01]
} -result {1 1}

test figures-5 {CIM3 and HD3 are told apart} -body {
    write_tone $coarse [dict create $usb {0.25 0} $cim {0.025 0} $hd3 {0.0025 0}] -step 20e-12 -rows 1600
    set figures [tone::figures [tone::read_table $coarse]]
    list [near [dict get $figures cim3_dbc] -20 0.01] [near [dict get $figures hd3_dbc] -40 0.01]
} -result {1 1}

test figures-6 {common-mode output current is not counted} -body {
    write_tone $coarse [dict create $usb {0.25 0} $lsb {0.01 0}] -step 20e-12 -rows 1600 \
        -iout 1e-3 -common 5e-3
    near [dict get [tone::figures [tone::read_table $coarse]] iout_ma] 1.0 1e-6
} -result 1

test figures-7 {a supply current of the wrong sign fails} -body {
    write_tone $coarse [dict create $usb {0.25 0}] -step 20e-12 -rows 1600 -ivddhv -0.02
    tone::figures [tone::read_table $coarse]
} -returnCodes error -match glob -result {vddhv delivers*}

test figures-8 {a record that is not a whole period fails} -body {
    write_tone $coarse [dict create $usb {0.25 0}] -step 20e-12 -rows 1500
    tone::figures [tone::read_table $coarse]
} -returnCodes error -match glob -result {*not a whole number of baseband periods*}

test figures-9 {another LO frequency moves every line} -body {
    # fLO 1 GHz, ratio 32: the same samples hold the lines at 1 GHz +- 31.25 MHz
    set f1 [expr {1e9 + 31.25e6}]
    write_tone $coarse [dict create $f1 {0.1 0} [expr {1e9 - 31.25e6}] {0.001 0}] \
        -step 20e-12 -rows 1600 -fout $f1
    set figures [tone::figures [tone::read_table $coarse] -flo 1e9 -ratio 32]
    list [near [dict get $figures usb_dbm] -10 0.01] [near [dict get $figures image_dbc] -40 0.01]
} -result {1 1}

test figures-10 {an unknown option fails} -body {
    tone::figures [tone::read_table $coarse] -fbb 1e6
} -returnCodes error -result {unknown option -fbb}

# post script as signoff runs it

proc post {args} {
    global root
    set status [catch {exec tclsh [file join $root bench tone_post.tcl] {*}$args 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    list $code $output
}

test post-1 {the post script prints every figure} -body {
    lassign [post -file $full] code output
    list $code [regexp -all -line {^\w+ = -?[0-9.]+(e[-+]?[0-9]+)?$} $output]
} -result {0 9}

test post-2 {a garbled table prints no figure and fails} -body {
    lassign [post -file [file join $cases tone_garbled.dat]] code output
    list $code [regexp { = } $output]
} -result {1 0}

test post-3 {a missing table fails} -body {
    lassign [post -file [file join $cases no_such_tone.dat]] code output
    list $code [regexp { = } $output]
} -result {1 0}

test post-4 {no run folder and no file fails} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    lindex [post] 0
} -cleanup {
    array set env $saved
} -result 1

test post-5 {the run folder is where tone.dat is read} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [file join [temporaryDirectory] run]
    file mkdir $env(SIGNOFF_DIR)
    file copy -force $full [file join $env(SIGNOFF_DIR) tone.dat]
} -body {
    lassign [post] code output
    list $code [regexp -line {^usb_dbm = -2\.04} $output]
} -cleanup {
    file delete -force $env(SIGNOFF_DIR)
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result {0 1}

file delete $full $coarse
cleanupTests
