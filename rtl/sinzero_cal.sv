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
    localparam logic [5:0] FIRST_TRIAL = 6'd32;

    typedef enum logic [1:0] {IDLE, WAIT, SEARCH, DONE} phase_t;

    phase_t                phase;
    logic [WAIT_WIDTH-1:0] wait_count;
    logic [5:0]            reads;       // decisions read in this step, modulo 64
    logic [5:0]            count;       // hits read in this step, less the one in hit_last
    logic [5:0]            tally;       // hits among the first 63 reads of the last step
    logic [5:0]            trial;       // bit under test, one-hot
    logic [5:0]            pending;     // bit of the last step, until its decision is taken in
    logic [5:0]            found;
    logic                  hit_last;
    logic [4:0]            thr_last;
    logic                  range_last;

    // OUTPUT DECODE
    // hit settles about 1 ns before the edge at 20 MS/s, so it goes straight into a flip-flop and
    // the outputs are decoded from registers. They settle long before phi_amp needs the code.
    logic       keep;
    logic [5:0] result;
    logic       overflow;
    logic [5:0] total;

    assign keep   = ({1'b0, tally} + {6'd0, hit_last}) >= 7'd32;
    assign result = keep ? (found | pending) : found;
    assign {overflow, total} = {1'b0, result} + {2'd0, thr_last};

    assign cal      = (phase == WAIT) || (phase == SEARCH);
    assign cal_done = (phase == DONE);

    always_comb begin
        code = IDLE_CODE;
        cal_saturated = 1'b0;
        case (phase)
            WAIT:   code = FIRST_TRIAL;
            SEARCH: code = result | trial;
            DONE: begin
                code = overflow ? 6'd63 : total;
                cal_saturated = (result == 6'd0) || (result == 6'd63) || overflow;
            end
            default: ;
        endcase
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
                            phase   <= SEARCH;
                            reads   <= '0;
                            trial   <= FIRST_TRIAL;
                            pending <= '0;
                            found   <= '0;
                        end else begin
                            wait_count <= wait_count + 1'b1;
                        end
                    end

                    SEARCH: begin
                        reads   <= reads + 1'b1;
                        found   <= result;
                        pending <= '0;
                        if (reads == 6'd0) count <= '0;
                        else count <= count + {5'd0, hit_last};
                        if (reads == 6'd63) begin
                            tally   <= count + {5'd0, hit_last};
                            pending <= trial;
                            trial   <= trial >> 1;
                            if (trial[0]) phase <= DONE;
                        end
                    end

                    DONE: begin
                        found   <= result;
                        pending <= '0;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
