// Parameter file reader shared by the model's blocks
`timescale 1ps/1fs

package pll_params;

  localparam int COUNT = 21 + 48 + 9 + 6;
  localparam int STEP_FIXED = 9 + 9;
  localparam int CURVE_MAX = (COUNT - STEP_FIXED) / 2;

  string names[COUNT];
  real values[COUNT];
  bit given[COUNT];
  int active = COUNT;
  bit loaded = 1'b0;
  int assertions = 0;

  // With +curve_band=C and +curve_points=K the file is a step file: one band's curve of K points
  // and the entries that the step runs use, and nothing for the monitor, preset, bias or buffer.
  int curve_band = -1;
  int curve_points = 0;

  // every name of the file
  function automatic void fill_names();
    int index = 0;
    names[index++] = "corner_vdd";
    names[index++] = "window_low";
    names[index++] = "window_high";
    names[index++] = "osc_volts_0";
    names[index++] = "osc_volts_1";
    names[index++] = "osc_volts_2";
    names[index++] = "osc_floor_hz";
    names[index++] = "osc_top_hz";
    names[index++] = "div_delay_s";
    names[index++] = "refbuf_delay_s";
    names[index++] = "pfd_reset_s";
    names[index++] = "lf_r1_ohm";
    names[index++] = "lf_c1_f";
    names[index++] = "lf_c2_f";
    names[index++] = "preset_mid_v";
    names[index++] = "preset_low_v";
    names[index++] = "preset_high_v";
    names[index++] = "preset_r_ohm";
    names[index++] = "preset_settle_s";
    names[index++] = "bias_start_s";
    names[index++] = "obuf_delay_s";
    for (int code = 0; code < 16; code++)
      for (int point = 0; point < 3; point++)
        names[index++] = $sformatf("osc_band%0d_hz_%0d", code, point);
    for (int step = 0; step < 4; step++) begin
      names[index++] = $sformatf("cp_up_a_%0d", step);
      names[index++] = $sformatf("cp_dn_a_%0d", step);
    end
    names[index++] = "cp_offset_c";
    for (int point = 0; point < 2; point++) begin
      names[index++] = $sformatf("mon_fref_hz_%0d", point);
      names[index++] = $sformatf("mon_late_s_%0d", point);
      names[index++] = $sformatf("mon_early_s_%0d", point);
    end
    if (index != COUNT) $fatal(1, "model parameters: %0d names listed, %0d expected", index, COUNT);
  endfunction

  // every name of a step file
  function automatic void fill_step_names();
    int index = 0;
    names[index++] = "corner_vdd";
    names[index++] = "window_low";
    names[index++] = "window_high";
    names[index++] = "div_delay_s";
    names[index++] = "refbuf_delay_s";
    names[index++] = "pfd_reset_s";
    names[index++] = "lf_r1_ohm";
    names[index++] = "lf_c1_f";
    names[index++] = "lf_c2_f";
    for (int step = 0; step < 4; step++) begin
      names[index++] = $sformatf("cp_up_a_%0d", step);
      names[index++] = $sformatf("cp_dn_a_%0d", step);
    end
    names[index++] = "cp_offset_c";
    if (index != STEP_FIXED) $fatal(1, "model parameters: %0d step names listed, %0d expected", index, STEP_FIXED);
    for (int point = 0; point < curve_points; point++) begin
      names[index++] = $sformatf("osc_band%0d_curve_v_%0d", curve_band, point);
      names[index++] = $sformatf("osc_band%0d_curve_hz_%0d", curve_band, point);
    end
    active = index;
  endfunction

  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // A decimal number in full, so that "1.5x" or "1e" is refused rather than read as far as it goes.
  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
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
      digits = 0;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic int find(string name);
    for (int index = 0; index < active; index++)
      if (names[index] == name) return index;
    return -1;
  endfunction

  function automatic void read_line(string file, int line_number, string line);
    string words[3];
    int word_count = 0;
    int start = -1;
    string first;
    string number;
    int index;
    for (int position = 0; position <= line.len(); position++) begin
      if (position == line.len() || is_space(line[position])) begin
        if (start >= 0 && word_count < 3) words[word_count] = line.substr(start, position - 1);
        if (start >= 0) word_count++;
        start = -1;
      end else if (start < 0) start = position;
    end
    if (word_count > 0) first = words[0];
    if (word_count > 0 && first[0] != "#") begin
      if (word_count != 2 || !is_number(words[1]))
        $fatal(1, "model parameters: %s line %0d is not a name and a number: %s", file, line_number, line);
      index = find(first);
      if (index < 0) $fatal(1, "model parameters: %s line %0d has an unknown name %s", file, line_number, first);
      if (given[index]) $fatal(1, "model parameters: %s line %0d repeats %s", file, line_number, first);
      number = words[1];
      values[index] = number.atoreal();
      given[index] = 1'b1;
    end
  endfunction

  function automatic void load(string file);
    int handle;
    int line_number = 0;
    string line;
    if ($value$plusargs("curve_band=%d", curve_band)) begin
      if (!$value$plusargs("curve_points=%d", curve_points))
        $fatal(1, "model parameters: +curve_band needs +curve_points");
      if (curve_band < 0 || curve_band > 15 || curve_points < 2 || curve_points > CURVE_MAX)
        $fatal(1, "model parameters: a step file holds one band of 0 to 15 and 2 to %0d curve points, not band %0d with %0d",
               CURVE_MAX, curve_band, curve_points);
      fill_step_names();
    end else fill_names();
    if ($value$plusargs("params=%s", file)) ;
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "model parameters: cannot open %s", file);
    while ($fgets(line, handle) > 0) begin
      line_number++;
      read_line(file, line_number, line);
    end
    $fclose(handle);
    for (int index = 0; index < active; index++)
      if (!given[index]) $fatal(1, "model parameters: %s has no %s", file, names[index]);
    loaded = 1'b1;
  endfunction

  // pll_model opens the file at time 0 and every block waits for loaded before it reads.
  function automatic void open(string file);
    if (!loaded) load(file);
  endfunction

  // whether the file holds name, which a step file does not for the preset's entries
  function automatic bit has(string name);
    if (!loaded) $fatal(1, "model parameters: %s asked for before the file was opened", name);
    return find(name) >= 0;
  endfunction

  function automatic real value(string name);
    int index;
    if (!loaded) $fatal(1, "model parameters: %s read before the file was opened", name);
    index = find(name);
    if (index < 0) $fatal(1, "model parameters: no parameter %s", name);
    return values[index];
  endfunction

  function automatic real picoseconds(string name);
    return value(name) * 1.0e12;
  endfunction

  // The caller passes the time, because $realtime has no scope inside a package in Icarus.
  function automatic void assertion(string message, realtime at);
    assertions++;
    $display("model assertion: %s at %0.3f ns", message, at / 1000.0);
  endfunction

endpackage
