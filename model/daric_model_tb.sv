`timescale 1ns / 1ps

// One conversion per line of the stimulus file: dc_ff bus_delay_ps bus_slew_ratio tst_en tst_pol.
// Each line is applied 1 us into phase 1 and read where the next phase 1 starts.
module daric_model_tb;

  parameter real CI_FF = 30.0;
  parameter real CS_FF = 2350.0;
  parameter real SENSE_STEP = 0.0;
  parameter real A0 = 11000.0;
  parameter real A0_NEG = 11000.0;
  parameter real A0_POS = 11000.0;
  parameter real CT_FF = 20.0;
  parameter real OFFSET_FF = 0.0;
  parameter real OFFSET_FF_PER_PS = 0.0;
  parameter real OFFSET_FF_PER_OCTAVE = 0.0;
  parameter real NOISE_FF = 0.0;
  parameter bit NOISE_ON = 1'b0;
  parameter int SEED = 1;

  logic mclk = 1'b0;
  real  dc_ff = 0.0;
  real  bus_delay_ps = 0.0;
  real  bus_slew_ratio = 1.0;
  logic tst_en = 1'b0;
  logic tst_pol = 1'b0;
  real  vod_mv;
  logic ph1, ph2;

  daric_model #(
    .CI_FF(CI_FF), .CS_FF(CS_FF), .SENSE_STEP(SENSE_STEP), .A0(A0), .A0_NEG(A0_NEG), .A0_POS(A0_POS), .CT_FF(CT_FF),
    .OFFSET_FF(OFFSET_FF), .OFFSET_FF_PER_PS(OFFSET_FF_PER_PS),
    .OFFSET_FF_PER_OCTAVE(OFFSET_FF_PER_OCTAVE), .NOISE_FF(NOISE_FF), .NOISE_ON(NOISE_ON),
    .SEED(SEED)
  ) dut (.*);

  always #5000 mclk = ~mclk;

  initial begin
    string path;
    int file, count, fields, en, pol;
    real next_dc, next_delay, next_ratio;

    if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("count=%d", count)) begin
      $display("daric_model_tb: needs +stimulus=FILE and +count=N");
      $finish(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("daric_model_tb: cannot open %s", path);
      $finish(1);
    end

    $display("daric_record_begin model %0d", count);
    for (int k = 0; k <= count; k++) begin
      @(posedge mclk);
      #1;
      if (k > 0)
        $display("daric_record model %0d point %.6f %.9f", k - 1, dc_ff, vod_mv);
      if (k == count)
        break;
      fields = $fscanf(file, "%f %f %f %d %d\n", next_dc, next_delay, next_ratio, en, pol);
      if (fields != 5) begin
        $display("daric_model_tb: line %0d of %s is not five numbers", k + 1, path);
        $finish(1);
      end
      #999;
      dc_ff = next_dc;
      bus_delay_ps = next_delay;
      bus_slew_ratio = next_ratio;
      tst_en = en[0];
      tst_pol = pol[0];
    end
    $display("daric_record_end model");
    $fclose(file);
    $finish;
  end

endmodule
