# LO stopped in any state: the whole circuit at 8 units with en high runs
# its LO for 40 ns from the pumped state, and the LO then stops with its pins
# held low, held high, frozen where a running LO stands, or with one pair of
# pins stuck at one level. Each case is a deck of its own. Printed for each
# case: the mean current from vdd and from vddhv over the last 10 ns of LO
# (the running current), from 90 to 100 ns after the stop and over 10 ns,
# 1 us after the stop, vcasc and vpump then, the time from the stop until
# the detector takes en from the segments, and the worst ratio of a stopped
# current to the running one.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl blocks.tcl]

proc fail {message} {
    puts stderr "lo_stopped: $message"
    exit 1
}

bench_environment lo_stopped

# pin levels after the stop: loip loin loqp loqn. A running LO stops in the
# state it has at t = 0, loip and loqn high (frozen).
set cases {
    low    {0 0 0 0}
    high   {1 1 1 1}
    frozen {1 0 0 1}
    i_high {1 1 0 1}
    q_low  {1 0 0 0}
}
set periods 80
set stop_time [expr {$periods / $flo}]
set after 1e-6
set window 10e-9

# The copy's LO sources run for whole periods and then stay where a running
# LO stands at t = 0; a source in series steps each pin to its held level
# with the bench's 25 ps edge.
proc stopped_deck {copy levels} {
    global design periods stop_time after window
    set natural {ip 1 in 0 qp 0 qn 1}
    set body {}
    foreach line [params::copy_lines $design $copy -units 8 -lo run -output balun -detector start] {
        if {[regexp "^vlo(ip|in|qp|qn)_$copy (\\S+) 0 (pulse\\(.*) (\\S+)\\)\$" $line -> pin node wave period]} {
            set level [lindex $levels [lsearch {ip in qp qn} $pin]]
            set step [expr {$level - [dict get $natural $pin]}]
            lappend body "vlo${pin}_$copy $node nstep${pin}_$copy $wave $period $periods)"
            lappend body "vstep${pin}_$copy nstep${pin}_$copy 0 pwl(0 0 $stop_time 0 [expr {$stop_time + 25e-12}] {$step*vdd})"
            continue
        }
        lappend body $line
    }
    lappend body ".ic v(x$copy.xcasc.vpump)={vddhv+0.8*vdd}"
    set end [expr {$stop_time + $after + $window}]
    set control [list \
        "save i(vlv_$copy) i(vhv_$copy) v(x$copy.vcasc) v(x$copy.xcasc.vpump) v(x$copy.ens) v(vdd_$copy)" \
        "tran 1p $end 0 50p" \
        "meas tran run_vdd avg i(vlv_$copy) from=[expr {$stop_time - $window}] to=$stop_time" \
        "meas tran run_vddhv avg i(vhv_$copy) from=[expr {$stop_time - $window}] to=$stop_time" \
        "meas tran early_vdd avg i(vlv_$copy) from=[expr {$stop_time + 90e-9}] to=[expr {$stop_time + 100e-9}]" \
        "meas tran early_vddhv avg i(vhv_$copy) from=[expr {$stop_time + 90e-9}] to=[expr {$stop_time + 100e-9}]" \
        "meas tran stop_vdd avg i(vlv_$copy) from=[expr {$stop_time + $after}] to=$end" \
        "meas tran stop_vddhv avg i(vhv_$copy) from=[expr {$stop_time + $after}] to=$end" \
        "meas tran vcasc_end avg v(x$copy.vcasc) from=[expr {$stop_time + $after}] to=$end" \
        "meas tran vpump_end avg v(x$copy.xcasc.vpump) from=[expr {$stop_time + $after}] to=$end" \
        "meas tran vdd_mid avg v(vdd_$copy) from=[expr {$stop_time - $window}] to=$stop_time" \
        "let half_vdd = vdd_mid / 2" \
        "meas tran ens_fall when v(x$copy.ens)=\$&half_vdd fall=1 td=$stop_time" \
        "let detect_ns = 1e9 * (ens_fall - $stop_time)" \
        "print run_vdd run_vddhv early_vdd early_vddhv stop_vdd stop_vddhv vcasc_end vpump_end detect_ns"]
    return [block_deck "Up-converter with its LO stopped, case $copy" $body $control]
}

cd $folder
set running {}
set logs {}
if {[catch {
    foreach {name levels} $cases {
        dict set running $name [launch lo_$name [stopped_deck $name $levels]]
    }
    dict for {name channel} $running {
        dict set logs $name [finish lo_$name $channel]
    }
} message]} {
    fail $message
}

set worst 0.0
set names {run_vdd run_vddhv early_vdd early_vddhv stop_vdd stop_vddhv vcasc_end vpump_end detect_ns}
foreach {name levels} $cases {
    if {[catch {noise::parse_values [dict get $logs $name] $names lo_$name.log} values]} {
        fail $values
    }
    foreach rail {vdd vddhv} {
        set run [expr {-1e3 * [dict get $values run_$rail]}]
        set early [expr {-1e3 * [dict get $values early_$rail]}]
        set stop [expr {-1e3 * [dict get $values stop_$rail]}]
        if {$run <= 0} {
            fail [format "case %s draws %.4g mA from %s while running" $name $run $rail]
        }
        puts [format "%s_run_%s_ma = %.4f" $name $rail $run]
        puts [format "%s_100ns_%s_ma = %.4f" $name $rail $early]
        puts [format "%s_stop_%s_ma = %.4f" $name $rail $stop]
        set worst [expr {max($worst, $early / $run, $stop / $run)}]
    }
    puts [format "%s_detect_ns = %.2f" $name [dict get $values detect_ns]]
    puts [format "%s_vcasc_v = %.4f" $name [dict get $values vcasc_end]]
    puts [format "%s_vpump_v = %.4f" $name [dict get $values vpump_end]]
}
puts [format "stopped_over_running = %.4f" $worst]
