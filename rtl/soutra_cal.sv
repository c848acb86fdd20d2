// Cutoff calibration sequencer

module soutra_cal #(
    parameter int SETTLE_CYCLES = 19,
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
    output logic       win,
    output logic       cal_en
);

    typedef enum logic [2:0] {SETTLE, PRECHARGE, STEP, HOLD, SYNC, FINISHED} state_t;

    localparam int RESET_STAGES = 2;

    logic       reset_request, reset;
    logic [RESET_STAGES-1:0] reset_sync;
    logic       cmp_meta, cmp_sync;
    logic       precharging;
    state_t     state;
    logic [4:0] count, limit;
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
            // The tuning reference loop takes about 400 ns to bring vtune within 0.5 mV, and the
            // first trial decides the MSB, so the ramp waits until then.
            SETTLE:    limit = 5'(SETTLE_CYCLES - RESET_STAGES - 1);
            PRECHARGE: limit = 5'(PRECHARGE_CYCLES - 1);
            // The comparator joins the capacitors at the falling edge that ends the ramp and is
            // read 1.5 periods later, at the end of HOLD, since its slowest decision takes more
            // than one period.
            HOLD:      limit = 5'(HOLD_CYCLES - 1);
            // Two cycles pass so the decision taken at the end of HOLD clears both flops.
            SYNC:      limit = 5'd1;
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
            precharging <= 1'b0;
            step   <= 1'b0;
            cal_en <= 1'b0;
        end else begin
            count <= last ? '0 : count + 5'd1;
            case (state)
                SETTLE: begin
                    cal_en <= 1'b1;
                    precharging <= 1'b1;
                    if (last)
                        state <= PRECHARGE;
                end
                PRECHARGE: begin
                    if (last) begin
                        state <= STEP;
                        precharging <= 1'b0;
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
                            precharging <= 1'b1;
                        end
                    end
                end
                default: begin
                    state <= FINISHED;
                end
            endcase
        end
    end

    // replica timing on the falling edges
    // The ramp runs from the falling edge before the step to the falling edge after it, two
    // whole periods, so the input's delay at both of the step's edges stays inside it. win
    // rises as pre falls, so the window gate's charge cancels the precharge gate's. chop
    // swaps the replica at the falling edge inside the step, which splits the ramp into two
    // equal periods, and stays high one period more while the comparator samples. pre
    // starts again in SYNC, once the decision is in the first synchroniser flop, so the
    // capacitors precharge for four periods.
    always_ff @(negedge clk or posedge reset) begin
        if (reset) begin
            pre  <= 1'b0;
            win  <= 1'b0;
            chop <= 1'b0;
        end else begin
            pre  <= (precharging && !(state == PRECHARGE && last)) || state == SYNC;
            win  <= (state == PRECHARGE && last) || state == STEP;
            chop <= state == STEP || (state == HOLD && count == '0);
        end
    end

endmodule
