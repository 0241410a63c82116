`timescale 1ns / 1ps

// d_cosim does not keep the declared port order, so the logic sits behind one input vector and
// one output vector. The first node of each bracket list in the deck is the vector's top bit.
module daric_cosim (
  input  logic [2:0] in,
  output logic [2:0] out
);

  daric_ctrl ctrl (
    .mclk   (in[2]),
    .rst_n  (in[1]),
    .st_req (in[0]),
    .valid  (out[2]),
    .tst_en (out[1]),
    .tst_pol(out[0])
  );

endmodule
