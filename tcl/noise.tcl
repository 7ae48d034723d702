# Receive-band noise estimate: folding, LO-chain jitter, referral and ngspice output readers

source [file join [file dirname [file normalize [info script]]] tone.tcl]

namespace eval noise {
    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23
}

proc noise::getdef {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# power ratios

proc noise::db {ratio} {
    if {![tone::finite $ratio] || $ratio <= 0} {
        error "cannot take dB of $ratio"
    }
    return [expr {10.0 * log10($ratio)}]
}

proc noise::power_sum_db {levels} {
    if {[llength $levels] == 0} {
        error "no terms to sum"
    }
    set sum 0.0
    foreach level $levels {
        if {![tone::finite $level]} {
            error "term '$level' is not a number"
        }
        set sum [expr {$sum + pow(10.0, $level / 10.0)}]
    }
    return [db $sum]
}

proc noise::mean {values} {
    if {[llength $values] == 0} {
        error "mean of nothing"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Spectrum lookup: spectrum is a flat list {freq psd freq psd ...}
proc noise::at {spectrum freq} {
    foreach {f value} $spectrum {
        if {abs($f - $freq) <= 1e-6 * max(abs($freq), 1.0)} {
            return $value
        }
    }
    error [format "no noise point at %.6g Hz" $freq]
}

# Folding of gate-path noise
#
# The pair current is gm v (s - s_bar), where s - s_bar is a +-1 square wave
# at fLO. Its Fourier coefficients are 2 / (k pi) for odd k, of either sign, so
# gate noise at |fout - k fLO| lands on fout with weight (2 / (k pi))^2. The
# weights over every odd k add up to 1, as they must for white gate noise.

proc noise::fold_coefficient {k} {
    variable pi
    if {$k % 2 == 0} {
        return 0.0
    }
    return [expr {2.0 / (abs($k) * $pi)}]
}

# Returns {k freq weight ...} for odd k in -kmax..kmax
proc noise::fold_points {flo fout kmax} {
    set points {}
    for {set k [expr {-$kmax}]} {$k <= $kmax} {incr k} {
        if {$k % 2 == 0} {
            continue
        }
        set c [fold_coefficient $k]
        lappend points $k [expr {abs($fout - $k * $flo)}] [expr {$c * $c}]
    }
    return $points
}

# spectrum: output current PSD (A^2/Hz) of the gate-path sources in a frozen
# state, against baseband frequency
proc noise::fold {spectrum flo fout kmax} {
    set sum 0.0
    foreach {k freq weight} [fold_points $flo $fout $kmax] {
        set sum [expr {$sum + $weight * [at $spectrum $freq]}]
    }
    return $sum
}

# White device noise: the short-circuit output PSD at fout of each frozen
# state, averaged over the states. A device that conducts in half the states
# comes out with weight 0.5, the mean of s squared.
proc noise::white {state_psds} {
    return [mean $state_psds]
}

# LO-chain jitter
#
# A stage with output noise v(t) at its trip point and edge rate SR moves each
# edge by v / SR. Sampled at every edge (rate 2 fLO), this adds to the switching
# wave the impulse train u(t) = sum v(t_n) / SR delta(t - t_n), whose two-sided
# PSD near fLO is
#     S_u = (2 fLO)^2 / SR^2 * sum over odd k > 0 of S_v(k fLO)
# with S_v one-sided. The mixer output noise is g x(t) u(t); with I and Q at
# equal amplitude A the two paths add g^2 A^2 S_u in power, one-sided, per
# chain. The carrier at fLO + fbb is (4 / pi) g A, so
#     L = (pi^2 / 8) * sum over chains and stages of S_u
# in dBc/Hz. For white edge jitter sigma on each of the four chains this is
# pi^2 fLO sigma^2. A stage that times only one segment enters with S_u
# scaled by the square of that segment's share of the output current (the
# weight from lo_stages).
proc noise::jitter_psd {spectrum inverse_square_slew flo kmax} {
    set sum 0.0
    for {set k 1} {$k <= $kmax} {incr k 2} {
        set sum [expr {$sum + [at $spectrum [expr {$k * $flo}]]}]
    }
    return [expr {4.0 * $flo * $flo * $inverse_square_slew * $sum}]
}

proc noise::lo_chain_ratio {weighted_psds} {
    variable pi
    set sum 0.0
    foreach psd $weighted_psds {
        set sum [expr {$sum + $psd}]
    }
    return [expr {$pi * $pi / 8.0 * $sum}]
}

# Edge crossings of a waveform through level: returns {time slope ...}
proc noise::crossings {time values level} {
    set result {}
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        if {($v0 - $level) * ($v1 - $level) < 0 || ($v1 == $level && $v0 != $level)} {
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            lappend result [expr {$t0 + ($level - $v0) / $slope}] $slope
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Mean of 1 / slope^2 over every edge, with the count of rising and falling
# edges. A waveform that does not switch both ways fails.
proc noise::edge_rate {time values level} {
    set rising 0
    set falling 0
    set sum 0.0
    foreach {t slope} [crossings $time $values $level] {
        if {$slope > 0} {
            incr rising
        } else {
            incr falling
        }
        set sum [expr {$sum + 1.0 / ($slope * $slope)}]
    }
    if {$rising == 0 || $falling == 0} {
        error "no rising or no falling edge through $level V ($rising rising, $falling falling)"
    }
    return [dict create inverse_square [expr {$sum / ($rising + $falling)}] rising $rising falling $falling]
}

# Input at which a swept stage output crosses level (first crossing)
proc noise::trip {sweep values level} {
    set found [crossings $sweep $values $level]
    if {[llength $found] == 0} {
        error "stage output never crosses $level V"
    }
    return [lindex $found 0]
}

# referral to the 50 ohm load

# Output current noise (A^2/Hz) against a carrier current amplitude, both
# turned into load voltage by the transimpedance at their own frequency
proc noise::referred_ratio {psd zt_noise carrier zt_carrier} {
    if {$carrier <= 0 || $zt_carrier <= 0} {
        error "no carrier to refer to"
    }
    return [expr {2.0 * $psd * $zt_noise * $zt_noise / ($carrier * $carrier * $zt_carrier * $zt_carrier)}]
}

# Load voltage noise (V^2/Hz) against a load voltage amplitude
proc noise::voltage_ratio {psd amplitude} {
    if {$amplitude <= 0} {
        error "no carrier to refer to"
    }
    return [expr {2.0 * $psd / ($amplitude * $amplitude)}]
}

proc noise::carrier_dbm {current zt {load 50.0}} {
    return [tone::dbm [expr {$current * $zt}] $load]
}

# ngspice output

# Fails on any sign that a run did not finish as asked. A singular matrix
# warning on the way to an operating point is left alone, because gmin
# stepping then finds the point (an off device's internal gate node does
# this at the fast corner); a point that is not found shows up as a
# transient op or an aborted run.
proc noise::check_log {text {name log}} {
    foreach pattern {
        {^\s*error\M}
        {\merror:}
        {transient op}
        {timestep too small}
        {simulation\(s\) aborted}
        {no simulations run}
        {convergence failed}
        {fatal}
        {is not available or has zero length}
        {no such vector}
    } {
        if {[regexp -line -nocase -- "^.*(?:$pattern).*\$" $text line]} {
            error "$name: [string trim $line]"
        }
    }
}

# Values printed as 'name = number'. Every name asked for must be there once,
# with a finite value.
proc noise::parse_values {text names {source output}} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            set name [string tolower $name]
            if {[dict exists $found $name] && [dict get $found $name] ne $value} {
                error "$source: $name printed twice"
            }
            dict set found $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "$source: no value for $name"
        }
        set value [dict get $found $key]
        if {![tone::finite $value]} {
            error "$source: $name = '$value' is not a finite number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# ngspice ASCII raw file (set filetype=ascii; write), real plots only.
# Returns a dict: names (in file order, duplicates kept) and rows (a list of
# value lists).
proc noise::read_raw {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set variables -1
    set points -1
    set names {}
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string match *complex* $flags]} {
            error "$path: complex plot"
        }
        regexp {^No\. Variables:\s*(\d+)} $line -> variables
        regexp {^No\. Points:\s*(\d+)} $line -> points
        if {$line eq "Variables:"} {
            if {$variables < 1 || $points < 1} {
                error "$path: no variable or point count"
            }
            for {set n 0} {$n < $variables} {incr n} {
                set fields [split [lindex $lines $index] \t]
                incr index
                if {[llength $fields] < 3 || [string trim [lindex $fields 1]] != $n} {
                    error "$path: bad variable line [expr {$index}]"
                }
                lappend names [lindex $fields 2]
            }
        }
        if {$line eq "Values:"} {
            break
        }
    }
    if {[llength $names] == 0} {
        error "$path: no variables"
    }

    set values {}
    foreach line [lrange $lines $index end] {
        foreach field [regexp -all -inline {\S+} $line] {
            lappend values $field
        }
    }
    set width [expr {$variables + 1}]
    if {[llength $values] != $points * $width} {
        error "$path: [llength $values] values, expected [expr {$points * $width}]"
    }
    set rows {}
    for {set p 0} {$p < $points} {incr p} {
        set row [lrange $values [expr {$p * $width}] [expr {$p * $width + $variables}]]
        if {[lindex $row 0] != $p} {
            error "$path: point $p out of order"
        }
        set row [lrange $row 1 end]
        foreach value $row {
            if {![tone::finite $value]} {
                error "$path: point $p holds '$value'"
            }
        }
        lappend rows $row
    }
    return [dict create names $names rows $rows]
}

# Per-device output PSD (square of the density) at one point of a noise raw
# file. ngspice gives each device a total and its parts (named total_part or
# 'total part'); only totals are kept. The totals must add up to
# onoise_spectrum within 1 %.
proc noise::device_psd {raw {point 0}} {
    set names [dict get $raw names]
    set row [lindex [dict get $raw rows] $point]
    set totals [dict create]
    foreach name $names {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            dict set totals $name {}
        }
    }
    set devices [dict create]
    set spectrum {}
    foreach name $names value $row {
        if {$name eq "onoise_spectrum"} {
            set spectrum [expr {$value * $value}]
            continue
        }
        if {![dict exists $totals $name]} {
            continue
        }
        set part 0
        foreach separator {_ { }} {
            set cut [string length $name]
            while {[set cut [string last $separator $name [expr {$cut - 1}]]] > 0} {
                if {[dict exists $totals [string range $name 0 [expr {$cut - 1}]]]} {
                    set part 1
                    break
                }
            }
            if {$part} {
                break
            }
        }
        if {$part} {
            continue
        }
        set device [string range $name 7 end]
        dict set devices $device [expr {[getdef $devices $device 0.0] + $value * $value}]
    }
    if {$spectrum eq {}} {
        error "raw file holds no onoise_spectrum"
    }
    set sum 0.0
    dict for {device psd} $devices {
        set sum [expr {$sum + $psd}]
    }
    if {abs($sum - $spectrum) > 0.01 * $spectrum} {
        error [format "device noise adds up to %.4g, onoise_spectrum is %.4g" $sum $spectrum]
    }
    return $devices
}

# Instance path of a noise generator name: n.xdut.xmixi.xgap.nsg13_lv_nmos
# belongs to xdut.xmixi.xgap
proc noise::device_path {device} {
    set parts [split $device .]
    if {[llength $parts] < 3} {
        return $device
    }
    return [join [lrange $parts 1 end-1] .]
}

# Netlist flattening, enough to find the LO chain stages

# Joins continuation lines, drops comments, lowercases. Returns a dict of
# subcircuits: name -> {ports params lines}.
proc noise::read_subckts {text} {
    set logical {}
    foreach line [split [string tolower $text] \n] {
        regsub {\s;.*$|^;.*$} $line {} line
        regsub {\s\$\s.*$} $line {} line
        if {[regexp {^\s*\*} $line] || [string trim $line] eq {}} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $logical] == 0} {
                error "continuation line with nothing before it"
            }
            lset logical end "[lindex $logical end] $rest"
            continue
        }
        lappend logical [string trim $line]
    }

    set subckts [dict create]
    set current {}
    foreach line $logical {
        set tokens [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        switch -- [lindex $tokens 0] {
            .subckt {
                if {$current ne {}} {
                    error "subcircuit [lindex $tokens 1] opens inside $current"
                }
                set current [lindex $tokens 1]
                set ports {}
                set params [dict create]
                foreach token [lrange $tokens 2 end] {
                    if {$token eq "params:"} {
                        continue
                    }
                    if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                        dict set params $key $value
                    } else {
                        lappend ports $token
                    }
                }
                set body {}
            }
            .ends {
                if {$current eq {}} {
                    error ".ends without .subckt"
                }
                dict set subckts $current [dict create ports $ports params $params lines $body]
                set current {}
            }
            default {
                if {$current ne {} && ![string match .* [lindex $tokens 0]]} {
                    lappend body $tokens
                }
            }
        }
    }
    if {$current ne {}} {
        error "subcircuit $current has no .ends"
    }
    return $subckts
}

# Value of a SPICE number or {expression} in a scope of parameters
proc noise::spice_value {text scope} {
    set text [string trim $text "{}' "]
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set out {}
    foreach token [regexp -all -inline {[0-9.]+(?:e[-+]?[0-9]+)?[a-z]*|[a-z_][a-z0-9_]*|[-+*/()]|\S} $text] {
        if {[regexp {^([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $token -> number suffix]} {
            if {$suffix ne {}} {
                set number "($number*[dict get $scale $suffix])"
            }
            append out $number
        } elseif {[regexp {^[a-z_]} $token]} {
            if {![dict exists $scope $token]} {
                error "unknown parameter $token in '$text'"
            }
            append out ([dict get $scope $token])
        } elseif {[string match {[-+*/()]} $token]} {
            append out $token
        } else {
            error "cannot read '$text'"
        }
    }
    if {[catch {expr "double($out)"} value]} {
        error "cannot evaluate '$text'"
    }
    return $value
}

# Flattens the instance 'name nodes... subckt params' down to leaf elements.
# A leaf is any element that is not an instance of a subcircuit in subckts
# (kit devices are leaves). Returns a list of dicts: path, cell (the defining
# subcircuit), name, kind (nmos, pmos or other), nodes, width.
proc noise::flatten {subckts instance {scope {}}} {
    set tokens $instance
    set name [lindex $tokens 0]
    set positional {}
    set overrides [dict create]
    foreach token [lrange $tokens 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
            dict set overrides $key $value
        } else {
            lappend positional $token
        }
    }
    set cell [lindex $positional end]
    set actual [lrange $positional 0 end-1]
    if {![dict exists $subckts $cell]} {
        error "no subcircuit $cell"
    }
    set definition [dict get $subckts $cell]
    set ports [dict get $definition ports]
    if {[llength $ports] != [llength $actual]} {
        error "$name: [llength $actual] nodes for the [llength $ports] ports of $cell"
    }

    # parameters of this instance
    set local [dict create]
    dict for {key value} [dict get $definition params] {
        dict set local $key [spice_value $value $scope]
    }
    dict for {key value} $overrides {
        dict set local $key [spice_value $value $scope]
    }
    set map [dict create]
    foreach port $ports net $actual {
        dict set map $port $net
    }

    set leaves {}
    foreach element [dict get $definition lines] {
        set element_name [lindex $element 0]
        set nodes {}
        set rest {}
        set params [dict create]
        foreach token [lrange $element 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                dict set params $key $value
            } else {
                lappend rest $token
            }
        }
        set child {}
        if {[string match x* $element_name]} {
            set child [lindex $rest end]
            set rest [lrange $rest 0 end-1]
        }
        foreach node $rest {
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend nodes 0
            } else {
                lappend nodes $name.$node
            }
        }
        if {$child ne {} && [dict exists $subckts $child]} {
            set line [list $name.$element_name {*}$nodes $child]
            dict for {key value} $params {
                lappend line $key=$value
            }
            lappend leaves {*}[flatten $subckts $line $local]
            continue
        }
        set kind other
        if {[regexp {nmos} $child]} {
            set kind nmos
        } elseif {[regexp {pmos} $child]} {
            set kind pmos
        }
        set width {}
        if {$kind ne "other" && [dict exists $params w]} {
            set width [spice_value [dict get $params w] $local]
        }
        lappend leaves [dict create path $name.$element_name cell $cell name $element_name \
            kind $kind model $child nodes $nodes width $width]
    }
    return $leaves
}

# LO chain stages, found from each LO pin by following MOS gates to their
# drains where a drain is a CMOS output (a net that holds an NMOS and a PMOS
# drain). Sources are taken to face the supply, as in every cell here, so a
# header node between two PMOS is never a stage. Returns a list of dicts:
# chain, input, output, depth (of the input), weight, width.
proc noise::lo_stages {leaves pins rails} {
    set gated [dict create]
    set channel [dict create]
    foreach leaf $leaves {
        set kind [dict get $leaf kind]
        if {$kind eq "other"} {
            continue
        }
        lassign [dict get $leaf nodes] drain gate
        dict lappend gated $gate $leaf
        dict set channel $drain $kind 1
    }

    set stages {}
    foreach pin $pins {
        set depth [dict create $pin 0]
        set frontier [list $pin]
        set chain {}
        while {[llength $frontier]} {
            set next {}
            foreach net $frontier {
                set outputs [dict create]
                foreach leaf [getdef $gated $net {}] {
                    set candidate [lindex [dict get $leaf nodes] 0]
                    if {$candidate in $rails || $candidate eq $net} {
                        continue
                    }
                    if {![dict exists $channel $candidate nmos] || ![dict exists $channel $candidate pmos]} {
                        continue
                    }
                    if {[dict get $leaf kind] eq "nmos"} {
                        dict set outputs $candidate [expr {[getdef $outputs $candidate 0.0] + [dict get $leaf width]}]
                    } elseif {![dict exists $outputs $candidate]} {
                        dict set outputs $candidate 0.0
                    }
                }
                dict for {output width} $outputs {
                    if {[dict exists $depth $output]} {
                        if {[dict get $depth $output] != [dict get $depth $net] + 1} {
                            error "LO chain from $pin reconverges at $output"
                        }
                    } else {
                        dict set depth $output [expr {[dict get $depth $net] + 1}]
                        lappend next $output
                    }
                    lappend chain [dict create chain $pin input $net output $output \
                        depth [dict get $depth $net] width $width]
                }
            }
            set frontier $next
        }
        if {[llength $chain] == 0} {
            error "no LO chain stage found from $pin"
        }

        # terminal stages share the output current by pull-down width
        set inputs {}
        foreach stage $chain {
            lappend inputs [dict get $stage input]
        }
        set total 0.0
        foreach stage $chain {
            if {[dict get $stage output] ni $inputs} {
                set total [expr {$total + [dict get $stage width]}]
            }
        }
        if {$total <= 0} {
            error "LO chain from $pin ends in no NMOS pull-down"
        }
        for {set n [expr {[llength $chain] - 1}]} {$n >= 0} {incr n -1} {
            set stage [lindex $chain $n]
            set output [dict get $stage output]
            if {$output ni $inputs} {
                set weight [expr {[dict get $stage width] / $total}]
            } else {
                set weight 0.0
                foreach later $chain {
                    if {[dict get $later input] eq $output} {
                        set weight [expr {$weight + [dict get $later weight]}]
                    }
                }
            }
            dict set stage weight $weight
            lset chain $n $stage
        }
        lappend stages {*}$chain
    }
    return $stages
}
