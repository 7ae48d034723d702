# Block runs of the up-converter for the real-number model's parameters,
# shared by the gain and model benches. The caller sets root, folder and
# model_binary, cds to the run folder, and reads the globals values and
# model after the procs below.

source [file join [file dirname [file normalize [info script]]] tone.tcl]
source [file join [file dirname [file normalize [info script]]] noise.tcl]
source [file join [file dirname [file normalize [info script]]] params.tcl]

set design [dict create \
    circuit [file join $root circuit upconverter.sp] \
    balun [file join $root bench balun.sp] \
    subckt upconverter \
    ports {vdd vddhv gnd en g1 g2 g4 bbip bbin bbqp bbqn loip loin loqp loqn outp outn vcm} \
    detector {xlodet.hip xlodet.lip xlodet.hin xlodet.lin xlodet.hqp xlodet.lqp xlodet.hqn xlodet.lqn} \
    flo 2e9]
set flo 2e9
set fbb [expr {$flo / 64.0}]
set fusb [expr {$flo + $fbb}]
set fout [expr {$flo + 80e6}]

# DC offset of the switching runs, differential, and the curve's sweep
set offset 0.1
set sweep_top 0.15
set sweep_step 0.005

# A command bench's start: signoff's variables set and its files readable,
# or the bench stops with its name and prints no figure. Sets folder.
proc bench_environment {bench {paths {}}} {
    global env folder
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq {}} {
            puts stderr "$bench: $name is not set"
            exit 1
        }
    }
    set folder $env(SIGNOFF_DIR)
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) {*}$paths] {
        if {![file readable $path]} {
            puts stderr "$bench: cannot read $path"
            exit 1
        }
    }
}

# Every deck runs as an ngspice process of its own, one thread each.
proc launch {name text} {
    global folder
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set log [file join $folder $name.log]
    return [open [list |ngspice -b -o $log $path 2>@1] r]
}

proc finish {name channel} {
    global folder
    read $channel
    if {[catch {close $channel} message]} {
        error "ngspice failed on $name: $message"
    }
    set handle [open [file join $folder $name.log]]
    set output [read $handle]
    close $handle
    foreach pattern {{(?n)^Error} {(?n)^ERROR} {Transient op finished} {timestep too small}} {
        if {[regexp $pattern $output]} {
            error "ngspice log of $name matches '$pattern', see $name.log"
        }
    }
    noise::check_log $output $name.log
    return $output
}

# block decks

proc block_deck {title body control} {
    global env design
    set text "$title\n"
    append text ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append text ".include [dict get $design circuit]\n.include [dict get $design balun]\n"
    append text ".option sparse\n"
    append text [join $body \n] \n
    append text ".control\nset num_threads=1\n[join $control \n]\n.endc\n.end\n"
    return $text
}

# Switching: the LO running with DC on the baseband, outputs at AC ground.
# The LO fundamental of the output current over the last nanosecond
# gives the switching wave's fundamental, the Q path's quadrature and the
# LO leakage. The pump starts near its running level, as in the tone bench,
# and its mean rail is what the frozen states hold.
set half [expr {$offset / 2.0}]
set switching_cases [list tp [list $half -$half 0 0] tn [list -$half $half 0 0] tq [list 0 0 $half -$half]]
set record_start 5e-9
set record_stop 6e-9
proc switching_deck {copy pins} {
    global design record_start record_stop
    set body [params::copy_lines $design $copy -lo run -dc $pins]
    lappend body ".ic v(x$copy.xcasc.vpump)={vddhv+0.8*vdd}"
    set control [list \
        "save i(vprobep_$copy) i(vproben_$copy) v(x$copy.xcasc.vpump)" \
        "tran 1p $record_stop [expr {$record_start - 0.5e-9}] 5p" \
        "meas tran vpump avg v(x$copy.xcasc.vpump) from=$record_start to=$record_stop" "print vpump" \
        "linearize i(vprobep_$copy) i(vproben_$copy)" \
        "let i_outp = i(vprobep_$copy)" "let i_outn = i(vproben_$copy)" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
        "wrdata switching_$copy.dat i_outp i_outn"]
    return [block_deck "Up-converter switching with DC baseband, copy $copy" $body $control]
}

# Output admittance: the IP with its LO running and its baseband at the DC
# operating point, no balun, the outputs driven around vddhv at fLO + fbb
# with the swing of the setting: the plan's port table gives +-0.35 V a pin
# at 8 units, and fewer units swing in proportion. The current that the
# drive sends in over one baseband period, against the drive's voltage,
# gives the admittance that the switching IP sets beside the balun.
set swing_8 0.7
set admittance_start 5e-9
proc admittance_deck {units} {
    global design fusb fbb swing_8 admittance_start
    set copy y$units
    set peak [expr {$swing_8 * $units / 8.0}]
    set body [params::copy_lines $design $copy -units $units -lo run -output drive -drive [list $peak $fusb]]
    lappend body ".ic v(x$copy.xcasc.vpump)={vddhv+0.8*vdd}"
    set stop [expr {$admittance_start + 1.0 / $fbb}]
    set control [list \
        "save v(outp_$copy) v(outn_$copy) i(vprobep_$copy) i(vproben_$copy)" \
        "tran 1p $stop [expr {$admittance_start - 0.5e-9}] 5p" \
        "linearize v(outp_$copy) v(outn_$copy) i(vprobep_$copy) i(vproben_$copy)" \
        "let v_out = v(outp_$copy) - v(outn_$copy)" \
        "let i_out = (i(vprobep_$copy) - i(vproben_$copy)) / 2" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
        "wrdata admittance_$units.dat v_out i_out"]
    return [block_deck "Up-converter output admittance at $units units, LO running, outputs driven" $body $control]
}

# Balun alone: 50 ohm on the secondary, the centre tap on vddhv and a
# differential test current into the primary, at fLO + fbb, at fLO + 80 MHz
# and swept for the primary's resonance
set balun_sweep {1.8e9 2.3e9 501}
proc balun_deck {} {
    global fusb fout balun_sweep
    set body [list "vct_b ct_b 0 {vddhv}" "xbal_b p_b n_b ct_b rf_b 0 balun" "rload_b rf_b 0 50" \
        "itest_b n_b p_b dc 0 ac 1"]
    set control {}
    foreach {suffix freq} [list {} $fusb _rx $fout] {
        lappend control "ac lin 1 $freq $freq" \
            "let z11${suffix}_re = real(v(p_b) - v(n_b))" "let z11${suffix}_im = imag(v(p_b) - v(n_b))" \
            "let z21${suffix}_re = real(v(rf_b))" "let z21${suffix}_im = imag(v(rf_b))" \
            "print z11${suffix}_re z11${suffix}_im z21${suffix}_re z21${suffix}_im"
    }
    lassign $balun_sweep low high points
    lappend control "ac lin $points $low $high" \
        "let z11_re = real(v(p_b) - v(n_b))" "let z11_im = imag(v(p_b) - v(n_b))" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
        "wrdata balun.dat z11_re z11_im"
    return [block_deck "Output balun alone, loaded by 50 ohm" $body $control]
}

# Frozen transconductance: each setting in both LO_I states with a 1 V
# differential AC source on the I pins at fbb
proc transconductance_deck {held} {
    global design fbb
    set body {}
    set prints {}
    foreach units {1 2 4 8} {
        foreach {state levels} {h {1 0} l {0 0}} {
            set copy g$units$state
            lappend body {*}[params::copy_lines $design $copy -units $units -lo $levels -ac {0.5 -0.5 0 0} -held $held]
            lappend prints "let ${copy}_re = real(v(nout_$copy))" "let ${copy}_im = imag(v(nout_$copy))" \
                "print ${copy}_re ${copy}_im"
        }
    }
    set control [list "ac lin 1 $fbb $fbb" {*}$prints]
    return [block_deck "Up-converter frozen transconductance at each setting" $body $control]
}

# Large-signal curve: 8 units, both LO_I states, DC sweep of the I pins
proc curve_deck {held} {
    global design sweep_top sweep_step
    set body [list "vsweep sweep 0 dc 0"]
    foreach {copy levels} {ch {1 0} cl {0 0}} {
        lappend body {*}[params::copy_lines $design $copy -lo $levels -sweep 1 -held $held]
    }
    set control [list "dc vsweep [expr {-$sweep_top}] $sweep_top $sweep_step" \
        "let i_high = v(nout_ch)" "let i_low = v(nout_cl)" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
        "wrdata curve.dat i_high i_low"]
    return [block_deck "Up-converter frozen large-signal curve at 8 units" $body $control]
}

# Noise floor: .noise in the four frozen LO states at 8 units, on one
# linear sweep that holds fLO + 80 MHz and every frequency that the
# switching folds onto it. Gate-path noise from the source resistors is
# folded by the square wave's coefficients, every other device is white.
set noise_states {s1 {1 0} s2 {1 1} s3 {0 1} s4 {0 0}}
set kmax 7
set fold_step 80e6
set fold_top [expr {$fout + $kmax * $flo}]

# Each state is a deck of its own, because every .noise point solves
# the whole deck.
proc floor_deck {copy levels held} {
    global design fold_step fold_top
    set points [expr {round($fold_top / $fold_step)}]
    set body [params::copy_lines $design $copy -lo $levels -ac {1 1 1 1} -held $held]
    set sources {}
    foreach pin {ip in qp qn} {
        lappend sources onoise_r${pin}_$copy
    }
    set control [list \
        "noise v(nout_$copy) vip_$copy lin $points $fold_step $fold_top 1" \
        "setplot noise1" "set wr_singlescale" "set wr_vecnames" \
        "wrdata floor_$copy.dat onoise_spectrum $sources"]
    return [block_deck "Up-converter frozen LO state $copy, output noise" $body $control]
}

# The line at freq over the record window from start to the end of a run
proc record_phasor {time values freq start stop} {
    set step [expr {([lindex $time end] - [lindex $time 0]) / ([llength $time] - 1)}]
    set count [expr {round(($stop - $start) / $step)}]
    set first [expr {[llength $time] - 1 - $count}]
    if {$first < 0 || abs([lindex $time $first] - $start) > $step / 2.0} {
        error [format "record starts at %.4g s, not at %.4g s" [lindex $time [expr {max($first, 0)}]] $start]
    }
    return [tone::dft [lrange $values $first end-1] $step $freq $count]
}

# LO fundamental over the record window of a switching run
proc lo_phasor {time values} {
    global flo record_start record_stop
    return [record_phasor $time $values $flo $record_start $record_stop]
}

# Runs every block deck: the switching runs first, because the frozen
# states hold the pump rail at the mean of the +v run; the admittance and
# balun runs go on beside both. Fills block_logs and switching_logs.
proc run_blocks {} {
    global switching_cases noise_states switching_logs block_logs
    set later [dict create balun [launch balun [balun_deck]]]
    foreach units {1 2 4 8} {
        dict set later admittance_$units [launch admittance_$units [admittance_deck $units]]
    }
    set running {}
    foreach {copy pins} $switching_cases {
        dict set running switching_$copy [launch switching_$copy [switching_deck $copy $pins]]
    }
    set switching_logs {}
    dict for {name channel} $running {
        dict set switching_logs $name [finish $name $channel]
    }

    set vpump [dict get [noise::parse_values [dict get $switching_logs switching_tp] vpump switching_tp.log] vpump]
    set held [list xcasc.vpump $vpump]
    set running [dict create \
        transconductance [launch transconductance [transconductance_deck $held]] \
        curve [launch curve [curve_deck $held]]]
    dict for {name channel} $later {
        dict set running $name $channel
    }
    foreach {copy levels} $noise_states {
        dict set running floor_$copy [launch floor_$copy [floor_deck $copy $levels $held]]
    }
    set block_logs {}
    dict for {name channel} $running {
        dict set block_logs $name [finish $name $channel]
    }
}

# The IP's output admittance at fLO + fbb from its run at that setting:
# the drive's current over its voltage, over one baseband period
proc admittance {units} {
    global folder fusb fbb admittance_start
    set table [tone::read_table [file join $folder admittance_$units.dat]]
    set time [tone::column $table time]
    set stop [expr {$admittance_start + 1.0 / $fbb}]
    set voltage [record_phasor $time [tone::column $table v_out] $fusb $admittance_start $stop]
    set current [record_phasor $time [tone::column $table i_out] $fusb $admittance_start $stop]
    return [params::cdiv $current $voltage]
}

# Model parameters from the block runs, written to model.params. Fills
# values, and network with the output network's figures at each setting.
proc parameters {} {
    global env argv0 folder flo fusb fout offset record_start record_stop kmax noise_states block_logs values network
    set values [dict create load_ohm 50.0 flo_hz $flo]

    # transconductance of each setting, (high - low) / 2 per volt
    set names {}
    foreach units {1 2 4 8} {
        foreach state {h l} {
            lappend names g$units${state}_re g$units${state}_im
        }
    }
    set printed [noise::parse_values [dict get $block_logs transconductance] $names transconductance.log]
    set totals {}
    foreach units {1 2 4 8} {
        set high [list [dict get $printed g${units}h_re] [dict get $printed g${units}h_im]]
        set low [list [dict get $printed g${units}l_re] [dict get $printed g${units}l_im]]
        dict set totals $units [params::cabs [params::cscale [params::csub $high $low] 0.5]]
    }
    set values [dict merge $values [params::segments $totals]]

    # large-signal curve
    set table [tone::read_table [file join $folder curve.dat]]
    set voltages [tone::column $table v-sweep]
    set currents {}
    foreach high [tone::column $table i_high] low [tone::column $table i_low] {
        lappend currents [expr {($high - $low) / 2.0}]
    }
    set odd [params::odd_part $voltages $currents]
    set positive {}
    set odd_currents {}
    foreach {v i} $odd {
        lappend positive $v
        lappend odd_currents $i
    }
    lassign [params::fit_odd $positive $odd_currents] curve_gm c3 c5
    dict set values c3_per_v2 $c3
    dict set values c5_per_v4 $c5
    set frozen_current [params::interpolate $odd $offset]

    # switching, quadrature and leakage from the LO fundamental
    set phasors {}
    foreach copy {tp tn tq} {
        set table [tone::read_table [file join $folder switching_$copy.dat]]
        set current [tone::differential [tone::column $table i_outp] [tone::column $table i_outn]]
        dict set phasors $copy [lo_phasor [tone::column $table time] $current]
    }
    set values [dict merge $values [params::switching \
        [dict get $phasors tp] [dict get $phasors tn] [dict get $phasors tq] $frozen_current]]

    # Output network from the balun alone and the IP's output admittance
    # at each setting; no run of the IP into the balun enters
    set names {}
    foreach suffix {{} _rx} {
        lappend names z11${suffix}_re z11${suffix}_im z21${suffix}_re z21${suffix}_im
    }
    set balun [noise::parse_values [dict get $block_logs balun] $names balun.log]
    foreach suffix {{} _rx} {
        set z11$suffix [list [dict get $balun z11${suffix}_re] [dict get $balun z11${suffix}_im]]
        set z21$suffix [list [dict get $balun z21${suffix}_re] [dict get $balun z21${suffix}_im]]
    }
    set table [tone::read_table [file join $folder balun.dat]]
    set swept {}
    foreach f [tone::column $table frequency] re [tone::column $table z11_re] im [tone::column $table z11_im] {
        lappend swept $f [list $re $im]
    }
    set network [dict create]
    foreach units {1 2 4 8} {
        set y [admittance $units]
        dict set values zt_${units}_ohm [params::cabs [params::transimpedance $z11 $z21 $y]]
        dict set network network_g_${units}_us [expr {[lindex $y 0] * 1e6}]
        dict set network network_c_${units}_ff [expr {[lindex $y 1] / (2.0 * $params::pi * $fusb) * 1e15}]
        dict set network network_resonance_${units}_mhz [expr {[params::resonance $swept $y $fusb] / 1e6}]
        dict set admittances $units $y
    }
    set y_rx [params::admittance_at [dict get $admittances 8] $fusb $fout]
    dict set values zt_rx_ohm [params::cabs [params::transimpedance $z11_rx $z21_rx $y_rx]]

    # noise floor
    set white_states {}
    set source_spectra {}
    foreach {copy levels} $noise_states {
        set table [tone::read_table [file join $folder floor_$copy.dat]]
        set total {}
        set source {}
        foreach freq [tone::column $table frequency] all [tone::column $table onoise_spectrum] \
                ip [tone::column $table onoise_rip_$copy] in [tone::column $table onoise_rin_$copy] \
                qp [tone::column $table onoise_rqp_$copy] qn [tone::column $table onoise_rqn_$copy] {
            lappend total $freq [expr {$all * $all}]
            lappend source $freq [expr {$ip * $ip + $in * $in + $qp * $qp + $qn * $qn}]
        }
        lappend white_states [expr {[noise::at $total $fout] - [noise::at $source $fout]}]
        lappend source_spectra $source
    }
    set source_mean {}
    foreach {freq value} [lindex $source_spectra 0] {
        set levels {}
        foreach spectrum $source_spectra {
            lappend levels [noise::at $spectrum $freq]
        }
        lappend source_mean $freq [noise::mean $levels]
    }
    set white_psd [noise::white $white_states]
    set source_psd [noise::fold $source_mean $flo $fout $kmax]
    dict set values noise_a2_hz [expr {$white_psd + $source_psd}]

    params::write_file [file join $folder model.params] $values \
        "Model parameters at corner $env(SIGNOFF_CORNER), written by [file tail $argv0] from block runs"
}

# The model at the four settings from model.params. Fills model.
proc run_model {} {
    global folder model_binary model
    set model_text [exec $model_binary +params=[file join $folder model.params] +run=settings 2>@1]
    set names {}
    foreach units {1 2 4 8} {
        lappend names model_usb_${units}_dbm
    }
    lappend names model_step_1_2_db model_step_2_4_db model_step_4_8_db model_range_db \
        model_image_dbc model_lo_dbc model_cim3_dbc model_noise_dbc_hz
    set model [noise::parse_values $model_text $names model]
}
