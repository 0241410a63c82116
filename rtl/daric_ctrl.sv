`timescale 1ns / 1ps

// Registers change on the falling edge of mclk, so tst_en and tst_pol settle while phase 1 still
// holds the switches (about 20 ns) and valid is steady where smp falls. st_req has no
// synchroniser and must come from logic clocked by mclk.
module daric_ctrl (
  input  logic mclk,
  input  logic rst_n,
  input  logic st_req,
  output logic valid,
  output logic tst_en,
  output logic tst_pol
);

  localparam int BLANK = 4;
  localparam int HALF = 4;

  logic [2:0] blank_count;
  logic [2:0] test_count;
  logic       req_seen;
  logic       pending;

  always_ff @(negedge mclk or negedge rst_n) begin
    if (!rst_n) begin
      blank_count <= '0;
      test_count  <= '0;
      req_seen    <= 1'b0;
      pending     <= 1'b0;
      valid       <= 1'b0;
      tst_en      <= 1'b0;
      tst_pol     <= 1'b0;
    end else begin
      // blanking after reset
      if (blank_count != 3'(BLANK))
        blank_count <= blank_count + 3'd1;
      valid <= (blank_count == 3'(BLANK));

      // request on the rising edge of st_req
      req_seen <= st_req;
      if (st_req && !req_seen)
        pending <= 1'b1;

      // self-test, +1 fF then -1 fF
      if (tst_en) begin
        if (test_count == 3'(2 * HALF - 1)) begin
          tst_en  <= 1'b0;
          tst_pol <= 1'b0;
        end else begin
          test_count <= test_count + 3'd1;
          tst_pol    <= (test_count >= 3'(HALF - 1));
        end
      end else if (pending && blank_count == 3'(BLANK)) begin
        pending    <= 1'b0;
        test_count <= '0;
        tst_en     <= 1'b1;
        tst_pol    <= 1'b0;
      end
    end
  end

endmodule
