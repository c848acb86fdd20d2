// Calibration logic behind one input and one output vector

module soutra_cal_cosim (
    input  logic [3:0] in,
    output logic [10:0] out
);

    soutra_cal logic_core (
        .clk    (in[0]),
        .cmp    (in[1]),
        .rst_n  (in[2]),
        .pd     (in[3]),
        .code   (out[4:0]),
        .done   (out[5]),
        .pre    (out[6]),
        .step   (out[7]),
        .chop   (out[8]),
        .cal_en (out[9]),
        .win    (out[10])
    );

endmodule
