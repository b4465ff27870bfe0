// Trip point of the model at one DAC code, fine range, cal low, bisected between 0 and 4 mV.
`timescale 1ns / 1ps

module trip_tb;

  real vpix_mv = 0.0;
  logic phi_cal = 1'b1;
  logic phi_amp = 1'b0;
  logic phi_latch = 1'b0;
  logic [5:0] code = 6'd16;
  logic hit;
  int code_arg;
  real low = 0.0;
  real high = 4.0;
  real signal_mv;

  sinzero_model dut (
      .vpix_mv(vpix_mv),
      .phi_cal(phi_cal),
      .phi_amp(phi_amp),
      .phi_latch(phi_latch),
      .code(code),
      .range(1'b0),
      .cal(1'b0),
      .pd(1'b0),
      .hit(hit)
  );

  // ONE CYCLE
  // The pixel sits at its reset level (0) in calibrate and carries the signal from the
  // start of amplify through the strobe. hit is read at the end of the cycle.
  task automatic decide(input real level, output logic decided);
    phi_cal = 1'b1;
    vpix_mv = 0.0;
    #45 phi_cal = 1'b0;
    #3 phi_amp = 1'b1;
    vpix_mv = level;
    #40 phi_amp = 1'b0;
    phi_latch = 1'b1;
    #10 phi_latch = 1'b0;
    #1 decided = hit;
    #1;
  endtask

  initial begin
    logic decided;
    if (!$value$plusargs("code=%d", code_arg)) begin
      $display("error: no +code given");
      $fatal(1);
    end
    code = 6'(code_arg);
    decide(0.0, decided);

    // BISECTION
    repeat (16) begin
      signal_mv = (low + high) / 2.0;
      decide(signal_mv, decided);
      if (decided) high = signal_mv;
      else low = signal_mv;
    end
    if (low < 1e-3 || high > 3.999) begin
      $display("error: the model's trip point lies outside 0 to 4 mV");
      $fatal(1);
    end
    $display("model_trip_mv = %.6f", (low + high) / 2.0);
    $finish;
  end

endmodule
