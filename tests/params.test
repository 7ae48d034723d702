package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl params.tcl]
set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc polar {magnitude degrees} {
    global pi
    set angle [expr {$degrees * $pi / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# large-signal curve

test fit-1 {a fifth-order curve is found again exactly} -body {
    set voltages {}
    set currents {}
    for {set n -30} {$n <= 30} {incr n} {
        set v [expr {$n * 0.005}]
        lappend voltages $v
        lappend currents [expr {0.0125 * ($v - 0.3 * $v ** 3 + 2.0 * $v ** 5)}]
    }
    lassign [params::fit_odd $voltages $currents] g c3 c5
    list [near $g 0.0125 1e-12] [near $c3 -0.3 1e-8] [near $c5 2.0 1e-6]
} -result {1 1 1}

test fit-2 {a linear curve has no odd terms} -body {
    lassign [params::fit_odd {0.05 0.1 0.15} {0.001 0.002 0.003}] g c3 c5
    list [near $g 0.02 1e-12] [near $c3 0.0 1e-9] [near $c5 0.0 1e-7]
} -result {1 1 1}

test fit-3 {too few points fail} -body {
    params::fit_odd {0.1 0.2} {1 2}
} -returnCodes error -result {curve fit needs at least three points and as many currents as voltages}

test odd-1 {an even part and an offset drop out} -body {
    set voltages {-0.1 -0.05 0 0.05 0.1 0.15 -0.15}
    set currents {}
    foreach v $voltages {
        lappend currents [expr {1e-3 + 0.01 * $v + 0.2 * $v * $v}]
    }
    set result {}
    foreach {v i} [params::odd_part $voltages $currents] {
        lappend result [format %.2f $v] [format %.6f $i]
    }
    set result
} -result {0.05 0.000500 0.10 0.001000 0.15 0.001500}

test odd-2 {a point without its twin fails} -body {
    params::odd_part {-0.1 0.05 0.1 0.15} {0 0 0 0}
} -returnCodes error -result {curve has no point at -0.050000 V to pair with 0.050000 V}

test interpolate-1 {between two points} -body {
    format %.9f [params::interpolate {0.0 0.0 0.1 1.0 0.2 3.0} 0.15]
} -result 2.000000000

test interpolate-2 {outside the curve fails} -body {
    params::interpolate {0.0 0.0 0.1 1.0} 0.2
} -returnCodes error -result {0.2 lies outside the curve}

# segments and switching

test segments-1 {each segment is the rise from the setting before} -body {
    set result {}
    dict for {key value} [params::segments {1 1.5e-3 2 3.0e-3 4 6.2e-3 8 12.5e-3}] {
        lappend result $key [format %.2e $value]
    }
    set result
} -result {gm_seg0_s 1.50e-03 gm_seg1_s 1.50e-03 gm_seg2_s 3.20e-03 gm_seg4_s 6.30e-03}

test segments-2 {a missing setting fails} -body {
    params::segments {1 1 2 2 4 4}
} -returnCodes error -result {no transconductance at 8 units}

test switching-1 {ideal switching, a rotated reference, leakage and a lagging Q} -body {
    # conversion 1.2 mA at 30 degrees, Q path 2 % up and 1.5 degrees late,
    # leakage 10 uA at 30 + 45 degrees
    set conversion [polar 1.2e-3 30.0]
    set leak [polar 1e-5 75.0]
    set plus_i [params::cadd $leak $conversion]
    set minus_i [params::csub $leak $conversion]
    set plus_q [params::cadd $leak [polar [expr {1.02 * 1.2e-3}] [expr {30.0 + 90.0 - 1.5}]]]
    set result [params::switching $plus_i $minus_i $plus_q [expr {1.2e-3 * $pi / 4.0}]]
    list [near [dict get $result switch_a1] [expr {4.0 / $pi}] 1e-9] \
        [near [dict get $result q_gain_ratio] 1.02 1e-9] \
        [near [dict get $result quad_error_deg] 1.5 1e-9] \
        [near [dict get $result leak_re_a] [expr {1e-5 * cos($pi / 4.0)}] 1e-12] \
        [near [dict get $result leak_im_a] [expr {1e-5 * sin($pi / 4.0)}] 1e-12]
} -result {1 1 1 1 1}

test switching-2 {a Q path in the wrong quadrant fails} -body {
    params::switching {1e-3 0} {-1e-3 0} {0 -1e-3} 1e-3
} -returnCodes error -result {the Q path's conversion lies 180.0 degrees from its quadrature}

# parameter file

test file-1 {every key is written once in order} -setup {
    set path [file join [tcltest::temporaryDirectory] params_file_1.params]
} -body {
    set values {}
    set n 0
    foreach key $params::keys {
        dict set values $key [incr n]
    }
    params::write_file $path $values "first line\nsecond line"
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lrange $lines 0 2] [llength $lines]
} -cleanup {
    file delete $path
} -result [list {{# first line} {# second line} {gm_seg0_s = 1}} [expr {[llength $params::keys] + 2}]]

test file-2 {a missing key fails} -body {
    params::write_file [file join [tcltest::temporaryDirectory] params_file_2.params] {gm_seg0_s 1} ""
} -returnCodes error -result {parameter gm_seg1_s has no value}

test file-3 {a value that is not a number fails} -body {
    set values {}
    foreach key $params::keys {
        dict set values $key 1.0
    }
    dict set values c3_per_v2 nan
    params::write_file [file join [tcltest::temporaryDirectory] params_file_3.params] $values ""
} -returnCodes error -result {parameter c3_per_v2 = 'nan' is not a finite number}

# bench copies

test copy-1 {a frozen copy at two units with a held net} -body {
    set design [dict create flo 2e9 subckt upconverter \
        ports {vdd vddhv gnd en g1 g2 g4 bbip bbin bbqp bbqn loip loin loqp loqn outp outn vcm}]
    set lines [params::copy_lines $design a -units 2 -lo {1 0} -ac {0.5 -0.5 0 0} -held {xcasc.vpump 2.44}]
    list [lsearch -inline $lines {vg1_a *}] [lsearch -inline $lines {vg2_a *}] \
        [lsearch -inline $lines {vin_a *}] [lsearch -inline $lines {vloip_a *}] \
        [lsearch -inline $lines {vheld_*}]
} -result {{vg1_a g1x_a 0 {vdd}} {vg2_a g2x_a 0 0} {vin_a sin_a cm_a dc 0 ac 0.5 180} {vloip_a nloip_a 0 dc {vdd}} {vheld_xcasc_vpump_a xa.xcasc.vpump 0 dc 2.44}}

test copy-3 {a driven copy sends a differential sine in through the probes} -body {
    set design [dict create flo 2e9 subckt upconverter \
        ports {vdd vddhv gnd en g1 g2 g4 bbip bbin bbqp bbqn loip loin loqp loqn outp outn vcm}]
    set lines [params::copy_lines $design y4 -units 4 -lo run -output drive -drive {0.35 2.03125e9}]
    list [lsearch -inline $lines {vdrvp_y4 *}] [lsearch -inline $lines {vdrvn_y4 *}] \
        [lsearch -inline $lines {vprobep_y4 *}] [lsearch -inline $lines {xbal_*}]
} -result {{vdrvp_y4 drvp_y4 hvs_y4 sin(0 0.175 2.03125e9)} {vdrvn_y4 drvn_y4 hvs_y4 sin(0 -0.175 2.03125e9)} {vprobep_y4 drvp_y4 outp_y4 0} {}}

test copy-4 {a driven copy without its drive fails} -body {
    params::copy_lines {flo 2e9 subckt upconverter ports {}} a -output drive
} -returnCodes error -result {a driven output needs -drive {peak freq}}

test copy-5 {an output that does not exist fails} -body {
    params::copy_lines {flo 2e9 subckt upconverter ports {}} a -output open
} -returnCodes error -result {no output 'open'}

test copy-6 {the LO detector's nodes are held in a block copy and start at vdd in a copy that stops its LO} -body {
    set design [dict create flo 2e9 subckt upconverter detector {xlodet.hip xlodet.lqn} \
        ports {vdd vddhv gnd en g1 g2 g4 bbip bbin bbqp bbqn loip loin loqp loqn outp outn vcm}]
    list [lsearch -all -inline [params::copy_lines $design f -lo {1 0}] {vhold_*}] \
        [llength [lsearch -all -inline [params::copy_lines $design r -lo run] {vhold_*}]] \
        [lsearch -all -inline [params::copy_lines $design s -lo run -detector start] {.ic *}]
} -result {{{vhold_xlodet_hip_f xf.xlodet.hip 0 dc {vdd}} {vhold_xlodet_lqn_f xf.xlodet.lqn 0 dc {vdd}}} 2 {{.ic v(xs.xlodet.hip)={vdd}} {.ic v(xs.xlodet.lqn)={vdd}}}}

test copy-7 {an unknown detector option fails} -body {
    params::copy_lines {flo 2e9 subckt upconverter ports {}} a -detector off
} -returnCodes error -result {no detector option 'off'}

test copy-2 {a setting that does not exist fails} -body {
    params::copy_lines {flo 2e9 subckt upconverter ports {}} a -units 3
} -returnCodes error -result {no setting of 3 units}

cleanupTests
