# Model parameters from block simulations: bench copies, fits and the parameter file

source [file join [file dirname [file normalize [info script]]] tone.tcl]

namespace eval params {
    variable pi [expr {acos(-1.0)}]

    # model keys in the order of the parameter file
    variable keys {
        gm_seg0_s gm_seg1_s gm_seg2_s gm_seg4_s q_gain_ratio c3_per_v2 c5_per_v4
        switch_a1 quad_error_deg zt_1_ohm zt_2_ohm zt_4_ohm zt_8_ohm zt_rx_ohm
        leak_re_a leak_im_a noise_a2_hz load_ohm flo_hz
    }

    # segment enables of each setting: g1 g2 g4
    variable settings {1 {0 0 0} 2 {1 0 0} 4 {1 1 0} 8 {1 1 1}}
}

proc params::node {port copy} {
    if {$port eq "gnd"} {
        return 0
    }
    return ${port}_$copy
}

# One copy of the bench around the IP, as the tone bench has it. Options:
#   -units 1, 2, 4 or 8 active units
#   -lo run, or {i q} frozen levels of LO_I and LO_Q
#   -dc {ip in qp qn} baseband pin offsets from vcm (V)
#   -ac {ip in qp qn} AC magnitudes of the baseband sources, signed
#   -output probe (AC ground through 0 V probes, (i_outp - i_outn) / 2 on
#           node nout), balun (balun, 50 ohm and a differential test current)
#           or drive (a differential sine of -drive {peak freq} around vddhv
#           through the same probes, peak from outp to outn)
#   -held {net value ...} IP nets held by a DC source
#   -detector hold (the LO detector's nodes held at vdd) or start (started
#           there with an .ic while the LO runs)
#   -sweep 1 puts the I pins at +-v(sweep) / 2 around vcm, for a DC sweep
proc params::copy_lines {design copy args} {
    variable settings
    set options [dict merge {-units 8 -lo {0 0} -dc {0 0 0 0} -ac {0 0 0 0} -output probe -drive {} -held {} -detector hold -sweep 0} $args]
    if {[dict get $options -detector] ni {hold start}} {
        error "no detector option '[dict get $options -detector]'"
    }
    set flo [dict get $design flo]
    set lines {}

    # supplies through 1 ohm
    lappend lines "vlv_$copy lvs_$copy 0 {vdd}" "rlv_$copy lvs_$copy [node vdd $copy] 1 noisy=0"
    lappend lines "vhv_$copy hvs_$copy 0 {vddhv}" "rhv_$copy hvs_$copy [node vddhv $copy] 1 noisy=0"

    # enables
    set units [dict get $options -units]
    if {![dict exists $settings $units]} {
        error "no setting of $units units"
    }
    foreach pin {en g1 g2 g4} level [concat 1 [dict get $settings $units]] {
        set value [expr {$level ? "{vdd}" : "0"}]
        lappend lines "v${pin}_$copy ${pin}x_$copy 0 $value" "r${pin}_$copy ${pin}x_$copy [node $pin $copy] 1k noisy=0"
    }

    # baseband, 100 ohm per pin around the copy's own vcm
    lappend lines "ecm_$copy cm_$copy 0 [node vcm $copy] 0 1"
    foreach pin {ip in qp qn} offset [dict get $options -dc] magnitude [dict get $options -ac] {
        set ac [expr {$magnitude < 0 ? "ac [expr {-$magnitude}] 180" : "ac $magnitude"}]
        if {[dict get $options -sweep] && $pin in {ip in}} {
            set gain [expr {$pin eq "ip" ? 0.5 : -0.5}]
            lappend lines "e${pin}_$copy s${pin}_$copy cm_$copy sweep 0 $gain"
        } else {
            lappend lines "v${pin}_$copy s${pin}_$copy cm_$copy dc $offset $ac"
        }
        lappend lines "r${pin}_$copy s${pin}_$copy [node bb$pin $copy] 100"
    }

    # LO through 100 ohm, loip and loqn high at t = 0 when running
    set period [expr {1.0 / $flo}]
    set lo [dict get $options -lo]
    lassign [expr {$lo eq "run" ? {0 0} : $lo}] high_i high_q
    foreach {pin delay level} [list ip 0 $high_i in 0.5 [expr {1 - $high_i}] \
                                    qp 0.25 $high_q qn 0.75 [expr {1 - $high_q}]] {
        if {$lo eq "run" && $delay in {0 0.75}} {
            set fall [expr {fmod($delay + 0.5, 1.0) * $period}]
            set wave "pulse({vdd} 0 $fall 25p 25p [expr {$period / 2 - 25e-12}] $period)"
        } elseif {$lo eq "run"} {
            set wave "pulse(0 {vdd} [expr {$delay * $period}] 25p 25p [expr {$period / 2 - 25e-12}] $period)"
        } else {
            set wave "dc [expr {$level ? "{vdd}" : "0"}]"
        }
        lappend lines "vlo${pin}_$copy nlo${pin}_$copy 0 $wave"
        lappend lines "rlo${pin}_$copy nlo${pin}_$copy [node lo$pin $copy] 100 noisy=0"
    }

    # the IP
    set instance "x$copy"
    foreach port [dict get $design ports] {
        append instance " [node $port $copy]"
    }
    lappend lines "$instance [dict get $design subckt]"

    # The LO detector's nodes stay at vdd while the LO runs, so a block run
    # holds them there. A copy that stops its LO starts them there instead,
    # with an .ic, which left the operating point unsolved at fast in some
    # block runs.
    if {[dict exists $design detector]} {
        set mode [expr {$lo eq "run" && [dict get $options -detector] eq "start" ? "start" : "hold"}]
        lappend lines {*}[detector_lines [dict get $design detector] $copy $mode]
    }
    foreach {net value} [dict get $options -held] {
        lappend lines "vheld_[string map {. _} $net]_$copy x$copy.$net 0 dc $value"
    }

    # outputs
    switch -- [dict get $options -output] {
        probe {
            lappend lines "vprobep_$copy hvs_$copy [node outp $copy] 0"
            lappend lines "vproben_$copy hvs_$copy [node outn $copy] 0"
            lappend lines "hhalfp_$copy nhalf_$copy 0 vprobep_$copy 0.5"
            lappend lines "hhalfn_$copy nout_$copy nhalf_$copy vproben_$copy -0.5"
        }
        balun {
            lappend lines "xbal_$copy [node outp $copy] [node outn $copy] [node vddhv $copy] rf_$copy 0 balun"
            lappend lines "rload_$copy rf_$copy 0 50"
            lappend lines "itest_$copy [node outp $copy] [node outn $copy] dc 0 ac 1"
        }
        drive {
            if {[llength [dict get $options -drive]] != 2} {
                error "a driven output needs -drive {peak freq}"
            }
            lassign [dict get $options -drive] peak freq
            set half [expr {$peak / 2.0}]
            lappend lines "vdrvp_$copy drvp_$copy hvs_$copy sin(0 $half $freq)"
            lappend lines "vdrvn_$copy drvn_$copy hvs_$copy sin(0 [expr {-$half}] $freq)"
            lappend lines "vprobep_$copy drvp_$copy [node outp $copy] 0"
            lappend lines "vproben_$copy drvn_$copy [node outn $copy] 0"
        }
        default {
            error "no output '[dict get $options -output]'"
        }
    }
    return $lines
}

# The LO detector's nodes of a copy at vdd: held by DC sources, or started
# there with an .ic
proc params::detector_lines {nets copy mode} {
    set lines {}
    foreach net $nets {
        if {$mode eq "start"} {
            lappend lines ".ic v(x$copy.$net)={vdd}"
        } else {
            lappend lines "vhold_[string map {. _} $net]_$copy x$copy.$net 0 dc {vdd}"
        }
    }
    return $lines
}

# complex numbers as {re im}

proc params::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc params::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc params::cscale {a factor} {
    lassign $a ar ai
    return [list [expr {$ar * $factor}] [expr {$ai * $factor}]]
}

proc params::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc params::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc params::cabs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

proc params::carg_deg {a} {
    variable pi
    lassign $a ar ai
    return [expr {atan2($ai, $ar) * 180.0 / $pi}]
}

# Output network. The balun alone, loaded by 50 ohm, gives z11 (primary
# voltage over a differential current into outp) and z21 (load voltage over
# it); the IP in parallel with the primary takes y of that current. A
# current i into the primary then gives i z21 / (1 + z11 y) on the load.
proc params::transimpedance {z11 z21 y} {
    return [cdiv $z21 [cadd {1.0 0.0} [cmul $z11 $y]]]
}

# The IP's output admittance at another frequency, as a conductance and a
# capacitance: g + j b f / f0
proc params::admittance_at {y f0 f} {
    lassign $y g b
    return [list $g [expr {$b * $f / $f0}]]
}

# Resonance of the primary with the IP attached: the frequency of the
# largest |z11 / (1 + z11 y(f))| over a swept balun, points {f z11 ...}
proc params::resonance {points y f0} {
    set best {}
    set peak -1.0
    foreach {f z11} $points {
        set z [cabs [cdiv $z11 [cadd {1.0 0.0} [cmul $z11 [admittance_at $y $f0 $f]]]]]
        if {$z > $peak} {
            set peak $z
            set best $f
        }
    }
    if {$best eq {}} {
        error "no swept point of the balun"
    }
    if {$best == [lindex $points 0] || $best == [lindex $points end-1]} {
        error [format "the primary peaks at the sweep's end, %.6g Hz" $best]
    }
    return $best
}

# Large-signal curve: least squares of i = b1 v + b3 v^3 + b5 v^5 over the
# swept points, returned as {g c3 c5} with i = g (v + c3 v^3 + c5 v^5).
proc params::fit_odd {voltages currents} {
    if {[llength $voltages] != [llength $currents] || [llength $voltages] < 3} {
        error "curve fit needs at least three points and as many currents as voltages"
    }
    set powers {1 3 5}
    foreach j {0 1 2} {
        set rhs($j) 0.0
        foreach k {0 1 2} {
            set normal($j,$k) 0.0
        }
    }
    foreach v $voltages i $currents {
        foreach j {0 1 2} pj $powers {
            set rhs($j) [expr {$rhs($j) + pow($v, $pj) * $i}]
            foreach k {0 1 2} pk $powers {
                set normal($j,$k) [expr {$normal($j,$k) + pow($v, $pj + $pk)}]
            }
        }
    }

    # Gaussian elimination with partial pivoting
    set n 3
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs($normal($row,$col)) > abs($normal($pivot,$col))} {
                set pivot $row
            }
        }
        if {abs($normal($pivot,$col)) < 1e-300} {
            error "curve fit is singular, the sweep needs points of several sizes"
        }
        if {$pivot != $col} {
            for {set k 0} {$k < $n} {incr k} {
                lassign [list $normal($col,$k) $normal($pivot,$k)] normal($pivot,$k) normal($col,$k)
            }
            lassign [list $rhs($col) $rhs($pivot)] rhs($pivot) rhs($col)
        }
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {$normal($row,$col) / $normal($col,$col)}]
            for {set k $col} {$k < $n} {incr k} {
                set normal($row,$k) [expr {$normal($row,$k) - $factor * $normal($col,$k)}]
            }
            set rhs($row) [expr {$rhs($row) - $factor * $rhs($col)}]
        }
    }
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum $rhs($row)
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - $normal($row,$k) * $b($k)}]
        }
        set b($row) [expr {$sum / $normal($row,$row)}]
    }
    if {$b(0) == 0} {
        error "curve has no linear term"
    }
    return [list $b(0) [expr {$b(1) / $b(0)}] [expr {$b(2) / $b(0)}]]
}

# Odd part of a curve swept symmetrically about zero: {v (i(v) - i(-v)) / 2}
# for v > 0. Every positive point needs its negative twin.
proc params::odd_part {voltages currents} {
    set table [dict create]
    foreach v $voltages i $currents {
        dict set table [format %.6f $v] $i
    }
    set result {}
    foreach v $voltages i $currents {
        if {$v <= 1e-9} {
            continue
        }
        set twin [format %.6f [expr {-$v}]]
        if {![dict exists $table $twin]} {
            error [format "curve has no point at %s V to pair with %.6f V" $twin $v]
        }
        lappend result $v [expr {($i - [dict get $table $twin]) / 2.0}]
    }
    if {[llength $result] < 6} {
        error "curve has fewer than three positive points"
    }
    return $result
}

# Linear interpolation in a list {x y ...} sorted by x
proc params::interpolate {points x} {
    set previous {}
    foreach {xi yi} $points {
        if {$previous ne {}} {
            lassign $previous x0 y0
            if {$x >= $x0 - 1e-12 && $x <= $xi + 1e-12} {
                return [expr {$y0 + ($yi - $y0) * ($x - $x0) / ($xi - $x0)}]
            }
        }
        set previous [list $xi $yi]
    }
    error "$x lies outside the curve"
}

# Segment transconductances from the settings' totals: segment 0 is the
# 1-unit setting, and each later segment is the rise from the setting before.
proc params::segments {totals} {
    foreach units {1 2 4 8} {
        if {![dict exists $totals $units]} {
            error "no transconductance at $units units"
        }
    }
    return [dict create \
        gm_seg0_s [dict get $totals 1] \
        gm_seg1_s [expr {[dict get $totals 2] - [dict get $totals 1]}] \
        gm_seg2_s [expr {[dict get $totals 4] - [dict get $totals 2]}] \
        gm_seg4_s [expr {[dict get $totals 8] - [dict get $totals 4]}]]
}

# Switching and quadrature from the LO fundamental of the output current
# with DC on the baseband: phasors of +v on I, -v on I and +v on Q. The I
# path's conversion sets the phase reference. Returns a1 (over the frozen
# current at v), the Q path's gain ratio and phase error, and the leakage
# phasor in that reference.
proc params::switching {plus_i minus_i plus_q frozen_current} {
    variable pi
    if {$frozen_current <= 0} {
        error "frozen current at the DC offset must be positive"
    }
    set conversion_i [cscale [csub $plus_i $minus_i] 0.5]
    set leakage [cscale [cadd $plus_i $minus_i] 0.5]
    set conversion_q [csub $plus_q $leakage]
    set magnitude_i [cabs $conversion_i]
    if {$magnitude_i == 0} {
        error "the I path shows no conversion"
    }

    # the Q path ideally leads by j in the envelope, out = I LO_I - Q LO_Q
    set ratio [cdiv $conversion_q $conversion_i]
    set quad_error [expr {90.0 - [carg_deg $ratio]}]
    if {abs($quad_error) > 45.0} {
        error [format "the Q path's conversion lies %.1f degrees from its quadrature" $quad_error]
    }
    set reference [cscale $conversion_i [expr {1.0 / $magnitude_i}]]
    set leak [cdiv $leakage $reference]
    return [dict create \
        switch_a1 [expr {$magnitude_i / $frozen_current}] \
        q_gain_ratio [cabs $ratio] \
        quad_error_deg $quad_error \
        leak_re_a [lindex $leak 0] \
        leak_im_a [lindex $leak 1]]
}

# Parameter file: every key once, 'name = number'
proc params::write_file {path values header} {
    variable keys
    set lines {}
    foreach line [split $header \n] {
        lappend lines "# $line"
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "parameter $key has no value"
        }
        set value [dict get $values $key]
        if {![tone::finite $value]} {
            error "parameter $key = '$value' is not a finite number"
        }
        lappend lines [format "%s = %.9g" $key $value]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
