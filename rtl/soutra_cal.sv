// Cutoff calibration sequencer

module soutra_cal #(
    parameter int SETTLE_CYCLES = 12,
    parameter int PRECHARGE_CYCLES = 3,
    parameter int HOLD_CYCLES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done,
    output logic       pre,
    output logic       step,
    output logic       chop,
    output logic       cal_en
);

    typedef enum logic [2:0] {SETTLE, PRECHARGE, STEP, HOLD, SYNC, FINISHED} state_t;

    localparam int RESET_STAGES = 2;

    logic       reset_request, reset;
    logic [RESET_STAGES-1:0] reset_sync;
    logic       cmp_meta, cmp_sync;
    state_t     state;
    logic [3:0] count, limit;
    logic       last;
    logic [4:0] trial;

    // pd acts as a reset too
    assign reset_request = !rst_n || pd;

    // assert reset at once, release it through two flops on clk
    always_ff @(posedge clk or posedge reset_request) begin
        if (reset_request)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[RESET_STAGES-2:0], 1'b1};
    end

    assign reset = !reset_sync[RESET_STAGES-1];

    // synchronise the comparator
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // last cycle of each counted state
    always_comb begin
        case (state)
            // The bias starts when pd falls, so the synchroniser's cycles count toward the wait.
            SETTLE:    limit = 4'(SETTLE_CYCLES - RESET_STAGES - 1);
            PRECHARGE: limit = 4'(PRECHARGE_CYCLES - 1);
            // The comparator gets two periods, since its slowest decision takes more than one.
            HOLD:      limit = 4'(HOLD_CYCLES - 1);
            // Two cycles pass so the decision taken at the end of HOLD clears both flops.
            SYNC:      limit = 4'd1;
            default:   limit = '0;
        endcase
    end

    assign last = count == limit;

    // search from midscale, one bit per trial
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state  <= SETTLE;
            count  <= '0;
            code   <= 5'b10000;
            trial  <= 5'b10000;
            done   <= 1'b0;
            pre    <= 1'b0;
            step   <= 1'b0;
            cal_en <= 1'b0;
        end else begin
            count <= last ? '0 : count + 4'd1;
            case (state)
                SETTLE: begin
                    cal_en <= 1'b1;
                    pre    <= 1'b1;
                    if (last)
                        state <= PRECHARGE;
                end
                PRECHARGE: begin
                    if (last) begin
                        state <= STEP;
                        pre   <= 1'b0;
                        step  <= 1'b1;
                    end
                end
                STEP: begin
                    state <= HOLD;
                    step  <= 1'b0;
                end
                HOLD: begin
                    if (last)
                        state <= SYNC;
                end
                SYNC: begin
                    if (last) begin
                        if (cmp_sync)
                            code <= (code & ~trial) | (trial >> 1);
                        else
                            code <= code | (trial >> 1);
                        trial <= trial >> 1;
                        if (trial == 5'b00001) begin
                            state  <= FINISHED;
                            done   <= 1'b1;
                            cal_en <= 1'b0;
                        end else begin
                            state <= PRECHARGE;
                            pre   <= 1'b1;
                        end
                    end
                end
                default: begin
                    state <= FINISHED;
                end
            endcase
        end
    end

    // swap the replica at the falling edge inside the window
    always_ff @(negedge clk or posedge reset) begin
        if (reset)
            chop <= 1'b0;
        else
            chop <= step;
    end

endmodule
