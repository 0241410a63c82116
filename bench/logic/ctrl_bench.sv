`timescale 1ns / 1ps

// The control logic drives the front end's model at zero input. Each conversion is recorded
// just after mclk rises, where the next stage takes it: valid, tst_en and tst_pol as set at the
// falling edge before, and the model's output for that conversion.
module ctrl_bench;

  localparam real HALF_PERIOD = 5000.0;
  localparam real TEST_MIN_MV = 25.5;
  localparam real TEST_MAX_MV = 34.5;
  localparam real IDLE_MAX_MV = 3.0;

  logic mclk = 1'b0;
  logic rst_n;
  logic st_req = 1'b0;
  wire  valid, tst_en, tst_pol;
  wire  ph1, ph2;
  real  vod_mv;

  int failures = 0;
  int checks = 0;
  int charge_changes = 0;

  // one entry a conversion: valid, tst_en, tst_pol as set for it, and the model's output
  logic valids[$];
  logic enables[$];
  logic polarities[$];
  real  outputs[$];

  daric_ctrl ctrl (.*);

  // without noise, so that every conversion can be held to the test charge's own window
  daric_model #(.NOISE_ON(1'b0)) model (
    .mclk          (mclk),
    .dc_ff         (0.0),
    .bus_delay_ps  (0.0),
    .bus_slew_ratio(1.0),
    .tst_en        (tst_en),
    .tst_pol       (tst_pol),
    .vod_mv        (vod_mv),
    .ph1           (ph1),
    .ph2           (ph2)
  );

  always #(HALF_PERIOD) mclk = ~mclk;

  always @(posedge mclk) begin
    #1;
    valids.push_back(valid);
    enables.push_back(tst_en);
    polarities.push_back(tst_pol);
    outputs.push_back(vod_mv);
  end

  function automatic void check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endfunction

  // test charge moves only in phase 1
  always @(tst_en or tst_pol)
    if (rst_n === 1'b1) begin
      charge_changes++;
      check(ph1 === 1'b1 && ph2 === 1'b0,
            $sformatf("tst_en or tst_pol changed with ph1 %b, ph2 %b", ph1, ph2));
    end

  // stimulus, in step with mclk as from logic clocked by it

  task automatic conversions(int count);
    repeat (count) @(posedge mclk);
    #2;
  endtask

  task automatic release_reset();
    @(posedge mclk);
    #1000 rst_n = 1'b1;
  endtask

  task automatic assert_reset_in_phase2();
    @(negedge mclk);
    #2000 rst_n = 1'b0;
    #1;
    check(valid === 1'b0 && tst_en === 1'b0 && tst_pol === 1'b0,
          "outputs not cleared at once by reset");
  endtask

  // returns the index of the conversion in whose phase 1 st_req rose
  task automatic pulse_request(output int index);
    @(posedge mclk);
    #100 st_req = 1'b1;
    index = outputs.size();
    @(posedge mclk);
    #100 st_req = 1'b0;
  endtask

  // analysis of the recorded conversions

  function automatic int first_test(int from);
    for (int i = from; i < outputs.size(); i++)
      if (enables[i] === 1'b1)
        return i;
    return -1;
  endfunction

  function automatic void check_blanking(int from, int to, string name);
    for (int i = from; i < to; i++)
      check(valids[i] === (i >= from + 4),
            $sformatf("%s: conversion %0d after reset has valid %b", name, i - from + 1,
                      valids[i]));
  endfunction

  function automatic void check_idle(int from, int to, string name);
    for (int i = from; i < to; i++)
      check(enables[i] === 1'b0 && polarities[i] === 1'b0,
            $sformatf("%s: test charge on in conversion %0d", name, i));
  endfunction

  // four conversions at +1 fF, four at -1 fF, none either side
  function automatic void check_test(int start, string name);
    if (start < 1 || start + 8 >= outputs.size()) begin
      check(0, $sformatf("%s: no whole self-test recorded (start %0d)", name, start));
      return;
    end
    check(enables[start - 1] === 1'b0, $sformatf("%s: charge on before the test", name));
    check(enables[start + 8] === 1'b0, $sformatf("%s: test longer than eight", name));
    check(outputs[start - 1] > -IDLE_MAX_MV && outputs[start - 1] < IDLE_MAX_MV,
          $sformatf("%s: %.2f mV before the test", name, outputs[start - 1]));
    check(outputs[start + 8] > -IDLE_MAX_MV && outputs[start + 8] < IDLE_MAX_MV,
          $sformatf("%s: %.2f mV after the test", name, outputs[start + 8]));
    $display("%s: %.3f mV at +1 fF, %.3f mV at -1 fF", name, outputs[start], outputs[start + 4]);
    for (int i = 0; i < 8; i++) begin
      int k = start + i;
      real sign = (i < 4) ? 1.0 : -1.0;
      check(enables[k] === 1'b1 && polarities[k] === (i >= 4) && valids[k] === 1'b1,
            $sformatf("%s: test conversion %0d has tst_en %b, tst_pol %b, valid %b",
                      name, i + 1, enables[k], polarities[k], valids[k]));
      check(sign * outputs[k] >= TEST_MIN_MV && sign * outputs[k] <= TEST_MAX_MV,
            $sformatf("%s: test conversion %0d gives %.2f mV", name, i + 1, outputs[k]));
    end
  endfunction

  int mark, request, start, second_request, second_start;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #10 rst_n = 1'b0;

    // power-up, blanking, then a request
    release_reset();
    mark = outputs.size();
    conversions(8);
    check_idle(mark, outputs.size(), "power-up");
    pulse_request(request);
    conversions(12);
    check_blanking(mark, outputs.size(), "power-up");
    start = first_test(mark);
    check(start == request || start == request + 1,
          $sformatf("power-up: test starts %0d conversions after the request", start - request));
    check_test(start, "power-up");

    // request during the blanking waits for it to end
    assert_reset_in_phase2();
    release_reset();
    mark = outputs.size();
    conversions(1);
    pulse_request(request);
    conversions(14);
    check_blanking(mark, outputs.size(), "blanking");
    start = first_test(mark);
    check(start == mark + 4,
          $sformatf("blanking: test starts at conversion %0d after reset, not 5", start - mark + 1));
    check_test(start, "blanking");

    // second request during a test runs after it
    conversions(2);
    pulse_request(request);
    conversions(3);
    start = first_test(request);
    pulse_request(second_request);
    conversions(20);
    check(start > 0 && second_request > start && second_request < start + 8,
          "second request did not fall inside the first test");
    check_test(start, "first of two");
    second_start = first_test(start + 8);
    check(second_start > start + 8 && second_start <= start + 10,
          $sformatf("second test starts %0d conversions after the first", second_start - start));
    check_test(second_start, "second of two");
    check(first_test(second_start + 8) == -1, "a third test ran");

    // reset in the -1 fF half of a test clears it and the request waiting behind it
    pulse_request(request);
    conversions(3);
    pulse_request(second_request);
    check(polarities[polarities.size() - 1] === 1'b1, "reset test: not in the -1 fF half");
    assert_reset_in_phase2();
    release_reset();
    mark = outputs.size();
    conversions(12);
    check_blanking(mark, outputs.size(), "reset in a test");
    check_idle(mark, outputs.size(), "reset in a test");
    pulse_request(request);
    conversions(12);
    start = first_test(request);
    check_test(start, "after reset in a test");
    check(valids[valids.size() - 1] === 1'b1, "valid low at the end");

    check(charge_changes > 0, "no change of tst_en or tst_pol seen");
    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
