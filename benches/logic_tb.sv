`timescale 1ns/1ps

module logic_tb;

    localparam int WAIT_CYCLES = 15;
    localparam int SEARCH_END = WAIT_CYCLES + 6 * 64;  // edges from the start of the wait to cal_done
    localparam int CALIBRATIONS = 8;                   // completed by the sequence below
    localparam int PRINTED_FAILURES = 20;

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
    logic       rst_n = 1'b0;
    logic       range = 1'b0;
    logic       pd = 1'b0;
    logic [4:0] thr = 5'd5;
    logic       model_hit;
    logic       pattern_hit = 1'b1;
    logic       pattern = 1'b0;
    logic       hit;
    logic [5:0] code;
    logic       cal;
    logic       cal_done;
    logic       cal_saturated;

    assign hit = pattern ? pattern_hit : model_hit;

    sinzero_model model (
        .vpix_mv(vpix_mv), .phi_cal(phi_cal), .phi_amp(phi_amp), .phi_latch(phi_latch),
        .code(code), .range(range), .cal(cal), .pd(pd), .hit(model_hit)
    );

    sinzero_cal #(.WAIT_CYCLES(WAIT_CYCLES)) dut (
        .clk(phi_cal), .rst_n(rst_n), .hit(hit), .thr(thr), .range(range), .pd(pd),
        .code(code), .cal(cal), .cal_done(cal_done), .cal_saturated(cal_saturated)
    );

    // REFERENCE
    // since counts the edges from the one that started the wait, and is -1 while idle.
    int         since = -1;
    logic       range_seen = 1'b0;
    logic [4:0] thr_seen = 5'd0;
    logic       history [1:SEARCH_END];  // hit read at each edge after the wait began
    int         want_found = -1;
    int         calibrations = 0;
    int         checks = 0;
    int         saturated = 0;
    int         failures = 0;

    function automatic logic [5:0] found_after(input int steps);
        logic [5:0] found;
        int count;
        found = 6'd0;
        for (int step = 0; step < steps; step++) begin
            count = 0;
            for (int read = 1; read <= 64; read++)
                if (history[WAIT_CYCLES + 64 * step + read] === 1'b1) count++;
            if (count >= 32) found[5 - step] = 1'b1;
        end
        return found;
    endfunction

    task automatic fail(input string output_name, input int expected, input logic [5:0] seen);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("check failed at %0t: %s expected %0d seen %0d", $time, output_name, expected, seen);
    endtask

    task automatic check_outputs;
        logic [5:0] want_code;
        logic       want_cal;
        logic       want_done;
        logic       want_saturated;
        logic [5:0] found;
        int         total;
        int         step;

        want_cal = 1'b0;
        want_done = 1'b0;
        want_saturated = 1'b0;
        if (since < 0) begin
            want_code = 6'd16;
        end else if (since < WAIT_CYCLES) begin
            want_code = 6'd32;
            want_cal = 1'b1;
        end else if (since < SEARCH_END) begin
            step = (since - WAIT_CYCLES) / 64;
            want_code = found_after(step) | (6'd32 >> step);
            want_cal = 1'b1;
        end else begin
            found = found_after(6);
            total = int'(found) + int'(thr_seen);
            want_code = (total > 63) ? 6'd63 : 6'(total);
            want_done = 1'b1;
            want_saturated = (found == 6'd0) || (found == 6'd63) || (total > 63);
        end

        checks++;
        if (want_saturated) saturated++;
        if (code !== want_code) fail("code", int'(want_code), code);
        if (cal !== want_cal) fail("cal", int'(want_cal), {5'd0, cal});
        if (cal_done !== want_done) fail("cal_done", int'(want_done), {5'd0, cal_done});
        if (cal_saturated !== want_saturated)
            fail("cal_saturated", int'(want_saturated), {5'd0, cal_saturated});
    endtask

    always @(negedge rst_n) since = -1;

    always @(posedge phi_cal) begin
        if (rst_n === 1'b1) begin
            if (pd !== 1'b0) since = -1;
            else if (since < 0 || range !== range_seen) since = 0;
            else since = since + 1;
            if (since > 0 && since <= SEARCH_END) history[since] = hit;
            if (since == SEARCH_END) begin
                if (pattern) want_found = (calibrations % 2 == 0) ? 42 : 21;
                calibrations++;
                if (want_found >= 0 && int'(found_after(6)) != want_found) begin
                    failures++;
                    $display("check failed at %0t: found code expected %0d seen %0d",
                             $time, want_found, found_after(6));
                end
            end
            range_seen = range;
            thr_seen = thr;
        end

        #50 check_outputs();
        pattern_hit = next_pattern_hit();
    end

    // HIT PATTERN
    // Steps alternate 32 and 31 hits out of 64, spread over the step, so the search finds 42
    // and 21 in turn. Every decision outside a step is a hit.
    function automatic logic next_pattern_hit;
        int position;
        int step;
        int read;
        position = since + 1 - WAIT_CYCLES;
        if (since < 0 || position < 1 || position > 6 * 64) return 1'b1;
        step = (position - 1) / 64;
        read = (position - 1) % 64;
        return ((read * 37) % 64) < (((step + calibrations) % 2 == 0) ? 32 : 31);
    endfunction

    // STIMULUS
    logic thr_wander = 1'b0;

    always @(posedge phi_cal)
        if (thr_wander) #60 thr = thr * 5'd5 + 5'd3;

    task automatic cycles(input int count);
        repeat (count) @(posedge phi_cal);
        #60;
    endtask

    task automatic sweep_thr;
        for (int value = 0; value < 32; value++) begin
            thr = 5'(value);
            cycles(2);
        end
        thr = 5'd31;
        cycles(3);
        thr = 5'd0;
        cycles(3);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);
        if ($test$plusargs("pattern")) pattern = 1'b1;
        void'($value$plusargs("want_found=%d", want_found));
        #60;
        cycles(3);

        // FULL CALIBRATIONS
        rst_n = 1'b1;
        cycles(SEARCH_END + 10);
        sweep_thr();
        range = 1'b1;
        cycles(SEARCH_END + 10);
        sweep_thr();

        // RANGE CHANGES
        range = 1'b0;
        cycles(30);
        range = 1'b1;
        cycles(WAIT_CYCLES + 128);  // read at the second step's decision
        range = 1'b0;
        cycles(WAIT_CYCLES + 64);   // read at the first step's decision
        range = 1'b1;
        cycles(SEARCH_END);         // read at the edge that would finish
        range = 1'b0;
        cycles(SEARCH_END - 1);
        range = 1'b1;
        cycles(WAIT_CYCLES + 150);
        range = 1'b0;
        cycles(1);
        range = 1'b1;
        cycles(1);
        range = 1'b0;
        cycles(SEARCH_END + 10);
        sweep_thr();

        // POWER-DOWN
        thr = 5'd31;
        range = 1'b1;
        cycles(20);
        pd = 1'b1;
        cycles(10);
        pd = 1'b0;
        cycles(WAIT_CYCLES + 100);
        pd = 1'b1;
        cycles(5);
        range = 1'b0;
        cycles(5);
        pd = 1'b0;
        cycles(SEARCH_END + 10);
        range = 1'b1;
        cycles(WAIT_CYCLES + 192);  // read at the third step's decision
        pd = 1'b1;
        cycles(3);
        pd = 1'b0;
        range = 1'b0;
        cycles(SEARCH_END + 10);
        pd = 1'b1;
        cycles(1);
        pd = 1'b0;
        cycles(SEARCH_END + 10);

        // RESET
        pd = 1'b1;
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(10);
        pd = 1'b0;
        cycles(SEARCH_END + 10);
        range = 1'b1;
        cycles(WAIT_CYCLES + 200);
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(10);
        rst_n = 1'b0;               // released before the next edge
        #10 rst_n = 1'b1;
        cycles(30);
        rst_n = 1'b0;
        cycles(1);
        rst_n = 1'b1;
        thr_wander = 1'b1;
        cycles(SEARCH_END + 10);
        thr_wander = 1'b0;
        sweep_thr();
        cycles(5);

        if (calibrations != CALIBRATIONS) begin
            $display("error: the sequence completed %0d calibrations, not %0d", calibrations, CALIBRATIONS);
            $fatal(1);
        end
        $display("checks = %0d", checks);
        $display("calibrations = %0d", calibrations);
        $display("saturated = %0d", saturated);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
