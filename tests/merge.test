package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl merge.tcl]
set cases [file join $here cases]

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc device_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x} $line]} {
            lappend lines [join [lrange [regexp -all -inline {\S+} $line] 1 end]]
        }
    }
    return [lsort $lines]
}

set merged [merge::netlist [read_case extracted_fingers.spice]]

test merge-fingers-1 {fingers in either orientation add widths, and junctions on their own terminal} -body {
    expr {"out in mid gnd sg13_lv_nmos w=16u l=0.3u ng=2 ad=3.04e-12 as=5.44e-12 pd=1.676e-05 ps=3.336e-05 pre_layout=0" in [device_lines $merged]}
} -result 1

test merge-fingers-7 {a finger without pre_layout is another device} -body {
    expr {"out in mid gnd sg13_lv_nmos w=16u l=0.3u ng=2" in [device_lines $merged]}
} -result 1

test merge-fingers-2 {another gate or length is another device} -body {
    set lines [device_lines $merged]
    list [expr {"out bias mid gnd sg13_lv_nmos w=8u l=0.3u ng=1" in $lines}] \
        [expr {"out in mid gnd sg13_lv_nmos w=8u l=0.5u ng=1" in $lines}]
} -result {1 1}

test merge-fingers-3 {a shorted dummy keeps its junction areas like any device} -body {
    expr {"gnd gnd gnd gnd sg13_lv_nmos w=8u l=0.3u ng=1 ad=1.52e-12 as=9e-10 pd=8.38e-06 ps=0.0042 pre_layout=0" in [device_lines $merged]}
} -result 1

test merge-fingers-4 {parallel rppd halves add their widths, another length stays apart} -body {
    set lines [device_lines $merged]
    list [expr {"mid tail gnd rppd w=4u l=1.9u" in $lines}] \
        [expr {"mid tail gnd rppd w=2u l=2.5u" in $lines}]
} -result {1 1}

test merge-fingers-5 {device count and the lines that are not devices} -body {
    set lines [split $merged \n]
    list [llength [device_lines $merged]] \
        [expr {[lsearch -exact $lines "Cw0 out gnd 1.5e-15"] >= 0}] \
        [expr {[lsearch -exact $lines "Rfloat0 net_1 0 1e15"] >= 0}] \
        [expr {[lsearch -regexp $lines {^\.ends}] > [lsearch -regexp $lines {^X.* rppd w=4u}]}]
} -result {7 1 1 1}

test merge-fingers-6 {unequal widths in both orders give the same sum} -body {
    set one ".subckt c a b\nX0 a g b 0 sg13_lv_nmos w=8u l=0.3u\nX1 b g a 0 sg13_lv_nmos w=2u l=0.3u\n.ends"
    set two ".subckt c a b\nX0 a g b 0 sg13_lv_nmos w=2u l=0.3u\nX1 b g a 0 sg13_lv_nmos w=8u l=0.3u\n.ends"
    list [device_lines [merge::netlist $one]] [device_lines [merge::netlist $two]]
} -result {{{a g b 0 sg13_lv_nmos w=10u l=0.3u ng=2}} {{a g b 0 sg13_lv_nmos w=10u l=0.3u ng=2}}}

test merge-garbled-6 {junction areas on only some fingers of a device fail} -body {
    merge::netlist ".subckt c a b\nX0 a g b 0 sg13_lv_nmos w=8u l=0.3u ad=1p as=1p pd=1u ps=1u\nX1 b g a 0 sg13_lv_nmos w=8u l=0.3u\n.ends"
} -returnCodes error -result {line 3: sg13_lv_nmos gives junction areas on some fingers of a device only}

test merge-garbled-7 {a finger with part of its junctions fails} -body {
    merge::netlist ".subckt c a b\nX0 a g b 0 sg13_lv_nmos w=8u l=0.3u ad=1p as=1p\n.ends"
} -returnCodes error -result {line 2: sg13_lv_nmos gives only some of ad, as, pd and ps}

test merge-garbled-1 {a device with no width fails} -body {
    merge::netlist ".subckt c a b\nX0 a g b 0 sg13_lv_nmos l=0.3u\n.ends"
} -returnCodes error -result {line 2: sg13_lv_nmos has no w}

test merge-garbled-2 {a width that is no number fails} -body {
    merge::netlist ".subckt c a b\nX0 a g b 0 sg13_lv_nmos w=8x l=0.3u\n.ends"
} -returnCodes error -result {'8x' is not a number}

test merge-garbled-3 {a MOS device with three nets fails} -body {
    merge::netlist ".subckt c a b\nX0 a g 0 sg13_lv_nmos w=8u l=0.3u\n.ends"
} -returnCodes error -result {line 2: sg13_lv_nmos has 3 nets, not 4}

test merge-garbled-4 {a netlist without .ends fails} -body {
    merge::netlist ".subckt c a b\nX0 a g b 0 sg13_lv_nmos w=8u l=0.3u"
} -returnCodes error -result {no .ends in the netlist}

test merge-garbled-5 {a net after a parameter fails} -body {
    merge::netlist ".subckt c a b\nX0 a g b w=8u 0 sg13_lv_nmos l=0.3u\n.ends"
} -returnCodes error -result {line 2: net '0' after a parameter}

proc capacitors {text} {
    set caps {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match C* [lindex $fields 0]]} {
            lappend caps [list {*}[lsort [lrange $fields 1 2]] [format %.4g [expr {[lindex $fields 3] * 1e15}]]]
        }
    }
    return [lsort $caps]
}

test merge-floating-1 {a star of three capacitors becomes the pairwise products over the sum} -body {
    capacitors [merge::floating ".subckt c a b\nX0 a g b 0 sg13_lv_nmos w=1u l=0.3u\nC1 f a 1f\nC2 b f 2f\nC3 f gnd 3f\nRfloat0 f 0 1e15\n.ends"]
} -result {{a b 0.3333} {a gnd 0.5} {b gnd 1}}

test merge-floating-2 {two floating nets in a chain leave the series capacitance} -body {
    capacitors [merge::floating ".subckt c a b\nC1 a f1 1f\nC2 f1 f2 1f\nC3 f2 b 1f\nRfloat0 f1 0 1e15\nRfloat1 f2 0 1e15\n.ends"]
} -result {{a b 0.3333}}

test merge-floating-3 {capacitors between used nets stay as they are} -body {
    set text ".subckt c a b\nCw0 a b 1.5e-15\nCw1 a gnd 2e-15\n.ends"
    expr {[merge::floating $text] eq $text}
} -result 1

test merge-floating-4 {a capacitor line without its value fails} -body {
    merge::floating ".subckt c a b\nC1 a b\n.ends"
} -returnCodes error -result {capacitor line 'C1 a b' does not have two nets and a value}

test merge-floating-5 {the extracted case keeps its devices and loses no used net} -body {
    set text [merge::floating [merge::netlist [read_case extracted_fingers.spice]]]
    list [llength [device_lines $text]] [expr {[string first net_1 $text] < 0}] [capacitors $text]
} -result {7 1 {{gnd out 1.5}}}

cleanupTests
