// KADRIX model frequency run
`timescale 1ns / 1fs

module kadrix_model_tb;

  localparam int SETTLE_PERIODS = 3;
  localparam int MEASURE_PERIODS = 32;

  logic       en = 1'b0;
  logic [2:0] trim = 3'd0;
  real        temperature = 27.0;
  logic       clk_ref;
  logic       clk_sen;
  real        f_ref;
  real        f_sen;

  kadrix_model model (
    .en(en),
    .trim(trim),
    .temperature(temperature),
    .clk_ref(clk_ref),
    .clk_sen(clk_sen),
    .f_ref(f_ref),
    .f_sen(f_sen)
  );

  // Measure one clock over whole periods after settling
  real ref_start, ref_stop, sen_start, sen_stop;

  task automatic measure_reference();
    repeat (SETTLE_PERIODS) @(posedge clk_ref);
    ref_start = $realtime;
    repeat (MEASURE_PERIODS) @(posedge clk_ref);
    ref_stop = $realtime;
  endtask

  task automatic measure_sensor();
    repeat (SETTLE_PERIODS) @(posedge clk_sen);
    sen_start = $realtime;
    repeat (MEASURE_PERIODS) @(posedge clk_sen);
    sen_stop = $realtime;
  endtask

  // Run every point of the list
  // Each output line reads "point TEMPERATURE CODE F_REF F_SEN PORT_F_REF
  // PORT_F_SEN", the first two frequencies from clock edges and the last two
  // from the model's real outputs.
  initial begin
    string path;
    string line;
    string extra;
    int    handle;
    int    fields;
    int    code;
    int    points;
    int    line_number;
    real   point_temperature;

    points = 0;
    line_number = 0;
    if (!$value$plusargs("kadrix_model_points=%s", path)) $fatal(1, "kadrix_model_tb: no +kadrix_model_points=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "kadrix_model_tb: cannot open the point list %s", path);

    #1 en = 1'b1;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", extra) <= 0) continue;
      fields = $sscanf(line, "%f %d %s", point_temperature, code, extra);
      if (fields != 2 || code < 0 || code > 7)
        $fatal(1, "kadrix_model_tb: line %0d of %s is not a temperature and a code 0 to 7: %s", line_number, path, line);
      temperature = point_temperature;
      trim = code[2:0];
      fork
        measure_reference();
        measure_sensor();
      join
      $display("point %.6f %0d %.12e %.12e %.12e %.12e", temperature, trim,
               MEASURE_PERIODS * 1e9 / (ref_stop - ref_start), MEASURE_PERIODS * 1e9 / (sen_stop - sen_start), f_ref, f_sen);
      points++;
    end
    $fclose(handle);
    $display("points %0d", points);
    $finish;
  end

endmodule
