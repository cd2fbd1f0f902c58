// d_cosim hands the first node of a vector to the most significant bit, so
// the deck lists [comp ena rst_n clk] and
// [cal_done comp_clk step az sense_en code4 code3 code2 code1 code0].
module lna_cal_cosim (
    input  logic [3:0] din,
    output logic [9:0] dout
);

    lna_cal calibration (
        .clk(din[0]),
        .rst_n(din[1]),
        .ena(din[2]),
        .comp(din[3]),
        .code(dout[4:0]),
        .sense_en(dout[5]),
        .az(dout[6]),
        .step(dout[7]),
        .comp_clk(dout[8]),
        .cal_done(dout[9])
    );

endmodule
