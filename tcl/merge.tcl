# Parallel device merge for an extracted netlist

namespace eval merge {}

proc merge::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix ne {}} {
        set value [expr {$value * [dict get $scale $suffix]}]
    }
    return [expr {double($value)}]
}

proc merge::getdef {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc merge::micron {value} {
    return [format %.6gu [expr {$value * 1e6}]]
}

# Merges the fingers that Magic extracts one by one back into multi-finger
# devices: MOS devices of one model and length whose gate, bulk and unordered
# drain-source pair agree, and rppd resistors of one length between the same
# nets. Widths add, ng counts the fingers, and the junction areas and
# perimeters that Magic gives each finger add up on the merged device's drain
# and source, because the kit's model would give both end stripes of an even
# finger count to the source and lose a fifth of the drain's. Other
# parameters (pre_layout) must agree within a device and are kept. Every other
# line passes through unchanged.
proc merge::netlist {text} {
    set out {}
    set groups [dict create]
    set order {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^x} $line]} {
            lappend out $line
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set params [dict create]
        set nets {}
        set model {}
        foreach field [lrange $fields 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $field -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[dict size $params] == 0} {
                lappend nets $field
            } else {
                error "line $number: net '$field' after a parameter"
            }
        }
        set model [string tolower [lindex $nets end]]
        set nets [lrange $nets 0 end-1]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "line $number: $model has no $key"
            }
        }
        switch -glob -- $model {
            sg13_*mos {
                if {[llength $nets] != 4} {
                    error "line $number: $model has [llength $nets] nets, not 4"
                }
                lassign $nets drain gate source bulk
                set pair [lsort [list $drain $source]]
                set key [list mos $model [dict get $params l] $gate $bulk {*}$pair]
                set kept [list $drain $gate $source $bulk]
            }
            rppd {
                if {[llength $nets] != 3} {
                    error "line $number: rppd has [llength $nets] nets, not 3"
                }
                lassign $nets first second body
                set key [list res rppd [dict get $params l] $body {*}[lsort [list $first $second]]]
                set kept $nets
            }
            default {
                lappend out $line
                continue
            }
        }
        set count [expr {[dict exists $params ng] ? int([number [dict get $params ng]]) : 1}]
        set others {}
        foreach name [lsort [dict keys $params]] {
            if {$name ni {w l ng as ad ps pd}} {
                lappend others $name=[dict get $params $name]
            }
        }
        lappend key {*}$others
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name [lindex $fields 0] nets $kept model $model \
                length [dict get $params l] width 0.0 fingers 0 others $others]
        }
        dict with groups $key {
            set width [expr {$width + [number [dict get $params w]]}]
            incr fingers $count
        }

        # junctions of this finger, on the merged device's own drain and source
        if {[string match sg13_*mos $model]} {
            set given [lmap name {ad as pd ps} {dict exists $params $name}]
            if {$given ni {{0 0 0 0} {1 1 1 1}}} {
                error "line $number: $model gives only some of ad, as, pd and ps"
            }
            set areas [expr {[lindex $given 0] ? [dict create \
                ad [number [dict get $params ad]] as [number [dict get $params as]] \
                pd [number [dict get $params pd]] ps [number [dict get $params ps]]] : {}}]
            if {[dict size $areas] && $drain ne [lindex [dict get $groups $key nets] 0]} {
                set areas [dict create ad [dict get $areas as] as [dict get $areas ad] \
                    pd [dict get $areas ps] ps [dict get $areas pd]]
            }
            if {![dict exists $groups $key junctions]} {
                dict set groups $key junctions $areas
            } elseif {[dict size $areas] != [dict size [dict get $groups $key junctions]]} {
                error "line $number: $model gives junction areas on some fingers of a device only"
            } else {
                dict for {name value} $areas {
                    dict set groups $key junctions $name [expr {[dict get $groups $key junctions $name] + $value}]
                }
            }
        }
    }

    # merged devices go just before the subcircuit's end
    set devices {}
    foreach key $order {
        set group [dict get $groups $key]
        set line "[dict get $group name] [join [dict get $group nets]] [dict get $group model]"
        append line " w=[micron [dict get $group width]] l=[dict get $group length]"
        if {[dict get $group model] ne "rppd"} {
            append line " ng=[dict get $group fingers]"
            dict for {name value} [dict get $group junctions] {
                append line [format " %s=%.6g" $name $value]
            }
        }
        foreach other [dict get $group others] {
            append line " $other"
        }
        lappend devices $line
    }
    set end [lsearch -regexp $out {^\s*\.ends}]
    if {$end < 0} {
        error "no .ends in the netlist"
    }
    return [join [linsert $out $end {*}$devices] \n]
}

# Removes the nets that only capacitors touch. Magic leaves one under each
# rppd body, tied to ground through 1e15 ohm, and those nearly floating nodes
# cut the simulator's time step by five. A node that only capacitors reach is
# eliminated exactly by the star-mesh transform: the capacitors Ci to it
# become Ci Cj / sum(C) between each pair of their other nets.
proc merge::floating {text} {
    set lines [split $text \n]
    set used [dict create]
    set star [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch -regexp -- [string tolower [lindex $fields 0]] {
            {^\.subckt} {
                foreach net [lrange $fields 2 end] {
                    dict set used $net 1
                }
            }
            {^c} {
                if {[llength $fields] != 4} {
                    error "capacitor line '$line' does not have two nets and a value"
                }
                lassign $fields name first second value
                set value [number $value]
                dict lappend star $first [list $second $value]
                dict lappend star $second [list $first $value]
            }
            {^rfloat} {
                if {![dict exists $star [lindex $fields 1]]} {
                    dict set star [lindex $fields 1] {}
                }
            }
            {^[xrmvl]} {
                foreach field [lrange $fields 1 end] {
                    if {[string first = $field] >= 0} {
                        break
                    }
                    dict set used $field 1
                }
            }
        }
    }

    set floating [dict create]
    dict for {net list} $star {
        if {![dict exists $used $net] && $net ni {0 gnd}} {
            dict set floating $net 1
        }
    }

    set out {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {[string match c* $head] || [string match rfloat* $head]} {
            if {[dict exists $floating [lindex $fields 1]] || [dict exists $floating [lindex $fields 2]]} {
                continue
            }
        }
        lappend out $line
    }

    # capacitance between each pair of nets that a floating net touches
    set edges [dict create]
    dict for {net list} $star {
        foreach branch $list {
            lassign $branch other value
            if {[dict exists $floating $net] || [dict exists $floating $other]} {
                set pair [lsort [list $net $other]]
                dict set edges $pair [expr {[merge::getdef $edges $pair 0.0] + $value / 2.0}]
            }
        }
    }

    # one floating node at a time, so that two touching ones also go
    foreach net [lsort [dict keys $floating]] {
        set branches {}
        set total 0.0
        dict for {pair value} $edges {
            if {$net in $pair} {
                set other [lindex $pair [expr {[lindex $pair 0] eq $net}]]
                if {$other ne $net} {
                    lappend branches $other $value
                    set total [expr {$total + $value}]
                }
                dict unset edges $pair
            }
        }
        foreach {one first} $branches {
            foreach {two second} $branches {
                if {$one ne $two && [string compare $one $two] < 0} {
                    set pair [list $one $two]
                    dict set edges $pair [expr {[merge::getdef $edges $pair 0.0] + $first * $second / $total}]
                }
            }
        }
    }

    set added {}
    set index 0
    dict for {pair value} $edges {
        lassign $pair one two
        if {$one ne $two} {
            lappend added [format "Cstar%d %s %s %.6g" [incr index] $one $two $value]
        }
    }
    set end [lsearch -regexp $out {^\s*\.ends}]
    if {$end < 0} {
        error "no .ends in the netlist"
    }
    return [join [linsert $out $end {*}$added] \n]
}
