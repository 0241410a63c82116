`timescale 1ns / 1ps

// Charge integrator with the ota on the sense node in phase 2. Per half the output is
// -Q / (Ci + C_S / A), where C_S is the whole sense-node capacitance, so
//
//   vod = VREF * ((1 - k) * (dC + dC_offset + dC_noise) + dC_test) / (Ci + C_S / A)
//
// Both sense nodes move by k * VREF in phase 2 with the sensor's common electrode, so the sensor
// is driven by VREF less that step. k is SENSE_STEP, measured on the transistors, where the
// common-mode charge loop holds it near zero. The test charge is differential and sees no k.
//
// A follows the output level. The ota's small-signal gain is measured at -VFS, 0 and +VFS of
// differential output, and 1 / A is the parabola through those three points. The sense node
// ends phase 2 at the integral of 1 / A from zero output to vod, so the equation takes the mean
// of 1 / A over that range, and vod is found by fixed-point iteration. The offset is linear in
// bus delay and in the octaves of slew ratio. The noise is a seeded Gaussian per conversion,
// input-referred.
module daric_model #(
  parameter real VREF_MV = 900.0,
  parameter real CI_FF = 30.0,
  parameter real CS_FF = 2350.0,
  parameter real SENSE_STEP = 0.0,
  parameter real A0 = 11000.0,
  parameter real A0_NEG = 11000.0,
  parameter real A0_POS = 11000.0,
  parameter real VFS_MV = 450.0,
  parameter real CT_FF = 20.0,
  parameter real TAP = 19.0 / 20.0,
  parameter real OFFSET_FF = 0.0,
  parameter real OFFSET_FF_PER_PS = 0.0,
  parameter real OFFSET_FF_PER_OCTAVE = 0.0,
  parameter real NOISE_FF = 0.264,
  parameter bit NOISE_ON = 1'b1,
  parameter int SEED = 1,
  parameter real STEP_NS = 10.0
) (
  input  logic mclk,
  input  real  dc_ff,
  input  real  bus_delay_ps,
  input  real  bus_slew_ratio,
  input  logic tst_en,
  input  logic tst_pol,
  output real  vod_mv,
  output logic ph1,
  output logic ph2
);

  localparam int ITERATIONS = 8;

  int  state = SEED;
  real charge_ff;
  real test_ff;
  real offset_ff;
  real noise_ff;

  initial begin
    ph1 = 1'b0;
    ph2 = 1'b0;
    vod_mv = 0.0;
    charge_ff = 0.0;
    test_ff = 0.0;
  end

  // phase windows at the switches
  always @(posedge mclk) begin
    ph2 <= #(STEP_NS) 1'b0;
    ph1 <= #(2.0 * STEP_NS) 1'b1;
  end

  always @(negedge mclk) begin
    ph1 <= #(2.0 * STEP_NS) 1'b0;
    ph2 <= #(3.0 * STEP_NS) 1'b1;
  end

  // mean of 1 / A from zero output to out_mv
  function automatic real inverse_gain(input real out_mv);
    real x, even, odd;
    x = out_mv / VFS_MV;
    odd = 0.5 * (1.0 / A0_POS - 1.0 / A0_NEG);
    even = 0.5 * (1.0 / A0_POS + 1.0 / A0_NEG) - 1.0 / A0;
    return 1.0 / A0 + odd * x / 2.0 + even * x * x / 3.0;
  endfunction

  function automatic real integrate(input real sensor_ff, input real injected_ff);
    real q_ff, out_mv;
    q_ff = (1.0 - SENSE_STEP) * sensor_ff + injected_ff;
    out_mv = VREF_MV * q_ff / CI_FF;
    for (int i = 0; i < ITERATIONS; i++)
      out_mv = VREF_MV * q_ff / (CI_FF + CS_FF * inverse_gain(out_mv));
    return out_mv;
  endfunction

  // Box-Muller on two draws of the module's own seed
  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(state)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(state)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // charge and offset, taken where phase 2 starts
  always @(posedge ph2) begin
    charge_ff = dc_ff;
    test_ff = tst_en ? (tst_pol ? -1.0 : 1.0) * CT_FF * (1.0 - TAP) : 0.0;
    // an unconnected ratio reads 0 and is taken as matched buses
    offset_ff = OFFSET_FF + OFFSET_FF_PER_PS * bus_delay_ps;
    if (bus_slew_ratio > 0.0)
      offset_ff += OFFSET_FF_PER_OCTAVE * $ln(bus_slew_ratio) / $ln(2.0);
    noise_ff = NOISE_ON ? NOISE_FF * gaussian() : 0.0;
  end

  // the next stage takes the conversion where smp falls
  always @(posedge mclk)
    vod_mv <= integrate(charge_ff + offset_ff + noise_ff, test_ff);

endmodule
