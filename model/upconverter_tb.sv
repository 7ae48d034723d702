// Self-checking testbench of upconverter_model

`timescale 1ns / 1ps

module upconverter_tb;

  import upconverter_text::*;

  localparam real Pi = 3.14159265358979323846;
  localparam real FullScale = 0.2;
  localparam int PeriodSamples = 256;
  localparam real SmallLevelDb = -60.0;
  localparam real SearchTopDb = 20.0;

  // Lines that are exactly zero read -300 dB.
  localparam real FloorRatio = 1e-30;

  // CDMA baseband
  localparam real ChipRate = 1.2288e6;
  localparam int ChipSamples = 16;
  localparam real Rolloff = 0.2;
  localparam int SpanChips = 32;
  localparam real KaiserBeta = 12.0;
  localparam real OverFraction = 1e-4;
  localparam longint unsigned DataSeed = 1;

  logic clock = 0;
  logic en = 0;
  logic g1 = 0;
  logic g2 = 0;
  logic g4 = 0;
  logic noise_on = 0;
  real bb_i = 0.0;
  real bb_q = 0.0;
  real sample_rate_hz = 1.0;
  real env_re, env_im;

  upconverter_model model (.*);

  int failures = 0;
  string out_path = "";

  // plusargs
  function automatic string text_plusarg(input string name, input string fallback);
    string value;
    if ($value$plusargs({name, "=%s"}, value)) return value;
    return fallback;
  endfunction

  function automatic int count_plusarg(input string name, input int fallback);
    string text = text_plusarg(name, "");
    if (text == "") return fallback;
    if (!is_count(text) || text.len() > 9) $fatal(1, "+%s=%s is not a count", name, text);
    return text.atoi();
  endfunction

  function automatic real real_plusarg(input string name, input real fallback);
    string text = text_plusarg(name, "");
    if (text == "") return fallback;
    if (!is_number(text)) $fatal(1, "+%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  // figures
  function automatic real db_power(input real ratio);
    return 10.0 * $log10(ratio > FloorRatio ? ratio : FloorRatio);
  endfunction

  function automatic real db_amplitude(input real ratio);
    return db_power(ratio * ratio);
  endfunction

  function automatic real line_dbm(input real amplitude);
    return db_power(amplitude * amplitude / (2.0 * model.load_ohm) / 1e-3);
  endfunction

  function automatic bit finite(input real value);
    return value - value == 0.0;
  endfunction

  task automatic report(input string name, input real value);
    if (!finite(value)) begin
      failures++;
      $display("check failed: %s is not finite", name);
    end else $display("%s = %.9g", name, value);
  endtask

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("check failed: %s", message);
    end
  endtask

  // one model sample
  task automatic step(input real i_value, input real q_value, output real re, output real im);
    bb_i = i_value;
    bb_q = q_value;
    #1 clock = 1;
    #1 clock = 0;
    re = env_re;
    im = env_im;
  endtask

  // units 1 to 8: segment 0 plus the binary code on g4 g2 g1
  task automatic select(input int units);
    en = units > 0;
    {g4, g2, g1} = units > 0 ? 3'(units - 1) : 3'b000;
  endtask

  // Tone over one baseband period: bins +1 (wanted), -1 (image), 0 (LO), -3 (counter-IM)
  task automatic tone(input real amplitude, output real usb, output real image, output real lo, output real cim3);
    int orders[4] = '{1, -1, 0, -3};
    real sum_re[4] = '{0.0, 0.0, 0.0, 0.0};
    real sum_im[4] = '{0.0, 0.0, 0.0, 0.0};
    real re, im, theta, angle;

    noise_on = 0;
    sample_rate_hz = PeriodSamples * model.flo_hz / 64.0;
    for (int n = 0; n < PeriodSamples; n++) begin
      theta = 2.0 * Pi * n / PeriodSamples;

      // Q lags I by a quarter period
      step(amplitude * $cos(theta), amplitude * $sin(theta), re, im);

      foreach (orders[k]) begin
        angle = orders[k] * theta;
        sum_re[k] += re * $cos(angle) + im * $sin(angle);
        sum_im[k] += im * $cos(angle) - re * $sin(angle);
      end
    end
    usb = $sqrt(sum_re[0] ** 2 + sum_im[0] ** 2) / PeriodSamples;
    image = $sqrt(sum_re[1] ** 2 + sum_im[1] ** 2) / PeriodSamples;
    lo = $sqrt(sum_re[2] ** 2 + sum_im[2] ** 2) / PeriodSamples;
    cim3 = $sqrt(sum_re[3] ** 2 + sum_im[3] ** 2) / PeriodSamples;
  endtask

  // Closed form of the same lines: alpha x + beta conj(x) with c = q e^(-j phi)
  task automatic predict(input int units, input real amplitude,
                         output real usb, output real image, output real lo, output real cim3);
    bit [2:0] code = 3'(units - 1);
    real gain, zt, phi, c_re, c_im, alpha, beta, h1, h3, path;
    gain = model.gm_seg0_s + (code[0] ? model.gm_seg1_s : 0.0)
         + (code[1] ? model.gm_seg2_s : 0.0) + (code[2] ? model.gm_seg4_s : 0.0);
    zt = model.transimpedance(units);
    phi = model.quad_error_deg * Pi / 180.0;
    c_re = model.q_gain_ratio * $cos(phi);
    c_im = -model.q_gain_ratio * $sin(phi);
    alpha = $sqrt((1.0 + c_re) ** 2 + c_im ** 2) / 2.0;
    beta = $sqrt((1.0 - c_re) ** 2 + c_im ** 2) / 2.0;
    h1 = amplitude + 0.75 * model.c3_per_v2 * amplitude ** 3 + 0.625 * model.c5_per_v4 * amplitude ** 5;
    h3 = 0.25 * model.c3_per_v2 * amplitude ** 3 + 0.3125 * model.c5_per_v4 * amplitude ** 5;
    path = zt * model.switch_a1 * gain;
    usb = path * alpha * (h1 < 0.0 ? -h1 : h1);
    image = path * beta * (h1 < 0.0 ? -h1 : h1);
    cim3 = path * alpha * (h3 < 0.0 ? -h3 : h3);
    lo = zt * $sqrt(model.leak_re_a ** 2 + model.leak_im_a ** 2);
  endtask

  task automatic compare(input string name, input int units, input real measured, input real expected, input real scale);
    real error = measured - expected;
    if (error < 0.0) error = -error;
    check(error <= 1e-9 * scale + 1e-18,
          $sformatf("%s at %0d units reads %g V against %g V from the closed form", name, units, measured, expected));
  endtask

  // tone at one setting, checked against the closed form
  task automatic setting(input int units, input real amplitude,
                         output real usb, output real image, output real lo, output real cim3);
    real usb_expected, image_expected, lo_expected, cim3_expected;
    select(units);
    tone(amplitude, usb, image, lo, cim3);
    predict(units, amplitude, usb_expected, image_expected, lo_expected, cim3_expected);
    compare("wanted line", units, usb, usb_expected, usb_expected);
    compare("image", units, image, image_expected, usb_expected);
    compare("LO leakage", units, lo, lo_expected, usb_expected);
    compare("counter-IM", units, cim3, cim3_expected, usb_expected);
  endtask

  task automatic check_off();
    real re, im;
    select(0);
    step(FullScale, 0.0, re, im);
    check(re == 0.0 && im == 0.0, $sformatf("en low gives %g + j %g V", re, im));
  endtask

  // gain settings
  task automatic run_settings();
    int counts[4] = '{1, 2, 4, 8};
    real usb[4];
    real image, lo, cim3;
    real noise_dbc_hz;

    check_off();
    foreach (counts[k]) begin
      setting(counts[k], FullScale, usb[k], image, lo, cim3);
      report($sformatf("model_usb_%0d_dbm", counts[k]), line_dbm(usb[k]));
    end
    report("model_step_1_2_db", db_amplitude(usb[1] / usb[0]));
    report("model_step_2_4_db", db_amplitude(usb[2] / usb[1]));
    report("model_step_4_8_db", db_amplitude(usb[3] / usb[2]));
    report("model_range_db", db_amplitude(usb[3] / usb[0]));

    // last setting is 8 units
    noise_dbc_hz = db_power(2.0 * model.noise_density_v2_hz() / (usb[3] * usb[3]));
    report("model_image_dbc", db_amplitude(image / usb[3]));
    report("model_lo_dbc", db_amplitude(lo / usb[3]));
    report("model_cim3_dbc", db_amplitude(cim3 / usb[3]));
    report("model_noise_dbc_hz", noise_dbc_hz);
  endtask

  // settings in a given order, +units=5,2
  task automatic run_units();
    string text = text_plusarg("units", "");
    string field;
    int counts[$];
    bit seen[int];
    int start = 0;
    real usb, image, lo, cim3;

    if (text == "") $fatal(1, "+run=units needs +units=LIST, for example +units=2,5");
    for (int position = 0; position <= text.len(); position++)
      if (position == text.len() || text[position] == ",") begin
        field = position > start ? text.substr(start, position - 1) : "";
        if (!is_count(field) || field.atoi() < 1 || field.atoi() > 8)
          $fatal(1, "+units=%s: '%s' is not a unit count from 1 to 8", text, field);
        if (seen.exists(field.atoi())) $fatal(1, "+units=%s: %s appears twice", text, field);
        seen[field.atoi()] = 1;
        counts.push_back(field.atoi());
        start = position + 1;
      end

    check_off();
    foreach (counts[k]) begin
      setting(counts[k], FullScale, usb, image, lo, cim3);
      report($sformatf("model_usb_%0d_dbm", counts[k]), line_dbm(usb));
      report($sformatf("model_image_%0d_dbc", counts[k]), db_amplitude(image / usb));
      report($sformatf("model_lo_%0d_dbc", counts[k]), db_amplitude(lo / usb));
      report($sformatf("model_cim3_%0d_dbc", counts[k]), db_amplitude(cim3 / usb));
    end
  endtask

  // amplitude sweep at 8 units
  real linear_gain;

  task automatic compression_at(input real level_db, output real compression_db, output real usb, output real cim3);
    real amplitude = FullScale * 10.0 ** (level_db / 20.0);
    real image, lo;
    setting(8, amplitude, usb, image, lo, cim3);
    compression_db = db_amplitude(linear_gain * amplitude / usb);
  endtask

  task automatic run_sweep();
    real from_db = real_plusarg("from_db", -20.0);
    real to_db = real_plusarg("to_db", 3.0);
    real step_db = real_plusarg("step_db", 0.5);
    int levels, file;
    real level, compression, usb, cim3, low, high, middle, fullscale_usb, fullscale_cim3;
    bit found = 0;

    if (step_db <= 0.0 || to_db < from_db) $fatal(1, "sweep from %g to %g dB in steps of %g dB is empty", from_db, to_db, step_db);
    levels = $rtoi((to_db - from_db) / step_db + 0.5) + 1;
    if (levels > 10000) $fatal(1, "sweep of %0d levels is too long", levels);

    // The small-signal gain is read 60 dB below full scale.
    linear_gain = 1.0;
    compression_at(SmallLevelDb, compression, usb, cim3);
    linear_gain = usb / (FullScale * 10.0 ** (SmallLevelDb / 20.0));

    // table
    file = 0;
    if (out_path != "") begin
      file = $fopen(out_path, "w");
      if (file == 0) $fatal(1, "cannot write %s", out_path);
      $fdisplay(file, "# model result: upconverter_model at 8 units, parameters %s", text_plusarg("params", ""));
      $fdisplay(file, "level_dbfs amplitude_v usb_dbm compression_db cim3_dbc");
    end
    for (int index = 0; index < levels; index++) begin
      level = from_db + index * step_db;
      compression_at(level, compression, usb, cim3);
      if (file != 0)
        $fdisplay(file, "%.3f %.6e %.6f %.6f %.6f", level, FullScale * 10.0 ** (level / 20.0),
                  line_dbm(usb), compression, db_amplitude(cim3 / usb));
    end
    if (file != 0) $fclose(file);

    compression_at(0.0, compression, fullscale_usb, fullscale_cim3);

    // 1 dB point: first crossing on a 0.5 dB grid from the small-signal level, then bisection
    high = SmallLevelDb;
    low = SmallLevelDb;
    while (!found && high < SearchTopDb) begin
      low = high;
      high = low + 0.5;
      compression_at(high, compression, usb, cim3);
      found = compression >= 1.0;
    end
    if (!found) begin
      failures++;
      $display("check failed: no 1 dB compression point below %g dB of full scale", SearchTopDb);
    end else begin
      repeat (60) begin
        middle = (low + high) / 2.0;
        compression_at(middle, compression, usb, cim3);
        if (compression >= 1.0) high = middle;
        else low = middle;
      end
      compression_at(high, compression, usb, cim3);
      report("model_p1db_input_dbfs", high);
      report("model_p1db_input_v", FullScale * 10.0 ** (high / 20.0));
      report("model_p1db_output_dbm", line_dbm(usb));
    end
    report("model_usb_fullscale_dbm", line_dbm(fullscale_usb));
    report("model_cim3_fullscale_dbc", db_amplitude(fullscale_cim3 / fullscale_usb));
    report("model_sweep_levels", levels);
  endtask

  // CDMA spectrum at 8 units
  real chip_i[], chip_q[], taps[], wave_i[], wave_q[], out_re[], out_im[];
  real fft_re[], fft_im[], cos_table[], sin_table[], window[], psd[];
  longint unsigned data_state;

  function automatic bit data_bit();
    data_state ^= data_state << 13;
    data_state ^= data_state >> 7;
    data_state ^= data_state << 17;
    return data_state[40];
  endfunction

  function automatic real bessel_i0(input real x);
    real term = 1.0;
    real sum = 1.0;
    for (int k = 1; k < 200 && term > 1e-18 * sum; k++) begin
      term *= (x / (2.0 * k)) ** 2;
      sum += term;
    end
    return sum;
  endfunction

  // raised cosine at t chips
  function automatic real raised_cosine(input real t);
    real sinc, denominator;
    sinc = t == 0.0 ? 1.0 : $sin(Pi * t) / (Pi * t);
    denominator = 1.0 - (2.0 * Rolloff * t) ** 2;
    if (denominator < 1e-9 && denominator > -1e-9) begin
      t = 1.0 / (2.0 * Rolloff);
      return Pi / 4.0 * $sin(Pi * t) / (Pi * t);
    end
    return sinc * $cos(Pi * Rolloff * t) / denominator;
  endfunction

  task automatic fft(input int size);
    int bits = 0;
    int reversed, half, stride;
    real t_re, t_im, w_re, w_im;
    while ((1 << bits) < size) bits++;
    for (int n = 0; n < size; n++) begin
      reversed = 0;
      for (int b = 0; b < bits; b++) reversed |= ((n >> b) & 1) << (bits - 1 - b);
      if (reversed > n) begin
        t_re = fft_re[n];
        fft_re[n] = fft_re[reversed];
        fft_re[reversed] = t_re;
        t_im = fft_im[n];
        fft_im[n] = fft_im[reversed];
        fft_im[reversed] = t_im;
      end
    end
    for (half = 1; half < size; half *= 2) begin
      stride = size / (2 * half);
      for (int start = 0; start < size; start += 2 * half)
        for (int k = 0; k < half; k++) begin
          w_re = cos_table[k * stride];
          w_im = -sin_table[k * stride];
          t_re = w_re * fft_re[start + k + half] - w_im * fft_im[start + k + half];
          t_im = w_re * fft_im[start + k + half] + w_im * fft_re[start + k + half];
          fft_re[start + k + half] = fft_re[start + k] - t_re;
          fft_im[start + k + half] = fft_im[start + k] - t_im;
          fft_re[start + k] += t_re;
          fft_im[start + k] += t_im;
        end
    end
  endtask

  // power in [low, high) Hz, bins weighted by their overlap
  function automatic real band_power(input int size, input real bin_hz, input real low, input real high);
    real sum = 0.0;
    real frequency, left, right;
    for (int k = 0; k < size; k++) begin
      frequency = (k < size / 2 ? k : k - size) * bin_hz;
      left = frequency - bin_hz / 2.0 > low ? frequency - bin_hz / 2.0 : low;
      right = frequency + bin_hz / 2.0 < high ? frequency + bin_hz / 2.0 : high;
      if (right > left) sum += psd[k] * (right - left);
    end
    return sum;
  endfunction

  task automatic run_spectrum();
    int samples = count_plusarg("samples", 1048576);
    int size = count_plusarg("segment", 16384);
    int seed = count_plusarg("seed", 1);
    int span = SpanChips * ChipSamples;
    int chips, first, last, segments, over, floor_bins, file;
    real fs, bin_hz, scale, level, sum, mean_power, rms, peak, window_power, floor_sum, frequency;
    real channel, floor_density;
    real magnitudes[$];

    if (size < 256 || (size & (size - 1)) != 0) $fatal(1, "+segment=%0d is not a power of two of at least 256", size);
    if (samples < size) $fatal(1, "+samples=%0d is shorter than one segment of %0d", samples, size);
    fs = ChipRate * ChipSamples;
    bin_hz = fs / size;

    // QPSK chips, then raised-cosine taps under a Kaiser window
    chips = samples / ChipSamples + 2 * SpanChips + 2;
    chip_i = new[chips];
    chip_q = new[chips];
    data_state = DataSeed;
    for (int k = 0; k < chips; k++) begin
      chip_i[k] = data_bit() ? 1.0 : -1.0;
      chip_q[k] = data_bit() ? 1.0 : -1.0;
    end
    taps = new[2 * span + 1];
    for (int m = -span; m <= span; m++)
      taps[m + span] = raised_cosine(real'(m) / ChipSamples)
                     * bessel_i0(KaiserBeta * $sqrt(1.0 - (real'(m) / span) ** 2)) / bessel_i0(KaiserBeta);

    // chip k sits at sample (k - SpanChips) * ChipSamples
    wave_i = new[samples];
    wave_q = new[samples];
    for (int n = 0; n < samples; n++) begin
      wave_i[n] = 0.0;
      wave_q[n] = 0.0;
      first = (n + ChipSamples - 1) / ChipSamples;
      last = n / ChipSamples + 2 * SpanChips;
      for (int k = first; k <= last; k++) begin
        wave_i[n] += chip_i[k] * taps[n - (k - SpanChips) * ChipSamples + span];
        wave_q[n] += chip_q[k] * taps[n - (k - SpanChips) * ChipSamples + span];
      end
    end

    // Scale so that 1e-4 of the I and Q samples lie beyond full scale.
    for (int n = 0; n < samples; n++) begin
      magnitudes.push_back(wave_i[n] < 0.0 ? -wave_i[n] : wave_i[n]);
      magnitudes.push_back(wave_q[n] < 0.0 ? -wave_q[n] : wave_q[n]);
    end
    magnitudes.sort();
    level = magnitudes[$rtoi((1.0 - OverFraction) * magnitudes.size())];
    scale = FullScale / level;
    sum = 0.0;
    over = 0;
    for (int n = 0; n < samples; n++) begin
      wave_i[n] *= scale;
      wave_q[n] *= scale;
      sum += wave_i[n] ** 2 + wave_q[n] ** 2;
      if (wave_i[n] > FullScale || wave_i[n] < -FullScale) over++;
      if (wave_q[n] > FullScale || wave_q[n] < -FullScale) over++;
    end
    rms = $sqrt(sum / (2.0 * samples));
    peak = magnitudes[magnitudes.size() - 1] * scale;
    magnitudes.delete();

    // model at 8 units, noise on unless the seed is 0
    select(8);
    sample_rate_hz = fs;
    noise_on = seed != 0;
    model.seed_noise(longint'(seed));
    out_re = new[samples];
    out_im = new[samples];
    sum = 0.0;
    for (int n = 0; n < samples; n++) begin
      step(wave_i[n], wave_q[n], out_re[n], out_im[n]);
      sum += out_re[n] ** 2 + out_im[n] ** 2;
    end
    mean_power = sum / samples;

    // Welch average: Blackman-Harris window, half-segment overlap
    fft_re = new[size];
    fft_im = new[size];
    cos_table = new[size / 2];
    sin_table = new[size / 2];
    window = new[size];
    psd = new[size];
    window_power = 0.0;
    for (int k = 0; k < size / 2; k++) begin
      cos_table[k] = $cos(2.0 * Pi * k / size);
      sin_table[k] = $sin(2.0 * Pi * k / size);
    end
    for (int n = 0; n < size; n++) begin
      window[n] = 0.35875 - 0.48829 * $cos(2.0 * Pi * n / size) + 0.14128 * $cos(4.0 * Pi * n / size)
                - 0.01168 * $cos(6.0 * Pi * n / size);
      window_power += window[n] ** 2;
      psd[n] = 0.0;
    end
    segments = 0;
    for (int start = 0; start + size <= samples; start += size / 2) begin
      for (int n = 0; n < size; n++) begin
        fft_re[n] = window[n] * out_re[start + n];
        fft_im[n] = window[n] * out_im[start + n];
      end
      fft(size);
      for (int k = 0; k < size; k++) psd[k] += fft_re[k] ** 2 + fft_im[k] ** 2;
      segments++;
    end

    // two-sided envelope density, V^2/Hz: a line of amplitude A sums to A^2
    for (int k = 0; k < size; k++) psd[k] /= segments * fs * window_power;

    // floor 4 to 9 MHz off the carrier, clear of every fifth-order product
    floor_sum = 0.0;
    floor_bins = 0;
    for (int k = 0; k < size; k++) begin
      frequency = (k < size / 2 ? k : k - size) * bin_hz;
      if ((frequency >= 4e6 && frequency <= 9e6) || (frequency <= -4e6 && frequency >= -9e6)) begin
        floor_sum += psd[k];
        floor_bins++;
      end
    end
    floor_density = floor_sum / floor_bins;
    channel = band_power(size, bin_hz, -615e3, 615e3);

    report("model_spectrum_samples", samples);
    report("model_spectrum_segments", segments);
    report("model_segment_samples", size);
    report("model_bin_hz", bin_hz);
    report("model_chip_samples", ChipSamples);
    report("model_rolloff", Rolloff);
    report("model_span_chips", 2 * SpanChips);
    report("model_kaiser_beta", KaiserBeta);
    report("model_noise_seed", seed);
    report("model_baseband_rms_v", rms);
    report("model_baseband_peak_v", peak);
    report("model_baseband_over_fraction", real'(over) / (2.0 * samples));
    report("model_mean_dbm", db_power(mean_power / (2.0 * model.load_ohm) / 1e-3));
    report("model_total_dbm", db_power(band_power(size, bin_hz, -fs, fs) / (2.0 * model.load_ohm) / 1e-3));
    report("model_channel_dbm", db_power(channel / (2.0 * model.load_ohm) / 1e-3));
    report("model_acpr_885k_lower_dbc", db_power(band_power(size, bin_hz, -900e3, -870e3) / channel));
    report("model_acpr_885k_upper_dbc", db_power(band_power(size, bin_hz, 870e3, 900e3) / channel));
    report("model_acpr_1980k_lower_dbc", db_power(band_power(size, bin_hz, -1995e3, -1965e3) / channel));
    report("model_acpr_1980k_upper_dbc", db_power(band_power(size, bin_hz, 1965e3, 1995e3) / channel));
    report("model_floor_dbm_hz", db_power(floor_density / (2.0 * model.load_ohm) / 1e-3));
    report("model_floor_dbc_hz", db_power(floor_density / channel));
    report("model_floor_set_dbm_hz", db_power(noise_on ? model.noise_density_v2_hz() / model.load_ohm / 1e-3 : 0.0));

    // density table, lowest frequency first
    if (out_path != "") begin
      file = $fopen(out_path, "w");
      if (file == 0) $fatal(1, "cannot write %s", out_path);
      $fdisplay(file, "# model result: upconverter_model at 8 units, CDMA QPSK %0d samples, %0d segments of %0d, noise seed %0d, parameters %s",
                samples, segments, size, seed, text_plusarg("params", ""));
      $fdisplay(file, "offset_hz psd_dbm_hz psd_dbc_hz");
      for (int index = 0; index < size; index++) begin
        int k = (index + size / 2) % size;
        frequency = (k < size / 2 ? k : k - size) * bin_hz;
        $fdisplay(file, "%.1f %.4f %.4f", frequency, db_power(psd[k] / (2.0 * model.load_ohm) / 1e-3),
                  db_power(psd[k] / channel));
      end
      $fclose(file);
    end
  endtask

  initial begin
    string params_path, run;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE given");
    out_path = text_plusarg("out", "");
    model.load_parameters(params_path);

    run = text_plusarg("run", "");
    case (run)
      "settings": run_settings();
      "units": run_units();
      "sweep": run_sweep();
      "spectrum": run_spectrum();
      default: $fatal(1, "+run=%s: expected settings, units, sweep or spectrum", run);
    endcase

    if (failures > 0) $fatal(1, "%0d checks failed", failures);
    $finish;
  end

endmodule
