// Replica and comparator model
`timescale 1ns / 1ps

module replica_model (
    input  logic       win,
    input  logic       cal_en,
    input  logic [4:0] code,
    output logic       cmp
);

    // replica crossing in codes
    real target = 16.0;

    // decision time after each window
    real window_ns [0:7];

    // unknown level while cmp moves
    real transition_ns = 0.0;

    int window = 0;
    int decisions = 0;

    initial begin
        cmp = 1'b0;
        for (int k = 0; k < 8; k++)
            window_ns[k] = 24.0;
    end

    // set every window's decision time
    task automatic set_decision(input real ns);
        for (int k = 0; k < 8; k++)
            window_ns[k] = ns;
    endtask

    // count windows from cal_en
    always @(posedge cal_en)
        window = 0;

    // The output first swings to the wrong answer and settles on the right one only after the
    // decision time, so a read that comes too early shows up as a wrong decision.
    task automatic decide();
        logic answer;
        int   ticket;
        real  delay;

        if ((^code) === 1'bx)
            answer = 1'bx;
        else
            answer = code > target;
        delay = window_ns[window < 8 ? window : 7];
        window = window + 1;
        decisions = decisions + 1;
        ticket = decisions;
        cmp = !answer;

        fork
            begin
                if (transition_ns > 0.0) begin
                    #(delay - transition_ns);
                    if (ticket == decisions)
                        cmp = 1'bx;
                    #(transition_ns);
                end else begin
                    #(delay);
                end
                if (ticket == decisions)
                    cmp = answer;
            end
        join_none
    endtask

    always @(negedge win)
        decide();

endmodule
