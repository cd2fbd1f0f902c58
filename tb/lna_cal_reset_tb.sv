`timescale 1ns/1ps

module lna_cal_reset_tb;

    localparam real HALF_NS = 50.0;
    localparam int RUN_HALVES = 40;
    localparam int ABOVE_TARGET = 11;

    // Index 0 drives ENA and CLK defined, index 1 leaves them unknown until
    // its release. Each RST_N is driven from the initial block below.
    logic [1:0] rst_n;
    logic [1:0] ena;
    logic [1:0] clk;
    logic [1:0] comp;

    // {cal_done, comp_clk, step, az, sense_en, code}
    wire  [9:0] cal_outputs [2];
    wire  [9:0] model_outputs [2];
    wire  [5:0] model_pins [2];
    real        rfout [2];

    int         unknowns;

    for (genvar index = 0; index < 2; index++) begin : bench
        lna_cal calibration (
            .clk(clk[index]),
            .rst_n(rst_n[index]),
            .ena(ena[index]),
            .comp(comp[index]),
            .code(cal_outputs[index][4:0]),
            .sense_en(cal_outputs[index][5]),
            .az(cal_outputs[index][6]),
            .step(cal_outputs[index][7]),
            .comp_clk(cal_outputs[index][8]),
            .cal_done(cal_outputs[index][9])
        );

        lna_model #(.TABLE("lna_model_table.txt")) model (
            .vdd(1.8),
            .vss(0.0),
            .iref(20.0e-6),
            .rfin(0.0),
            .rfout(rfout[index]),
            .ena(ena[index]),
            .clk(clk[index]),
            .rst_n(rst_n[index]),
            .cal_done(model_pins[index][5]),
            .code(model_pins[index][4:0])
        );

        assign model_outputs[index] = {model.cal_done, model.comp_clk, model.step, model.az,
                                       model.sense_en, model.code};

        // comparator of the bare lna_cal: the gain is above target beyond code 11
        always @(posedge cal_outputs[index][8])
            comp[index] <= cal_outputs[index][4:0] > ABOVE_TARGET;
    end

    function automatic string names(int bit_index);
        case (bit_index)
            9: return "CAL_DONE";
            8: return "COMP_CLK";
            7: return "STEP";
            6: return "AZ";
            5: return "SENSE_EN";
            default: return $sformatf("CODE[%0d]", bit_index);
        endcase
    endfunction

    function automatic void count(string where, string pin, logic value);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknowns++;
            $display("UNKNOWN %0.3f ns: %s %s is %b", $realtime, where, pin, value);
        end
    endfunction

    function automatic void check_outputs(string when);
        for (int index = 0; index < 2; index++) begin
            for (int bit_index = 0; bit_index < 10; bit_index++) begin
                count($sformatf("lna_cal %0d (%s)", index, when), names(bit_index),
                      cal_outputs[index][bit_index]);
                count($sformatf("lna_model %0d (%s), its lna_cal", index, when), names(bit_index),
                      model_outputs[index][bit_index]);
            end
            for (int bit_index = 0; bit_index < 6; bit_index++)
                count($sformatf("lna_model %0d (%s)", index, when), names(bit_index == 5 ? 9 : bit_index),
                      model_pins[index][bit_index]);
            if (rfout[index] != rfout[index]) begin
                unknowns++;
                $display("UNKNOWN %0.3f ns: lna_model %0d (%s) RFOUT is not a number",
                         $realtime, index, when);
            end
        end
    endfunction

    initial begin
        ena = 2'bx1;
        clk = 2'bx0;
        comp = 2'bx0;

        // The #0 lets every always block reach its event control first, so
        // that the fall of RST_N from unknown at time 0 is an event they see.
        #0;
        rst_n = 2'b00;
        #1.0;
        check_outputs("reset at time 0");

        // clock edges, defined and unknown, while RST_N is held low
        repeat (4) begin
            #(HALF_NS);
            clk[0] = ~clk[0];
            clk[1] = clk[1] === 1'bx ? 1'b1 : 1'bx;
            ena[1] = ena[1] === 1'bx ? 1'b0 : 1'bx;
            #1.0;
            check_outputs("clocked in reset");
        end

        // release with a defined clock and ENA high, then a whole search
        ena = 2'b11;
        clk = 2'b00;
        #(HALF_NS / 2.0);
        rst_n = 2'b11;
        repeat (RUN_HALVES) begin
            #(HALF_NS / 2.0);
            clk = ~clk;
            #(HALF_NS / 2.0);
            check_outputs("search after the release");
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
