// Model parameters of one corner
`timescale 1fs/1fs

package model_params;

  localparam int TABLE_SIZE = 32;
  localparam int WAVE_SIZE = 1024;

  string corner;
  real vdd;
  real vco_inductance, vco_c_fixed, vco_c_unit, vco_start;
  real vco_tune_v[TABLE_SIZE];
  real vco_tune_c[TABLE_SIZE];
  int  vco_tune_points;
  int  vco_lock_band;
  real divider_delay;
  real pump_up, pump_down, pump_offset, pump_overlap;
  int  pump_code_fit;
  real window_delay;
  real filter_r1, filter_c1, filter_c2, filter_r3, filter_c3;
  real bias_start;
  real monitor_low_v, monitor_high_v, monitor_delay;
  bit  loaded = 0;

  // Divider edge shift over one oscillator cycle from the tank's rising zero crossing, in seconds
  real couple_wave[WAVE_SIZE];
  int  couple_points = 0;

  // Oscillator phase advance in cycles at each rising and falling divider transition
  real reverse_rise = 0.0, reverse_fall = 0.0;

  localparam real PI = 3.14159265358979323846;

  // Varactor capacitance, linear in the fitted table and flat beyond it
  // The table reaches from rail to rail where the fit asks for it, so the hold only covers a rail at which the
  // loaded oscillator would not run.
  function automatic real varactor(input real v);
    int i;
    if (v <= vco_tune_v[0]) return vco_tune_c[0];
    if (v >= vco_tune_v[vco_tune_points - 1]) return vco_tune_c[vco_tune_points - 1];
    i = 1;
    while (vco_tune_v[i] < v) i++;
    return vco_tune_c[i - 1] + (vco_tune_c[i] - vco_tune_c[i - 1]) * (v - vco_tune_v[i - 1])
           / (vco_tune_v[i] - vco_tune_v[i - 1]);
  endfunction

  // Tank equation
  function automatic real tank_frequency(input int code, input real v);
    return 1.0 / (2.0 * PI * $sqrt(vco_inductance * (vco_c_fixed + code * vco_c_unit + varactor(v))));
  endfunction

  // Coupling's edge shift at a phase in cycles after the tank's rising zero crossing, periodic and linear
  function automatic real coupling_shift(input real cycles);
    real position, fraction;
    int i;
    position = (cycles - $floor(cycles)) * couple_points;
    i = int'($floor(position));
    fraction = position - i;
    if (i >= couple_points) i = couple_points - 1;
    return couple_wave[i] + (couple_wave[(i + 1) % couple_points] - couple_wave[i]) * fraction;
  endfunction

  // Simulation time in seconds
  // The package keeps a femtosecond time unit, because $realtime here reads whole time units.
  function automatic real now();
    return $realtime * 1e-15;
  endfunction

  // Delay in seconds to the timescale's nanoseconds
  function automatic real ns(input real seconds);
    return seconds * 1e9;
  endfunction

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t" || text[first] == "\n" || text[first] == "\r"))
      first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n" || text[last] == "\r"))
      last--;
    return (first > last) ? "" : text.substr(first, last);
  endfunction

  // Split on blanks
  function automatic int split(input string text, output string words[TABLE_SIZE]);
    int count, start;
    count = 0;
    start = -1;
    for (int i = 0; i <= text.len(); i++) begin
      if (i == text.len() || text[i] == " " || text[i] == "\t") begin
        if (start >= 0) begin
          if (count == TABLE_SIZE) $fatal(1, "model parameters: more than %0d values in a list", TABLE_SIZE);
          words[count] = text.substr(start, i - 1);
          count++;
          start = -1;
        end
      end else if (start < 0) start = i;
    end
    return count;
  endfunction

  function automatic bit is_number(input string word);
    bit digit;
    digit = 0;
    for (int i = 0; i < word.len(); i++) begin
      if (word[i] >= "0" && word[i] <= "9") digit = 1;
      else if (!(word[i] inside {"+", "-", ".", "e", "E"})) return 0;
    end
    return digit;
  endfunction

  function automatic real number(input string key, input string word);
    if (!is_number(word)) $fatal(1, "model parameters: %s has a value that is not a number: '%s'", key, word);
    return word.atoreal();
  endfunction

  // Read one corner's file; every key must be present exactly once
  task automatic load(input string path);
    int file, count, equals;
    string line, key, value, words[TABLE_SIZE];
    int seen[string];
    string required[$] = '{"corner", "vdd", "vco_inductance", "vco_c_fixed", "vco_c_unit", "vco_tune_v", "vco_tune_c",
                           "vco_lock_band", "vco_start", "divider_delay", "pump_up", "pump_down", "pump_offset",
                           "pump_code_fit", "pump_overlap", "window_delay", "filter_r1", "filter_c1", "filter_c2",
                           "filter_r3", "filter_c3", "bias_start", "monitor_low_v",
                           "monitor_high_v", "monitor_delay"};
    int tune_c_points;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = (i == 0) ? "" : line.substr(0, i - 1);
          break;
        end
      line = trim(line);
      if (line.len() == 0) continue;
      equals = -1;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "=") begin
          equals = i;
          break;
        end
      if (equals <= 0 || equals == line.len() - 1)
        $fatal(1, "model parameters: line is not 'name = value': '%s'", line);
      key = trim(line.substr(0, equals - 1));
      value = trim(line.substr(equals + 1, line.len() - 1));
      if (seen.exists(key)) $fatal(1, "model parameters: %s given twice", key);
      seen[key] = 1;
      count = split(value, words);
      if (key == "corner") corner = value;
      else if (key == "vco_tune_v" || key == "vco_tune_c") begin
        for (int i = 0; i < count; i++)
          if (key == "vco_tune_v") vco_tune_v[i] = number(key, words[i]);
          else vco_tune_c[i] = number(key, words[i]);
        if (key == "vco_tune_v") vco_tune_points = count;
        else tune_c_points = count;
      end else begin
        if (count != 1) $fatal(1, "model parameters: %s needs one value, has %0d", key, count);
        case (key)
          "vdd":            vdd = number(key, words[0]);
          "vco_inductance": vco_inductance = number(key, words[0]);
          "vco_c_fixed":    vco_c_fixed = number(key, words[0]);
          "vco_c_unit":     vco_c_unit = number(key, words[0]);
          "vco_lock_band":  vco_lock_band = int'(number(key, words[0]));
          "vco_start":      vco_start = number(key, words[0]);
          "divider_delay":  divider_delay = number(key, words[0]);
          "pump_up":        pump_up = number(key, words[0]);
          "pump_down":      pump_down = number(key, words[0]);
          "pump_offset":    pump_offset = number(key, words[0]);
          "pump_code_fit":  pump_code_fit = int'(number(key, words[0]));
          "pump_overlap":   pump_overlap = number(key, words[0]);
          "window_delay":   window_delay = number(key, words[0]);
          "filter_r1":      filter_r1 = number(key, words[0]);
          "filter_c1":      filter_c1 = number(key, words[0]);
          "filter_c2":      filter_c2 = number(key, words[0]);
          "filter_r3":      filter_r3 = number(key, words[0]);
          "filter_c3":      filter_c3 = number(key, words[0]);
          "bias_start":     bias_start = number(key, words[0]);
          "monitor_low_v":  monitor_low_v = number(key, words[0]);
          "monitor_high_v": monitor_high_v = number(key, words[0]);
          "monitor_delay":  monitor_delay = number(key, words[0]);
          default:          $fatal(1, "model parameters: unknown key %s", key);
        endcase
      end
    end
    $fclose(file);

    // Check completeness and ranges
    foreach (required[i])
      if (!seen.exists(required[i])) $fatal(1, "model parameters: %s missing from %s", required[i], path);
    if (vco_tune_points < 5)
      $fatal(1, "model parameters: vco_tune_v needs five or more voltages, has %0d", vco_tune_points);
    if (tune_c_points != vco_tune_points)
      $fatal(1, "model parameters: %0d tuning voltages but %0d capacitances", vco_tune_points, tune_c_points);
    for (int i = 1; i < vco_tune_points; i++)
      if (vco_tune_v[i] <= vco_tune_v[i - 1]) $fatal(1, "model parameters: vco_tune_v is not ascending");
    if (vdd <= 0 || vco_inductance <= 0 || filter_r1 <= 0 || filter_c1 <= 0 || filter_c2 <= 0 || filter_r3 <= 0
        || filter_c3 <= 0 || pump_up <= 0 || pump_down <= 0 || pump_offset < 0 || pump_overlap <= 0
        || window_delay <= 0 || divider_delay <= 0 || bias_start < 0 || vco_start < 0 || pump_code_fit <= 0
        || monitor_low_v <= 0 || monitor_high_v <= monitor_low_v || monitor_high_v >= vdd || monitor_delay <= 0)
      $fatal(1, "model parameters: a value in %s is out of range", path);
    loaded = 1;
  endtask

  // Read the coupling's shift table, one value a line, evenly spaced over one cycle
  task automatic load_coupling(input string path);
    int file;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model coupling: cannot open %s", path);
    couple_points = 0;
    while ($fgets(line, file) > 0) begin
      line = trim(line);
      if (line.len() == 0 || line[0] == "#") continue;
      if (couple_points == WAVE_SIZE) $fatal(1, "model coupling: more than %0d values in %s", WAVE_SIZE, path);
      couple_wave[couple_points] = number("coupling", line);
      if (couple_wave[couple_points] > 1e-9 || couple_wave[couple_points] < -1e-9)
        $fatal(1, "model coupling: shift %g s in %s is not plausible", couple_wave[couple_points], path);
      couple_points++;
    end
    $fclose(file);
    if (couple_points < 8) $fatal(1, "model coupling: %s holds %0d values, needs 8 or more", path, couple_points);
  endtask

endpackage
