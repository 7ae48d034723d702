package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl noise.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# power sums and referral

test sum-1 {the budget terms add up to -154.3 dBc/Hz} -body {
    format %.1f [noise::power_sum_db {-158.5 -160 -160 -165}]
} -result -154.3

test sum-2 {order does not matter} -body {
    format %.1f [noise::power_sum_db {-165 -160 -158.5 -160}]
} -result -154.3

test sum-3 {two equal terms are 3 dB up} -body {
    format %.3f [noise::power_sum_db {-160 -160}]
} -result -156.990

test sum-4 {a garbled term fails} -body {
    noise::power_sum_db {-160 abc}
} -returnCodes error -result {term 'abc' is not a number}

test db-1 {dB of zero fails} -body {
    noise::db 0.0
} -returnCodes error -result {cannot take dB of 0.0}

test refer-1 {output current noise against a 3.2 mA carrier through 100 ohm} -body {
    format %.2f [noise::db [noise::referred_ratio 1e-22 100.0 3.2e-3 100.0]]
} -result -167.09

test refer-2 {more transimpedance at the noise frequency raises the noise} -body {
    list [format %.2f [noise::db [noise::referred_ratio 1e-22 200.0 3.2e-3 100.0]]] \
        [format %.2f [noise::db [noise::referred_ratio 1e-22 100.0 3.2e-3 200.0]]]
} -result {-161.07 -173.11}

test refer-3 {no carrier fails} -body {
    noise::referred_ratio 1e-22 100.0 0.0 100.0
} -returnCodes error -result {no carrier to refer to}

test refer-4 {load voltage noise against a 1 V carrier} -body {
    format %.2f [noise::db [noise::voltage_ratio 5e-19 1.0]]
} -result -180.00

test carrier-1 {3.2 mA through 100 ohm into 50 ohm} -body {
    format %.3f [noise::carrier_dbm 3.2e-3 100.0]
} -result 0.103

# folding of gate-path noise

test fold-1 {coefficients of the +-1 square wave} -body {
    list [format %.5f [noise::fold_coefficient 1]] [format %.5f [noise::fold_coefficient -3]] \
        [noise::fold_coefficient 2] [noise::fold_coefficient 0]
} -result {0.63662 0.21221 0.0 0.0}

test fold-2 {the weights of every odd harmonic add up to one} -body {
    set sum 0.0
    foreach {k freq weight} [noise::fold_points 2e9 2.08e9 2001] {
        set sum [expr {$sum + $weight}]
    }
    near $sum 1.0 1e-3
} -result 1

test fold-3 {baseband frequencies that land on fLO + 80 MHz} -body {
    set result {}
    foreach {k freq weight} [noise::fold_points 2e9 2.08e9 7] {
        lappend result $k [format %.2f [expr {$freq / 1e9}]]
    }
    set result
} -result {-7 16.08 -5 12.08 -3 8.08 -1 4.08 1 0.08 3 3.92 5 7.92 7 11.92}

proc spectrum_with {freq value} {
    set spectrum {}
    foreach f {16.08e9 12.08e9 8.08e9 4.08e9 0.08e9 3.92e9 7.92e9 11.92e9} {
        lappend spectrum $f [expr {abs($f - $freq) < 1 ? $value : 0.0}]
    }
    return $spectrum
}

test fold-4 {noise at 80 MHz folds with (2/pi)^2} -body {
    format %.4f [expr {[noise::fold [spectrum_with 0.08e9 1.0] 2e9 2.08e9 7]}]
} -result 0.4053

test fold-5 {noise at fLO + fout folds with (2/pi)^2 as well} -body {
    format %.4f [noise::fold [spectrum_with 4.08e9 1.0] 2e9 2.08e9 7]
} -result 0.4053

test fold-6 {noise at 3 fLO - fout folds with (2/3pi)^2} -body {
    format %.4f [noise::fold [spectrum_with 3.92e9 1.0] 2e9 2.08e9 7]
} -result 0.0450

test fold-7 {white gate noise up to the seventh harmonic} -body {
    set spectrum {}
    foreach f {16.08e9 12.08e9 8.08e9 4.08e9 0.08e9 3.92e9 7.92e9 11.92e9} {
        lappend spectrum $f 1.0
    }
    format %.4f [noise::fold $spectrum 2e9 2.08e9 7]
} -result 0.9496

test fold-8 {a missing frequency fails} -body {
    noise::fold {0.08e9 1.0} 2e9 2.08e9 7
} -returnCodes error -match glob -result {no noise point at*}

# white device noise over the four LO states

test white-1 {a device on in two of four states has weight 0.5} -body {
    set states {}
    foreach on {1 1 0 0} {
        lappend states [expr {$on ? 4e-22 : 0.0}]
    }
    expr {[noise::white $states] / 4e-22}
} -result 0.5

# The same with ngspice: a level-1 NMOS as the switched transconductor, its
# gate held at vdd or 0 by the LO state, drain current read at an AC short
proc switched_state {path on} {
    set channel [open $path w]
    puts $channel "switched transistor, one LO state"
    puts $channel "vg gate 0 dc [expr {$on ? 1.2 : 0}] ac 1"
    puts $channel "vdd supply 0 1.2"
    puts $channel "vprobe supply drain 0"
    puts $channel "m1 drain gate 0 0 nch w=10u l=1u"
    puts $channel ".model nch nmos level=1 vto=0.5 kp=100u"
    puts $channel "hout out 0 vprobe 1"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "let gm = @m1\[gm\]"
    puts $channel "print gm"
    puts $channel "noise v(out) vg lin 1 2.08e9 2.08e9 1"
    puts $channel "setplot noise1"
    puts $channel "set filetype=ascii"
    puts $channel "write [file rootname $path].raw"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set log [exec ngspice -b $path 2>@1]
    noise::check_log $log
    list [file rootname $path].raw [dict get [noise::parse_values $log gm] gm]
}

test white-2 {ngspice: one switched transistor gives weight 0.5 of 8kT gm / 3} -body {
    set states {}
    foreach {name on} {s1 1 s2 1 s3 0 s4 0} {
        lassign [switched_state [file join [temporaryDirectory] $name.sp] $on] raw gm
        if {$on} {
            set expected [expr {8.0 / 3.0 * $noise::boltzmann * 300.15 * $gm}]
        }
        lappend states [dict get [noise::device_psd [noise::read_raw $raw]] m1]
    }
    list [format %.3f [expr {[noise::white $states] / $expected}]] [format %.3f [expr {[lindex $states 0] / $expected}]]
} -cleanup {
    foreach name {s1 s2 s3 s4} {
        file delete [file join [temporaryDirectory] $name.sp] [file join [temporaryDirectory] $name.raw]
    }
} -result {0.500 1.000}

# LO chain jitter

test jitter-1 {trip-point noise and edge rate to the impulse-train PSD} -body {
    # 1e-18 V^2/Hz at each odd harmonic, 10 V/ns: (4 GHz)^2 / 1e20 * 4e-18
    set spectrum {2e9 1e-18 6e9 1e-18 10e9 1e-18 14e9 1e-18}
    format %.3e [noise::jitter_psd $spectrum 1e-20 2e9 7]
} -result 6.400e-19

test jitter-2 {only odd harmonics count} -body {
    set spectrum {2e9 1e-18 6e9 0.0 10e9 0.0 14e9 0.0 4e9 1.0}
    format %.3e [noise::jitter_psd $spectrum 1e-20 2e9 7]
} -result 1.600e-19

test jitter-3 {four such chains give -175.0 dBc/Hz} -body {
    format %.1f [noise::db [noise::lo_chain_ratio [lrepeat 4 6.4e-19]]]
} -result -175.0

# Monte Carlo check of the conversion: four LO chains with independent white
# edge jitter sigma switch an I/Q tone, and the noise near fLO against the
# upper sideband must come out at pi^2 fLO sigma^2.
proc segment {a b alpha} {
    # integral of exp(j alpha t) from a to b, as {re im}
    if {$alpha == 0} {
        return [list [expr {$b - $a}] 0.0]
    }
    set re [expr {(sin($alpha * $b) - sin($alpha * $a)) / $alpha}]
    set im [expr {(cos($alpha * $a) - cos($alpha * $b)) / $alpha}]
    return [list $re $im]
}

proc jitter_spectrum {flo ratio sigma records seed} {
    global pi
    set period [expr {1.0 / $flo}]
    set record [expr {$ratio * $period}]
    set wb [expr {2 * $pi * $flo / $ratio}]
    set offsets {-8 -7 -6 -5 -4 -3 -2 0 2 3 4 5 6 7 8}
    expr {srand($seed)}
    set noise_sum 0.0
    set noise_count 0
    set carrier_sum 0.0

    for {set r 0} {$r < $records} {incr r} {
        foreach m [concat 1 $offsets] {
            set spectrum($m) {0.0 0.0}
        }

        # chain start (fraction of a period), sign, I or Q
        foreach {start sign path} {0.125 1 i 0.625 -1 i 0.375 -1 q 0.875 1 q} {
            for {set n 0} {$n < $ratio} {incr n} {
                set edges {}
                foreach at [list [expr {$start}] [expr {$start + 0.5}]] {
                    set u1 [expr {max(rand(), 1e-300)}]
                    set u2 [expr {rand()}]
                    lappend edges [expr {($n + $at) * $period + $sigma * sqrt(-2 * log($u1)) * cos(2 * $pi * $u2)}]
                }
                lassign $edges a b
                set pieces [list $a $b]
                if {$b > $record} {
                    set pieces [list $a $record 0.0 [expr {$b - $record}]]
                }
                foreach m [concat 1 $offsets] {
                    set w [expr {2 * $pi * ($flo + $m * $flo / $ratio)}]
                    lassign $spectrum($m) re im
                    foreach {x y} $pieces {
                        # cos = (e+ + e-)/2, sin = (e+ - e-)/2j
                        lassign [segment $x $y [expr {$wb - $w}]] pr pi_
                        lassign [segment $x $y [expr {-$wb - $w}]] mr mi
                        if {$path eq "i"} {
                            set re [expr {$re + $sign * ($pr + $mr) / 2}]
                            set im [expr {$im + $sign * ($pi_ + $mi) / 2}]
                        } else {
                            set re [expr {$re + $sign * ($pi_ - $mi) / 2}]
                            set im [expr {$im - $sign * ($pr - $mr) / 2}]
                        }
                    }
                    set spectrum($m) [list $re $im]
                }
            }
        }
        lassign $spectrum(1) re im
        set carrier_sum [expr {$carrier_sum + $re * $re + $im * $im}]
        foreach m $offsets {
            lassign $spectrum($m) re im
            set noise_sum [expr {$noise_sum + $re * $re + $im * $im}]
            incr noise_count
        }
    }

    # one-sided PSD over carrier power: T E|F_n|^2 / |F_c|^2
    return [expr {$record * ($noise_sum / $noise_count) / ($carrier_sum / $records)}]
}

test jitter-4 {Monte Carlo: white edge jitter on four chains gives pi^2 fLO sigma^2} -body {
    set sigma 2e-12
    set measured [noise::db [jitter_spectrum 2e9 64 $sigma 120 7]]
    set predicted [noise::db [noise::lo_chain_ratio [lrepeat 4 [expr {2 * 2e9 * $sigma * $sigma}]]]]
    list [format %.1f $predicted] [near $measured $predicted 0.5]
} -result {-131.0 1}

test jitter-5 {edge rate from a waveform with unequal rise and fall} -body {
    # 0 to 1 V in 50 ps (20 V/ns), back in 100 ps (10 V/ns), period 500 ps
    set time {}
    set values {}
    for {set n 0} {$n < 2000} {incr n} {
        set t [expr {$n * 1e-12}]
        set phase [expr {fmod($t, 500e-12)}]
        if {$phase < 50e-12} {
            set v [expr {$phase / 50e-12}]
        } elseif {$phase < 250e-12} {
            set v 1.0
        } elseif {$phase < 350e-12} {
            set v [expr {1.0 - ($phase - 250e-12) / 100e-12}]
        } else {
            set v 0.0
        }
        lappend time $t
        lappend values $v
    }
    set rate [noise::edge_rate $time $values 0.5]
    list [dict get $rate rising] [dict get $rate falling] \
        [near [dict get $rate inverse_square] [expr {(1 / 4e20 + 1 / 1e20) / 2}] 1e-24]
} -result {4 4 1}

test jitter-6 {a stage that never falls fails} -body {
    noise::edge_rate {0 1 2 3} {0.0 0.2 0.8 1.0} 0.5
} -returnCodes error -match glob -result {no rising or no falling edge*}

test trip-1 {trip point of a falling transfer curve} -body {
    format %.4f [noise::trip {0.0 0.5 0.6 1.2} {0.6 0.1 -0.3 -0.6} 0.0]
} -result 0.5250

test trip-2 {a stage that never crosses fails} -body {
    noise::trip {0.0 0.6 1.2} {0.5 0.4 0.3} 0.0
} -returnCodes error -match glob -result {*never crosses*}

# ngspice output

test raw-1 {device totals are kept, their parts dropped} -body {
    set devices [noise::device_psd [noise::read_raw [file join $cases noise_ok.txt]]]
    set result {}
    foreach device [lsort [dict keys $devices]] {
        lappend result $device [format %.3g [dict get $devices $device]]
    }
    set result
} -result {n.x1.xm1.nsg13_lv_nmos 9e-18 n.x1.xr1.nr1 4e-18 r.x1.r2 1e-18 rip_s1 4e-18}

test raw-2 {totals that miss onoise_spectrum fail} -body {
    noise::device_psd [noise::read_raw [file join $cases noise_unbalanced.txt]]
} -returnCodes error -match glob -result {device noise adds up to*}

test raw-3 {a truncated raw file fails} -body {
    noise::read_raw [file join $cases noise_truncated.txt]
} -returnCodes error -match glob -result {*values, expected*}

test raw-4 {a garbled value fails} -body {
    noise::read_raw [file join $cases noise_garbled.txt]
} -returnCodes error -match glob -result {*holds '1.0e-9x'}

test raw-5 {a point count that does not match fails} -body {
    noise::read_raw [file join $cases noise_short.txt]
} -returnCodes error -match glob -result {*values, expected*}

test raw-6 {a missing raw file fails} -body {
    noise::read_raw [file join $cases no_such.txt]
} -returnCodes error -match glob -result {cannot read*}

test raw-7 {instance path of a noise generator} -body {
    list [noise::device_path n.xs1.xmixi.xseg0.xgap.nsg13_lv_nmos] [noise::device_path rip_s1]
} -result {xs1.xmixi.xseg0.xgap rip_s1}

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test log-1 {a clean log passes} -body {
    noise::check_log [read_case log_clean.log]
} -result {}

test log-6 {a singular matrix that gmin stepping gets past is no failure} -body {
    noise::check_log [read_case log_gmin.log]
} -result {}

test log-2 {an ngspice error fails} -body {
    noise::check_log [read_case log_error.log] frozen.log
} -returnCodes error -result {frozen.log: Error: no such vector zt}

test log-3 {a fallback to a transient operating point fails} -body {
    noise::check_log [read_case log_transient_op.log]
} -returnCodes error -match glob -result {*Transient op finished*}

test log-4 {timestep too small fails} -body {
    noise::check_log [read_case log_timestep.log]
} -returnCodes error -match glob -result {*Timestep too small*}

test log-5 {an aborted noise run fails} -body {
    noise::check_log [read_case log_aborted.log]
} -returnCodes error -match glob -result {*aborted}

test values-1 {printed values are read by name} -body {
    noise::parse_values [read_case log_clean.log] {zt_usb}
} -result {zt_usb 120.0}

test values-2 {a value that is not printed fails} -body {
    noise::parse_values [read_case log_clean.log] {zt_usb zt_rx} frozen.log
} -returnCodes error -result {frozen.log: no value for zt_rx}

test values-3 {a garbled value fails} -body {
    noise::parse_values "zt_rx = 1.2e+0x\n" {zt_rx}
} -returnCodes error -match glob -result {*is not a finite number}

test values-4 {nan fails} -body {
    noise::parse_values "zt_rx = nan\n" {zt_rx}
} -returnCodes error -match glob -result {*is not a finite number}

test values-5 {two different values under one name fail} -body {
    noise::parse_values "zt_rx = 1\nzt_rx = 2\n" {zt_rx}
} -returnCodes error -match glob -result {*printed twice}

# netlist and LO chain stages

test value-1 {SPICE numbers and parameter expressions} -body {
    list [format %.4g [noise::spice_value {{48u*k}} {k 4}]] [format %.4g [noise::spice_value 1.5meg {}]] \
        [format %.4g [noise::spice_value 2.19u {}]]
} -result {0.000192 1.5e+06 2.19e-06}

test value-2 {an unknown parameter fails} -body {
    noise::spice_value {{48u*m}} {k 4}
} -returnCodes error -match glob -result {unknown parameter m*}

set standin [read_case standin_cells.sp]
set toy_path {
.subckt mixer_unit vdd gnd la sa k=1
xsan sa la gnd gnd sg13_lv_nmos w={32u*k} l=0.13u
xsap sa la vdd vdd sg13_lv_pmos w={16u*k}
+ l=0.13u
.ends
.subckt top vdd gnd en g1 g2 g4 lo
xenable vdd gnd en g1 g2 g4 s0 s1 s2 s4 seg_enable
xlo vdd gnd lo s0 s1 s2 s4 a0 a1 a2 a4 lo_chain  ; one phase
xseg0 vdd gnd a0 sa0 mixer_unit k=1
xseg1 vdd gnd a1 sa1 mixer_unit
xseg2 vdd gnd a2 sa2 mixer_unit k=2
xseg4 vdd gnd a4 sa4 mixer_unit k=4
.ends
}

test stages-1 {LO chain stages of the stand-in, with segment weights} -body {
    set subckts [noise::read_subckts "$standin\n$toy_path"]
    set leaves [noise::flatten $subckts {xt vdd 0 en g1 g2 g4 lo top}]
    set result {}
    foreach stage [noise::lo_stages $leaves {lo} {vdd 0}] {
        lappend result [dict get $stage output] [dict get $stage depth] [dict get $stage weight]
    }
    set result
} -result {xt.xlo.n1 0 1.0 xt.xlo.n2 1 1.0 xt.xlo.n3 2 1.0 xt.a0 3 0.125 xt.a1 3 0.125 xt.a2 3 0.25 xt.a4 3 0.5 xt.sa0 4 0.125 xt.sa1 4 0.125 xt.sa2 4 0.25 xt.sa4 4 0.5}

test stages-2 {a chain with no CMOS stage fails} -body {
    set subckts [noise::read_subckts {
.subckt top vdd gnd lo
r1 lo gnd 1k
.ends
}]
    noise::lo_stages [noise::flatten $subckts {xt vdd 0 lo top}] {lo} {vdd 0}
} -returnCodes error -result {no LO chain stage found from lo}

test stages-3 {wrong port count fails} -body {
    set subckts [noise::read_subckts $toy_path\n$standin]
    noise::flatten $subckts {xt vdd 0 lo top}
} -returnCodes error -match glob -result {xt: 3 nodes for the 7 ports of top}

test stages-4 {an unclosed subcircuit fails} -body {
    noise::read_subckts ".subckt top a b\nr1 a b 1k\n"
} -returnCodes error -result {subcircuit top has no .ends}

# bench script failures that need no simulator

proc bench {args} {
    global root env
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $args
    set status [catch {exec tclsh [file join $root bench noise.tcl] 2>@1} output options]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    list $code [regexp { = } $output] $output
}

test bench-1 {no run folder fails without a figure} -body {
    lrange [bench] 0 1
} -result {1 0}

test bench-2 {a missing netlist fails without a figure} -body {
    set run [file join [temporaryDirectory] noise_run]
    lrange [bench SIGNOFF_DIR $run SIGNOFF_HEADER [file join $cases standin_cells.sp] \
        SIGNOFF_NETLIST [file join $cases no_such_cells.spice] SIGNOFF_VDD 1.2 SIGNOFF_VDDHV 1.5] 0 1
} -cleanup {
    file delete -force $run
} -result {1 0}

test bench-3 {LO chains without transistors fail before any simulation} -body {
    set run [file join [temporaryDirectory] noise_run]
    set stub [file join [temporaryDirectory] stub_cells.spice]
    set text {}
    foreach cell {bias_core vcm_ref casc_bias mixer_path} {
        set channel [open [file join $root circuit $cell.sp] r]
        append text [read $channel] \n
        close $channel
    }
    regsub {\.subckt lo_chain .*?\.ends} [read_case standin_cells.sp] \
        ".subckt lo_chain vdd gnd lo s0 s1 s2 s4 d0 d1 d2 d4\nrstub vdd 0 1g\n.ends" stand_in
    set channel [open $stub w]
    puts $channel $text$stand_in
    close $channel
    lassign [bench SIGNOFF_DIR $run SIGNOFF_HEADER [file join $cases standin_cells.sp] \
        SIGNOFF_NETLIST $stub SIGNOFF_VDD 1.2 SIGNOFF_VDDHV 1.5] code printed output
    list $code $printed [regexp {no LO chain stage found from loip_tr} $output]
} -cleanup {
    file delete -force $run $stub
} -result {1 0 1}

cleanupTests
