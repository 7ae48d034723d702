package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model run.tcl]
set cases [file join $here cases]
set bench [file join $root build model upconverter_tb]
set pi [expr {acos(-1.0)}]
set a1 1.2732395447

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figures {name args} {
    global bench cases
    model::measure $bench +params=[file join $cases $name.params] {*}$args
}

# Runs shared by several tests keep a failure for each test to report.
proc shared {name args} {
    if {[catch {figures $name {*}$args} result]} {
        return [dict create error $result]
    }
    return $result
}

proc figure {figures name} {
    if {[dict exists $figures error]} {
        error [dict get $figures error]
    }
    lindex [model::require $figures [list $name]] 0
}

# Bench run that must fail; returns {failed matched}
proc fails {pattern args} {
    global bench
    lassign [model::run $bench {*}$args] status output
    list [expr {$status != 0}] [string match $pattern $output]
}

# Line power at 50 ohm of a peak amplitude
proc dbm {amplitude} {
    expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}
}

test build-1 {the testbench is built} -body {
    file executable $bench
} -result 1

# exact power, no impairment: A = zt a1 G 0.2

set clean [shared model_clean +run=settings]
set clean_zt {1 90.0 2 88.0 4 87.0 8 86.0}
set clean_gain {1 1.5625e-3 2 3.125e-3 4 6.25e-3 8 12.5e-3}

test power-1 {each setting gives its exact power} -body {
    set errors {}
    foreach units {1 2 4 8} {
        set expected [dbm [expr {[dict get $clean_zt $units] * $a1 * [dict get $clean_gain $units] * 0.2}]]
        set measured [figure $clean model_usb_${units}_dbm]
        if {![near $measured $expected 1e-5]} {
            lappend errors "$units units: $measured against $expected"
        }
    }
    set errors
} -result {}

test power-2 {8 units into 86 ohm read -1.25 dBm} -body {
    format %.2f [figure $clean model_usb_8_dbm]
} -result -1.25

test power-3 {steps follow the load of each setting} -body {
    list [format %.5f [figure $clean model_step_1_2_db]] [format %.5f [figure $clean model_step_4_8_db]] \
        [format %.5f [figure $clean model_range_db]]
} -result [list [format %.5f [expr {20 * log10(2 * 88.0 / 90.0)}]] \
    [format %.5f [expr {20 * log10(2 * 86.0 / 87.0)}]] [format %.5f [expr {20 * log10(8 * 86.0 / 90.0)}]]]

test power-4 {no impairment leaves the image, LO and counter-IM bins empty} -body {
    list [figure $clean model_image_dbc] [figure $clean model_lo_dbc] [figure $clean model_cim3_dbc]
} -result {-300 -300 -300}

# image and leakage of a known size

set impaired [shared model_impaired +run=settings]

# c = (1 + eps) e^(-j phi), alpha = (1 + c) / 2, beta = (1 - c) / 2
proc balance {eps phi_deg} {
    global pi
    set phi [expr {$phi_deg * $pi / 180.0}]
    set c_re [expr {(1.0 + $eps) * cos($phi)}]
    set c_im [expr {-(1.0 + $eps) * sin($phi)}]
    list [expr {hypot(1.0 + $c_re, $c_im) / 2.0}] [expr {hypot(1.0 - $c_re, -$c_im) / 2.0}]
}

test image-1 {5 % and 3 degrees give 20 log10(|beta| / |alpha|) at LO - fbb} -body {
    lassign [balance 0.05 3.0] alpha beta
    set expected [expr {20.0 * log10($beta / $alpha)}]
    list [near [figure $impaired model_image_dbc] $expected 1e-4] [format %.2f $expected]
} -result {1 -28.93}

test image-2 {the wanted line carries |alpha|} -body {
    lassign [balance 0.05 3.0] alpha beta
    near [figure $impaired model_usb_8_dbm] [dbm [expr {86.0 * $a1 * 12.5e-3 * 0.2 * $alpha}]] 1e-5
} -result 1

test image-3 {a balanced tone gives the same image at every setting} -body {
    lassign [balance 0.05 3.0] alpha beta
    set figures [figures model_impaired +run=units +units=1,3]
    set expected [expr {20.0 * log10($beta / $alpha)}]
    list [near [figure $figures model_image_1_dbc] $expected 1e-4] [near [figure $figures model_image_3_dbc] $expected 1e-4]
} -result {1 1}

test leak-1 {leakage of 1e-5 - j 2e-5 A at 8 units} -body {
    lassign [balance 0.05 3.0] alpha beta
    set carrier [expr {86.0 * $a1 * 12.5e-3 * 0.2 * $alpha}]
    near [figure $impaired model_lo_dbc] [expr {20.0 * log10(86.0 * hypot(1e-5, -2e-5) / $carrier)}] 1e-4
} -result 1

test leak-2 {leakage is fixed in amperes, so it rises by the gain step against the carrier} -body {
    set figures [figures model_impaired +run=units +units=4,8]
    format %.4f [expr {[figure $figures model_lo_4_dbc] - [figure $figures model_lo_8_dbc]}]
} -result [format %.4f [expr {20 * log10(12.5 / 6.25)}]]

# compression point: c3 = -(1 - 10^(-1/20)) 4 / (3 A1^2) with A1 = 0.17 V

set compression [shared model_compression +run=sweep]

test compression-1 {the 1 dB point comes back at 0.17 V within 1 %} -body {
    set found [figure $compression model_p1db_input_v]
    list [near $found 0.17 0.0017] [format %.4f $found]
} -result {1 0.1700}

test compression-2 {output at the 1 dB point is 1 dB under the linear line} -body {
    set expected [dbm [expr {86.0 * $a1 * 12.5e-3 * 0.17 * pow(10.0, -1.0 / 20.0)}]]
    near [figure $compression model_p1db_output_dbm] $expected 0.01
} -result 1

test compression-3 {counter-IM at full scale is (c3 A^2 / 4) / (1 + 3 c3 A^2 / 4) at LO - 3 fbb} -body {
    set c3 -5.017257756228577
    set expected [expr {20.0 * log10(abs($c3) * 0.04 / 4.0 / (1.0 + 0.75 * $c3 * 0.04))}]
    list [near [figure $compression model_cim3_fullscale_dbc] $expected 1e-4] [format %.2f $expected]
} -result {1 -24.57}

test compression-4 {the sweep holds -20 to +3 dB in 0.5 dB steps} -body {
    figure $compression model_sweep_levels
} -result 47

test compression-5 {the sweep table is written and labelled} -body {
    set table [file join [temporaryDirectory] sweep.dat]
    figures model_compression +run=sweep +out=$table
    lassign [model::read_table $table] names rows
    set channel [open $table r]
    set first [gets $channel]
    close $channel
    list [string match "# model result*" $first] $names [llength $rows] [lindex $rows 40 0]
} -cleanup {
    file delete -force $table
} -result {1 {level_dbfs amplitude_v usb_dbm compression_db cim3_dbc} 47 0.000}

test compression-6 {expansion has no 1 dB point, which fails} -body {
    set path [file join [temporaryDirectory] expansion.params]
    set channel [open [file join $cases model_clean.params] r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [regsub {c3_per_v2 = 0.0} $text {c3_per_v2 = 0.3}]
    close $channel
    fails {*no 1 dB compression point*} +params=$path +run=sweep
} -cleanup {
    file delete -force $path
} -result {1 1}

# unequal segments and settings in either order

set steps [shared model_steps +run=settings]
set steps_gain {1 1.0e-3 2 2.5e-3 3 3.5e-3 4 5.0e-3 5 7.0e-3 6 8.5e-3 7 9.5e-3 8 11.0e-3}

proc steps_zt {units} {
    set table {1 100.0 2 95.0 4 90.0 8 80.0}
    if {[dict exists $table $units]} {
        return [dict get $table $units]
    }
    set low [expr {$units < 4 ? 2 : 4}]
    set high [expr {2 * $low}]
    set zt_low [dict get $table $low]
    set zt_high [dict get $table $high]
    expr {$zt_low + ($zt_high - $zt_low) * log(double($units) / $low) / log(2.0)}
}

proc steps_dbm {units} {
    global a1 steps_gain
    dbm [expr {[steps_zt $units] * $a1 * [dict get $steps_gain $units] * 0.2}]
}

test steps-1 {unequal segments give their own steps} -body {
    set errors {}
    foreach {name low high} {model_step_1_2_db 1 2 model_step_2_4_db 2 4 model_step_4_8_db 4 8 model_range_db 1 8} {
        set expected [expr {[steps_dbm $high] - [steps_dbm $low]}]
        if {![near [figure $steps $name] $expected 1e-5]} {
            lappend errors "$name: [figure $steps $name] against $expected"
        }
    }
    set errors
} -result {}

test steps-2 {g1 then g4 and g4 then g1 give the same figures} -body {
    set forward [figures model_steps +run=units +units=2,5]
    set backward [figures model_steps +run=units +units=5,2]
    set same 1
    dict for {name value} $forward {
        if {$value != [dict get $backward $name]} {
            set same 0
        }
    }
    list $same [dict size $forward] [dict size $backward]
} -result {1 8 8}

test steps-3 {g1 alone and g4 alone against the hand figures} -body {
    set figures [figures model_steps +run=units +units=5,2]
    list [near [figure $figures model_usb_2_dbm] [steps_dbm 2] 1e-5] \
        [near [figure $figures model_usb_5_dbm] [steps_dbm 5] 1e-5]
} -result {1 1}

test steps-4 {3, 6 and 7 units take zt linear in the log of the count} -body {
    set figures [figures model_steps +run=units +units=7,3,6]
    set errors {}
    foreach units {3 6 7} {
        if {![near [figure $figures model_usb_${units}_dbm] [steps_dbm $units] 1e-5]} {
            lappend errors "$units units: [figure $figures model_usb_${units}_dbm] against [steps_dbm $units]"
        }
    }
    set errors
} -result {}

test steps-5 {a unit count out of range fails} -body {
    fails {*'9' is not a unit count*} +params=[file join $cases model_steps.params] +run=units +units=2,9
} -result {1 1}

test steps-6 {a count given twice fails} -body {
    fails {*2 appears twice*} +params=[file join $cases model_steps.params] +run=units +units=2,5,2
} -result {1 1}

# parameter file faults

test file-1 {a missing parameter file fails naming its path} -body {
    fails {*no_such_model.params: cannot open*} +params=[file join $cases no_such_model.params] +run=settings
} -result {1 1}

test file-2 {a missing key fails naming it} -body {
    fails {*model_missing_key.params: key zt_rx_ohm missing*} +params=[file join $cases model_missing_key.params] +run=settings
} -result {1 1}

test file-3 {an unknown key fails naming it} -body {
    fails {*model_unknown_key.params line 21: unknown key 'zt_16_ohm'*} +params=[file join $cases model_unknown_key.params] +run=settings
} -result {1 1}

test file-4 {a garbled value fails naming its key} -body {
    fails {*model_garbled.params line 4: key gm_seg2_s: '3.125e-3x' is not a number*} +params=[file join $cases model_garbled.params] +run=settings
} -result {1 1}

test file-5 {a key given twice fails} -body {
    fails {*model_duplicate.params line 21: key load_ohm given twice*} +params=[file join $cases model_duplicate.params] +run=settings
} -result {1 1}

test file-6 {no parameter file fails} -body {
    fails {*no +params=FILE given*} +run=settings
} -result {1 1}

test file-7 {an unknown run fails} -body {
    fails {*+run=tone: expected settings, units, sweep or spectrum*} +params=[file join $cases model_clean.params] +run=tone
} -result {1 1}

test file-8 {a garbled sweep step fails} -body {
    fails {*+step_db=half is not a number*} +params=[file join $cases model_clean.params] +run=sweep +step_db=half
} -result {1 1}

# noise floor: 10 log10(2 S_v / A^2) with S_v = noise_a2_hz zt_rx^2

set density_v2_hz [expr {1e-21 * 74.7 * 74.7}]

test noise-1 {the floor in dBc/Hz follows from the parameters} -body {
    set carrier [expr {86.0 * $a1 * 12.5e-3 * 0.2}]
    set expected [expr {10.0 * log10(2.0 * $density_v2_hz / ($carrier * $carrier))}]
    list [near [figure $clean model_noise_dbc_hz] $expected 1e-4] [format %.1f $expected]
} -result {1 -158.3}

set spectrum [shared model_clean +run=spectrum +samples=262144 +segment=16384 +seed=7]
set quiet [shared model_clean +run=spectrum +samples=262144 +segment=16384 +seed=0]

test noise-2 {a spectrum run with noise on measures the floor within 0.5 dB} -body {
    set expected [expr {10.0 * log10($density_v2_hz / 50.0 / 1e-3)}]
    list [near [figure $spectrum model_floor_dbm_hz] $expected 0.5] [format %.2f $expected] \
        [near [figure $spectrum model_floor_set_dbm_hz] $expected 1e-4]
} -result {1 -159.52 1}

test noise-3 {seed 0 turns the noise off} -body {
    expr {[figure $quiet model_floor_dbm_hz] < [figure $spectrum model_floor_dbm_hz] - 30.0}
} -result 1

test noise-4 {the same seed gives the same record} -body {
    set again [figures model_clean +run=spectrum +samples=262144 +segment=16384 +seed=7]
    expr {[figure $again model_floor_dbm_hz] == [figure $spectrum model_floor_dbm_hz]}
} -result 1

# spectrum measurement

test spectrum-1 {the averaged spectrum holds the record's power} -body {
    near [figure $spectrum model_total_dbm] [figure $spectrum model_mean_dbm] 0.02
} -result 1

test spectrum-2 {with noise alone the adjacent channels read the floor over 30 kHz} -body {
    set expected [expr {[figure $spectrum model_floor_dbc_hz] + 10.0 * log10(30e3)}]
    set errors {}
    foreach name {model_acpr_885k_lower_dbc model_acpr_885k_upper_dbc model_acpr_1980k_lower_dbc model_acpr_1980k_upper_dbc} {
        if {![near [figure $spectrum $name] $expected 0.5]} {
            lappend errors "$name: [figure $spectrum $name] against $expected"
        }
    }
    set errors
} -result {}

test spectrum-3 {one sample in 10^4 lies beyond full scale} -body {
    list [near [figure $spectrum model_baseband_over_fraction] 1e-4 2e-6] \
        [expr {[figure $spectrum model_baseband_peak_v] > 0.2}]
} -result {1 1}

test spectrum-4 {counter-IM raises the adjacent channel above the filter and noise} -body {
    set typical [figures model_typical +run=spectrum +samples=262144 +segment=16384 +seed=7]
    expr {[figure $typical model_acpr_885k_lower_dbc] > [figure $spectrum model_acpr_885k_lower_dbc] + 20.0}
} -result 1

test spectrum-5 {a segment that is not a power of two fails} -body {
    fails {*+segment=10000 is not a power of two*} +params=[file join $cases model_clean.params] +run=spectrum +segment=10000
} -result {1 1}

# figure readers and the linearity record

test reader-1 {a figure printed twice fails} -body {
    model::figures "model_lo_dbc = -37\nmodel_lo_dbc = -36"
} -returnCodes error -result {figure model_lo_dbc printed twice}

test reader-2 {a figure that is not finite fails} -body {
    model::figures "model_lo_dbc = nan"
} -returnCodes error -result {figure model_lo_dbc: 'nan' is not a finite number}

test reader-3 {a missing figure fails} -body {
    figure [model::figures "model_lo_dbc = -37"] model_image_dbc
} -returnCodes error -result {figure model_image_dbc missing}

test reader-4 {a garbled transistor point fails} -body {
    model::read_figures [file join $cases model_point_garbled.txt]
} -returnCodes error -match glob -result {*model_point_garbled.txt line 3: not a name = number line*}

set linearity [file join $root model linearity.tcl]

test linearity-1 {the record finds the 1 dB point inside the sweep and sets the transistor point beside it} -body {
    set directory [file join [temporaryDirectory] linearity]
    set output [exec tclsh $linearity $bench [file join $cases model_compression.params] $directory \
        [file join $cases model_point.txt]]
    list [file exists [file join $directory linearity.txt]] \
        [regexp {Input 1 dB compression point: -1.41 dB of full scale, 0.1700 V differential peak \(inside the swept range\)} $output] \
        [regexp {Transistor point \([^)]*\): -1.18 dBm, counter-IM -50.30 dBc} $output] \
        [string match "Model result:*" $output]
} -cleanup {
    file delete -force $directory
} -result {1 1 1 1}

test linearity-2 {a garbled transistor point stops the record} -body {
    set directory [file join [temporaryDirectory] linearity]
    catch {exec tclsh $linearity $bench [file join $cases model_compression.params] $directory \
        [file join $cases model_point_garbled.txt]} message
    string match "*not a name = number line*" $message
} -cleanup {
    file delete -force $directory
} -result 1

cleanupTests
