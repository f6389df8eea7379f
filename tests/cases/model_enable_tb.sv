// KADRIX model enable case
`timescale 1ns / 1fs

module model_enable_tb;

  logic       en = 1'b0;
  logic [2:0] trim = 3'd3;
  real        temperature = 27.0;
  logic       clk_ref;
  logic       clk_sen;
  real        f_ref;
  real        f_sen;
  int         ref_edges = 0;
  int         sen_edges = 0;

  kadrix_model model (
    .en(en),
    .trim(trim),
    .temperature(temperature),
    .clk_ref(clk_ref),
    .clk_sen(clk_sen),
    .f_ref(f_ref),
    .f_sen(f_sen)
  );

  always @(clk_ref) ref_edges++;
  always @(clk_sen) sen_edges++;

  // Count edges with en low, high, and low again
  // Each phase lasts 1 ms, some 30 sensor periods of the test set.
  initial begin
    #1;
    ref_edges = 0;
    sen_edges = 0;
    #1_000_000;
    $display("low ref %0d sen %0d level %b%b", ref_edges, sen_edges, clk_ref, clk_sen);
    en = 1'b1;
    ref_edges = 0;
    sen_edges = 0;
    #1_000_000;
    $display("high ref %0d sen %0d", ref_edges, sen_edges);
    en = 1'b0;
    #1;
    ref_edges = 0;
    sen_edges = 0;
    #1_000_000;
    $display("again ref %0d sen %0d level %b%b", ref_edges, sen_edges, clk_ref, clk_sen);
    $finish;
  end

endmodule
