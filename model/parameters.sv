// Block figures of the model, read from the file named by the plusarg +parameters=<path>.
//
//   file line      name = value    (name: a lower-case letter, then letters, digits, '_')
//   table by code  <prefix>_code<c>_<unit>, c written as m<|c|> when negative (dcc_codem64_rise_ps)
//   leg table      G(side, c, v), S: leg_<side>_<mV>mv_code<c>_siemens at v = 0.665, 0.700, 0.735 V
//   interpolation  G(v) = G(v_a) + (G(v_b) - G(v_a)) * (v - v_a) / (v_b - v_a), V
//                  v_a, v_b the neighbouring leg supplies, the end pair beyond them
//
// Icarus 13 has no associative arrays, so the figures are kept in a hash table of fixed size with
// linear probing. A block reads its tables once into arrays of its own, because hashing a name
// each clock is slow in vvp.
`timescale 1ps/1fs

package parameters_pkg;

  // Icarus 13 takes no unpacked array parameters, so the leg supplies are a function
  function automatic real leg_supply_v(int index);
    case (index)
      0: return 0.665;
      1: return 0.700;
      default: return 0.735;
    endcase
  endfunction

  localparam int Slots = 16384;       // twice the most figures a file may hold

  string slot_name_q[Slots];
  real   slot_value_q[Slots];
  bit    slot_used_q[Slots];
  int    count_q = 0;
  string path_q = "";
  bit    loaded_q = 1'b0;

  // HASH TABLE
  function automatic int probe(string name, int index);
    while (slot_used_q[index] && slot_name_q[index] != name) index = (index + 1) & (Slots - 1);
    return index;
  endfunction

  function automatic int slot(string name);
    int index;
    index = 0;
    for (int i = 0; i < name.len(); i++) index = (index * 31 + name[i]) & (Slots - 1);
    return probe(name, index);
  endfunction

  // LINE PARSING
  // Icarus 13 reads "\r" as a plain r, so the white space is given by code (tab, line feed, return).
  // The name is checked and hashed in one pass, because the file is read character by character
  // in vvp and a large file takes most of a short run's time.
  function automatic bit blank(byte c);
    return c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // Icarus 13 takes no output arguments on functions, so a parsed line is left in these three
  string line_name_q;
  real   line_value_q;
  int    line_hash_q;

  function automatic bit parse_line(string line, int number);
    int first, last, at, name_end, count, hash;
    byte c;
    string name, text, rest;
    real value;
    line_name_q = "";
    line_value_q = 0.0;

    first = 0;
    last = line.len() - 1;
    while (first <= last && blank(line[first])) first++;
    while (last >= first && blank(line[last])) last--;
    if (first > last || line[first] == "#") return 1'b0;

    at = first;
    hash = 0;
    while (at <= last) begin
      c = line[at];
      if (!((c >= "a" && c <= "z") || (at != first && ((c >= "0" && c <= "9") || c == "_")))) break;
      hash = (hash * 31 + c) & (Slots - 1);
      at++;
    end
    name_end = at;
    while (at <= last && blank(line[at])) at++;
    if (name_end == first || at > last || line[at] != "=")
      $fatal(1, "%s:%0d: not 'name = value': %s", path_q, number, line.substr(first, last));
    name = line.substr(first, name_end - 1);
    at++;
    while (at <= last && blank(line[at])) at++;
    if (at > last)
      $fatal(1, "%s:%0d: %s has no value", path_q, number, name);

    // A value must be one token that reads whole as a finite number
    text = line.substr(at, last);
    rest = "";
    count = $sscanf(text, "%f%s", value, rest);
    if (count != 1 || value != value || value - value != 0.0)
      $fatal(1, "%s:%0d: %s = %s is not a finite number", path_q, number, name, text);
    line_name_q = name;
    line_value_q = value;
    line_hash_q = hash;
    return 1'b1;
  endfunction

  // LOADING
  function automatic void load();
    int fd, number, at;
    string line;
    if (loaded_q) return;
    if (!$value$plusargs("parameters=%s", path_q) || path_q == "")
      $fatal(1, "no parameter file: run with +parameters=<path>");
    fd = $fopen(path_q, "r");
    if (fd == 0) $fatal(1, "parameter file %s cannot be read", path_q);

    number = 0;
    line = "";
    while ($fgets(line, fd)) begin
      number++;
      if (parse_line(line, number)) begin
        at = probe(line_name_q, line_hash_q);
        if (slot_used_q[at]) $fatal(1, "%s:%0d: %s is given twice", path_q, number, line_name_q);
        if (count_q >= Slots / 2) $fatal(1, "%s holds more than %0d figures", path_q, Slots / 2);
        slot_used_q[at] = 1'b1;
        slot_name_q[at] = line_name_q;
        slot_value_q[at] = line_value_q;
        count_q++;
      end
      line = "";
    end
    $fclose(fd);
    if (count_q == 0) $fatal(1, "parameter file %s holds no parameter", path_q);
    loaded_q = 1'b1;
  endfunction

  // LOOK-UP
  function automatic bit has(string name);
    load();
    return slot_used_q[slot(name)];
  endfunction

  function automatic real get(string name);
    int at;
    load();
    at = slot(name);
    if (!slot_used_q[at]) $fatal(1, "parameter %s is missing from %s", name, path_q);
    return slot_value_q[at];
  endfunction

  function automatic string code_name(string prefix, int code, string unit);
    if (code < 0) return $sformatf("%s_codem%0d_%s", prefix, -code, unit);
    return $sformatf("%s_code%0d_%s", prefix, code, unit);
  endfunction

  function automatic real get_code(string prefix, int code, string unit);
    return get(code_name(prefix, code, unit));
  endfunction

  // LEG CONDUCTANCE AGAINST SUPPLY
  function automatic real leg_at_supply(string side, int index, int code);
    return get($sformatf("leg_%s_%0dmv_code%0d_siemens", side, $rtoi(leg_supply_v(index) * 1000.0 + 0.5), code));
  endfunction

  function automatic real interpolate_supply(real at_low, real at_middle, real at_high, real vdd);
    int a;
    real g_a, g_b;
    a = (vdd < leg_supply_v(1)) ? 0 : 1;
    g_a = (a == 0) ? at_low : at_middle;
    g_b = (a == 0) ? at_middle : at_high;
    return g_a + (g_b - g_a) * (vdd - leg_supply_v(a)) / (leg_supply_v(a + 1) - leg_supply_v(a));
  endfunction

  function automatic real leg_siemens(string side, int code, real vdd);
    if (side != "pu" && side != "pd") $fatal(1, "leg side %s is neither pu nor pd", side);
    return interpolate_supply(leg_at_supply(side, 0, code), leg_at_supply(side, 1, code),
                              leg_at_supply(side, 2, code), vdd);
  endfunction

endpackage
