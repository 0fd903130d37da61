// Track-and-hold real-number model

`timescale 1ps / 1fs

module tha #(
  // time step and clock
  parameter real STEP_PS = 1.0,              // ps, integration step
  parameter real CLOCK_THRESHOLD = 0.9,      // V, half the supply of the corner

  // input buffer, differential load against differential input
  // From the track-mode runs of the whole macro at two input frequencies (model/track.sp),
  // because the buffer's distortion at 121 MHz is dynamic and its static transfer misses it.
  parameter real BUFFER_A1 = 1.0,            // V/V, gain
  parameter real BUFFER_A3 = 0.0,            // 1/V^2, cubic term
  parameter real BUFFER_A5 = 0.0,            // 1/V^4, fifth-order term
  parameter real BUFFER_B0 = 0.0,            // ns, rate term
  parameter real BUFFER_B2 = 0.0,            // ns/V^2, rate term growing with the level squared
  parameter real BUFFER_B4 = 0.0,            // ns/V^4, rate term growing with the fourth power
  parameter real BUFFER_C0 = 0.0,            // ns^2, curvature term
  parameter real BUFFER_C2 = 0.0,            // ns^2/V^2, curvature term growing with the level squared

  // switched follower, held against load in track
  parameter real FOLLOWER_F1 = 1.0,          // V/V, gain, from the static sweep (model/static.sp)
  parameter real FOLLOWER_F3 = 0.0,          // 1/V^2, static sweep
  parameter real FOLLOWER_F5 = 0.0,          // 1/V^4, static sweep
  parameter real TRACK_POLE_HZ = 1.0e9,      // Hz, load to held pole, from the track AC response

  // hold
  parameter real PEDESTAL_P0 = 0.0,          // V, pedestal at zero, from the clocked staircase (model/pedestal.sp)
  parameter real PEDESTAL_P1 = 0.0,          // V/V, pedestal growing with the held value
  parameter real PEDESTAL_P3 = 0.0,          // 1/V^2, cubic part of the pedestal
  parameter real FEEDTHROUGH = 0.0,          // V/V, input change in hold that reaches held, from the feedthrough bench

  // output follower, out against held
  parameter real SHIFTER_O1 = 1.0,           // V/V, gain, from the static sweep
  parameter real SHIFTER_O3 = 0.0,           // 1/V^2, static sweep
  parameter real SHIFTER_O5 = 0.0,           // 1/V^4, static sweep
  parameter real OUTPUT_POLE_HZ = 1.0e9,     // Hz, held to out pole into the sampler, from the track AC response
  parameter real OFFSET = 0.0,               // V, differential output at zero input, static sweep
  parameter real OUTPUT_COMMON = 1.0,        // V, output common mode, static sweep

  // sampled noise
  parameter real NOISE_RMS = 0.0,            // V, differential output rms, from the .noise estimate (benches/noise.sp)
  parameter integer SEED = 1                 // seed of the noise
) (
  input real clk,
  input real in_p,
  input real in_n,
  output real out_p,
  output real out_n
);

  localparam real PI = 3.141592653589793;
  localparam real STEP_NS = STEP_PS * 1.0e-3;

  real x, x_last, rate, rate_last, curvature;
  real load, target, held, sampled_input, shifted, output_difference;
  real track_weight, output_weight;
  integer seed;
  reg tracking;

  // Odd polynomial to the fifth order
  function automatic real odd(input real v, input real c1, input real c3, input real c5);
    odd = v * (c1 + v * v * (c3 + v * v * c5));
  endfunction

  // Take the pedestal of a held value
  function automatic real pedestal(input real v);
    pedestal = PEDESTAL_P0 + v * (PEDESTAL_P1 + v * v * PEDESTAL_P3);
  endfunction

  initial begin
    seed = SEED;
    x_last = 0.0;
    rate_last = 0.0;
    held = 0.0;
    output_difference = 0.0;
    sampled_input = 0.0;
    tracking = 1'b1;
    track_weight = 1.0 - $exp(-2.0 * PI * TRACK_POLE_HZ * STEP_PS * 1.0e-12);
    output_weight = 1.0 - $exp(-2.0 * PI * OUTPUT_POLE_HZ * STEP_PS * 1.0e-12);
    out_p = OUTPUT_COMMON;
    out_n = OUTPUT_COMMON;

    forever begin
      #(STEP_PS);

      // Differentiate the input
      x = in_p - in_n;
      rate = (x - x_last) / STEP_NS;
      curvature = (rate - rate_last) / STEP_NS;
      x_last = x;
      rate_last = rate;

      // Buffer and follower in track
      load = odd(x, BUFFER_A1, BUFFER_A3, BUFFER_A5)
           + (BUFFER_B0 + x * x * (BUFFER_B2 + x * x * BUFFER_B4)) * rate
           + (BUFFER_C0 + x * x * BUFFER_C2) * curvature;
      target = odd(load, FOLLOWER_F1, FOLLOWER_F3, FOLLOWER_F5);

      // Track, or sample on the falling clock
      if (clk > CLOCK_THRESHOLD) begin
        tracking = 1'b1;
        held = held + track_weight * (target - held);
      end else if (tracking) begin
        tracking = 1'b0;
        held = held + pedestal(held);
        // The noise estimate is output-referred, so it is divided by the shifter gain here.
        // The unit Gaussian is drawn in millionths, because $dist_normal returns an integer.
        held = held + NOISE_RMS / SHIFTER_O1 * $dist_normal(seed, 0, 1000000) / 1.0e6;
        sampled_input = x;
      end

      // Output follower into the sampler
      shifted = odd(tracking ? held : held + FEEDTHROUGH * (x - sampled_input), SHIFTER_O1, SHIFTER_O3, SHIFTER_O5) + OFFSET;
      output_difference = output_difference + output_weight * (shifted - output_difference);
      out_p = OUTPUT_COMMON + output_difference / 2.0;
      out_n = OUTPUT_COMMON - output_difference / 2.0;
    end
  end

endmodule
