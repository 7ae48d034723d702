package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root tcl model_steps.tcl]

proc run_with {text args} {
    global script
    set path [file join [tcltest::temporaryDirectory] model_steps.log]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set status [catch {exec tclsh $script $path {*}$args 2>@1} output]
    file delete $path
    return [list $status $output]
}

proc log {s12 s24 s48 range} {
    return "model_usb_1_dbm = -20.26\nmodel_step_1_2_db = $s12\nmodel_step_2_4_db = $s24\nmodel_step_4_8_db = $s48\nmodel_range_db = $range"
}

test steps-1 {steps and range inside the specification's bounds pass and are printed} -body {
    run_with [log 6.0165 6.0168 6.0179 18.0512]
} -result {0 {model step from 1 to 2 units: 6.0165 dB
model step from 2 to 4 units: 6.0168 dB
model step from 4 to 8 units: 6.0179 dB
model gain range: 18.0512 dB}}

test steps-2 {a step of three units over two fails with the fault's words} -body {
    run_with [log 6.02 3.7985 7.2 17.0]
} -result {1 {model step from 1 to 2 units: 6.0200 dB
model step from 2 to 4 units: 3.7985 dB
model step from 2 to 4 units out of bounds (5.5 to 6.5 dB)
model step from 4 to 8 units: 7.2000 dB
model step from 4 to 8 units out of bounds (5.5 to 6.5 dB)
model gain range: 17.0000 dB
model gain range out of bounds (17.5 to 18.5 dB)
child process exited abnormally}}

test steps-3 {a range alone out of bounds fails} -body {
    lindex [run_with [log 6.3 6.3 6.3 18.9]] 0
} -result 1

test steps-4 {the bounds come from the limits file} -body {
    list [lindex [run_with [log 6.0 6.0 6.0 18.0] [file join $cases model_steps_limits.toml]] 0] \
        [lindex [run_with [log 6.2 6.0 6.0 18.2] [file join $cases model_steps_limits.toml]] 0]
} -result {0 1}

test steps-5 {a log without a step fails} -body {
    lindex [run_with "model_step_1_2_db = 6.18\nmodel_step_2_4_db = 6.0\nmodel_range_db = 18.0"] 0
} -result 1

test steps-6 {a garbled step fails} -body {
    lindex [run_with [log 6.0 abc 6.0 18.0]] 0
} -result 1

test steps-7 {a limits file without the range row fails} -body {
    run_with [log 6.0 6.0 6.0 18.0] [file join $cases model_steps_nolimit.toml]
} -match glob -result {1 {model steps: *model_steps_nolimit.toml has no spec gain_range*}}

cleanupTests
