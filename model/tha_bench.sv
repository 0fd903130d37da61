// Track-and-hold model testbench

`timescale 1ps / 1fs

module tha_bench;
  parameter real FREQUENCY = 121.09375e6;     // Hz, input tone
  parameter real AMPLITUDE = 0.4;             // V, differential peak
  parameter real RATE = 250.0e6;              // Hz, sample rate
  parameter real VDD = 1.8;                   // V, clock swing
  parameter real COMMON = 1.1;                // V, input common mode
  parameter real EDGE_PS = 125.0;             // ps, clock rise and fall
  parameter real MARGIN_PS = 100.0;           // ps, read before the track edge
  parameter real START_NS = 20.0;             // ns, first sampling edge recorded after this
  parameter integer SAMPLES = 64;             // held samples recorded
  parameter string RECORD = "held.txt";       // output file
  parameter real STEP_PS = 1.0;               // ps, source update step, the model's own step

  localparam real PI = 3.141592653589793;
  localparam real PERIOD_PS = 1.0e12 / RATE;

  real clk, in_p, in_n, out_p, out_n;
  real now, phase, sample_at;
  integer file, count;
  reg clock_was_high;

  tha #(
    .STEP_PS(STEP_PS),
    .CLOCK_THRESHOLD(VDD / 2.0),
`include "fitted.svh"
  ) dut (
    .clk(clk), .in_p(in_p), .in_n(in_n), .out_p(out_p), .out_n(out_n)
  );

  // Clock as the transistor benches drive it: high for the first half period, then falling
  function automatic real clock_at(input real time_ps);
    real position;
    if (time_ps < PERIOD_PS / 2.0) return VDD;
    position = time_ps - PERIOD_PS / 2.0;
    position = position - PERIOD_PS * $floor(position / PERIOD_PS);
    if (position < EDGE_PS) return VDD * (1.0 - position / EDGE_PS);
    if (position < PERIOD_PS / 2.0) return 0.0;
    if (position < PERIOD_PS / 2.0 + EDGE_PS) return VDD * (position - PERIOD_PS / 2.0) / EDGE_PS;
    return VDD;
  endfunction

  initial begin
    file = $fopen(RECORD, "w");
    if (file == 0) begin
      $display("tha_bench: cannot open %s", RECORD);
      $fatal(1);
    end
    $fdisplay(file, "time held");
    count = 0;
    sample_at = -1.0;
    clock_was_high = 1'b1;

    // Drive sources half a step off the model's step, so that no update races a read
    #(STEP_PS / 2.0);
    forever begin
      now = $realtime;
      phase = 2.0 * PI * FREQUENCY * now * 1.0e-12;
      in_p = COMMON + AMPLITUDE / 2.0 * $sin(phase);
      in_n = COMMON - AMPLITUDE / 2.0 * $sin(phase);
      clk = clock_at(now);

      // Schedule a reading on each sampling edge after the start
      if (clock_was_high && !(clk > VDD / 2.0) && now > START_NS * 1.0e3 && sample_at < 0.0)
        sample_at = now + PERIOD_PS / 2.0 - MARGIN_PS;
      clock_was_high = clk > VDD / 2.0;

      // Stop a run that has missed its sampling edges
      if (now > START_NS * 1.0e3 + (SAMPLES + 4) * PERIOD_PS) begin
        $display("tha_bench: %0d of %0d samples by %.1f ns", count, SAMPLES, now * 1.0e-3);
        $fatal(1);
      end

      // Record the held differential output
      if (sample_at >= 0.0 && now >= sample_at) begin
        $fdisplay(file, "%.6e %.12e", sample_at * 1.0e-12, out_p - out_n);
        sample_at = -1.0;
        count = count + 1;
        if (count == SAMPLES) begin
          $fclose(file);
          $finish;
        end
      end
      #(STEP_PS);
    end
  end

endmodule
