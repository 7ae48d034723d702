package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root tcl coupling.tcl]
source $script

proc case_text {} {
    global here
    set channel [open [file join $here cases coupling_drawn.spice]]
    set text [read $channel]
    close $channel
    return $text
}

proc row {rows line_net source} {
    foreach row $rows {
        if {[lrange $row 0 1] eq [list $line_net $source]} {
            return [format %.3f [lindex $row 2]]
        }
    }
    return missing
}

proc run_with {text} {
    global script
    set path [file join [tcltest::temporaryDirectory] coupling.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {exec tclsh $script $path 2>@1} output]
    file delete $path
    return [list $status [lindex [split $output \n] end-1] [lindex [split $output \n] end]]
}

test coupling-1 {segment 4's coupling is divided by its four units, and two capacitors on one pair add} -body {
    row [coupling::measure [case_text]] outp da4_p
} -result 2.500

test coupling-2 {either order of the nets counts, and a unit segment is not divided} -body {
    list [row [coupling::measure [case_text]] outp da0_p] [row [coupling::measure [case_text]] outn xseg1_db_p]
} -result {2.400 2.900}

test coupling-3 {segment 2 is divided by two, and the other output line reads none} -body {
    set rows [coupling::measure [case_text]]
    list [row $rows outn da2_n] [row $rows outp da2_n]
} -result {3.100 0.000}

test coupling-4 {lines to vcasc, ground and the other output are not counted} -body {
    llength [coupling::measure [case_text]]
} -result 32

test coupling-5 {the worst is the largest, in either order of the rows} -body {
    set rows {{outp da0_p 2.4} {outn da2_n 4.9} {outp da4_p 2.5}}
    list [coupling::worst $rows] [coupling::worst [lreverse $rows]]
} -result {{outn da2_n 4.9} {outn da2_n 4.9}}

test coupling-6 {the drawn case passes and prints its worst} -body {
    run_with [case_text]
} -result {0 {outn to xseg4_db_n: 0.00 fF a unit} {worst coupling: 3.10 fF a unit, outn to da2_n (bound 5.0 fF)}}

test coupling-7 {a coupling over the bound fails} -body {
    lindex [run_with [string map {"Cw4 da2_n outn 6.2e-15" "Cw4 da2_n outn 10.4e-15"} [case_text]]] 0
} -result 1

test coupling-8 {a garbled capacitance fails} -body {
    lindex [run_with [string map {"Cw5 outn xseg1_db_p 2.9e-15" "Cw5 outn xseg1_db_p 2.9q"} [case_text]]] 0
} -result 1

test coupling-9 {a netlist without one cascode source fails} -body {
    lindex [run_with [regsub {X14 [^\n]*\n} [case_text] {}]] 0
} -result 1

test coupling-10 {an empty netlist fails} -body {
    lindex [run_with ""] 0
} -result 1

test coupling-11 {a missing file fails} -body {
    catch {exec tclsh $script [file join [tcltest::temporaryDirectory] none.spice] 2>@1}
} -result 1

test coupling-12 {a capacitor line with a field missing fails} -body {
    lindex [run_with [string map {"Cw5 outn xseg1_db_p 2.9e-15" "Cw5 outn 2.9e-15"} [case_text]]] 0
} -result 1

cleanupTests
