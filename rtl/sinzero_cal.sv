// Start-up search of the DAC code where the hit rate crosses one half, then the user's threshold.
module sinzero_cal #(
    parameter int WAIT_CYCLES = 64  // wake-up wait in clk cycles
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
    localparam logic [5:0] FIRST_TRIAL = 6'd32;

    typedef enum logic [1:0] {IDLE, WAIT, SEARCH, DONE} state_t;

    state_t                state;
    logic [WAIT_WIDTH-1:0] wait_count;
    logic [5:0]            decisions;   // read in this step, less one
    logic [5:0]            hits;        // among the first 63 decisions of the step
    logic [5:0]            trial;       // bit under test, one-hot
    logic [5:0]            found;
    logic                  range_last;

    // {saturated, code} for a found code and threshold
    function automatic logic [6:0] settle(input logic [5:0] result, input logic [4:0] threshold);
        logic [6:0] total;
        total = {1'b0, result} + {2'd0, threshold};
        if (total[6]) settle = {1'b1, 6'd63};
        else settle = {(result == 6'd0) || (result == 6'd63), total[5:0]};
    endfunction

    // STEP DECISION
    // hit arrives late in the cycle at 20 MS/s, so it only selects between results prepared from
    // registers and enables the hit count.
    logic       keep;
    logic [5:0] found_kept;
    logic [6:0] settled_kept;
    logic [6:0] settled;

    assign keep         = hits[5] || (hits == 6'd31 && hit);
    assign found_kept   = found | trial;
    assign settled_kept = settle(found_kept, thr);
    assign settled      = settle(found, thr);

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            wait_count    <= '0;
            decisions     <= '0;
            hits          <= '0;
            trial         <= FIRST_TRIAL;
            found         <= '0;
            range_last    <= 1'b0;
            code          <= IDLE_CODE;
            cal           <= 1'b0;
            cal_done      <= 1'b0;
            cal_saturated <= 1'b0;
        end else begin
            range_last <= range;

            if (pd) begin
                state         <= IDLE;
                code          <= IDLE_CODE;
                cal           <= 1'b0;
                cal_done      <= 1'b0;
                cal_saturated <= 1'b0;
            end else if (state == IDLE || range != range_last) begin
                state         <= WAIT;
                wait_count    <= '0;
                code          <= FIRST_TRIAL;
                cal           <= 1'b1;
                cal_done      <= 1'b0;
                cal_saturated <= 1'b0;
            end else begin
                case (state)
                    WAIT: begin
                        if (wait_count == WAIT_LAST) begin
                            state     <= SEARCH;
                            decisions <= '0;
                            hits      <= '0;
                            trial     <= FIRST_TRIAL;
                            found     <= '0;
                        end else begin
                            wait_count <= wait_count + 1'b1;
                        end
                    end

                    SEARCH: begin
                        decisions <= decisions + 1'b1;
                        if (decisions == 6'd63) begin
                            hits  <= '0;
                            trial <= trial >> 1;
                            if (keep) found <= found_kept;
                            if (trial[0]) begin
                                state    <= DONE;
                                cal      <= 1'b0;
                                cal_done <= 1'b1;
                                {cal_saturated, code} <= keep ? settled_kept : settled;
                            end else begin
                                code <= (keep ? found_kept : found) | (trial >> 1);
                            end
                        end else if (hit) begin
                            hits <= hits + 1'b1;
                        end
                    end

                    DONE: {cal_saturated, code} <= settled;

                    default: ;
                endcase
            end
        end
    end

endmodule
