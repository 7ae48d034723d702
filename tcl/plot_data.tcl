# Datasheet plot data from sign-off run folders

source [file join [file dirname [file normalize [info script]]] tone.tcl]

namespace eval plots {
    variable corners {tt slow fast}
    variable flo 2e9
    variable ratio 64
    variable span 8

    # spectrum lines that get a label, by offset in fbb from the LO
    variable named_lines {
        1 {wanted usb_dbm}
        -1 {image image_dbc}
        0 {{LO leakage} lo_dbc}
        -3 {counter-IM cim3_dbc}
    }

    variable gain_units {1 2 4 8}

    # The model's figures are optional until the gain bench prints them.
    # Then set this to required, so that a run without them fails.
    variable gain_model optional

    variable noise_terms {
        white_dbc_hz {white devices}
        source_dbc_hz {source}
        lo_chain_dbc_hz {LO chains}
        rx_dbc_hz {total}
    }

    # what make linearity leaves
    variable linearity_sweep sweep.dat
    variable linearity_columns {level_dbfs usb_dbm cim3_dbc}
    variable linearity_figures figures.txt
    variable linearity_names {model_p1db_input_dbfs model_p1db_output_dbm}
}

# Figures printed as "name = number" in ngspice and bench logs. Other lines
# are log chatter and are passed over, but a wanted name found without a
# number fails. The last of repeated names wins, as ngspice meas lines are
# printed again by echo.
proc plots::scan_figures {paths names} {
    set found [dict create]
    foreach path $paths {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value] && $name in $names} {
                if {![tone::finite $value]} {
                    error "$path: $name = '$value' is not a number"
                }
                dict set found $name [expr {double($value)}]
            }
        }
    }
    return $found
}

proc plots::read_figures {paths names} {
    set found [scan_figures $paths $names]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no figure $name in [join $paths { or }]"
        }
    }
    return $found
}

proc plots::bench_folder {run bench corner} {
    set folder [file join $run spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "no $corner corner of the $bench bench: $folder is missing"
    }
    return $folder
}

# Extracted or schematic core, from the cells that signoff gave the run
proc plots::netlist {folder} {
    set path [file join $folder cells.spice]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\* mixer_path, extracted by } $text]} {
        return "extracted core"
    }
    if {[regexp -line -nocase {^\.subckt mixer_path\s} $text]} {
        return "schematic"
    }
    error "$path holds no mixer_path"
}

proc plots::common_netlist {run bench corners} {
    set kinds {}
    foreach corner $corners {
        lappend kinds [netlist [bench_folder $run $bench $corner]] $corner
    }
    set labels [lsort -unique [dict keys $kinds]]
    if {[llength $labels] != 1} {
        error "the $bench bench mixes cores: [join [lmap {label corner} $kinds {string cat "$corner $label"}] {, }]"
    }
    return [lindex $labels 0]
}

# Lines of the load voltage from LO - span fbb to LO + span fbb at tt. Each
# named line is checked against the figure that the bench printed, because a
# wrong record length or bin would still draw a tidy spectrum.
proc plots::spectrum {run} {
    variable flo
    variable ratio
    variable span
    variable named_lines

    set folder [bench_folder $run tone tt]
    set netlist [netlist $folder]
    set fbb [expr {$flo / $ratio}]
    set names [lmap {offset line} $named_lines {lindex $line 1}]
    set printed [read_figures [list [file join $folder run.log] [file join $folder post.log]] $names]

    set table [tone::read_table [file join $folder tone.dat]]
    set record [tone::record [tone::column $table time] $fbb]
    set count [dict get $record count]
    set step [dict get $record step]
    set vrf [tone::column $table vrf]

    set lines {}
    set levels [dict create]
    for {set offset -$span} {$offset <= $span} {incr offset} {
        set freq [expr {$flo + $offset * $fbb}]
        set dbm [tone::dbm [tone::amplitude $vrf $step $freq $count]]
        dict set levels $offset $dbm
        set label ""
        if {[dict exists $named_lines $offset]} {
            set label [lindex [dict get $named_lines $offset] 0]
        }
        lappend lines [list $offset $freq $dbm $label]
    }

    # cross-check with the bench
    set carrier [dict get $levels 1]
    foreach {offset line} $named_lines {
        set name [lindex $line 1]
        set ours [dict get $levels $offset]
        if {$offset != 1} {
            set ours [expr {$ours - $carrier}]
        }
        set theirs [dict get $printed $name]
        if {abs($ours - $theirs) > 0.01} {
            error [format "%s: the spectrum gives %s = %.3f, the bench printed %.3f" \
                [file join $folder tone.dat] $name $ours $theirs]
        }
    }

    return [dict create lines $lines netlist $netlist fbb $fbb carrier_dbm $carrier]
}

# Output power against units per corner. Returns units, netlist, model (0 or
# 1) and power: corner -> {transistor dBm list, model dBm list}.
proc plots::gain {run} {
    variable corners
    variable gain_units
    variable gain_model

    set netlist [common_netlist $run gain $corners]
    set transistor_names [lmap units $gain_units {string cat usb_${units}_dbm}]
    set model_names [lmap units $gain_units {string cat model_usb_${units}_dbm}]

    set power [dict create]
    set with_model {}
    set without_model {}
    foreach corner $corners {
        set log [file join [bench_folder $run gain $corner] command.log]
        set figures [read_figures [list $log] $transistor_names]
        set model {}
        if {$gain_model eq "required" || [dict size [scan_figures [list $log] $model_names]] > 0} {
            set model_figures [read_figures [list $log] $model_names]
            set model [lmap name $model_names {dict get $model_figures $name}]
            lappend with_model $corner
        } else {
            lappend without_model $corner
        }
        dict set power $corner [list [lmap name $transistor_names {dict get $figures $name}] $model]
    }

    # the model in every corner or in none
    if {[llength $with_model] > 0 && [llength $without_model] > 0} {
        error "the gain bench printed the model's figures at [join $with_model {, }] but not at [join $without_model {, }]"
    }

    return [dict create units $gain_units netlist $netlist \
        model [expr {[llength $with_model] > 0}] power $power]
}

# Noise terms per corner: term -> {label, dBc/Hz at each corner}
proc plots::noise {run} {
    variable corners
    variable noise_terms

    set netlist [common_netlist $run noise $corners]
    set names [dict keys $noise_terms]
    set values [dict create]
    foreach corner $corners {
        set log [file join [bench_folder $run noise $corner] command.log]
        dict set values $corner [read_figures [list $log] $names]
    }

    set rows {}
    dict for {name label} $noise_terms {
        lappend rows [list $label {*}[lmap corner $corners {dict get $values $corner $name}]]
    }
    return [dict create rows $rows netlist $netlist]
}

# Whitespace table with a header line of names; lines starting with # are
# comments. Returns name -> column for the wanted names.
proc plots::read_columns {path names} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header {}
    set columns [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $header] == 0} {
            set header $fields
            foreach name $names {
                if {$name ni $header} {
                    error "$path: no column $name (have [join $header {, }])"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path line $number: [llength $fields] fields, header has [llength $header]"
        }
        foreach name $header value $fields {
            if {$name ni $names} {
                continue
            }
            if {![tone::finite $value]} {
                error "$path line $number: '$value' is not a finite number"
            }
            dict lappend columns $name [expr {double($value)}]
        }
    }
    if {[llength $header] == 0} {
        error "$path is empty"
    }
    if {[dict size $columns] == 0 || [llength [dict get $columns [lindex $names 0]]] < 2} {
        error "$path holds fewer than two rows"
    }
    return $columns
}

# Model sweep from make linearity, and the transistor point at full scale
# from the tone bench at tt
proc plots::linearity {folder run} {
    variable linearity_sweep
    variable linearity_columns
    variable linearity_figures
    variable linearity_names

    set columns [read_columns [file join $folder $linearity_sweep] $linearity_columns]
    set figures [read_figures [list [file join $folder $linearity_figures]] $linearity_names]

    set levels [dict get $columns level_dbfs]
    foreach previous [lrange $levels 0 end-1] next [lrange $levels 1 end] {
        if {$next <= $previous} {
            error "[file join $folder $linearity_sweep]: level_dbfs does not rise at $next"
        }
    }

    set tone [bench_folder $run tone tt]
    set point [read_figures [list [file join $tone run.log] [file join $tone post.log]] {usb_dbm cim3_dbc}]

    set rows [lmap level $levels usb [dict get $columns usb_dbm] cim3 [dict get $columns cim3_dbc] {
        list $level $usb $cim3
    }]
    return [dict create rows $rows \
        p1db_input_dbfs [dict get $figures model_p1db_input_dbfs] \
        p1db_output_dbm [dict get $figures model_p1db_output_dbm] \
        point_usb_dbm [dict get $point usb_dbm] \
        point_cim3_dbc [dict get $point cim3_dbc] \
        point_netlist [netlist $tone]]
}

# A limit of the specification table, from the locked limits file
proc plots::limit {path row key} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set name ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set name ""
        } elseif {[regexp {^name\s*=\s*"([^"]*)"} $line -> value]} {
            set name $value
        } elseif {$name eq $row && [regexp "^$key\\s*=\\s*(\\S+)" $line -> value]} {
            if {![tone::finite $value]} {
                error "$path: $row $key = '$value' is not a number"
            }
            return [expr {double($value)}]
        }
    }
    error "$path: no $key for the row $row"
}

# gnuplot data and settings

proc plots::quote {text} {
    return "\"[string map {\" '} $text]\""
}

proc plots::gp_string {text} {
    return "'[string map {' ''} $text]'"
}

proc plots::write_file {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc plots::write_settings {path script settings} {
    set lines [list "# Generated by tcl/plots.tcl, read before $script"]
    dict for {name value} $settings {
        if {[string is double -strict $value]} {
            lappend lines "$name = $value"
        } else {
            lappend lines "$name = [gp_string $value]"
        }
    }
    return [write_file $path $lines]
}
