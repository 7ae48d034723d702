# Specification table of the datasheet from a sign-off run
#   tclsh tcl/datasheet_table.tcl LIMITS RUN RUN_LABEL

namespace eval sheet {}

# [[spec]] entries of a limits file, as a list of dicts in file order
proc sheet::read_limits {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set current {}
    set inside 0
    foreach line [concat $lines {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend rows $current
            }
            set inside [expr {$line eq {[[spec]]}}]
            set current [dict create]
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {[string match {"*"} $value]} {
                set value [string range $value 1 end-1]
            }
            dict set current $key $value
        }
    }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "a spec entry of $path has no $key"
            }
        }
    }
    return $rows
}

# values.csv: row,where,value,unit,netlist
proc sheet::read_values {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path: value '$value' of $row at $where is not a number"
        }
        dict lappend values $row [list $where $value $netlist]
    }
    return $values
}

# What a bench simulated, from the cells that signoff wrote into its run
# folder at tt: the project's extraction of mixer_path, or schematics only.
# values.csv names a row's netlist schematic whenever a block of the bench
# is a schematic, which the other five blocks are in every bench here.
proc sheet::source {run bench} {
    set path [file join $run spec $bench tt cells.spice]
    if {![file readable $path]} {
        error "no cells.spice for bench $bench at tt in $run"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\* mixer_path, extracted} $text]} {
        set where "extracted core"
    } else {
        set where "schematic"
    }
    return $where
}

proc sheet::number {value} {
    if {abs($value) >= 100} {
        return [format %.1f $value]
    }
    if {abs($value) >= 10} {
        return [format %.2f $value]
    }
    return [format %.3f $value]
}

proc sheet::table {limits values label {sources {}}} {
    set lines {}
    lappend lines "| Row | Conditions | Min | Typ | Max | Limit | Margin | Unit | Source |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach row $limits {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        set conditions [expr {[dict exists $row samples] ? "tt, [dict get $row samples] mismatch samples" : \
            ([dict exists $row corners] ? "tt" : "tt, slow, fast")}]
        if {[dict exists $row stretch]} {
            append conditions ", stretch"
        }
        if {![dict exists $values $name]} {
            lappend lines "| $about | $conditions | | | | | | $unit | not in this run |"
            continue
        }
        set numbers {}
        set typical {}
        set netlists {}
        foreach entry [dict get $values $name] {
            lassign $entry where value netlist
            lappend numbers $value
            if {$where eq "tt"} {
                set typical $value
            }
            if {$netlist ni $netlists} {
                lappend netlists $netlist
            }
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        if {[dict exists $sources $bench]} {
            set netlists [list [dict get $sources $bench]]
        }
        if {[string match *.model_* [dict get $row figure]]} {
            set netlists [list "model against the [join $netlists {, }]"]
        }
        set least [tcl::mathfunc::min {*}$numbers]
        set greatest [tcl::mathfunc::max {*}$numbers]
        set limit {}
        set margins {}
        if {[dict exists $row min]} {
            lappend limit "at least [dict get $row min]"
            lappend margins [expr {$least - [dict get $row min]}]
        }
        if {[dict exists $row max]} {
            lappend limit "at most [dict get $row max]"
            lappend margins [expr {[dict get $row max] - $greatest}]
        }
        set margin {}
        if {[llength $margins]} {
            set margin [number [tcl::mathfunc::min {*}$margins]]
        }

        # a mismatch row is typical at the mean of its samples
        if {[dict exists $row samples]} {
            set typical [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
        }
        set typical_text {}
        if {$typical ne {}} {
            set typical_text [number $typical]
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
            $about $conditions [number $least] $typical_text [number $greatest] \
            [join $limit ", "] $margin $unit "[join $netlists ", "], $label"]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet_table.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/datasheet_table.tcl LIMITS RUN RUN_LABEL"
        exit 2
    }
    lassign $argv limits run label
    if {[catch {
        set rows [sheet::read_limits $limits]
        set sources [dict create]
        foreach row $rows {
            set bench [lindex [split [dict get $row figure] .] 0]
            if {![dict exists $sources $bench]} {
                dict set sources $bench [sheet::source $run $bench]
            }
        }
        puts [sheet::table $rows [sheet::read_values [file join $run spec values.csv]] $label $sources]
    } message]} {
        puts stderr "datasheet table: $message"
        exit 1
    }
}
