# Runs the model testbench and reads its name = number lines

namespace eval model {}

proc model::finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    if {[catch {expr {abs(double($text)) <= 1.7e308}} ok]} {
        return 0
    }
    return $ok
}

# Returns {status output}; output holds stdout and stderr together.
proc model::run {binary args} {
    if {![file executable $binary]} {
        error "model testbench $binary is not built (make model)"
    }
    set status 0
    if {[catch {exec $binary {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "model testbench did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc model::figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            continue
        }
        if {![finite $value]} {
            error "figure $name: '$value' is not a finite number"
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# Runs the testbench, which must pass, and returns its figures.
proc model::measure {binary args} {
    lassign [run $binary {*}$args] status output
    if {$status != 0} {
        error "model testbench failed with status $status:\n$output"
    }
    set figures [figures $output]
    if {[dict size $figures] == 0} {
        error "model testbench printed no figures:\n$output"
    }
    return $figures
}

proc model::require {figures names} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "figure $name missing"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# A file of name = number lines, # comments and blank lines; every name once.
proc model::read_figures {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path line $number: not a name = number line: '$line'"
        }
        if {![finite $value]} {
            error "$path line $number: '$value' is not a finite number"
        }
        if {[dict exists $figures $name]} {
            error "$path line $number: $name given twice"
        }
        dict set figures $name $value
    }
    return $figures
}

proc model::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $names] == 0} {
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path line $number: [llength $fields] fields, header has [llength $names]"
        }
        foreach value $fields {
            if {![finite $value]} {
                error "$path line $number: '$value' is not a finite number"
            }
        }
        lappend rows $fields
    }
    if {[llength $names] == 0} {
        error "$path: no header"
    }
    return [list $names $rows]
}
