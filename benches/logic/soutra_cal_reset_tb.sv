// Calibration logic reset test
`timescale 1ns / 1ps

module soutra_cal_reset_tb;

    localparam real HALF = 10.0;
    localparam int OUTPUT_BITS = 11;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       done, pre, step, chop, win, cal_en;

    soutra_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .cmp    (cmp),
        .code   (code),
        .done   (done),
        .pre    (pre),
        .step   (step),
        .chop   (chop),
        .win    (win),
        .cal_en (cal_en)
    );

    always #(HALF) clk = ~clk;

    // alternate the decisions
    always @(negedge win)
        cmp = ~cmp;

    int unknowns = 0;
    int instants = 0;

    // count the unknown output bits now
    task automatic sample(input string phase);
        logic [OUTPUT_BITS-1:0] outputs;

        outputs = {code, done, pre, step, chop, win, cal_en};
        instants++;
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknowns++;
                $display("unknown output bit %0d (%b) %s, %0.3f ns", i, outputs[i], phase, $realtime);
            end
        end
    endtask

    // sample after both edges
    task automatic sample_edges(input string phase, input int periods);
        repeat (periods) begin
            @(posedge clk);
            #1;
            sample(phase);
            @(negedge clk);
            #1;
            sample(phase);
        end
    endtask

    initial begin
        // Both pins start unknown and are driven at 1 ns, so that the reset has an edge.
        #1;
        rst_n = 1'b0;
        pd = 1'b1;
        $display("rst_n low, pd high");
        #0.001;
        sample("as reset is asserted");
        sample_edges("with rst_n low and pd high", 4);

        pd = 1'b0;
        $display("rst_n low, pd low");
        #0.001;
        sample("as pd falls");
        sample_edges("with rst_n low", 4);

        @(posedge clk);
        #3;
        rst_n = 1'b1;
        $display("rst_n released");
        #0.001;
        sample("as rst_n is released");
        sample_edges("after rst_n release", 70);

        #3;
        pd = 1'b1;
        $display("pd high after done");
        #0.001;
        sample("as pd rises");
        sample_edges("with pd high", 4);

        #3;
        pd = 1'b0;
        $display("pd released");
        #0.001;
        sample("as pd is released");
        sample_edges("after pd release", 70);

        $display("%0d instants checked", instants);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
