# Adds EXTBlock (111/0) to every rppd cell of a GDS file, in place

proc record {type data} {
    binary format Sa* [expr {[string length $data] + 4}] $type$data
}

proc boundary {layer datatype x1 y1 x2 y2} {
    set xy [binary format I* [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
    return [join [list [record \x08\x00 ""] \
        [record \x0d\x02 [binary format S $layer]] \
        [record \x0e\x02 [binary format S $datatype]] \
        [record \x10\x03 $xy] [record \x11\x00 ""]] ""]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh layout/extblock.tcl FILE.gds"
    exit 2
}
set path [lindex $argv 0]
set channel [open $path rb]
set gds [read $channel]
close $channel

# Magic writes rppd without EXTBlock, and without it the kit's decks see no
# resistor. We cover the poly and the salicide block, as the kit's PCell does.
set result {}
set position 0
set structure ""
set layer -1
set patched 0
set covered {5 28}
while {$position < [string length $gds]} {
    binary scan $gds @${position}Su length
    if {$length < 4} {
        puts stderr "$path: bad record length $length at byte $position"
        exit 1
    }
    set chunk [string range $gds $position [expr {$position + $length - 1}]]
    set type [string range $chunk 2 3]
    set data [string range $chunk 4 end]
    incr position $length

    switch -- $type {
        "\x06\x06" {
            set structure [string trimright $data \x00]
            set box {}
        }
        "\x0d\x02" {
            binary scan $data S layer
        }
        "\x10\x03" {
            if {[string match rppd_* $structure] && $layer in $covered} {
                binary scan $data I* points
                foreach {x y} $points {
                    if {$box eq {}} {
                        set box [list $x $y $x $y]
                    }
                    lassign $box x1 y1 x2 y2
                    set box [list [expr {min($x1, $x)}] [expr {min($y1, $y)}] \
                                  [expr {max($x2, $x)}] [expr {max($y2, $y)}]]
                }
            }
        }
        "\x07\x00" {
            if {[string match rppd_* $structure]} {
                if {$box eq {}} {
                    puts stderr "$path: $structure has no poly to cover"
                    exit 1
                }
                append result [boundary 111 0 {*}$box]
                incr patched
            }
            set structure ""
        }
    }
    append result $chunk
    if {$type eq "\x04\x00"} {
        break
    }
}

if {$patched == 0} {
    puts stderr "$path: no rppd cell found"
    exit 1
}
set channel [open $path wb]
puts -nonewline $channel $result
close $channel
puts "$path: EXTBlock added to $patched rppd cell(s)"
