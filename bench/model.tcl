# The real-number model at 1, 2, 4 and 8 active units, with parameters from
# block runs at this corner and no whole-circuit tone

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl blocks.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set model_binary [file join $root build model upconverter_tb]
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $model_binary] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

cd $folder
if {[catch run_blocks message]} {
    fail $message
}
if {[catch parameters message]} {
    fail "parameters: $message"
}
if {[catch run_model message]} {
    fail "model: $message"
}

dict for {name value} $model {
    puts [format "%s = %.4f" $name $value]
}
dict for {name value} $network {
    puts [format "%s = %.4f" $name $value]
}
foreach key $params::keys {
    puts [format "param_%s = %.6g" $key [dict get $values $key]]
}
