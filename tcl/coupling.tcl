# Coupling a unit from each output line to each cascode source, from Magic's
# extraction of mixer_path: tclsh tcl/coupling.tcl NETLIST

namespace eval coupling {
    # design bound, fF a unit
    variable bound 5.0
    variable units {0 1 1 1 2 2 4 4}
}

proc coupling::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum])?f?$} $text -> number suffix]
        && [string is double -strict $number]} {
        if {$suffix eq {}} {
            return $number
        }
        return [expr {$number * [dict get $scale [string tolower $suffix]]}]
    }
    error "unreadable capacitance '$text'"
}

# every cascode source net of both pairs, with its segment's units
proc coupling::sources {} {
    variable units
    set result {}
    dict for {segment k} $units {
        foreach side {p n} {
            dict set result da${segment}_$side $k
            dict set result xseg${segment}_db_$side $k
        }
    }
    return $result
}

# list of {line source fF-a-unit}, from the netlist's text
proc coupling::measure {text} {
    set sources [sources]
    set total {}
    set seen {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] in {* .}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        foreach net [lrange $fields 1 end] {
            dict set seen $net 1
        }
        if {[string toupper [string index $line 0]] ne "C"} {
            continue
        }
        if {[llength $fields] != 4} {
            error "unreadable capacitor line '$line'"
        }
        lassign $fields name a b text
        set farads [value $text]
        foreach {line_net other} [list $a $b $b $a] {
            if {$line_net in {outp outn} && [dict exists $sources $other]} {
                set key "$line_net $other"
                set sum [expr {[dict exists $total $key] ? [dict get $total $key] : 0.0}]
                dict set total $key [expr {$sum + $farads}]
            }
        }
    }
    foreach net [concat outp outn [dict keys $sources]] {
        if {![dict exists $seen $net]} {
            error "net $net is not in the netlist"
        }
    }
    set result {}
    foreach line_net {outp outn} {
        dict for {source k} $sources {
            set farads 0.0
            if {[dict exists $total "$line_net $source"]} {
                set farads [dict get $total "$line_net $source"]
            }
            lappend result [list $line_net $source [expr {$farads / $k * 1e15}]]
        }
    }
    return $result
}

proc coupling::worst {rows} {
    set best {}
    foreach row $rows {
        if {$best eq {} || [lindex $row 2] > [lindex $best 2]} {
            set best $row
        }
    }
    return $best
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tcl/coupling.tcl NETLIST"
        exit 2
    }
    if {[catch {
        set channel [open [lindex $argv 0]]
        set text [read $channel]
        close $channel
        set rows [coupling::measure $text]
    } message]} {
        puts stderr "coupling: $message"
        exit 1
    }
    foreach row $rows {
        puts [format "%s to %s: %.2f fF a unit" {*}$row]
    }
    lassign [coupling::worst $rows] line_net source worst
    puts [format "worst coupling: %.2f fF a unit, %s to %s (bound %.1f fF)" \
        $worst $line_net $source $coupling::bound]
    if {$worst > $coupling::bound} {
        puts "coupling from an output line to a cascode source over its bound"
        exit 1
    }
}
