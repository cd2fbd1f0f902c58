// RFIN and RFOUT carry the signal about the pins' DC levels, in volts. The
// supplies and IREF only tell whether the IP is powered.
module lna_model #(
    parameter string TABLE = "lna_model_table.txt",
    // 0 leaves the output noiseless
    parameter real SAMPLE_RATE_HZ = 0.0,
    parameter int SEED = 1
) (
    input  real        vdd,
    input  real        vss,
    input  real        iref,
    input  real        rfin,
    output real        rfout,
    input  logic       ena,
    input  logic       clk,
    input  logic       rst_n,
    output logic       cal_done,
    output logic [4:0] code
);

    localparam int CODES = 32;
    localparam real VDD_MIN = 1.6;
    localparam real IREF_MIN = 10e-6;

    // per code: y = a1*x + a3*x^3, input noise density, comparator input
    real a1 [CODES];
    real a3 [CODES];
    real noise_density [CODES];
    real margin_mv [CODES];

    logic       sense_en;
    logic       az;
    logic       step;
    logic       comp_clk;
    logic       comp;
    logic       powered;
    real        noise;
    real        x;
    int         seed;

    // tables written by the model bench, one header line then one row per code
    initial begin : load
        int     file;
        int     row;
        int     fields;
        int     index;
        // Icarus 12 reads a line with $fgets only into a vector, not a string
        logic [8*256-1:0] header;
        seed = SEED;
        file = $fopen(TABLE, "r");
        if (file == 0)
            $fatal(1, "lna_model: cannot open %s", TABLE);
        void'($fgets(header, file));
        for (row = 0; row < CODES; row++) begin
            fields = $fscanf(file, "%d %f %f %f %f\n", index, a1[row], a3[row],
                             noise_density[row], margin_mv[row]);
            if (fields != 5 || index != row)
                $fatal(1, "lna_model: row %0d of %s is not 'code a1 a3 noise margin'", row, TABLE);
        end
        $fclose(file);
    end

    assign powered = ena && (vdd - vss) > VDD_MIN && iref > IREF_MIN;

    lna_cal calibration (
        .clk(clk),
        .rst_n(rst_n),
        .ena(ena),
        .comp(comp),
        .code(code),
        .sense_en(sense_en),
        .az(az),
        .step(step),
        .comp_clk(comp_clk),
        .cal_done(cal_done)
    );

    // sensor and StrongARM: the sign of the comparator input at the trial code
    always_ff @(posedge comp_clk or negedge ena) begin
        if (!ena)
            comp <= 1'b0;
        else
            comp <= sense_en && margin_mv[code] > 0.0;
    end

    // Noise is drawn once for each new input sample, with the variance of the
    // density over the sample rate's Nyquist band.
    always @(rfin) begin
        if (SAMPLE_RATE_HZ > 0.0)
            noise = noise_density[code] * $sqrt(SAMPLE_RATE_HZ / 2.0)
                    * $dist_normal(seed, 0, 1000000) / 1.0e6;
        else
            noise = 0.0;
    end

    // amplifier
    always @* begin
        x = rfin + noise;
        rfout = powered ? a1[code] * x + a3[code] * x * x * x : 0.0;
    end

endmodule
