`timescale 1ns / 1ps

module model_cal;

    localparam real CLOCK_NS = 100.0;
    localparam real TONE_HZ = 2.44e9;
    localparam real TONE_V = 1.0e-3;
    localparam int SAMPLES_PER_PERIOD = 16;
    localparam int PERIODS = 64;
    localparam real TIMEOUT_NS = 5000.0;

    real        rfin;
    real        rfout;
    logic       clk;
    logic       ena;
    logic       rst_n;
    logic       cal_done;
    logic [4:0] code;

    lna_model model (
        .vdd(1.8),
        .vss(0.0),
        .iref(20.0e-6),
        .rfin(rfin),
        .rfout(rfout),
        .ena(ena),
        .clk(clk),
        .rst_n(rst_n),
        .cal_done(cal_done),
        .code(code)
    );

    initial begin
        clk = 1'b0;
        forever #(CLOCK_NS / 2.0) clk = ~clk;
    end

    initial begin : run
        real phase;
        real input_i;
        real input_q;
        real output_i;
        real output_q;
        real gain_db;
        int  sample;

        rfin = 0.0;
        ena = 1'b0;
        rst_n = 1'b0;
        #(2.0 * CLOCK_NS) rst_n = 1'b1;
        #(2.0 * CLOCK_NS) ena = 1'b1;

        // calibration, with a time-out so that a hung search cannot pass
        fork
            wait (cal_done);
            #(TIMEOUT_NS);
        join_any
        if (!cal_done)
            $fatal(1, "model_cal: CAL_DONE did not rise within %0.0f ns", TIMEOUT_NS);

        // small tone through the model at the held code
        input_i = 0.0;
        input_q = 0.0;
        output_i = 0.0;
        output_q = 0.0;
        for (sample = 0; sample < SAMPLES_PER_PERIOD * PERIODS; sample++) begin
            phase = 2.0 * 3.141592653589793 * sample / SAMPLES_PER_PERIOD;
            rfin = TONE_V * $sin(phase);
            #(1.0e9 / (TONE_HZ * SAMPLES_PER_PERIOD));
            input_i += rfin * $cos(phase);
            input_q += rfin * $sin(phase);
            output_i += rfout * $cos(phase);
            output_q += rfout * $sin(phase);
        end
        gain_db = 10.0 * $log10((output_i ** 2 + output_q ** 2) / (input_i ** 2 + input_q ** 2));

        $display("result code %0d", code);
        $display("result gain_db %0.4f", gain_db);
        $finish;
    end

endmodule
