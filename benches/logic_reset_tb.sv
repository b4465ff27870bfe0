`timescale 1ns/1ps

module logic_reset_tb;

    localparam int WAIT_CYCLES = 15;

    // CLOCKS AND PIXEL
    logic phi_cal = 1'b0;
    logic phi_amp = 1'b0;
    logic phi_latch = 1'b0;
    real  vpix_mv = 0.0;

    always begin
        phi_cal = 1'b1;
        #45 phi_cal = 1'b0;
        #3 phi_amp = 1'b1;
        #40 phi_amp = 1'b0;
        phi_latch = 1'b1;
        #10 phi_latch = 1'b0;
        #2;
    end

    // DEVICES
    // Inputs start unknown, and hit stays unknown until reset is released.
    logic       rst_n = 1'bx;
    logic       range = 1'bz;
    logic       pd = 1'bx;
    logic [4:0] thr = 5'bxz1x0;
    logic       forced_hit = 1'bz;
    logic       released = 1'b0;
    logic       model_hit;
    logic       hit;
    logic [5:0] code;
    logic       cal;
    logic       cal_done;
    logic       cal_saturated;

    assign hit = released ? model_hit : forced_hit;

    sinzero_model model (
        .vpix_mv(vpix_mv), .phi_cal(phi_cal), .phi_amp(phi_amp), .phi_latch(phi_latch),
        .code(code), .range(range), .cal(cal), .pd(pd), .hit(model_hit)
    );

    sinzero_cal #(.WAIT_CYCLES(WAIT_CYCLES)) dut (
        .clk(phi_cal), .rst_n(rst_n), .hit(hit), .thr(thr), .range(range), .pd(pd),
        .code(code), .cal(cal), .cal_done(cal_done), .cal_saturated(cal_saturated)
    );

    // CHECKS
    // Outputs are sampled every 5 ns from 1 ns after reset is first asserted.
    logic checking = 1'b0;
    int   checks = 0;
    int   unknown = 0;
    int   completed = 0;

    always begin
        #5;
        if (checking) begin
            checks++;
            if ((^{code, cal, cal_done, cal_saturated}) === 1'bx) begin
                unknown++;
                if (unknown <= 20)
                    $display("unknown output at %0t: code %b cal %b cal_done %b cal_saturated %b",
                             $time, code, cal, cal_done, cal_saturated);
            end
        end
    end

    always @(posedge cal_done) completed++;

    task automatic cycles(input int count);
        repeat (count) @(posedge phi_cal);
        #60;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);
        #20 rst_n = 1'b0;
        #1 checking = 1'b1;
        cycles(4);
        forced_hit = 1'bx;
        thr = 5'bzzzzz;
        pd = 1'bz;
        range = 1'bx;
        cycles(4);

        // FIRST RELEASE
        thr = 5'd31;
        pd = 1'b0;
        range = 1'b0;
        cycles(1);
        rst_n = 1'b1;
        released = 1'b1;
        cycles(600);

        // SECOND RESET, RELEASED IN POWER-DOWN
        released = 1'b0;
        forced_hit = 1'bx;
        thr = 5'bx;
        pd = 1'bx;
        range = 1'bz;
        rst_n = 1'b0;
        cycles(5);
        thr = 5'd3;
        pd = 1'b1;
        range = 1'b1;
        cycles(1);
        rst_n = 1'b1;
        released = 1'b1;
        cycles(20);
        pd = 1'b0;
        cycles(600);

        // THIRD RESET, IN THE ROUNDING STEP
        range = 1'b0;
        cycles(WAIT_CYCLES + 5 * 64 + 20);
        if (cal !== 1'b1) begin
            $display("error: the third reset did not come in the rounding step");
            $fatal(1);
        end
        released = 1'b0;
        forced_hit = 1'bx;
        thr = 5'bx;
        rst_n = 1'b0;
        cycles(3);
        thr = 5'd17;
        cycles(1);
        rst_n = 1'b1;
        released = 1'b1;
        cycles(600);

        if (completed != 3) begin
            $display("error: cal_done rose %0d times, not three times", completed);
            $fatal(1);
        end
        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
