// KADRIX real-number chip model
`timescale 1ns / 1fs

module kadrix_model #(
  parameter string PARAMS = "rtl/params/kadrix_model_tt.txt"
) (
  input  logic       en,
  input  logic [2:0] trim,
  input  real        temperature,
  output logic       clk_ref,
  output logic       clk_sen,
  output real        f_ref,
  output real        f_sen
);

  localparam real K_OVER_Q = 8.617333e-5;
  localparam real KELVIN = 273.15;
  localparam int ENTRIES = 44;

  // Parameter set
  string corner;
  real t0_c, vb0, vb1, vb2;
  real alpha_ref [0:7];
  real alpha_ref_t1 [0:7];
  real alpha_ref_t2 [0:7];
  real alpha_sen, alpha_sen_t1, alpha_sen_t2;
  real ref_f0, ref_va0, ref_v0, ref_n, ref_nt, ref_m;
  real sen_f0, sen_va0, sen_v0, sen_n, sen_nt, sen_m;
  bit  loaded = 1'b0;

  // Entries of the file, in the order of the equations
  string entry_name [0:ENTRIES-1];
  string entry_text [0:ENTRIES-1];
  real   entry_value [0:ENTRIES-1];
  bit    entry_seen [0:ENTRIES-1];

  function automatic int entry_index(string name);
    for (int i = 0; i < ENTRIES; i++)
      if (entry_name[i] == name) return i;
    return -1;
  endfunction

  // Accept a plain decimal or exponent number and nothing else
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (text.len() == 0) return 1'b0;
    if (text[i] == "+" || text[i] == "-") i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic real value_of(string name);
    return entry_value[entry_index(name)];
  endfunction

  // Name every entry
  initial begin
    int next;
    next = 0;
    foreach (entry_name[i]) entry_seen[i] = 1'b0;
    entry_name[next++] = "corner";
    entry_name[next++] = "t0_c";
    entry_name[next++] = "vb0";
    entry_name[next++] = "vb1";
    entry_name[next++] = "vb2";
    for (int code = 0; code < 8; code++) begin
      entry_name[next++] = $sformatf("alpha_ref%0d", code);
      entry_name[next++] = $sformatf("alpha_ref%0d_t1", code);
      entry_name[next++] = $sformatf("alpha_ref%0d_t2", code);
    end
    entry_name[next++] = "alpha_sen";
    entry_name[next++] = "alpha_sen_t1";
    entry_name[next++] = "alpha_sen_t2";
    for (int ring = 0; ring < 2; ring++) begin
      string prefix;
      prefix = ring == 0 ? "ref" : "sen";
      entry_name[next++] = {prefix, "_f0"};
      entry_name[next++] = {prefix, "_va0"};
      entry_name[next++] = {prefix, "_v0"};
      entry_name[next++] = {prefix, "_n"};
      entry_name[next++] = {prefix, "_nt"};
      entry_name[next++] = {prefix, "_m"};
    end
    if (next != ENTRIES) $fatal(1, "kadrix_model: %0d entries named, %0d expected", next, ENTRIES);
  end

  // Read the parameter file at time zero
  // A plusarg names the file in a run that cannot set the parameter.
  initial begin
    string path;
    string line;
    string name;
    string text;
    string extra;
    int    handle;
    int    fields;
    int    index;
    int    line_number;

    #0;
    line_number = 0;
    path = PARAMS;
    void'($value$plusargs("kadrix_model_params=%s", path));
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "kadrix_model: cannot open the parameter file %s", path);

    while ($fgets(line, handle) > 0) begin
      line_number++;
      name = "";
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0 || name == "" || name[0] == "#") continue;
      if (fields != 2)
        $fatal(1, "kadrix_model: line %0d of %s is not one name and one value: %s", line_number, path, line);
      index = entry_index(name);
      if (index < 0) $fatal(1, "kadrix_model: unknown entry %s in %s", name, path);
      if (entry_seen[index]) $fatal(1, "kadrix_model: entry %s is given twice in %s", name, path);
      if (name != "corner") begin
        if (!is_number(text)) $fatal(1, "kadrix_model: entry %s in %s is '%s', not a number", name, path, text);
        void'($sscanf(text, "%f", entry_value[index]));
      end
      entry_text[index] = text;
      entry_seen[index] = 1'b1;
    end
    $fclose(handle);

    foreach (entry_name[i])
      if (!entry_seen[i]) $fatal(1, "kadrix_model: entry %s is missing from %s", entry_name[i], path);

    // Take the entries into the equations
    corner = entry_text[entry_index("corner")];
    t0_c = value_of("t0_c");
    vb0 = value_of("vb0");
    vb1 = value_of("vb1");
    vb2 = value_of("vb2");
    for (int code = 0; code < 8; code++) begin
      alpha_ref[code] = value_of($sformatf("alpha_ref%0d", code));
      alpha_ref_t1[code] = value_of($sformatf("alpha_ref%0d_t1", code));
      alpha_ref_t2[code] = value_of($sformatf("alpha_ref%0d_t2", code));
    end
    alpha_sen = value_of("alpha_sen");
    alpha_sen_t1 = value_of("alpha_sen_t1");
    alpha_sen_t2 = value_of("alpha_sen_t2");
    ref_f0 = value_of("ref_f0");
    ref_va0 = value_of("ref_va0");
    ref_v0 = value_of("ref_v0");
    ref_n = value_of("ref_n");
    ref_nt = value_of("ref_nt");
    ref_m = value_of("ref_m");
    sen_f0 = value_of("sen_f0");
    sen_va0 = value_of("sen_va0");
    sen_v0 = value_of("sen_v0");
    sen_n = value_of("sen_n");
    sen_nt = value_of("sen_nt");
    sen_m = value_of("sen_m");

    if (ref_f0 <= 0.0 || sen_f0 <= 0.0 || ref_n <= 0.0 || sen_n <= 0.0)
      $fatal(1, "kadrix_model: f0 and n of both rings must be positive in %s", path);
    $display("kadrix_model: corner %s from %s", corner, path);
    loaded = 1'b1;
  end

  // Chip equations
  function automatic real vb(real t);
    return vb0 + vb1 * (t - t0_c) + vb2 * (t - t0_c) ** 2;
  endfunction

  function automatic real alpha_reference(int code, real t);
    return alpha_ref[code] + alpha_ref_t1[code] * (t - t0_c) + alpha_ref_t2[code] * (t - t0_c) ** 2;
  endfunction

  function automatic real alpha_sensor(real t);
    return alpha_sen + alpha_sen_t1 * (t - t0_c) + alpha_sen_t2 * (t - t0_c) ** 2;
  endfunction

  function automatic real ring_frequency(real f0, real va0, real v0, real n, real nt, real m, real va, real t);
    real kelvin = t + KELVIN;
    real vt = K_OVER_Q * kelvin;
    real slope_factor = n * (1.0 + nt * (t - t0_c));
    if (va <= 0.0) $fatal(1, "kadrix_model: ring supply %g V at %g C is not positive", va, t);
    return f0 * (va0 / va) * $exp((va - v0) / (slope_factor * vt)) * $pow(kelvin / (t0_c + KELVIN), m);
  endfunction

  // Follow trim and temperature
  // An unknown trim leaves the reference ring without a frequency, so its
  // clock goes unknown rather than picking a code.
  always @(en, trim, temperature, loaded) begin
    if (!loaded || en !== 1'b1) begin
      f_ref = 0.0;
      f_sen = 0.0;
    end else begin
      f_sen = ring_frequency(sen_f0, sen_va0, sen_v0, sen_n, sen_nt, sen_m, alpha_sensor(temperature) * vb(temperature), temperature);
      if ($isunknown(trim)) f_ref = 0.0;
      else f_ref = ring_frequency(ref_f0, ref_va0, ref_v0, ref_n, ref_nt, ref_m,
                                  alpha_reference(trim, temperature) * vb(temperature), temperature);
    end
  end

  // Hold both clocks low while disabled
  initial begin
    clk_ref = 1'b0;
    clk_sen = 1'b0;
  end

  always @(en) begin
    if (en !== 1'b1) begin
      clk_ref = 1'b0;
      clk_sen = 1'b0;
    end
  end

  always @(trim)
    if ($isunknown(trim) && en === 1'b1) clk_ref = 1'bx;

  // Toggle each clock every half period of its ring
  // Each half period takes the frequency at its start, so a trim or
  // temperature step shows from the next half period on.
  always begin : reference_ring
    wait (en === 1'b1 && f_ref > 0.0);
    #(0.5e9 / f_ref);
    if (en === 1'b1 && f_ref > 0.0) clk_ref = clk_ref === 1'b1 ? 1'b0 : 1'b1;
  end

  always begin : sensor_ring
    wait (en === 1'b1 && f_sen > 0.0);
    #(0.5e9 / f_sen);
    if (en === 1'b1 && f_sen > 0.0) clk_sen = clk_sen === 1'b1 ? 1'b0 : 1'b1;
  end

endmodule
