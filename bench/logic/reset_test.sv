`timescale 1ns / 1ps

// Registers and inputs start unknown, as at power-up, and reset is asserted before mclk and
// st_req are driven.
module reset_test;

  logic mclk;
  logic rst_n;
  logic st_req;
  wire  valid, tst_en, tst_pol;

  int unknown_outputs = 0;
  int samples = 0;
  bit seen_unknown [3];

  daric_ctrl dut (.*);

  task automatic sample(string where);
    logic [2:0] outputs = {valid, tst_en, tst_pol};
    string names [3] = '{"tst_pol", "tst_en", "valid"};
    samples++;
    for (int i = 0; i < 3; i++)
      if ($isunknown(outputs[i]) && !seen_unknown[i]) begin
        seen_unknown[i] = 1'b1;
        unknown_outputs++;
        $display("unknown: %s is %b %s at %0t", names[i], outputs[i], where, $time);
      end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #100 rst_n = 1'b0;
    #1 sample("with mclk and st_req unknown");

    // clock runs in reset
    #100 mclk = 1'b1;
    st_req = 1'b0;
    repeat (3) begin
      #5000 mclk = 1'b0;
      #1 sample("in reset, mclk low");
      #4999 mclk = 1'b1;
      #1 sample("in reset, mclk high");
      #4999;
    end

    // release in phase 1, request in the blanking
    rst_n = 1'b1;
    #1 sample("at release");
    for (int k = 0; k < 20; k++) begin
      #4999 mclk = 1'b0;
      #1 sample("after mclk fell");
      #4999 mclk = 1'b1;
      st_req = (k >= 1 && k < 3);
      #1 sample("after mclk rose");
    end

    $display("samples: %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
