# The real-number model at 1, 2, 4 and 8 active units, with parameters from
# block runs at this corner and no whole-circuit tone

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl blocks.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

set model_binary [file join $root build model upconverter_tb]
bench_environment model [list $model_binary]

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
