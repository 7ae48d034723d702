package require tcltest 2.5
namespace import tcltest::*

# The block runs' output admittance, on a known RC in place of the IP, run
# by ngspice through the same deck and reading as the gain bench's

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root tcl blocks.tcl]
source [file join $root model run.tcl]
set model_bench [file join $root build model upconverter_tb]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set env(SIGNOFF_HEADER) [file join $cases admittance_rc.sp]
set env(SIGNOFF_NETLIST) [file join $cases admittance_none.sp]
dict set design circuit [file join $cases admittance_none.sp]
dict set design balun [file join $cases admittance_none.sp]
dict set design subckt rc_ip
dict unset design detector
set folder [file join [temporaryDirectory] blocks_run]
file mkdir $folder

# One run of the known RC at 8 units, shared by the tests below
set known_y [list 0.5e-3 [expr {2.0 * $params::pi * $fusb * 0.5e-12}]]
set saved_dir [pwd]
cd $folder
set ran [catch {finish admittance_8 [launch admittance_8 [admittance_deck 8]]} run_message]
cd $saved_dir

test admittance-1 {the known RC is found again at fLO + fbb} -body {
    if {$ran} {
        error $run_message
    }
    lassign [admittance 8] g b
    list [near $g 0.5e-3 1e-6] [near $b [lindex $known_y 1] [expr {1e-3 * [lindex $known_y 1]}]]
} -result {1 1}

test admittance-2 {the deck drives the setting's planned swing, 0.7 V peak at 8 units} -body {
    set table [tone::read_table [file join $folder admittance_8.dat]]
    set time [tone::column $table time]
    set stop [expr {$admittance_start + 1.0 / $fbb}]
    params::cabs [record_phasor $time [tone::column $table v_out] $fusb $admittance_start $stop]
} -match regexp -result {^0\.69[89]\d*|^0\.70[01]\d*}

test admittance-3 {a record window that the run does not hold fails} -body {
    set saved $admittance_start
    set admittance_start 1e-9
    catch {admittance 8} message
    set admittance_start $saved
    set message
} -result {record starts at 5e-09 s, not at 1e-09 s}

# A perturbed block run moves the model: the same run with 25 % more
# current from the drive gives 25 % more admittance, and with a balun of
# z11 = 200 ohm and z21 = 100 ohm the 8-unit transimpedance and the model's
# power at 8 units follow.
test admittance-4 {a perturbed admittance run moves the model's output} -body {
    set table [tone::read_table [file join $folder admittance_8.dat]]
    set path [file join $folder admittance_8.dat]
    file copy -force $path $path.clean
    set channel [open $path w]
    puts $channel "time v_out i_out"
    foreach t [tone::column $table time] v [tone::column $table v_out] i [tone::column $table i_out] {
        puts $channel "$t $v [expr {1.25 * $i}]"
    }
    close $channel
    set perturbed [admittance 8]
    file rename -force $path.clean $path
    set clean [admittance 8]
    set results {}
    foreach y [list $clean $perturbed] {
        set zt [params::cabs [params::transimpedance {200.0 0.0} {100.0 0.0} $y]]
        set params [file join $folder zt.params]
        set channel [open [file join $cases model_typical.params]]
        set text [read $channel]
        close $channel
        set channel [open $params w]
        puts $channel [regsub -line {^zt_8_ohm = .*$} $text "zt_8_ohm = $zt"]
        close $channel
        set figures [model::measure $model_bench +params=$params +run=settings]
        lappend results $zt [lindex [model::require $figures model_usb_8_dbm] 0]
    }
    lassign $results zt_clean p_clean zt_perturbed p_perturbed
    set expected [expr {20.0 * log10($zt_perturbed / $zt_clean)}]
    list [expr {$zt_perturbed < 0.95 * $zt_clean}] [near [expr {$p_perturbed - $p_clean}] $expected 0.01]
} -result {1 1}

# network arithmetic

test network-1 {a matched admittance halves the transimpedance} -body {
    params::transimpedance {200.0 0.0} {100.0 0.0} {0.005 0.0}
} -result {50.0 0.0}

test network-2 {a capacitance scales its susceptance with frequency} -body {
    lmap value [params::admittance_at {1e-3 2e-3} 2e9 3e9] {format %.6g $value}
} -result {0.001 0.003}

test network-3 {a parallel tank's resonance moves by the added capacitance} -body {
    # 5 nH with 1 pF and 2 kohm, swept; 0.25 pF more from the IP
    set points {}
    for {set k 0} {$k <= 1000} {incr k} {
        set f [expr {1.5e9 + $k * 1e6}]
        set w [expr {2.0 * $params::pi * $f}]
        set y [list 5e-4 [expr {$w * 1e-12 - 1.0 / ($w * 5e-9)}]]
        lappend points $f [params::cdiv {1.0 0.0} $y]
    }
    set extra [list 0.0 [expr {2.0 * $params::pi * 2e9 * 0.25e-12}]]
    set found [params::resonance $points $extra 2e9]
    set expected [expr {1.0 / (2.0 * $params::pi * sqrt(5e-9 * 1.25e-12))}]
    near $found $expected 1e6
} -result 1

test network-4 {a peak at the sweep's end fails} -body {
    params::resonance {1e9 {100.0 0.0} 2e9 {200.0 0.0}} {0.0 0.0} 2e9
} -returnCodes error -result {the primary peaks at the sweep's end, 2e+09 Hz}

file delete -force $folder
cleanupTests
