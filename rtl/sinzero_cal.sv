// Start-up search of the DAC code where the hit rate crosses one half, then the user's threshold.
module sinzero_cal #(
    parameter int WAIT_CYCLES = 15  // wake-up wait in clk cycles
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hit,
    input  logic [4:0] thr,
    input  logic       range,
    input  logic       pd,
    output logic [5:0] code,
    output logic       cal,
    output logic       cal_done,
    output logic       cal_saturated
);

    localparam int WAIT_WIDTH = $clog2(WAIT_CYCLES);
    localparam logic [WAIT_WIDTH-1:0] WAIT_LAST = WAIT_WIDTH'(WAIT_CYCLES - 1);
    localparam logic [5:0] IDLE_CODE = 6'd16;
    localparam logic [5:0] FIRST_TRIAL = 6'd16;
    localparam logic [5:0] TOP_CODE = 6'd31;

    typedef enum logic [2:0] {IDLE, WAIT, SEARCH, ROUND, DONE} phase_t;

    phase_t                phase;
    logic [WAIT_WIDTH-1:0] wait_count;
    logic [5:0]            reads;       // decisions read in this step, modulo 64
    logic [5:0]            count;       // hits read in this step, less the one in hit_last
    logic [5:0]            tally;       // hits among the first 63 reads of the last step
    logic [5:0]            trial;       // bit under test, one-hot
    logic [5:0]            pending;     // bit of the last search step, until its decision is taken in
    logic [5:0]            found;
    logic [6:0]            low_hits;    // hits of the last step that kept its bit, at the found code
    logic [6:0]            high_hits;   // hits of the last step that dropped its bit, one code above
    logic                  rounding;    // the rounding step's last read is still in tally and hit_last
    logic                  round_up;
    logic                  hit_last;
    logic [4:0]            thr_last;
    logic                  range_last;

    // OUTPUT DECODE
    // hit settles about 1 ns before the edge at 20 MS/s, so it goes straight into a flip-flop and
    // the outputs are decoded from registers. They settle long before phi_amp needs the code.
    logic [6:0] step_hits;
    logic       keep;
    logic [5:0] result;
    logic       saturated;
    logic [7:0] pooled;
    logic       up;
    logic [5:0] final_code;

    assign step_hits  = {1'b0, tally} + {6'd0, hit_last};
    assign keep       = step_hits >= 7'd32;
    assign result     = keep ? (found | pending) : found;
    assign saturated  = (result == 6'd0) || (result == TOP_CODE);
    assign pooled     = {1'b0, low_hits} + {1'b0, high_hits} + {1'b0, step_hits};
    assign up         = rounding ? (pooled >= 8'd96) : round_up;
    assign final_code = result + {5'd0, up} + {1'b0, thr_last};

    // A search that ends at 0 or 31 has read only one end of its bracket, so it skips the
    // rounding step. The last step's 64th read is still in hit_last at the edge that enters
    // ROUND, so ROUND decodes as done in that case and leaves for DONE at the next edge.
    assign cal           = (phase == ROUND) && !saturated;
    assign cal_done      = (phase == DONE) || ((phase == ROUND) && saturated);
    assign cal_saturated = cal_done && saturated;

    always_comb begin
        if (phase == SEARCH) code = result | trial;
        else if (cal) code = result + 6'd1;
        else if (cal_done) code = final_code;
        else code = IDLE_CODE;
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            wait_count <= '0;
            reads      <= '0;
            count      <= '0;
            tally      <= '0;
            trial      <= FIRST_TRIAL;
            pending    <= '0;
            found      <= '0;
            low_hits   <= '0;
            high_hits  <= '0;
            rounding   <= 1'b0;
            round_up   <= 1'b0;
            hit_last   <= 1'b0;
            thr_last   <= '0;
            range_last <= 1'b0;
        end else begin
            hit_last   <= hit;
            thr_last   <= thr;
            range_last <= range;

            if (pd) begin
                phase <= IDLE;
            end else if (phase == IDLE || range != range_last) begin
                phase      <= WAIT;
                wait_count <= '0;
            end else begin
                case (phase)
                    WAIT: begin
                        if (wait_count == WAIT_LAST) begin
                            phase    <= SEARCH;
                            reads    <= '0;
                            trial    <= FIRST_TRIAL;
                            pending  <= '0;
                            found    <= '0;
                            rounding <= 1'b0;
                            round_up <= 1'b0;
                        end else begin
                            wait_count <= wait_count + 1'b1;
                        end
                    end

                    SEARCH, ROUND: begin
                        reads   <= reads + 1'b1;
                        found   <= result;
                        pending <= '0;
                        if (reads == 6'd0) count <= '0;
                        else count <= count + {5'd0, hit_last};

                        // Bracket counts
                        if (pending != 6'd0) begin
                            if (keep) low_hits <= step_hits;
                            else high_hits <= step_hits;
                        end

                        if (phase == SEARCH) begin
                            if (reads == 6'd63) begin
                                tally   <= count + {5'd0, hit_last};
                                pending <= trial;
                                trial   <= trial >> 1;
                                if (trial[0]) phase <= ROUND;
                            end
                        end else if (saturated) begin
                            phase <= DONE;
                        end else if (reads == 6'd63) begin
                            tally    <= count + {5'd0, hit_last};
                            rounding <= 1'b1;
                            phase    <= DONE;
                        end
                    end

                    DONE: begin
                        round_up <= up;
                        rounding <= 1'b0;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
