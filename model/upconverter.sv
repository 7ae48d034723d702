// Real-number model of the up-converter around the LO

`timescale 1ns / 1ps

package upconverter_text;

  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic string trim(input string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic int find(input string text, input byte character);
    for (int position = 0; position < text.len(); position++)
      if (text[position] == character) return position;
    return -1;
  endfunction

  // decimal with optional fraction and exponent, nothing else
  function automatic bit is_number(input string text);
    int position = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_count(input string text);
    if (text.len() == 0 || text.len() > 18) return 0;
    for (int position = 0; position < text.len(); position++)
      if (!is_digit(text[position])) return 0;
    return 1;
  endfunction

endpackage

// Each sample turns the I and Q baseband voltages into the peak phasor of
// the load voltage at the LO, so that v_load = Re{(env_re + j env_im) e^(j wLO t)}.
// Each path's transconductor compresses its own baseband, the switches take
// the fundamental of the LO, and the Q path's LO lags by an extra quadrature
// error. The load sees that current through the transimpedance of the active
// setting, plus white noise from a seeded generator.
module upconverter_model (
    input  logic clock,
    input  logic en,
    input  logic g1,
    input  logic g2,
    input  logic g4,
    input  real  bb_i,
    input  real  bb_q,
    input  real  sample_rate_hz,
    input  logic noise_on,
    output real  env_re,
    output real  env_im
);

  import upconverter_text::*;

  localparam real Pi = 3.14159265358979323846;

  // parameters
  real gm_seg0_s, gm_seg1_s, gm_seg2_s, gm_seg4_s;
  real q_gain_ratio, c3_per_v2, c5_per_v4;
  real switch_a1, quad_error_deg;
  real zt_1_ohm, zt_2_ohm, zt_4_ohm, zt_8_ohm, zt_rx_ohm;
  real leak_re_a, leak_im_a, noise_a2_hz;
  real load_ohm, flo_hz;

  localparam int Keys = 19;
  localparam string KeyNames[Keys] = '{
      "gm_seg0_s", "gm_seg1_s", "gm_seg2_s", "gm_seg4_s",
      "q_gain_ratio", "c3_per_v2", "c5_per_v4",
      "switch_a1", "quad_error_deg",
      "zt_1_ohm", "zt_2_ohm", "zt_4_ohm", "zt_8_ohm", "zt_rx_ohm",
      "leak_re_a", "leak_im_a", "noise_a2_hz",
      "load_ohm", "flo_hz"};

  bit loaded = 0;
  longint unsigned noise_state = 0;

  // parameter file
  task automatic load_parameters(input string path);
    int file;
    int number = 0;
    int split;
    string line, key, text;
    real values[string];
    bit known;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "parameter file %s: cannot open", path);

    while ($fgets(line, file) > 0) begin
      number++;
      split = find(line, "#");
      if (split == 0) continue;
      if (split > 0) line = line.substr(0, split - 1);
      line = trim(line);
      if (line.len() == 0) continue;

      split = find(line, "=");
      if (split < 0) $fatal(1, "parameter file %s line %0d: no '=' in '%s'", path, number, line);
      key = split > 0 ? trim(line.substr(0, split - 1)) : "";
      text = split < line.len() - 1 ? trim(line.substr(split + 1, line.len() - 1)) : "";

      known = 0;
      foreach (KeyNames[index]) if (KeyNames[index] == key) known = 1;
      if (!known) $fatal(1, "parameter file %s line %0d: unknown key '%s'", path, number, key);
      if (values.exists(key)) $fatal(1, "parameter file %s line %0d: key %s given twice", path, number, key);
      if (!is_number(text))
        $fatal(1, "parameter file %s line %0d: key %s: '%s' is not a number", path, number, key, text);
      values[key] = text.atoreal();
      if (values[key] - values[key] != 0.0)
        $fatal(1, "parameter file %s line %0d: key %s: '%s' is out of range", path, number, key, text);
    end
    $fclose(file);

    foreach (KeyNames[index])
      if (!values.exists(KeyNames[index]))
        $fatal(1, "parameter file %s: key %s missing", path, KeyNames[index]);

    gm_seg0_s = values["gm_seg0_s"];
    gm_seg1_s = values["gm_seg1_s"];
    gm_seg2_s = values["gm_seg2_s"];
    gm_seg4_s = values["gm_seg4_s"];
    q_gain_ratio = values["q_gain_ratio"];
    c3_per_v2 = values["c3_per_v2"];
    c5_per_v4 = values["c5_per_v4"];
    switch_a1 = values["switch_a1"];
    quad_error_deg = values["quad_error_deg"];
    zt_1_ohm = values["zt_1_ohm"];
    zt_2_ohm = values["zt_2_ohm"];
    zt_4_ohm = values["zt_4_ohm"];
    zt_8_ohm = values["zt_8_ohm"];
    zt_rx_ohm = values["zt_rx_ohm"];
    leak_re_a = values["leak_re_a"];
    leak_im_a = values["leak_im_a"];
    noise_a2_hz = values["noise_a2_hz"];
    load_ohm = values["load_ohm"];
    flo_hz = values["flo_hz"];

    // values that must be positive
    foreach (values[name])
      if ((name == "load_ohm" || name == "flo_hz" || name.substr(0, 2) == "zt_") && values[name] <= 0.0)
        $fatal(1, "parameter file %s: key %s must be positive, reads %g", path, name, values[name]);
    if (noise_a2_hz < 0.0) $fatal(1, "parameter file %s: key noise_a2_hz must not be negative, reads %g", path, noise_a2_hz);

    loaded = 1;
  endtask

  // noise generator
  task automatic seed_noise(input longint unsigned seed);
    longint unsigned mixed = seed + 64'h9E3779B97F4A7C15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    noise_state = seed == 0 ? 0 : (mixed == 0 ? 64'h2545F4914F6CDD1D : mixed);
  endtask

  function automatic real uniform();
    noise_state ^= noise_state >> 12;
    noise_state ^= noise_state << 25;
    noise_state ^= noise_state >> 27;
    return real'((noise_state * 64'h2545F4914F6CDD1D) >> 11) / 9007199254740992.0;
  endfunction

  // Box-Muller, cosine branch only
  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(1.0 - uniform()));
    return radius * $cos(2.0 * Pi * uniform());
  endfunction

  // load voltage density, single-sided, V^2/Hz
  function automatic real noise_density_v2_hz();
    return noise_a2_hz * zt_rx_ohm * zt_rx_ohm;
  endfunction

  function automatic int unit_count(input logic enable, input logic pin1, input logic pin2, input logic pin4);
    return enable ? 1 + int'(pin1) + 2 * int'(pin2) + 4 * int'(pin4) : 0;
  endfunction

  function automatic real conductance(input logic enable, input logic pin1, input logic pin2, input logic pin4);
    if (!enable) return 0.0;
    return gm_seg0_s + (pin1 ? gm_seg1_s : 0.0) + (pin2 ? gm_seg2_s : 0.0) + (pin4 ? gm_seg4_s : 0.0);
  endfunction

  // Counts other than 1, 2, 4 and 8 take zt linear in ln(units) between the neighbours.
  function automatic real transimpedance(input int units);
    real low_units, high_units, low_zt, high_zt;
    if (units <= 2) begin
      low_units = 1.0;
      high_units = 2.0;
      low_zt = zt_1_ohm;
      high_zt = zt_2_ohm;
    end else if (units <= 4) begin
      low_units = 2.0;
      high_units = 4.0;
      low_zt = zt_2_ohm;
      high_zt = zt_4_ohm;
    end else begin
      low_units = 4.0;
      high_units = 8.0;
      low_zt = zt_4_ohm;
      high_zt = zt_8_ohm;
    end
    return low_zt + (high_zt - low_zt) * $ln(real'(units) / low_units) / $ln(high_units / low_units);
  endfunction

  function automatic real transconductor(input real v);
    return v + c3_per_v2 * v ** 3 + c5_per_v4 * v ** 5;
  endfunction

  // clean envelope
  int units;
  real gain, zt, phi, current_i, current_q, current_re, current_im, clean_re, clean_im;

  always_comb begin
    units = unit_count(en, g1, g2, g4);
    gain = conductance(en, g1, g2, g4);
    zt = units > 0 ? transimpedance(units) : 0.0;
    phi = quad_error_deg * Pi / 180.0;

    current_i = gain * transconductor(bb_i);
    current_q = q_gain_ratio * gain * transconductor(bb_q);

    // i_env = a1 (i_I + j i_Q e^(-j phi)) + leak
    current_re = switch_a1 * (current_i + current_q * $sin(phi)) + leak_re_a;
    current_im = switch_a1 * current_q * $cos(phi) + leak_im_a;

    // The leakage is the DC current switched by the LO, so it goes with en.
    clean_re = en ? zt * current_re : 0.0;
    clean_im = en ? zt * current_im : 0.0;
  end

  // sample with noise, per component variance S_v fs
  always @(posedge clock) begin
    if (!loaded) $fatal(1, "upconverter_model: clocked before load_parameters");
    if (en && noise_on && noise_state != 0) begin
      env_re <= clean_re + $sqrt(noise_density_v2_hz() * sample_rate_hz) * gaussian();
      env_im <= clean_im + $sqrt(noise_density_v2_hz() * sample_rate_hz) * gaussian();
    end else begin
      env_re <= clean_re;
      env_im <= clean_im;
    end
  end

endmodule
