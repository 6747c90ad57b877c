`timescale 1ps/1fs

package gista_model_pkg;

  // parameters of one corner, read once from the file named by +params=
  real    values [string];
  bit     loaded = 0;
  string  source = "";

  function automatic bit known(input string name);
    string scalars [$] = '{"dco_prop_unit", "dco_prop_band", "dco_start_s", "dco_fine_bow", "dco_fine_anchor",
                           "dco_fine_anchor_offset", "presc_delay_s",
                           "mmd_delay_s", "fbc_delay_s", "detector_offset_s", "refrx_delay_s",
                           "resolution_s", "window_period_s"};
    int band, code;
    foreach (scalars[index]) if (name == scalars[index]) return 1;
    if (name.len() == 16 && name.substr(0, 14) == "dco_fine_weight") return name[15] >= "0" && name[15] <= "7";
    if (name.len() == 16 && name.substr(0, 14) == "dco_prop_weight") return name[15] >= "0" && name[15] <= "5";
    if (name.len() == 15 && name.substr(0, 7) == "dco_hz_b" && name.substr(10, 11) == "_f") begin
      band = name.substr(8, 9).atoi();
      code = name.substr(12, 14).atoi();
      return band >= 0 && band < 32 && code >= 0 && code < 256;
    end
    if (name.len() == 15 && name.substr(0, 11) == "window_bound" && name.substr(13, 14) == "_s")
      return name[12] >= "0" && name[12] <= "5";
    return 0;
  endfunction

  function automatic void load();
    int    file, fields, line_number;
    string line, name;
    real   value;

    if (loaded) return;
    loaded = 1;
    if (!$value$plusargs("params=%s", source)) $fatal(1, "model: no parameter file (+params=)");
    file = $fopen(source, "r");
    if (file == 0) $fatal(1, "model: can't open %s", source);

    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2 || !numeric(line, name))
        $fatal(1, "model: %s line %0d is not a name and a number: '%s'", source, line_number, line);
      if (!known(name)) $fatal(1, "model: %s line %0d names no model parameter: %s", source, line_number, name);
      if (values.exists(name)) $fatal(1, "model: %s gives %s twice", source, name);
      values[name] = value;
    end
    $fclose(file);
  endfunction

  // the value must be one number, because %f stops at the first character it can't take
  function automatic bit numeric(input string line, input string name);
    int    position;
    string word;
    bit    digit;
    position = name.len();
    while (position < line.len() && (line[position] == " " || line[position] == "\t")) position++;
    word = line.substr(position, line.len() - 1);
    while (word.len() > 0 && (word[word.len() - 1] == " " || word[word.len() - 1] == "\t" ||
                              word[word.len() - 1] == "\r"))
      word = word.substr(0, word.len() - 2);
    if (word.len() == 0) return 0;
    digit = 0;
    for (int index = 0; index < word.len(); index++) begin
      if (word[index] >= "0" && word[index] <= "9") digit = 1;
      else if (!(word[index] inside {"+", "-", ".", "e", "E"})) return 0;
    end
    return digit;
  endfunction

  function automatic bit has(input string name);
    load();
    return values.exists(name);
  endfunction

  function automatic real get(input string name);
    load();
    if (!values.exists(name)) $fatal(1, "model: %s has no %s", source, name);
    return values[name];
  endfunction

  function automatic string table_name(input int band, input int code);
    return $sformatf("dco_hz_b%02d_f%03d", band, code);
  endfunction

  // seeded normal deviates, one stream a block
  function automatic longint unsigned next_state(input longint unsigned state);
    longint unsigned x = state;
    x ^= x << 13;
    x ^= x >> 7;
    x ^= x << 17;
    return x;
  endfunction

  function automatic longint unsigned seed_state(input int stream);
    int seed = 1;
    void'($value$plusargs("seed=%d", seed));
    return 64'h9e3779b97f4a7c15 * longint'(seed * 977 + stream * 131 + 1);
  endfunction

  function automatic real uniform(inout longint unsigned state);
    state = next_state(state);
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(inout longint unsigned state);
    real u1, u2;
    u1 = uniform(state);
    u2 = uniform(state);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real plusarg_real(input string name, input real fallback);
    real value;
    string text;
    if ($value$plusargs({name, "=%s"}, text)) begin
      value = text.atoreal();
      return value;
    end
    return fallback;
  endfunction

endpackage
