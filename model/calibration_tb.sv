// Start-up calibration of the model with the pixel held at its reset level.
`timescale 1ns / 1ps

module calibration_tb;

  real vpix_mv;
  int cycle_limit;
  logic phi_cal = 1'b0;
  logic phi_amp = 1'b0;
  logic phi_latch = 1'b0;
  logic rst_n = 1'b0;
  logic hit, cal, cal_done, cal_saturated;
  logic [5:0] code;

  sinzero_model model (
      .vpix_mv,
      .phi_cal,
      .phi_amp,
      .phi_latch,
      .code,
      .range(1'b0),
      .cal,
      .pd(1'b0),
      .hit
  );

  sinzero_cal logic_under_test (
      .clk(phi_cal),
      .rst_n,
      .hit,
      .thr(5'd0),
      .range(1'b0),
      .pd(1'b0),
      .code,
      .cal,
      .cal_done,
      .cal_saturated
  );

  // PHASE CLOCKS AT 10 MS/S
  initial begin
    forever begin
      phi_cal = 1'b1;
      #45 phi_cal = 1'b0;
      #3 phi_amp = 1'b1;
      #40 phi_amp = 1'b0;
      phi_latch = 1'b1;
      #10 phi_latch = 1'b0;
      #2;
    end
  end

  // RESET RELEASE AND COUNT
  // rst_n is released 20 ns into the third cycle, away from every clock edge, and the edges
  // are counted from there up to the one that raises cal_done.
  initial begin
    int cycles;
    int rounding_cycles;  // cycles with cal high

    if (!$value$plusargs("reset_mv=%f", vpix_mv)) vpix_mv = 0.0;
    if (!$value$plusargs("cycle_limit=%d", cycle_limit)) cycle_limit = 1000;

    #220 rst_n = 1'b1;
    cycles = 0;
    rounding_cycles = 0;
    while (cal_done !== 1'b1) begin
      if (cycles == cycle_limit) begin
        $display("error: no cal_done within %0d cycles of reset release", cycle_limit);
        $fatal(1);
      end
      @(posedge phi_cal);
      #1 cycles++;
      if (cal === 1'b1) rounding_cycles++;
    end

    $display("code = %0d", code);
    $display("cycles = %0d", cycles);
    $display("saturated = %0d", cal_saturated);
    $display("rounding_cycles = %0d", rounding_cycles);
    $display("threshold_mv = %.6f", model.settled_threshold_mv(code, 1'b0, cal));
    $display("residual_mv = %.6f", model.residual_offset_mv());
    $display("lsb_mv = %.6f", model.lsb_fine_mv);
    $finish(0);
  end

endmodule
