# Tone figures from an ngspice wrdata table, single-bin DFT over whole baseband periods

namespace eval tone {
    variable pi [expr {acos(-1.0)}]
}

proc tone::finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    if {[catch {expr {abs(double($text)) <= 1.7e308}} ok]} {
        return 0
    }
    return $ok
}

# Reads a wrdata file written with wr_singlescale and wr_vecnames. Returns a
# dict with keys names (in file order) and columns (name -> list of values).
proc tone::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set rows 0
    set columns [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # header
        if {[llength $names] == 0} {
            foreach name $fields {
                if {[string is double -strict $name]} {
                    error "$path: no header line of names"
                }
                if {[dict exists $columns $name]} {
                    error "$path: column $name appears twice"
                }
                dict set columns $name {}
            }
            set names $fields
            continue
        }

        # data row
        if {[llength $fields] != [llength $names]} {
            error "$path line $number: [llength $fields] fields, header has [llength $names]"
        }
        foreach name $names value $fields {
            if {![finite $value]} {
                error "$path line $number: '$value' is not a finite number"
            }
            dict lappend columns $name [expr {double($value)}]
        }
        incr rows
    }

    if {[llength $names] == 0} {
        error "$path is empty"
    }
    if {$rows < 2} {
        error "$path holds $rows data rows"
    }
    return [dict create names $names columns $columns rows $rows]
}

proc tone::column {table name} {
    set columns [dict get $table columns]
    if {![dict exists $columns $name]} {
        error "no column $name (have [join [dict get $table names] {, }])"
    }
    return [dict get $columns $name]
}

# Checks that the time column is a uniform grid spanning a whole number of
# baseband periods. wrdata after linearize usually writes both end points, so
# a record whose last sample repeats the first one a period later loses it.
# Returns a dict with count (samples to use), step and periods.
proc tone::record {time fbb} {
    set rows [llength $time]
    if {$rows < 2} {
        error "record has $rows samples"
    }
    if {$fbb <= 0} {
        error "baseband frequency must be positive, got $fbb"
    }

    set first [lindex $time 0]
    set last [lindex $time end]
    set step [expr {($last - $first) / ($rows - 1)}]
    if {$step <= 0} {
        error "time does not increase"
    }
    set previous $first
    foreach t [lrange $time 1 end] {
        if {abs(($t - $previous) - $step) > 0.01 * $step} {
            error "time grid is not uniform near t = $t (step [expr {$t - $previous}], expected $step)"
        }
        set previous $t
    }

    # closed record: last sample one whole period after the first
    set span [expr {$last - $first}]
    set periods [expr {round($span * $fbb)}]
    if {$periods >= 1 && abs($span - $periods / $fbb) <= $step / 2.0} {
        return [dict create count [expr {$rows - 1}] step $step periods $periods]
    }

    # open record: rows times step is the whole period
    set span [expr {$span + $step}]
    set periods [expr {round($span * $fbb)}]
    if {$periods >= 1 && abs($span - $periods / $fbb) <= $step / 2.0} {
        return [dict create count $rows step $step periods $periods]
    }

    error [format "record of %d samples at %.6g s spans %.6g s, not a whole number of baseband periods (%.6g s)" \
        $rows $step [expr {$last - $first}] [expr {1.0 / $fbb}]]
}

# Peak amplitude phasor {re im} of the line at freq, from the first count
# samples. The line must fall on a bin of the record.
proc tone::dft {samples step freq {count {}}} {
    variable pi
    if {$count eq {}} {
        set count [llength $samples]
    }
    if {$count < 2 || $count > [llength $samples]} {
        error "DFT over $count of [llength $samples] samples"
    }
    set cycles [expr {$freq * $step * $count}]
    if {abs($cycles - round($cycles)) > 1e-6 * max(1.0, abs($cycles))} {
        error [format "%.6g Hz is not on a bin of a %.6g s record" $freq [expr {$step * $count}]]
    }

    set omega [expr {2.0 * $pi * $freq * $step}]
    set re 0.0
    set im 0.0
    set n 0
    foreach x [lrange $samples 0 [expr {$count - 1}]] {
        set phase [expr {$omega * $n}]
        set re [expr {$re + $x * cos($phase)}]
        set im [expr {$im - $x * sin($phase)}]
        incr n
    }

    # DC has no negative-frequency twin
    set scale [expr {round($cycles) == 0 ? 1.0 / $count : 2.0 / $count}]
    return [list [expr {$re * $scale}] [expr {$im * $scale}]]
}

# Peak amplitude phasors {re im} of lines at known frequencies, by least
# squares over a record that need not hold whole periods of them, with a DC
# term. Lines closer than about a third of the record's bin spacing make the
# fit singular.
proc tone::fit_lines {samples step freqs} {
    variable pi
    set count [llength $samples]
    set size [expr {2 * [llength $freqs] + 1}]
    if {$count < 2 * $size} {
        error "line fit of [llength $freqs] lines over $count samples"
    }
    for {set j 0} {$j < $size} {incr j} {
        set rhs($j) 0.0
        for {set k 0} {$k < $size} {incr k} {
            set normal($j,$k) 0.0
        }
    }
    set omegas {}
    foreach freq $freqs {
        lappend omegas [expr {2.0 * $pi * $freq * $step}]
    }
    set n 0
    foreach x $samples {
        set basis [list 1.0]
        foreach omega $omegas {
            set phase [expr {$omega * $n}]
            lappend basis [expr {cos($phase)}] [expr {-sin($phase)}]
        }
        for {set j 0} {$j < $size} {incr j} {
            set bj [lindex $basis $j]
            set rhs($j) [expr {$rhs($j) + $bj * $x}]
            for {set k $j} {$k < $size} {incr k} {
                set normal($j,$k) [expr {$normal($j,$k) + $bj * [lindex $basis $k]}]
            }
        }
        incr n
    }
    for {set j 0} {$j < $size} {incr j} {
        for {set k 0} {$k < $j} {incr k} {
            set normal($j,$k) $normal($k,$j)
        }
    }

    # Gaussian elimination with partial pivoting
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs($normal($row,$col)) > abs($normal($pivot,$col))} {
                set pivot $row
            }
        }
        if {abs($normal($pivot,$col)) < 1e-9 * $count} {
            error "line fit is singular: lines too close for the record"
        }
        if {$pivot != $col} {
            for {set k 0} {$k < $size} {incr k} {
                lassign [list $normal($col,$k) $normal($pivot,$k)] normal($pivot,$k) normal($col,$k)
            }
            lassign [list $rhs($col) $rhs($pivot)] rhs($pivot) rhs($col)
        }
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [expr {$normal($row,$col) / $normal($col,$col)}]
            for {set k $col} {$k < $size} {incr k} {
                set normal($row,$k) [expr {$normal($row,$k) - $factor * $normal($col,$k)}]
            }
            set rhs($row) [expr {$rhs($row) - $factor * $rhs($col)}]
        }
    }
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum $rhs($row)
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - $normal($row,$k) * $solution($k)}]
        }
        set solution($row) [expr {$sum / $normal($row,$row)}]
    }
    set phasors {}
    for {set line 0} {$line < [llength $freqs]} {incr line} {
        lappend phasors [list $solution([expr {2 * $line + 1}]) $solution([expr {2 * $line + 2}])]
    }
    return $phasors
}

proc tone::amplitude {samples step freq {count {}}} {
    lassign [dft $samples $step $freq $count] re im
    return [expr {hypot($re, $im)}]
}

proc tone::dbm {amplitude {load 50.0}} {
    if {$amplitude <= 0} {
        error "no power in the line (amplitude $amplitude)"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $load) / 1e-3)}]
}

proc tone::dbc {amplitude carrier} {
    if {$amplitude <= 0 || $carrier <= 0} {
        error "cannot take dBc of $amplitude against $carrier"
    }
    return [expr {20.0 * log10($amplitude / $carrier)}]
}

proc tone::mean {samples count} {
    set sum 0.0
    foreach x [lrange $samples 0 [expr {$count - 1}]] {
        set sum [expr {$sum + $x}]
    }
    return [expr {$sum / $count}]
}

# Differential output current (i_outp - i_outn) / 2, sample by sample
proc tone::differential {positive negative} {
    set result {}
    foreach p $positive n $negative {
        lappend result [expr {($p - $n) / 2.0}]
    }
    return $result
}

# Figures of the tone bench from a table read by read_table. Options: -flo,
# -ratio (fLO / fbb) and -load (ohm).
proc tone::figures {table args} {
    set options [dict merge {-flo 2e9 -ratio 64 -load 50.0} $args]
    dict for {key value} $options {
        if {$key ni {-flo -ratio -load}} {
            error "unknown option $key"
        }
        if {![finite $value] || $value <= 0} {
            error "option $key needs a positive number, got '$value'"
        }
    }
    set flo [expr {double([dict get $options -flo])}]
    set fbb [expr {$flo / [dict get $options -ratio]}]
    set load [dict get $options -load]

    set record [record [column $table time] $fbb]
    set count [dict get $record count]
    set step [dict get $record step]

    # lines of the load voltage
    set vrf [column $table vrf]
    set usb [amplitude $vrf $step [expr {$flo + $fbb}] $count]
    set image [amplitude $vrf $step [expr {$flo - $fbb}] $count]
    set leakage [amplitude $vrf $step $flo $count]
    set cim3 [amplitude $vrf $step [expr {$flo - 3.0 * $fbb}] $count]
    set hd3 [amplitude $vrf $step [expr {$flo + 3.0 * $fbb}] $count]

    # supply power
    set rails {}
    foreach rail {vdd vddhv} {
        set power {}
        foreach v [column $table v_$rail] i [column $table i_$rail] {
            lappend power [expr {$v * $i}]
        }
        set watts [mean $power $count]
        if {$watts < 0} {
            error "$rail delivers [format %.4g $watts] W into its supply, check the sign of i_$rail"
        }
        lappend rails $watts
    }
    lassign $rails vdd_w vddhv_w

    # output current at the wanted line
    set iout [differential [column $table i_outp] [column $table i_outn]]
    set iout_a [amplitude $iout $step [expr {$flo + $fbb}] $count]

    return [dict create \
        usb_dbm [dbm $usb $load] \
        image_dbc [dbc $image $usb] \
        lo_dbc [dbc $leakage $usb] \
        cim3_dbc [dbc $cim3 $usb] \
        hd3_dbc [dbc $hd3 $usb] \
        supply_mw [expr {($vdd_w + $vddhv_w) * 1e3}] \
        vdd_mw [expr {$vdd_w * 1e3}] \
        vddhv_mw [expr {$vddhv_w * 1e3}] \
        iout_ma [expr {$iout_a * 1e3}]]
}

# Figure lines as signoff reads them
proc tone::format_figures {figures} {
    set lines {}
    dict for {name value} $figures {
        lappend lines [format "%s = %.6g" $name $value]
    }
    return [join $lines \n]
}
