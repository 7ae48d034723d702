package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl plots.tcl]
set cases [file join $here cases]
set run [file join $cases plots_run]
set linearity [file join $cases plots_linearity]
set scratch [makeDirectory plots]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A scratch copy of the hand-made run, to break one file of
proc scratch_run {name} {
    global run scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file copy $run $copy
    return $copy
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# synthetic record

test record-1 {the committed record is what its generator writes} -body {
    set path [file join $scratch plots_tone.dat]
    exec [info nameofexecutable] [file join $cases plots_tone.tcl] $path
    expr {[read_text $path] eq [read_text [file join $run spec tone tt tone.dat]]}
} -result 1

# spectrum

proc levels {run} {
    set levels [dict create]
    foreach line [dict get [plots::spectrum $run] lines] {
        dict set levels [lindex $line 0] [lindex $line 2]
    }
    return $levels
}

test spectrum-1 {every bin from LO - 8 fbb to LO + 8 fbb} -body {
    set spectrum [plots::spectrum $run]
    list [llength [dict get $spectrum lines]] \
        [lindex [dict get $spectrum lines] 0 1] [lindex [dict get $spectrum lines] end 1]
} -result {17 1750000000.0 2250000000.0}

test spectrum-2 {known lines come out at their dBm} -body {
    set levels [levels $run]
    lmap {offset dbm} {1 -2.0412 -1 -42.0412 0 -52.0412 -3 -47.0412 5 -62.0412 -7 -72.0412} {
        near [dict get $levels $offset] $dbm 0.002
    }
} -result {1 1 1 1 1 1}

test spectrum-3 {empty bins stay empty} -body {
    set levels [levels $run]
    lmap offset {-8 -6 -5 -4 -2 2 3 4 6 7 8} {expr {[dict get $levels $offset] < -150}}
} -result {1 1 1 1 1 1 1 1 1 1 1}

test spectrum-4 {the named lines are wanted, image, LO and counter-IM} -body {
    set names {}
    foreach line [dict get [plots::spectrum $run] lines] {
        if {[lindex $line 3] ne ""} {
            lappend names [lindex $line 0] [lindex $line 3]
        }
    }
    set names
} -result {-3 counter-IM -1 image 0 {LO leakage} 1 wanted}

test spectrum-5 {the core is named from the run's cells} -body {
    dict get [plots::spectrum $run] netlist
} -result {extracted core}

test spectrum-6 {a bench figure that disagrees with the spectrum fails} -body {
    set copy [scratch_run swapped]
    write_text [file join $copy spec tone tt post.log] \
        "usb_dbm = -2.0412\nimage_dbc = -45\nlo_dbc = -50\ncim3_dbc = -40\n"
    plots::spectrum $copy
} -returnCodes error -match glob -result {*tone.dat: the spectrum gives image_dbc = -40.000, the bench printed -45.000}

test spectrum-7 {a log without a needed figure fails} -body {
    set copy [scratch_run no_usb]
    write_text [file join $copy spec tone tt post.log] "image_dbc = -40\nlo_dbc = -50\ncim3_dbc = -45\n"
    plots::spectrum $copy
} -returnCodes error -match glob -result {no figure usb_dbm in *run.log or *post.log}

test spectrum-8 {a garbled figure fails} -body {
    set copy [scratch_run garbled]
    write_text [file join $copy spec tone tt post.log] \
        "usb_dbm = -2.04x\nimage_dbc = -40\nlo_dbc = -50\ncim3_dbc = -45\n"
    plots::spectrum $copy
} -returnCodes error -match glob -result {*post.log: usb_dbm = '-2.04x' is not a number}

test spectrum-9 {the data file labels each line with its level} -body {
    set data [file join $scratch spectrum_data]
    set settings [plots::prepare_spectrum $run $data $scratch]
    set labelled {}
    foreach line [split [read_text [file join $data spectrum.dat]] \n] {
        if {[regexp {"(.+)"} $line -> label]} {
            lappend labelled $label
        }
    }
    list $labelled [dict get $settings title] [dict get $settings floor]
} -result {{{counter-IM, -45.0 dBc} {image, -40.0 dBc} {LO leakage, -50.0 dBc} {wanted, -2.04 dBm}} {Output spectrum, tone bench, tt, extracted core} -120}

# figures in logs

test figures-1 {chatter is passed over and the last value wins} -body {
    set path [file join $scratch chatter.log]
    write_text $path "Doing analysis at TEMP = 27.0\nvcasc = 1.5 from= 0\nnoise: done\nvcasc = 1.6\n"
    plots::read_figures [list $path] vcasc
} -result {vcasc 1.6}

test figures-2 {a missing log fails} -body {
    plots::read_figures [list [file join $cases no_such.log]] usb_dbm
} -returnCodes error -match glob -result {cannot read *no_such.log}

# corners

test corner-1 {a missing corner fails and is named} -body {
    set copy [scratch_run no_slow]
    file delete -force [file join $copy spec noise slow]
    plots::noise $copy
} -returnCodes error -match glob -result {no slow corner of the noise bench: *no_slow/spec/noise/slow is missing}

test corner-2 {a run without the tone bench fails} -body {
    set copy [scratch_run no_tone]
    file delete -force [file join $copy spec tone]
    plots::spectrum $copy
} -returnCodes error -match glob -result {no tt corner of the tone bench: *}

# gain

test gain-1 {transistors only, corner by corner} -body {
    set gain [plots::gain $run]
    list [dict get $gain model] [dict get $gain units] \
        [lmap corner {tt slow fast} {lindex [dict get $gain power $corner] 0}]
} -result {0 {1 2 4 8} {{-20.1 -14.0 -7.9 -1.8} {-21.2 -15.1 -9.0 -2.9} {-19.5 -13.4 -7.3 -1.2}}}

proc add_model {copy corners} {
    foreach corner $corners {
        set log [file join $copy spec gain $corner command.log]
        set text [read_text $log]
        foreach units {1 2 4 8} value {-20.0 -14.1 -8.0 -2.0} {
            append text "model_usb_${units}_dbm = $value\n"
        }
        write_text $log $text
    }
}

test gain-2 {model figures in every corner are drawn} -body {
    set copy [scratch_run model]
    add_model $copy {tt slow fast}
    set gain [plots::gain $copy]
    list [dict get $gain model] [lindex [dict get $gain power slow] 1]
} -result {1 {-20.0 -14.1 -8.0 -2.0}}

test gain-3 {model figures in some corners only fail} -body {
    set copy [scratch_run model_tt]
    add_model $copy tt
    plots::gain $copy
} -returnCodes error -result {the gain bench printed the model's figures at tt but not at slow, fast}

test gain-4 {one model figure missing fails} -body {
    set copy [scratch_run model_short]
    add_model $copy {tt slow fast}
    set log [file join $copy spec gain fast command.log]
    write_text $log [regsub -line {^model_usb_4_dbm.*\n} [read_text $log] ""]
    plots::gain $copy
} -returnCodes error -match glob -result {no figure model_usb_4_dbm in *fast/command.log}

test gain-5 {the data file holds a column per corner} -body {
    set data [file join $scratch gain_data]
    plots::prepare_gain $run $data $scratch
    lrange [split [string trim [read_text [file join $data gain.dat]]] \n] 1 end
} -result {{# units usb_tt usb_slow usb_fast} {1 -20.1000 -21.2000 -19.5000} {2 -14.0000 -15.1000 -13.4000} {4 -7.9000 -9.0000 -7.3000} {8 -1.8000 -2.9000 -1.2000}}

# noise

test noise-1 {terms in order, one value per corner} -body {
    dict get [plots::noise $run] rows
} -result {{{white devices} -161.0 -162.0 -160.0} {source -160.0 -161.0 -159.5} {{LO chains} -165.0 -166.0 -164.0} {total -157.0 -158.0 -156.0}}

test noise-2 {a missing term fails} -body {
    set copy [scratch_run no_lo_chain]
    set log [file join $copy spec noise fast command.log]
    write_text $log [regsub -line {^lo_chain_dbc_hz.*\n} [read_text $log] ""]
    plots::noise $copy
} -returnCodes error -match glob -result {no figure lo_chain_dbc_hz in *fast/command.log}

test noise-3 {the limit comes from the specification table} -body {
    set data [file join $scratch noise_data]
    set settings [plots::prepare_noise $run $data $scratch]
    list [dict get $settings limit] [dict get $settings base] [dict get $settings title]
} -result {-148.0 -175 {Receive-band noise at LO + 80 MHz, noise bench, extracted core}}

# netlist of the run

test netlist-1 {a schematic run is named so} -body {
    set copy [scratch_run schematic]
    foreach corner {tt slow fast} {
        write_text [file join $copy spec noise $corner cells.spice] \
            "* The cells of bench noise\n* mixer_path\n.subckt mixer_path vdd gnd\n.ends mixer_path\n"
    }
    dict get [plots::noise $copy] netlist
} -result schematic

test netlist-2 {corners on different cores fail} -body {
    set copy [scratch_run mixed]
    write_text [file join $copy spec gain slow cells.spice] \
        "* The cells of bench gain\n* mixer_path\n.subckt mixer_path vdd gnd\n.ends mixer_path\n"
    plots::gain $copy
} -returnCodes error -result {the gain bench mixes cores: tt extracted core, slow schematic, fast extracted core}

test netlist-3 {cells without mixer_path fail} -body {
    set copy [scratch_run no_mixer]
    write_text [file join $copy spec tone tt cells.spice] "* The cells of bench tone\n.subckt bias_core vdd gnd\n.ends\n"
    plots::spectrum $copy
} -returnCodes error -match glob -result {*cells.spice holds no mixer_path}

# linearity

test linearity-1 {sweep columns are read by name, the point from the tone bench} -body {
    set result [plots::linearity $linearity $run]
    list [lrange [dict get $result rows] 0 1] [dict get $result p1db_input_dbfs] \
        [dict get $result p1db_output_dbm] [dict get $result point_usb_dbm] [dict get $result point_cim3_dbc]
} -result {{{-20.0 -21.0 -90.0} {-15.0 -16.0 -80.0}} 10.5 8.3 -2.0412 -45.0}

test linearity-2 {a sweep without a column fails} -body {
    set folder [file join $scratch linearity_no_cim3]
    file delete -force $folder
    file copy $linearity $folder
    write_text [file join $folder sweep.dat] "level_dbfs usb_dbm\n-20 -21\n0 -1.2\n"
    plots::linearity $folder $run
} -returnCodes error -match glob -result {*sweep.dat: no column cim3_dbc (have level_dbfs, usb_dbm)}

test linearity-3 {a missing compression point fails} -body {
    set folder [file join $scratch linearity_no_p1db]
    file delete -force $folder
    file copy $linearity $folder
    write_text [file join $folder figures.txt] "model_p1db_input_dbfs = 10.5\n"
    plots::linearity $folder $run
} -returnCodes error -match glob -result {no figure model_p1db_output_dbm in *figures.txt}

test linearity-4 {levels out of order fail} -body {
    set folder [file join $scratch linearity_order]
    file delete -force $folder
    file copy $linearity $folder
    write_text [file join $folder sweep.dat] "level_dbfs usb_dbm cim3_dbc\n-20 -21 -90\n0 -1.2 -50\n-10 -11 -70\n"
    plots::linearity $folder $run
} -returnCodes error -match glob -result {*sweep.dat: level_dbfs does not rise at -10.0}

test linearity-5 {no make linearity output fails} -body {
    plots::linearity [file join $cases no_such_linearity] $run
} -returnCodes error -match glob -result {cannot read *no_such_linearity/sweep.dat}

# limits

test limit-1 {rows of the limits file} -body {
    set path [file join $root signoff upconverter.limits.toml]
    list [plots::limit $path noise max] [plots::limit $path cim3 max] [plots::limit $path pout min]
} -result {-148.0 -40.0 -6.0}

test limit-2 {a row that is not there fails} -body {
    plots::limit [file join $root signoff upconverter.limits.toml] no_such_row max
} -returnCodes error -match glob -result {*upconverter.limits.toml: no max for the row no_such_row}

# command line

test main-1 {a missing run folder fails before any plot} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tcl plots.tcl] \
        [file join $cases no_such_run] $scratch} message]
    list $status $message
} -match glob -result {1 {plots: no run folder *no_such_run}}

test main-2 {an unknown option fails} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tcl plots.tcl] \
        $run $scratch -colour red} message]
    list $status $message
} -result {1 {plots: unknown option -colour}}

removeDirectory plots
cleanupTests
