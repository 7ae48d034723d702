# Linearity record of the model at 8 units: tclsh model/linearity.tcl BENCH PARAMS DIRECTORY ?POINT?

source [file join [file dirname [file normalize [info script]]] run.tcl]

if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: tclsh model/linearity.tcl BENCH PARAMS DIRECTORY ?POINT?"
    exit 2
}
lassign $argv binary params directory point

if {[catch {
    file mkdir $directory
    set sweep [file join $directory sweep.dat]
    set figures [model::measure $binary +params=$params +run=sweep \
        +from_db=-20 +to_db=3 +step_db=0.5 +out=$sweep]
    lassign [model::require $figures {
        model_p1db_input_dbfs model_p1db_input_v model_p1db_output_dbm
        model_usb_fullscale_dbm model_cim3_fullscale_dbc model_sweep_levels
    }] input_dbfs input_v output_dbm usb_dbm cim3_dbc levels

    lassign [model::read_table $sweep] names rows
    if {$names ne {level_dbfs amplitude_v usb_dbm compression_db cim3_dbc}} {
        error "$sweep: unexpected columns $names"
    }
    if {[llength $rows] != $levels} {
        error "$sweep: [llength $rows] rows, the testbench swept $levels levels"
    }

    # transistor point from the gain bench, when given
    set transistor {}
    if {$point ne ""} {
        set transistor [model::require [model::read_figures $point] {usb_dbm cim3_dbc}]
    }

    set lines {}
    lappend lines "Model result: upconverter_model at 8 units, parameters $params"
    lappend lines "Full scale is 0.2 V differential peak (0.1 V a pin), a single-sideband tone at fLO/64."
    lappend lines ""
    lappend lines [format "%10s %12s %10s %15s %10s" level_dbfs amplitude_v usb_dbm compression_db cim3_dbc]
    foreach row $rows {
        lassign $row level amplitude usb compression cim3
        lappend lines [format "%10.1f %12.5f %10.3f %15.4f %10.2f" $level $amplitude $usb $compression $cim3]
    }
    lappend lines ""
    if {$input_dbfs > 3.0} {
        set where "above the swept range, from the polynomial alone"
    } elseif {$input_dbfs < -20.0} {
        set where "below the swept range"
    } else {
        set where "inside the swept range"
    }
    lappend lines [format "Input 1 dB compression point: %+.2f dB of full scale, %.4f V differential peak (%s)" \
        $input_dbfs $input_v $where]
    lappend lines [format "Output 1 dB compression point: %.2f dBm" $output_dbm]
    lappend lines [format "Full scale: %.2f dBm at LO + fbb, counter-IM %.2f dBc" $usb_dbm $cim3_dbc]
    if {[llength $transistor] == 2} {
        lassign $transistor point_usb point_cim3
        lappend lines [format "Transistor point (%s): %.2f dBm, counter-IM %.2f dBc; model minus transistor %+.2f dB and %+.2f dB" \
            $point $point_usb $point_cim3 [expr {$usb_dbm - $point_usb}] [expr {$cim3_dbc - $point_cim3}]]
    } else {
        lappend lines "Transistor point: not given"
    }

    set channel [open [file join $directory figures.txt] w]
    puts $channel [format "model_p1db_input_dbfs = %.4f\nmodel_p1db_output_dbm = %.4f" $input_dbfs $output_dbm]
    close $channel

    set table [file join $directory linearity.txt]
    set channel [open $table w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    puts "written: $table, $sweep, [file join $directory figures.txt]"
} message]} {
    puts stderr "linearity: $message"
    exit 1
}
