// Drives the model alone at a fixed code for its own test cases.
`timescale 1ns / 1ps

module model_probe;

  real vpix_mv;
  real signal_mv;
  int cycles, code_value, cal_value, coarse_from, coarse_until, pd_until, hits;
  logic phi_cal, phi_amp, phi_latch, range, cal, pd, hit;
  logic [5:0] code;

  sinzero_model model (
      .vpix_mv,
      .phi_cal,
      .phi_amp,
      .phi_latch,
      .code,
      .range,
      .cal,
      .pd,
      .hit
  );

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 10;
    if (!$value$plusargs("code=%d", code_value)) code_value = 16;
    if (!$value$plusargs("cal=%d", cal_value)) cal_value = 0;
    if (!$value$plusargs("signal_mv=%f", signal_mv)) signal_mv = 0.0;
    if (!$value$plusargs("coarse_from=%d", coarse_from)) coarse_from = -1;
    if (!$value$plusargs("coarse_until=%d", coarse_until)) coarse_until = -1;
    if (!$value$plusargs("pd_until=%d", pd_until)) pd_until = 0;

    if (code_value < 0 || code_value > 63) begin
      $display("error: +code must lie from 0 to 63");
      $fatal(1);
    end
    code = 6'(code_value);
    cal = cal_value != 0;
    {phi_cal, phi_amp, phi_latch} = 3'b000;
    hits = 0;

    // One cycle a loop, the pixel at its reset level in calibrate and at reset plus the signal
    // from amplify on. hit is read at 99 ns, after the flip-flop and before the next cycle.
    for (int cycle = 0; cycle < cycles; cycle++) begin
      range = cycle >= coarse_from && cycle < coarse_until;
      pd = cycle < pd_until;
      vpix_mv = 0.0;
      phi_cal = 1'b1;
      #45 phi_cal = 1'b0;
      #3 phi_amp = 1'b1;
      vpix_mv = signal_mv;
      #40 phi_amp = 1'b0;
      phi_latch = 1'b1;
      #10 phi_latch = 1'b0;
      #1;
      $display("cycle = %0d hit = %0d", cycle, hit);
      if (hit) hits++;
      #1;
    end

    $display("hits = %0d", hits);
    $finish(0);
  end

endmodule
