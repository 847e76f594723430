// Parameters of the lane model, read from a `key index value` file
`timescale 1ps/1fs

package lane_params;

  localparam int PULSE_MAX = 16384;
  localparam int RING_CODES = 1024;
  localparam int BANDS = 8;
  localparam int PRBS_PERIOD = 127;

  real ui_ps;
  real pulse_step_ps;
  int  pulse_count;
  real pulse_mv [PULSE_MAX];
  localparam int PEAK_CODES = 8;
  real peak_pulse_mv [PEAK_CODES][PULSE_MAX];
  bit  peak_given;
  real dc_mv;
  real short_leak;
  real offset_mv [8];
  real trim_mv [128];
  real noise_mv;
  real clock_delay_ps [8];
  real ring_hz [BANDS*RING_CODES];
  real dac_jump_up_ui [10];
  real dac_jump_down_ui [10];
  real dac_settle_ns;
  real jitter_ps;
  real ring_max_hz;
  bit  ring_stopped;
  real clk2g_delay_ps;
  real ref_hz;
  int  ring_errors;

  // slicer and supply noise, all five keys or none
  bit  noise_group;
  real slicer_noise_mv;
  real supply_ppm_per_mv;
  real supply_noise_mv;
  real supply_noise_low_hz;
  real supply_noise_high_hz;

  // derived from the pulse
  int  pulse_first;
  int  pulse_last;
  real main_cursor_ps;
  real main_cursor_mv;

  bit  prbs [PRBS_PERIOD];
  bit  loaded;

  real   entry [string];
  string source [string];

  // number check

  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
    int exponent_digits = 0;
    byte c;
    if (text.len() == 0) return 0;
    c = text.getc(0);
    if (c == "+" || c == "-") position++;
    while (position < text.len() && text.getc(position) >= "0" && text.getc(position) <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text.getc(position) == ".") begin
      position++;
      while (position < text.len() && text.getc(position) >= "0" && text.getc(position) <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text.getc(position) == "e" || text.getc(position) == "E")) begin
      position++;
      if (position < text.len() && (text.getc(position) == "+" || text.getc(position) == "-")) position++;
      while (position < text.len() && text.getc(position) >= "0" && text.getc(position) <= "9") begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic int key_size(string key);
    case (key)
      "pulse_mv":                        return PULSE_MAX;
      "peak_pulse_mv":                   return PEAK_CODES*PULSE_MAX;
      "offset_mv", "clock_delay_ps":     return 8;
      "trim_mv":                         return 128;
      "ring_hz":                         return BANDS*RING_CODES;
      "dac_jump_up_ui", "dac_jump_down_ui": return 10;
      "ui_ps", "pulse_step_ps", "dc_mv", "short_leak", "noise_mv", "dac_settle_ns",
      "jitter_ps", "ring_max_hz", "ring_stopped", "clk2g_delay_ps", "ref_hz": return 1;
      "slicer_noise_mv", "supply_ppm_per_mv", "supply_noise_mv",
      "supply_noise_low_hz", "supply_noise_high_hz": return 1;
      default:                           return 0;
    endcase
  endfunction

  // line fields

  function automatic bit is_index(string text);
    if (text.len() == 0 || text.len() > 6) return 0;
    for (int i = 0; i < text.len(); i++)
      if (text.getc(i) < "0" || text.getc(i) > "9") return 0;
    return 1;
  endfunction

  // Fields are split by hand because Verilator's $sscanf returns -1 when a
  // line ends before the last conversion, which hides a short line.
  function automatic void split_fields(string text, ref string fields [$]);
    string field = "";
    fields.delete();
    for (int i = 0; i < text.len(); i++) begin
      byte c = text.getc(i);
      if (c == "#") break;
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (field.len() > 0) fields.push_back(field);
        field = "";
      end else begin
        field = {field, string'(c)};
      end
    end
    if (field.len() > 0) fields.push_back(field);
  endfunction

  // file reading

  function automatic void read_file(string path);
    int    fd;
    int    line_number = 0;
    string line;
    string fields [$];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lane_params: cannot open parameter file '%s'", path);
    while ($fgets(line, fd) > 0) begin
      string key, name;
      int    index;
      line_number++;
      split_fields(line, fields);
      if (fields.size() == 0) continue;
      if (fields.size() != 3)
        $fatal(1, "lane_params: %s:%0d: expected `key index value`: %s", path, line_number, line);
      key = fields[0];
      if (key_size(key) == 0)
        $fatal(1, "lane_params: %s:%0d: unknown key '%s'", path, line_number, key);
      if (!is_index(fields[1]))
        $fatal(1, "lane_params: %s:%0d: '%s' is not an index", path, line_number, fields[1]);
      index = fields[1].atoi();
      if (index >= key_size(key))
        $fatal(1, "lane_params: %s:%0d: index %0d of %s out of range", path, line_number, index, key);
      if (!is_number(fields[2]))
        $fatal(1, "lane_params: %s:%0d: '%s' is not a finite number", path, line_number, fields[2]);
      name = $sformatf("%s %0d", key, index);
      entry[name] = fields[2].atoreal();
      source[name] = path;
    end
    $fclose(fd);
    if (line_number == 0) $fatal(1, "lane_params: parameter file '%s' is empty", path);
  endfunction

  function automatic real get(string key, int index);
    string name = $sformatf("%s %0d", key, index);
    if (!entry.exists(name)) $fatal(1, "lane_params: missing %s %0d", key, index);
    return entry[name];
  endfunction

  function automatic void get_array(string key, output real values [], input int size);
    values = new[size];
    for (int i = 0; i < size; i++) values[i] = get(key, i);
  endfunction

  // checks

  function automatic void require(bit condition, string message);
    if (!condition) $fatal(1, "lane_params: %s", message);
  endfunction

  // A ring that does not speed up with every DAC code is a circuit fault, not a
  // bad file, so the model runs on and counts it among its assertion errors.
  function automatic void check_ring();
    ring_errors = 0;
    for (int band = 0; band < BANDS; band++) begin
      require(ring_hz[band*RING_CODES] > 0, $sformatf("ring_hz of band %0d is not positive", band));
      for (int code = 1; code < RING_CODES; code++)
        if (ring_hz[band*RING_CODES + code] <= ring_hz[band*RING_CODES + code - 1]) begin
          if (ring_errors == 0)
            $display("lane_params: assertion: ring frequency falls or holds from DAC code %0d to %0d in band %0d (%.6g to %.6g Hz)",
                   code - 1, code, band, ring_hz[band*RING_CODES + code - 1], ring_hz[band*RING_CODES + code]);
          ring_errors++;
        end
    end
    if (ring_errors > 0)
      $display("lane_params: ring frequency falls or holds at %0d DAC codes", ring_errors);
  endfunction

  function automatic void find_pulse();
    real peak = 0;
    real floor_mv;
    int  top = 0;
    for (int i = 0; i < pulse_count; i++)
      if (pulse_mv[i] > peak) begin
        peak = pulse_mv[i];
        top = i;
      end
    require(peak > 0, "pulse_mv has no positive main cursor");

    // Entries below a millionth of the peak are skipped at both ends, so the
    // sum only visits the bits that reach the slicer input.
    floor_mv = 1e-6 * peak;
    pulse_first = top;
    pulse_last = top;
    for (int code = 0; code < PEAK_CODES; code++) begin
      int first = 0;
      int last = pulse_count - 1;
      while (first < top && peak_pulse_mv[code][first] < floor_mv && peak_pulse_mv[code][first] > -floor_mv)
        first++;
      while (last > top && peak_pulse_mv[code][last] < floor_mv && peak_pulse_mv[code][last] > -floor_mv)
        last--;
      pulse_first = first < pulse_first ? first : pulse_first;
      pulse_last = last > pulse_last ? last : pulse_last;
    end

    // parabola through the three samples around the peak
    main_cursor_ps = top * pulse_step_ps;
    main_cursor_mv = peak;
    if (top > 0 && top < pulse_count - 1) begin
      real left = pulse_mv[top - 1];
      real right = pulse_mv[top + 1];
      real curve = left - 2*peak + right;
      if (curve < 0) begin
        real shift = 0.5 * (left - right) / curve;
        main_cursor_ps = (top + shift) * pulse_step_ps;
        main_cursor_mv = peak - 0.25 * (left - right) * shift;
      end
    end
  endfunction

  // Pulse of each CTLE peaking code, code-major on pulse_mv's grid. A file
  // without peak_pulse_mv gives every code pulse_mv, and one with it must
  // give exactly eight pulses.
  function automatic void load_peak_pulses();
    int given = 0;
    foreach (entry[name])
      if (name.len() > 14 && name.substr(0, 13) == "peak_pulse_mv ") given++;
    peak_given = given > 0;
    require(given == 0 || given == PEAK_CODES*pulse_count,
            $sformatf("peak_pulse_mv has %0d entries, not %0d (8 codes of %0d)", given, PEAK_CODES*pulse_count, pulse_count));
    for (int code = 0; code < PEAK_CODES; code++)
      for (int i = 0; i < pulse_count; i++)
        peak_pulse_mv[code][i] = peak_given ? get("peak_pulse_mv", code*pulse_count + i) : pulse_mv[i];
  endfunction

  // The logic bench's sets predate the slicer and supply noise, so a file
  // may leave out the whole group, and the model then injects neither and
  // says so in its report. A file that gives part of the group is refused.
  function automatic void load_noise_group();
    string keys [$] = '{"slicer_noise_mv", "supply_ppm_per_mv", "supply_noise_mv",
                        "supply_noise_low_hz", "supply_noise_high_hz"};
    int given = 0;
    foreach (keys[i])
      if (entry.exists({keys[i], " 0"})) given++;
    require(given == 0 || given == keys.size(),
            $sformatf("%0d of the %0d slicer and supply noise keys are given; give all or none", given, keys.size()));
    noise_group = given > 0;
    slicer_noise_mv = 0;
    supply_ppm_per_mv = 0;
    supply_noise_mv = 0;
    supply_noise_low_hz = 0;
    supply_noise_high_hz = 0;
    if (!noise_group) return;
    slicer_noise_mv = get("slicer_noise_mv", 0);
    supply_ppm_per_mv = get("supply_ppm_per_mv", 0);
    supply_noise_mv = get("supply_noise_mv", 0);
    supply_noise_low_hz = get("supply_noise_low_hz", 0);
    supply_noise_high_hz = get("supply_noise_high_hz", 0);
    require(slicer_noise_mv >= 0 && supply_noise_mv >= 0, "slicer_noise_mv and supply_noise_mv must not be negative");
    require(supply_ppm_per_mv > -1e4 && supply_ppm_per_mv < 1e4, $sformatf("supply_ppm_per_mv %g out of range", supply_ppm_per_mv));
    require(supply_noise_low_hz > 0 && supply_noise_high_hz > supply_noise_low_hz && supply_noise_high_hz < 1e9,
            "supply noise needs 0 < supply_noise_low_hz < supply_noise_high_hz < 1 GHz");
  endfunction

  // load

  function automatic void load(string tag);
    string params_path, override_path;
    real   values [];
    if (loaded) return;
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "%s: +params=FILE is required", tag);
    read_file(params_path);
    if ($value$plusargs("override=%s", override_path)) read_file(override_path);

    ui_ps = get("ui_ps", 0);
    pulse_step_ps = get("pulse_step_ps", 0);
    pulse_count = 0;
    while (entry.exists($sformatf("pulse_mv %0d", pulse_count))) begin
      pulse_mv[pulse_count] = entry[$sformatf("pulse_mv %0d", pulse_count)];
      pulse_count++;
    end
    for (int i = pulse_count; i < PULSE_MAX; i++)
      require(!entry.exists($sformatf("pulse_mv %0d", i)), $sformatf("pulse_mv has a gap before index %0d", i));
    load_peak_pulses();
    dc_mv = get("dc_mv", 0);
    short_leak = get("short_leak", 0);
    get_array("offset_mv", values, 8);
    foreach (offset_mv[i]) offset_mv[i] = values[i];
    get_array("trim_mv", values, 128);
    foreach (trim_mv[i]) trim_mv[i] = values[i];
    noise_mv = get("noise_mv", 0);
    get_array("clock_delay_ps", values, 8);
    foreach (clock_delay_ps[i]) clock_delay_ps[i] = values[i];
    get_array("ring_hz", values, BANDS*RING_CODES);
    foreach (ring_hz[i]) ring_hz[i] = values[i];
    get_array("dac_jump_up_ui", values, 10);
    foreach (dac_jump_up_ui[i]) dac_jump_up_ui[i] = values[i];
    get_array("dac_jump_down_ui", values, 10);
    foreach (dac_jump_down_ui[i]) dac_jump_down_ui[i] = values[i];
    dac_settle_ns = get("dac_settle_ns", 0);
    jitter_ps = get("jitter_ps", 0);
    ring_max_hz = get("ring_max_hz", 0);
    ring_stopped = get("ring_stopped", 0) != 0;
    clk2g_delay_ps = get("clk2g_delay_ps", 0);
    ref_hz = get("ref_hz", 0);
    load_noise_group();

    // ranges
    require(ui_ps > 10 && ui_ps < 1000, $sformatf("ui_ps %g out of range", ui_ps));
    require(pulse_step_ps > 0 && pulse_step_ps <= ui_ps / 8, "pulse_step_ps must lie in (0, ui_ps/8]");
    require(pulse_count * pulse_step_ps >= 4 * ui_ps,
            $sformatf("pulse_mv spans %g ps, shorter than four unit intervals", pulse_count * pulse_step_ps));
    require(short_leak >= 0 && short_leak <= 1, "short_leak must lie in [0, 1]");
    require(noise_mv >= 0 && jitter_ps >= 0 && dac_settle_ns >= 0, "noise_mv, jitter_ps and dac_settle_ns must not be negative");
    require(get("ring_stopped", 0) == 0 || get("ring_stopped", 0) == 1, "ring_stopped must be 0 or 1");
    require(ring_max_hz >= 0 && ref_hz > 0, "ring_max_hz must not be negative and ref_hz must be positive");
    for (int k = 0; k < 8; k++) begin
      require(offset_mv[k] > -500 && offset_mv[k] < 500, $sformatf("offset_mv %0d out of range", k));
      require(clock_delay_ps[k] > -2*ui_ps && clock_delay_ps[k] < 2*ui_ps, $sformatf("clock_delay_ps %0d out of range", k));
    end
    for (int c = 1; c < 128; c++)
      require(trim_mv[c] > trim_mv[c - 1], $sformatf("trim_mv falls or holds from code %0d to %0d", c - 1, c));
    for (int b = 0; b < 10; b++)
      require(dac_jump_up_ui[b] > -0.5 && dac_jump_up_ui[b] < 0.5 && dac_jump_down_ui[b] > -0.5 && dac_jump_down_ui[b] < 0.5,
              $sformatf("DAC phase jump of bit %0d out of range", b));
    check_ring();
    require(clk2g_delay_ps > 0 && clk2g_delay_ps < 2*ui_ps, "clk2g_delay_ps must lie in (0, 2 UI)");
    find_pulse();

    // PRBS7, x^7 + x^6 + 1 from all ones, as the transistor benches send it
    begin
      bit [6:0] state = 7'h7f;
      for (int n = 0; n < PRBS_PERIOD; n++) begin
        bit next = state[6] ^ state[5];
        state = {state[5:0], next};
        prbs[n] = next;
      end
    end
    loaded = 1;
  endfunction

  // Prints every scalar with the file it came from, and each table with its
  // range and the number of entries that the override file replaced.
  function automatic void report(string tag);
    string scalars [$] = '{"ui_ps", "pulse_step_ps", "dc_mv", "short_leak", "dac_settle_ns",
                           "ring_max_hz", "ring_stopped", "clk2g_delay_ps", "ref_hz"};
    string tables [$] = '{"pulse_mv", "peak_pulse_mv", "offset_mv", "trim_mv", "clock_delay_ps", "ring_hz",
                          "dac_jump_up_ui", "dac_jump_down_ui"};
    string override_path = "";
    void'($value$plusargs("override=%s", override_path));
    $display("%s: parameters from %s%s%s", tag, source["ui_ps 0"],
             override_path == "" ? "" : ", override ", override_path);
    $display("%s: noise_mv = %g rms, gaussian at every decision (%s)", tag, noise_mv, source["noise_mv 0"]);
    $display("%s: jitter_ps = %g rms, gaussian on every ring period (%s)", tag, jitter_ps, source["jitter_ps 0"]);
    if (noise_group) begin
      $display("%s: slicer_noise_mv = %g rms, gaussian at every decision of each slicer (%s)", tag, slicer_noise_mv,
               source["slicer_noise_mv 0"]);
      $display("%s: supply_noise_mv = %g rms, white from %g to %g Hz with first-order corners, %s",
               tag, supply_noise_mv, supply_noise_low_hz, supply_noise_high_hz,
               $sformatf("into the ring at supply_ppm_per_mv = %g (%s)", supply_ppm_per_mv, source["supply_noise_mv 0"]));
    end else begin
      $display("%s: no slicer or supply noise keys in the parameter file, so neither is injected", tag);
    end
    foreach (scalars[i])
      $display("%s: %s = %g (%s)", tag, scalars[i], entry[{scalars[i], " 0"}], source[{scalars[i], " 0"}]);
    foreach (tables[i]) begin
      int  count = 0;
      int  replaced = 0;
      real low = 1e300;
      real high = -1e300;
      while (entry.exists($sformatf("%s %0d", tables[i], count))) begin
        string name = $sformatf("%s %0d", tables[i], count);
        low = entry[name] < low ? entry[name] : low;
        high = entry[name] > high ? entry[name] : high;
        if (override_path != "" && source[name] == override_path) replaced++;
        count++;
      end
      if (count == 0)
        $display("%s: %s not given", tag, tables[i]);
      else
        $display("%s: %s %0d entries from %g to %g, %0d from the override", tag, tables[i], count, low, high, replaced);
    end
    $display("%s: main cursor %.2f mV at %.2f ps", tag, main_cursor_mv, main_cursor_ps);
    if (!peak_given)
      $display("%s: no peak_pulse_mv in the parameter file, so every peaking code uses pulse_mv", tag);
  endfunction

  // far-end timing

  real tx_step_ppm = 0;
  real tx_step_ps = -1;
  real sj_ui = 0;
  real sj_hz = 0;

  // Time on the far end's nominal bit grid that the line shows at `t`. After
  // a frequency step the far end's clock runs faster by tx_step_ppm, and the
  // sinusoidal jitter delays every edge by half of sj_ui (peak to peak) times
  // the sine. Both move slowly against the pulse's span, so we warp the time
  // axis rather than each bit.
  function automatic real far_end_time(real t);
    real warped = t;
    if (tx_step_ps >= 0 && t > tx_step_ps)
      warped += (t - tx_step_ps) * tx_step_ppm * 1e-6;
    if (sj_ui != 0 && sj_hz > 0)
      warped -= 0.5 * sj_ui * ui_ps * $sin(6.283185307179586 * sj_hz * t * 1e-12);
    return warped;
  endfunction

  // signal at the slicer input

  // The pulse in use is copied out of its table when the code changes, which
  // is rare, because a two-dimensional read in the sum's inner loop made the
  // lane model 60% slower under Verilator.
  real pulse_now [PULSE_MAX];
  int  pulse_code = -2;

  function automatic void select_pulse(int code);
    for (int i = 0; i < pulse_count; i++)
      pulse_now[i] = code < 0 ? pulse_mv[i] : peak_pulse_mv[code][i];
    pulse_code = code;
  endfunction

  // Pulse sum, without dc_mv, at `since_first` ps after the first bit's start,
  // with the pulse of peaking code `code`, or pulse_mv itself for a negative
  // code. Bits before the first and after
  // last_bit are idle, and a negative last_bit means an endless stream.
  function automatic real pulse_sum(real since_first, real bit_ps, longint last_bit, int code);
    real    sum = 0;
    longint low, high;
    low = longint'($ceil((since_first - pulse_last * pulse_step_ps) / bit_ps));
    high = longint'($floor((since_first - pulse_first * pulse_step_ps) / bit_ps));
    if (low < 0) low = 0;
    if (last_bit >= 0 && high > last_bit) high = last_bit;
    if (code != pulse_code) select_pulse(code);
    for (longint n = low; n <= high; n++) begin
      real position = (since_first - n * bit_ps) / pulse_step_ps;
      int  i = int'($floor(position));
      real fraction = position - i;
      real value;
      if (i < 0 || i >= pulse_count) continue;
      value = (i + 1 < pulse_count) ? pulse_now[i] + fraction * (pulse_now[i + 1] - pulse_now[i]) : pulse_now[i];
      sum += prbs[int'(n % longint'(PRBS_PERIOD))] ? value : -value;
    end
    return sum;
  endfunction

  // seeded gaussian source (splitmix64 and Box-Muller)

  function automatic longint unsigned random_next(inout longint unsigned state);
    longint unsigned z;
    state += 64'h9e3779b97f4a7c15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    return z ^ (z >> 31);
  endfunction

  function automatic real gaussian(inout longint unsigned state);
    real u1 = (real'(random_next(state) >> 11) + 1.0) / 9007199254740992.0;
    real u2 = real'(random_next(state) >> 11) / 9007199254740992.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

endpackage
