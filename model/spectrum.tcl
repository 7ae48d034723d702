# CDMA spectrum and ACPR of the model at 8 units: tclsh model/spectrum.tcl BENCH PARAMS DIRECTORY

source [file join [file dirname [file normalize [info script]]] run.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh model/spectrum.tcl BENCH PARAMS DIRECTORY"
    exit 2
}
lassign $argv binary params directory

if {[catch {
    file mkdir $directory
    set density [file join $directory psd.dat]
    set figures [model::measure $binary +params=$params +run=spectrum \
        +samples=1048576 +segment=16384 +seed=1 +out=$density]
    lassign [model::require $figures {
        model_spectrum_samples model_spectrum_segments model_segment_samples model_bin_hz
        model_chip_samples model_rolloff model_span_chips model_kaiser_beta model_noise_seed
        model_baseband_rms_v model_baseband_peak_v model_baseband_over_fraction
        model_channel_dbm model_mean_dbm
        model_acpr_885k_lower_dbc model_acpr_885k_upper_dbc
        model_acpr_1980k_lower_dbc model_acpr_1980k_upper_dbc
        model_floor_dbm_hz model_floor_dbc_hz model_floor_set_dbm_hz
    }] samples segments size bin chip_samples rolloff span beta seed \
        rms peak over channel mean lower_885 upper_885 lower_1980 upper_1980 \
        floor_dbm floor_dbc floor_set

    lassign [model::read_table $density] names rows
    if {$names ne {offset_hz psd_dbm_hz psd_dbc_hz} || [llength $rows] != $size} {
        error "$density: expected $size rows of offset_hz psd_dbm_hz psd_dbc_hz"
    }

    set lines {}
    lappend lines "Model result: upconverter_model at 8 units, noise seed $seed, parameters $params"
    lappend lines [format "Baseband: QPSK at 1.2288 Mcps, raised cosine of rolloff %.2f over %d chips under a Kaiser window (beta %.0f), %d samples a chip" \
        $rolloff $span $beta $chip_samples]
    lappend lines [format "Level: %.4g of the I and Q samples beyond 0.2 V differential, rms %.4f V, peak %.4f V" \
        $over $rms $peak]
    lappend lines [format "Record: %d samples, %d segments of %d (Blackman-Harris, half overlap), %.0f Hz bins" \
        $samples $segments $size $bin]
    lappend lines ""
    lappend lines [format "%-38s %10s %10s" "Figure" "lower" "upper"]
    lappend lines [format "%-38s %10.2f %10.2f" "ACPR at 885 kHz, 30 kHz (dBc)" $lower_885 $upper_885]
    lappend lines [format "%-38s %10.2f %10.2f" "ACPR at 1.98 MHz, 30 kHz (dBc)" $lower_1980 $upper_1980]
    lappend lines ""
    lappend lines [format "Power in 1.23 MHz: %.2f dBm (all frequencies %.2f dBm)" $channel $mean]
    lappend lines [format "Floor 4 to 9 MHz off the LO: %.2f dBm/Hz, %.2f dBc/Hz (parameters set %.2f dBm/Hz)" \
        $floor_dbm $floor_dbc $floor_set]

    set summary [file join $directory acpr.txt]
    set channel_file [open $summary w]
    puts $channel_file [join $lines \n]
    close $channel_file
    puts [join $lines \n]
    puts "written: $summary, $density"
} message]} {
    puts stderr "spectrum: $message"
    exit 1
}
