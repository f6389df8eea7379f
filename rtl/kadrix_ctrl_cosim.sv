// kadrix_ctrl for ngspice d_cosim

`timescale 1ns / 1ps

// Keep one input and one output vector, ascending, so that the bit order of
// the vectors matches the order of the nodes on the d_cosim instance.
module kadrix_ctrl_cosim (
  input  logic [0:21] inputs,
  output logic [0:21] outputs
);

  logic [19:0] code;
  logic        done;
  logic        ref_test;
  logic [15:0] ncount;

  // Unpack ncount, bit 0 first
  for (genvar i = 0; i < 16; i++) begin : g_ncount
    assign ncount[i] = inputs[5 + i];
  end

  kadrix_ctrl ctrl (
    .clk_ref (inputs[0]),
    .clk_sen (inputs[1]),
    .en      (inputs[2]),
    .rst_n   (inputs[3]),
    .start   (inputs[4]),
    .ncount  (ncount),
    .test    (inputs[21]),
    .code    (code),
    .done    (done),
    .ref_test(ref_test)
  );

  // Pack code, bit 0 first
  for (genvar i = 0; i < 20; i++) begin : g_code
    assign outputs[i] = code[i];
  end

  assign outputs[20] = done;
  assign outputs[21] = ref_test;

endmodule
