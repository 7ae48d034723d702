package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root tcl model_steps.tcl]

proc run_with {text} {
    global script
    set path [file join [tcltest::temporaryDirectory] model_steps.log]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set status [catch {exec tclsh $script $path 2>@1} output]
    file delete $path
    return [list $status $output]
}

test steps-1 {a step inside the bounds passes and is printed} -body {
    run_with "model_usb_1_dbm = -20.26\nmodel_step_2_4_db = 6.3535"
} -result {0 {model step from 2 to 4 units: 6.3535 dB}}

test steps-2 {a step of three units over two fails with the fault's words} -body {
    run_with "model_step_2_4_db = 3.7985"
} -result {1 {model step from 2 to 4 units: 3.7985 dB
model step from 2 to 4 units out of bounds (5.5 to 6.5 dB)
child process exited abnormally}}

test steps-3 {a log without the step fails} -body {
    lindex [run_with "model_step_1_2_db = 6.18"] 0
} -result 1

test steps-4 {a garbled step fails} -body {
    lindex [run_with "model_step_2_4_db = abc"] 0
} -result 1

cleanupTests
