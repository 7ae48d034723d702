# Receive-band noise at fLO + 80 MHz, signoff command bench.
# Every noise figure printed here is an estimate from .noise on frozen LO
# states, because ngspice has no periodic noise analysis.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl noise.tcl]
source [file join $root tcl params.tcl]

# design under test
# Adapting the bench to a new top level means editing this dict only.
set design [dict create \
    circuit [file join $root circuit upconverter.sp] \
    balun [file join $root bench balun.sp] \
    subckt upconverter \
    ports {vdd vddhv gnd en g1 g2 g4 bbip bbin bbqp bbqn loip loin loqp loqn outp outn vcm} \
    balun_ports {p n ct rf gnd} \
    lo_pins {loip loin loqp loqn} \
    lo_other {xcasc xlodet} \
    detector {xlodet.hip xlodet.lip xlodet.hin xlodet.lin xlodet.hqp xlodet.lqp xlodet.hqn xlodet.lqn} \
    held {xcasc.vpump}]

set flo 2e9
set ratio 64
set offset 80e6
set kmax 7
set amplitude 0.1
set tsettle 20e-9
set load 50.0
set sweep_step 2e-3

set fbb [expr {$flo / $ratio}]
set fusb [expr {$flo + $fbb}]
set fout [expr {$flo + $offset}]

# LO states (LO_I, LO_Q), a quarter period each
set states {s1 {1 0} s2 {1 1} s3 {0 1} s4 {0 0}}

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDHV} {
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [dict get $design circuit] [dict get $design balun]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
file mkdir $dir

# deck writing

proc node {port copy} {
    if {$port eq "gnd"} {
        return 0
    }
    return ${port}_$copy
}

# One copy of the bench around the IP. Options: -lo run or {i q} levels,
# -baseband dc or tone, -output probe (AC ground through 0 V probes, current
# read by CCVS at nout) or balun (balun, 50 ohm and a test current), -supply
# real (1 ohm) or ideal on the LV rail.
proc copy_lines {copy args} {
    global design flo fbb amplitude
    set options [dict merge {-lo {0 0} -baseband dc -output probe -supply real} $args]
    set lines {}

    # supplies through 1 ohm; bench impedances stay quiet
    set rail [expr {[dict get $options -supply] eq "ideal" ? "1u" : "1"}]
    lappend lines "vlv_$copy lvs_$copy 0 {vdd}" "rlv_$copy lvs_$copy [node vdd $copy] $rail noisy=0"
    lappend lines "vhv_$copy hvs_$copy 0 {vddhv}" "rhv_$copy hvs_$copy [node vddhv $copy] 1 noisy=0"
    foreach pin {en g1 g2 g4} {
        lappend lines "v${pin}_$copy ${pin}x_$copy 0 {vdd}" "r${pin}_$copy ${pin}x_$copy [node $pin $copy] 1k noisy=0"
    }

    # baseband, 100 ohm per pin around the copied vcm
    lappend lines "ecm_$copy cm_$copy 0 [node vcm $copy] 0 1"
    foreach {pin phase} {ip 90 in 270 qp 0 qn 180} {
        set wave [expr {[dict get $options -baseband] eq "tone" ? " sin(0 $amplitude $fbb 0 0 $phase)" : ""}]
        lappend lines "v${pin}_$copy s${pin}_$copy cm_$copy dc 0 ac 1$wave"
        lappend lines "r${pin}_$copy s${pin}_$copy [node bb$pin $copy] 100"
    }

    # LO through 100 ohm
    set period [expr {1.0 / $flo}]
    set lo [dict get $options -lo]
    lassign [expr {$lo eq "run" ? {0 0} : $lo}] high_i high_q
    foreach {pin delay level} [list ip 0 $high_i in 0.5 [expr {1 - $high_i}] \
                                    qp 0.25 $high_q qn 0.75 [expr {1 - $high_q}]] {
        if {$lo eq "run" && $delay in {0 0.75}} {
            # high at t = 0, as in the tone bench
            set fall [expr {fmod($delay + 0.5, 1.0) * $period}]
            set wave "pulse({vdd} 0 $fall 25p 25p [expr {$period / 2 - 25e-12}] $period)"
        } elseif {$lo eq "run"} {
            set wave "pulse(0 {vdd} [expr {$delay * $period}] 25p 25p [expr {$period / 2 - 25e-12}] $period)"
        } else {
            set wave "dc [expr {$level ? "{vdd}" : "0"}]"
        }
        lappend lines "vlo${pin}_$copy nlo${pin}_$copy 0 $wave ac 1"
        lappend lines "rlo${pin}_$copy nlo${pin}_$copy [node lo$pin $copy] 100 noisy=0"
    }

    # the IP
    set instance "x$copy"
    foreach port [dict get $design ports] {
        append instance " [node $port $copy]"
    }
    lappend lines "$instance [dict get $design subckt]"

    # LO detector nodes held at vdd, as a running LO keeps them
    lappend lines {*}[params::detector_lines [dict get $design detector] $copy hold]

    # outputs
    if {[dict get $options -output] eq "probe"} {
        lappend lines "vprobep_$copy hvs_$copy [node outp $copy] 0"
        lappend lines "vproben_$copy hvs_$copy [node outn $copy] 0"
        lappend lines "hhalfp_$copy nhalf_$copy 0 vprobep_$copy 0.5"
        lappend lines "hhalfn_$copy nout_$copy nhalf_$copy vproben_$copy -0.5"
    } else {
        set map [dict create p [node outp $copy] n [node outn $copy] ct [node vddhv $copy] rf rf_$copy gnd 0]
        set balun "xbal_$copy"
        foreach port [dict get $design balun_ports] {
            append balun " [dict get $map $port]"
        }
        lappend lines "$balun balun"
        lappend lines "rload_$copy rf_$copy 0 50"
        lappend lines "itest_$copy [node outp $copy] [node outn $copy] dc 0 ac 1"
    }
    return $lines
}

proc write_deck {name title body control} {
    global dir design env
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include [dict get $design circuit]"
    puts $channel ".include [dict get $design balun]"
    puts $channel ".option sparse"
    puts $channel [join $body \n]
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel [join $control \n]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $path
}

# Runs one deck in the run folder and returns what it printed. Notes on
# stderr can land inside a printed line, so the two streams go to their own
# files.
proc run_deck {path} {
    global dir
    set log [file rootname $path].log
    set notes [file rootname $path].err
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $path > $log 2> $notes} message]
    cd $here
    set text [read_text $log]
    if {$status} {
        error "ngspice on [file tail $path] failed: $message"
    }
    noise::check_log $text [file tail $log]
    noise::check_log [read_text $notes] [file tail $notes]
    return $text
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc read_file {name} {
    global dir
    return [tone::read_table [file join $dir $name]]
}

# LO chain stages from the netlist

if {[catch {
    set subckts [noise::read_subckts "[read_text $env(SIGNOFF_NETLIST)]\n[read_text [dict get $design circuit]]"]
} message]} {
    fail "netlist: $message"
}

# Stages of one copy, with their nets named as ngspice names them
proc copy_stages {copy} {
    global subckts design
    set instance [list x$copy]
    foreach port [dict get $design ports] {
        lappend instance [node $port $copy]
    }
    lappend instance [dict get $design subckt]
    set leaves [noise::flatten $subckts $instance]

    # The pump's clock buffers and the LO detector hang on the LO pins too,
    # but they drive no mixer switch, so they are no part of the LO chains.
    set chain {}
    foreach leaf $leaves {
        set other 0
        foreach name [dict get $design lo_other] {
            if {[string match x$copy.$name.* [dict get $leaf path]]} {
                set other 1
            }
        }
        if {!$other} {
            lappend chain $leaf
        }
    }
    set pins {}
    foreach pin [dict get $design lo_pins] {
        lappend pins [node $pin $copy]
    }
    return [list $leaves [noise::lo_stages $chain $pins [list [node vdd $copy] [node vddhv $copy] 0]]]
}

if {[catch {
    lassign [copy_stages tr] leaves_tr stages_tr
    set leaves_state [lindex [copy_stages s1] 0]
} message]} {
    fail "LO chain: $message"
}
set stage_count [llength $stages_tr]

# Net or device name with the copy taken out, so that copies can be matched
proc general {name copy} {
    if {[string match x$copy.* $name]} {
        return x.[string range $name [string length x$copy.] end]
    }
    if {[string match *_$copy $name] && ![string match *.* $name]} {
        return [string range $name 0 end-[string length _$copy]]
    }
    return $name
}

proc specific {name copy} {
    if {[string match x.* $name]} {
        return x$copy.[string range $name 2 end]
    }
    return ${name}_$copy
}

# Noise generator of a state copy, grouped by the cell and element it belongs to
set leaf_group [dict create]
foreach leaf $leaves_state {
    dict set leaf_group [general [dict get $leaf path] s1] [dict get $leaf cell]/[dict get $leaf name]
}
proc device_group {device copy} {
    global leaf_group
    set path [general [noise::device_path $device] $copy]
    if {[dict exists $leaf_group $path]} {
        return [dict get $leaf_group $path]
    }
    set path [general [noise::device_path $device].[lindex [split $device .] end] $copy]
    if {[dict exists $leaf_group $path]} {
        return [dict get $leaf_group $path]
    }
    return [general $device $copy]
}

# Frozen states: .noise with the outputs at AC ground, balun transimpedance

# One linear sweep holds fout and every fold frequency: its step is their
# greatest common divisor (80 MHz for the default plan).
proc gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}
set step [expr {wide(round($fout))}]
set top $step
foreach {k freq weight} [noise::fold_points $flo $fout $kmax] {
    set hertz [expr {wide(round($freq))}]
    set step [gcd $step $hertz]
    set top [expr {max($top, $hertz)}]
}
set points [expr {$top / $step}]
if {$points > 1000} {
    fail "fold frequencies need $points noise points"
}

# Each state and the output network are decks of their own, because every
# .noise point solves the whole deck.
set frozen_bodies [dict create]
set frozen_controls [dict create]
foreach {copy levels} $states {
    dict set frozen_bodies $copy [copy_lines $copy -lo $levels]
    set sources {}
    foreach pin {ip in qp qn} {
        lappend sources onoise_r${pin}_$copy
    }
    dict set frozen_controls $copy [list \
        "noise v(nout_$copy) vip_$copy lin $points $step $top 1" \
        "setplot noise1" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata [file join $dir fold_$copy.dat] onoise_spectrum $sources" \
        "destroy all" \
        "noise v(nout_$copy) vip_$copy lin 1 $fout $fout 1" \
        "setplot noise1" \
        "set filetype=ascii" \
        "write [file join $dir white_$copy.raw]"]
}
# output network with the IP attached in the first state
dict set frozen_bodies zb [copy_lines zb -lo {1 0} -output balun]
dict set frozen_controls zb [list \
    "ac lin 1 $fusb $fusb" "let zt_usb = mag(v(rf_zb))" "print zt_usb" \
    "destroy all" \
    "ac lin 1 $fout $fout" "let zt_rx = mag(v(rf_zb))" "print zt_rx" \
    "destroy all" \
    "noise v(rf_zb) vip_zb lin 1 $fout $fout 1" \
    "setplot noise1" \
    "let load_psd = onoise_rload_zb^2" "print load_psd" \
    "op" \
    "let vcm_op = v(vcm_zb)" "print vcm_op"]

# LO chains: trip points from a DC sweep, then .noise at each stage output

# A stage is measured with its input held by an ideal source and its output
# free. Copies la hold the stage inputs of even depth and lb those of odd
# depth, so every output is free in one of them. Their LV supply is ideal
# because all stages of a copy sit at their trip points at once, and the
# crowbar current through 1 ohm would move the trip points.
set stages {}
foreach stage $stages_tr {
    dict set stage input [general [dict get $stage input] tr]
    dict set stage output [general [dict get $stage output] tr]
    lappend stages $stage
}
proc forced_nets {stages parity} {
    set nets [dict create]
    foreach stage $stages {
        if {[dict get $stage depth] % 2 == $parity} {
            dict lappend nets [dict get $stage input] $stage
        }
    }
    return $nets
}
set forced [dict create 0 [forced_nets $stages 0] 1 [forced_nets $stages 1]]
set family {0 la 1 lb}

set body [list "vsweep sweep 0 dc 0"]
set columns {}
set count 0
foreach parity {0 1} {
    set copy [dict get $family $parity]
    lappend body {*}[copy_lines $copy -supply ideal]
    dict for {net list} [dict get $forced $parity] {
        lappend body "eforce[incr count] [specific $net $copy] 0 sweep 0 1"
        foreach stage $list {
            lappend columns v([specific [dict get $stage output] $copy])
        }
    }
}
set control [list "dc vsweep 0 $vdd $sweep_step" "set wr_singlescale" "set wr_vecnames" \
    "wrdata [file join $dir lo_sweep.dat] [join [lsort -unique $columns]]"]
set sweep [write_deck lo_sweep "Up-converter LO chain stages, trip point sweep" $body $control]

# Carrier: short transient at full scale with the outputs at AC ground

set body [copy_lines tr -lo run -baseband tone]
# The pump takes up to about 160 ns to lift its rail from rest, so the carrier
# starts it near its running level, as the tone bench does.
lappend body ".ic v(xtr.xcasc.vpump)={vddhv+0.8*vdd}"
set record [expr {1.0 / $fbb}]
set save [list i(vprobep_tr) i(vproben_tr) v(vdd_tr)]
set edges {}
set index 0
foreach stage $stages_tr {
    lappend save v([dict get $stage output])
    lappend edges "let edge[incr index] = v([dict get $stage output])"
}
set names {}
for {set n 1} {$n <= $stage_count} {incr n} {
    lappend names edge$n
}
set held_names {}
foreach net [dict get $design held] {
    set name held[llength $held_names]
    lappend held_names $name
    lappend save v(xtr.$net)
}
set held_measures {}
foreach net [dict get $design held] name $held_names {
    lappend held_measures "meas tran $name avg v(xtr.$net)" "print $name"
}
set control [list "save [join $save]" \
    "tran 1p [expr {$tsettle + $record}] $tsettle 5p" \
    {*}$held_measures \
    "linearize [join $save]" \
    "let i_outp = i(vprobep_tr)" "let i_outn = i(vproben_tr)" "let v_vdd = v(vdd_tr)" \
    {*}$edges \
    "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
    "wrdata [file join $dir carrier.dat] i_outp i_outn" \
    "wrdata [file join $dir edges.dat] v_vdd [join $names]"]
set carrier [write_deck carrier "Up-converter carrier at full scale, outputs at AC ground" $body $control]

# run

if {[catch {
    set carrier_log [run_deck $carrier]

    # The pump cannot run in a frozen state, so its rail is held at the mean
    # that the carrier transient measured. Every other device stays in.
    set held_values [noise::parse_values $carrier_log $held_names carrier.log]
    dict for {copy body} $frozen_bodies {
        foreach net [dict get $design held] name $held_names {
            lappend body "vheld_${name}_$copy x$copy.$net 0 dc [dict get $held_values $name]"
        }
        run_deck [write_deck frozen_$copy "Up-converter frozen LO state $copy" $body [dict get $frozen_controls $copy]]
    }
    run_deck $sweep
} message]} {
    fail $message
}

# Trip points of the swept stages
if {[catch {
    set table [read_file lo_sweep.dat]
    set swept [tone::column $table v-sweep]
    set trip [dict create]
    foreach parity {0 1} {
        set copy [dict get $family $parity]
        dict for {net list} [dict get $forced $parity] {
            foreach stage $list {
                set offset_curve {}
                foreach v [tone::column $table v([specific [dict get $stage output] $copy])] {
                    lappend offset_curve [expr {$v - $vdd / 2.0}]
                }
                dict set trip [dict get $stage input]>[dict get $stage output] \
                    [noise::trip $swept $offset_curve 0.0]
            }
        }
    }
} message]} {
    fail "LO sweep: $message"
}

# .noise at every stage output, its input held at the trip point. A net that
# drives several stages gets one copy for each, so that each stage sees its
# own trip point. Each copy has a deck of its own, because every .noise
# solves the operating point of the whole deck again.
set evaluated {}
set decks {}
set index 0
foreach parity {0 1} {
    set nets [dict get $forced $parity]
    set fanout 0
    dict for {net list} $nets {
        set fanout [expr {max($fanout, [llength $list])}]
    }
    for {set position 0} {$position < $fanout} {incr position} {
        set copy [dict get $family $parity][expr {$position + 1}]
        set body [copy_lines $copy -supply ideal]
        set control {op}
        set count 0
        set mine {}
        dict for {net list} $nets {
            set stage [lindex $list [expr {min($position, [llength $list] - 1)}]]
            set key [dict get $stage input]>[dict get $stage output]
            lappend body "vforce[incr count] [specific $net $copy] 0 dc [dict get $trip $key]"
            if {$position >= [llength $list]} {
                continue
            }
            dict set stage copy $copy
            dict set stage index [incr index]
            lappend mine $stage
            lappend control "let out$index = v([specific [dict get $stage output] $copy])" "print out$index"
        }
        foreach stage $mine {
            set number [dict get $stage index]
            lappend control "destroy all" \
                "noise v([specific [dict get $stage output] $copy]) vloip_$copy lin [expr {($kmax + 1) / 2}] $flo [expr {$kmax * $flo}]" \
                "setplot noise1" \
                "let psd = onoise_spectrum^2"
            for {set k 1} {$k <= $kmax} {incr k 2} {
                lappend control "let stage${number}_k$k = psd\[[expr {($k - 1) / 2}]\]" "print stage${number}_k$k"
            }
        }
        lappend evaluated {*}$mine
        lappend decks $mine [write_deck lo_noise_$copy "Up-converter LO chain stages of copy $copy, noise at the trip point" $body $control]
    }
}

set lo_values [dict create]
foreach {mine deck} $decks {
    if {[catch {
        set text [run_deck $deck]
        set wanted {}
        foreach stage $mine {
            set number [dict get $stage index]
            lappend wanted out$number
            for {set k 1} {$k <= $kmax} {incr k 2} {
                lappend wanted stage${number}_k$k
            }
        }
        set lo_values [dict merge $lo_values [noise::parse_values $text $wanted [file tail $deck]]]
    } message]} {
        fail $message
    }
}

# measurements

if {[catch {
    # carrier at fLO + fbb
    set table [read_file carrier.dat]
    set record [tone::record [tone::column $table time] $fbb]
    set iout [tone::differential [tone::column $table i_outp] [tone::column $table i_outn]]
    set carrier_a [tone::amplitude $iout [dict get $record step] $fusb [dict get $record count]]

    # output network
    set frozen_log [read_text [file join $dir frozen_zb.log]]
    set network [noise::parse_values $frozen_log {zt_usb zt_rx load_psd vcm_op} frozen_zb.log]
    set zt_usb [dict get $network zt_usb]
    set zt_rx [dict get $network zt_rx]

    # white device term and gate-path spectra, state by state
    set white_states {}
    set fold_spectra {}
    set by_group [dict create]
    foreach {copy levels} $states {
        set table [read_file fold_$copy.dat]
        set spectrum {}
        set total_spectrum {}
        foreach freq [tone::column $table frequency] total [tone::column $table onoise_spectrum] \
                ip [tone::column $table onoise_rip_$copy] in [tone::column $table onoise_rin_$copy] \
                qp [tone::column $table onoise_rqp_$copy] qn [tone::column $table onoise_rqn_$copy] {
            lappend spectrum $freq [expr {$ip * $ip + $in * $in + $qp * $qp + $qn * $qn}]
            lappend total_spectrum $freq [expr {$total * $total}]
        }
        lappend fold_spectra $spectrum

        set devices [noise::device_psd [noise::read_raw [file join $dir white_$copy.raw]]]
        set white 0.0
        dict for {device psd} $devices {
            if {[regexp "^r(ip|in|qp|qn)_$copy\$" $device]} {
                continue
            }
            set white [expr {$white + $psd}]
            set group [device_group $device $copy]
            dict set by_group $group [expr {[noise::getdef $by_group $group 0.0] + $psd / 4.0}]
        }
        # the sweep and the single-point run must agree
        set at_fout [expr {[noise::at $total_spectrum $fout] - [noise::at $spectrum $fout]}]
        if {abs($at_fout - $white) > 0.02 * $white} {
            error [format "state %s: white noise %.4g from the sweep, %.4g from the device list" $copy $at_fout $white]
        }
        lappend white_states $white
    }
    set white_psd [noise::white $white_states]

    # gate-path noise, averaged over the states, then folded
    set source_spectrum {}
    foreach {freq value} [lindex $fold_spectra 0] {
        set values {}
        foreach spectrum $fold_spectra {
            lappend values [noise::at $spectrum $freq]
        }
        lappend source_spectrum $freq [noise::mean $values]
    }
    set source_psd [noise::fold $source_spectrum $flo $fout $kmax]

    # LO chain stages: trip-point noise and edge rate
    set table [read_file edges.dat]
    set time [tone::column $table time]
    set mid [expr {[noise::mean [tone::column $table v_vdd]] / 2.0}]
    set rates [dict create]
    set index 0
    foreach stage $stages_tr {
        incr index
        dict set rates [general [dict get $stage input] tr]>[general [dict get $stage output] tr] \
            [noise::edge_rate $time [tone::column $table edge$index] $mid]
    }
    set weighted {}
    set stage_report {}
    foreach stage $evaluated {
        set index [dict get $stage index]
        set out [dict get $lo_values out$index]
        if {abs($out - $vdd / 2.0) > 0.1 * $vdd} {
            error [format "stage %s -> %s sits at %.3f V, not at its trip point" \
                [dict get $stage input] [dict get $stage output] $out]
        }
        set spectrum {}
        for {set k 1} {$k <= $kmax} {incr k 2} {
            lappend spectrum [expr {$k * $flo}] [dict get $lo_values stage${index}_k$k]
        }

        # same stage in the transient copy
        set key [dict get $stage input]>[dict get $stage output]
        if {![dict exists $rates $key]} {
            error "no edge rate for $key"
        }
        set inverse_square [dict get $rates $key inverse_square]
        set psd [noise::jitter_psd $spectrum $inverse_square $flo $kmax]
        set weight [dict get $stage weight]
        lappend weighted [expr {$weight * $weight * $psd}]
        lappend stage_report [format "%-40s %-40s %6.3f %8.2f %6.3f %9.2f" \
            [dict get $stage input] [dict get $stage output] $out \
            [expr {1e-9 / sqrt($inverse_square)}] $weight \
            [noise::db [noise::lo_chain_ratio [list [expr {$weight * $weight * $psd}]]]]]
    }
    if {[llength $weighted] != $stage_count} {
        error "[llength $weighted] stages evaluated, $stage_count found"
    }
    set lo_ratio [noise::lo_chain_ratio $weighted]

    # referral to the load
    set white_ratio [noise::referred_ratio $white_psd $zt_rx $carrier_a $zt_usb]
    set source_ratio [noise::referred_ratio $source_psd $zt_rx $carrier_a $zt_usb]
    set load_ratio [noise::voltage_ratio [dict get $network load_psd] [expr {$carrier_a * $zt_usb}]]
    set figures [dict create \
        rx_dbc_hz [noise::db [expr {$white_ratio + $source_ratio + $lo_ratio}]] \
        white_dbc_hz [noise::db $white_ratio] \
        source_dbc_hz [noise::db $source_ratio] \
        lo_chain_dbc_hz [noise::db $lo_ratio] \
        load_dbc_hz [noise::db $load_ratio] \
        carrier_dbm [noise::carrier_dbm $carrier_a $zt_usb $load] \
        iout_ma [expr {$carrier_a * 1e3}] \
        zt_usb_ohm $zt_usb \
        zt_rx_ohm $zt_rx \
        white_pa_rthz [expr {sqrt($white_psd) * 1e12}] \
        vcm_v [dict get $network vcm_op]]
} message]} {
    fail $message
}

# breakdown for the reader
if {[catch {
    set lines [list "White device noise at fout, mean over the four states, largest first (dBc/Hz)"]
    set groups [dict create]
    dict for {device psd} $by_group {
        if {$psd > 0} {
            dict set groups $device [noise::db [noise::referred_ratio $psd $zt_rx $carrier_a $zt_usb]]
        }
    }
    foreach {device level} [lsort -stride 2 -index 1 -real -decreasing $groups] {
        if {$level > -200} {
            lappend lines [format "%9.2f  %s" $level $device]
        }
    }
    lappend lines "" "LO chain stages: input, output, output at trip (V), edge rate (V/ns), weight, dBc/Hz"
    lappend lines {*}$stage_report
    set channel [open [file join $dir noise_terms.txt] w]
    puts $channel [join $lines \n]
    close $channel
} message]} {
    fail "breakdown: $message"
}

puts [tone::format_figures $figures]
