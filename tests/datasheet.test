package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl datasheet_table.tcl]
set cases [file join $here cases datasheet]

proc row_of {table about} {
    foreach line [split $table \n] {
        if {[string match "| $about |*" $line]} {
            return $line
        }
    }
    return {}
}

set table [sheet::table [sheet::read_limits [file join $cases limits.toml]] \
    [sheet::read_values [file join $cases values.csv]] "run X"]

test table-1 {a minimum row: least, tt, greatest and margin to the least} -body {
    row_of $table "Output power"
} -result {| Output power | tt, slow, fast | -2.350 | -1.200 | -0.500 | at least -6 | 3.650 | dBm | extracted, run X |}

test table-2 {a mismatch row: margin to the greatest of its samples} -body {
    row_of $table "Image"
} -result {| Image | tt, 20 mismatch samples | -40.10 | -38.65 | -37.20 | at most -28 | 9.200 | dBc | extracted, run X |}

test table-3 {a two-sided row takes the nearer limit} -body {
    row_of $table "Gain step"
} -result {| Gain step | tt, slow, fast | 5.900 | 6.200 | 6.450 | at least 5.5, at most 6.5 | 0.050 | dB | extracted, run X |}

test table-4 {a row without figures says so} -body {
    row_of $table "Noise"
} -result {| Noise | tt, slow, fast | | | | | | dBc/Hz | not in this run |}

test values-1 {a garbled value fails} -setup {
    set path [file join [tcltest::temporaryDirectory] garbled.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist\npout,tt,abc,dBm,extracted"
    close $channel
} -body {
    sheet::read_values $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*value 'abc' of pout at tt is not a number}

test values-2 {a file with another header fails} -setup {
    set path [file join [tcltest::temporaryDirectory] header.csv]
    set channel [open $path w]
    puts $channel "name,value"
    close $channel
} -body {
    sheet::read_values $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*unexpected header 'name,value'}

test source-1 {a bench on the project's extraction} -body {
    sheet::source [file join $cases run] tone
} -result {extracted core}

test source-2 {a bench on schematics only} -body {
    sheet::source [file join $cases run] startup
} -result schematic

test source-3 {a bench without a run folder fails} -body {
    sheet::source [file join $cases run] noise
} -returnCodes error -match glob -result {no cells.spice for bench noise at tt in *}

test source-4 {a model figure is named as the model against its core} -body {
    set rows [list [dict create name agreement figure gain.model_error_db max 0.5 unit dB about Model]]
    set values [dict create agreement [list [list tt 0.09 schematic]]]
    sheet::table $rows $values "run X" [dict create gain "extracted core"]
} -result {| Row | Conditions | Min | Typ | Max | Limit | Margin | Unit | Source |
|---|---|---|---|---|---|---|---|---|
| Model | tt, slow, fast | 0.090 | 0.090 | 0.090 | at most 0.5 | 0.410 | dB | model against the extracted core, run X |}

cleanupTests
