`timescale 1ns/1ps

module logic_tb;

    localparam int WAIT_CYCLES = 15;
    localparam int ROUND_START = WAIT_CYCLES + 5 * 64;  // edges from the start of the wait to the rounding step
    localparam int SEARCH_END = WAIT_CYCLES + 6 * 64;   // edges from the start of the wait to cal_done
    localparam int CALIBRATIONS = 8;                    // completed by the sequence below
    localparam int SATURATED_CALIBRATIONS = 12;         // the same, when every search saturates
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
    // since counts the edges from the one that started the wait, and is -1 while idle. Step 5 is
    // the rounding step.
    int         since = -1;
    logic       range_seen = 1'b0;
    logic [4:0] thr_seen = 5'd0;
    logic       history [1:SEARCH_END];  // hit read at each edge after the wait began
    int         want_found = -1;
    int         calibrations = 0;
    int         saturated_ends = 0;
    int         saturated_low = 0;
    int         saturated_high = 0;
    int         rounded_up = 0;
    int         rounded_down = 0;
    int         ties = 0;
    int         checks = 0;
    int         saturated = 0;
    int         failures = 0;

    function automatic int hits_of(input int step);
        int count = 0;
        for (int read = 1; read <= 64; read++)
            if (history[WAIT_CYCLES + 64 * step + read] === 1'b1) count++;
        return count;
    endfunction

    function automatic int found_after(input int steps);
        int found = 0;
        for (int step = 0; step < steps; step++)
            if (hits_of(step) >= 32) found += 16 >> step;
        return found;
    endfunction

    function automatic int trial_of(input int step);
        return found_after(step) + (16 >> step);
    endfunction

    function automatic bit ends_saturated;
        return found_after(5) == 0 || found_after(5) == 31;
    endfunction

    // The bracket's two codes are looked up among the codes that the search tried, and -1 marks a
    // code that it never tried.
    function automatic int pooled_hits;
        int found = found_after(5);
        int low_step = -1;
        int high_step = -1;
        for (int step = 0; step < 5; step++) begin
            if (trial_of(step) == found) low_step = step;
            if (trial_of(step) == found + 1) high_step = step;
        end
        if (low_step < 0 || high_step < 0) return -1;
        return hits_of(low_step) + hits_of(high_step) + hits_of(5);
    endfunction

    function automatic int rounded;
        if (ends_saturated()) return found_after(5);
        return found_after(5) + ((pooled_hits() >= 96) ? 1 : 0);
    endfunction

    task automatic fail(input string output_name, input int expected, input int seen);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("check failed at %0t: %s expected %0d seen %0d", $time, output_name, expected, seen);
    endtask

    task automatic check_outputs;
        int want_code;
        logic want_cal;
        logic want_done;
        logic want_saturated;

        want_cal = 1'b0;
        want_done = 1'b0;
        want_saturated = 1'b0;
        if (since < WAIT_CYCLES) begin
            want_code = 16;
        end else if (since < ROUND_START) begin
            want_code = trial_of((since - WAIT_CYCLES) / 64);
        end else if (!ends_saturated() && since < SEARCH_END) begin
            want_code = found_after(5) + 1;
            want_cal = 1'b1;
        end else begin
            want_code = rounded() + int'(thr_seen);
            want_done = 1'b1;
            want_saturated = ends_saturated();
        end

        checks++;
        if (want_saturated) saturated++;
        if (want_code > 63) fail("code in range", 63, want_code);
        if (code !== 6'(want_code)) fail("code", want_code, int'(code));
        if (cal !== want_cal) fail("cal", int'(want_cal), int'(cal));
        if (cal_done !== want_done) fail("cal_done", int'(want_done), int'(cal_done));
        if (cal_saturated !== want_saturated)
            fail("cal_saturated", int'(want_saturated), int'(cal_saturated));
    endtask

    task automatic count_calibration;
        int pooled;
        calibrations++;
        if (ends_saturated()) begin
            saturated_ends++;
            if (found_after(5) == 0) saturated_low++;
            else saturated_high++;
        end else begin
            pooled = pooled_hits();
            if (pooled < 0) fail("bracket codes read", 1, 0);
            else if (pooled > 96) rounded_up++;
            else if (pooled == 96) ties++;
            else rounded_down++;
        end
        if (want_found >= 0 && rounded() != want_found) fail("found code", want_found, rounded());
    endtask

    always @(negedge rst_n) since = -1;

    always @(posedge phi_cal) begin
        if (rst_n === 1'b1) begin
            if (pd !== 1'b0) since = -1;
            else if (since < 0 || range !== range_seen) since = 0;
            else since = since + 1;
            if (since > 0 && since <= SEARCH_END) history[since] = hit;
            if (pattern && since == ROUND_START)
                want_found = ((calibrations % 2 == 0) ? 21 : 10) + (((calibrations / 2) % 2 == 0) ? 1 : 0);
            if (since == (ends_saturated() ? ROUND_START : SEARCH_END)) count_calibration();
            range_seen = range;
            thr_seen = thr;
        end

        #50 check_outputs();
        pattern_hit = next_pattern_hit();
    end

    // HIT PATTERN
    // Search steps alternate 32 and 31 hits out of 64, spread over the step, so the search finds
    // 21 and 10 in turn, and the bracket holds 63 hits. The rounding step adds 33 (an exact tie
    // of 96, rounded up) or 32 (95, rounded down) in turn every second calibration. Every
    // decision outside a step is a hit.
    function automatic logic next_pattern_hit;
        int position;
        int step;
        int read;
        int hits;
        position = since + 1 - WAIT_CYCLES;
        if (since < 0 || position < 1 || position > 6 * 64) return 1'b1;
        step = (position - 1) / 64;
        read = (position - 1) % 64;
        if (step == 5) hits = ((calibrations / 2) % 2 == 0) ? 33 : 32;
        else hits = ((step + calibrations) % 2 == 0) ? 32 : 31;
        return ((read * 37) % 64) < hits;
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
        cycles(WAIT_CYCLES + 128);   // read at the second step's decision
        range = 1'b0;
        cycles(WAIT_CYCLES + 64);    // read at the first step's decision
        range = 1'b1;
        cycles(SEARCH_END);          // read at the edge that would finish rounding
        range = 1'b0;
        cycles(SEARCH_END - 1);
        range = 1'b1;
        cycles(ROUND_START);         // read at the last search step's decision, where a saturated search ends
        range = 1'b0;
        cycles(ROUND_START + 1);     // read at the rounding step's first decision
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
        cycles(ROUND_START + 20);   // inside the rounding step
        pd = 1'b1;
        cycles(2);
        pd = 1'b0;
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

        // A saturated search ends before the rounding step, so four restarts that come later
        // find it completed.
        if (saturated_ends == 0 && calibrations != CALIBRATIONS) begin
            $display("error: the sequence completed %0d calibrations, not %0d", calibrations, CALIBRATIONS);
            $fatal(1);
        end
        if (saturated_ends > 0 && (saturated_ends != calibrations || calibrations != SATURATED_CALIBRATIONS)) begin
            $display("error: the sequence completed %0d calibrations, %0d of them saturated, not %0d, all saturated",
                     calibrations, saturated_ends, SATURATED_CALIBRATIONS);
            $fatal(1);
        end
        $display("checks = %0d", checks);
        $display("calibrations = %0d", calibrations);
        $display("saturated = %0d", saturated);
        $display("saturated_low = %0d", saturated_low);
        $display("saturated_high = %0d", saturated_high);
        $display("rounded_up = %0d", rounded_up);
        $display("rounded_down = %0d", rounded_down);
        $display("ties = %0d", ties);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
