module lna_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ena,
    input  logic       comp,
    output logic [4:0] code,
    output logic       sense_en,
    output logic       az,
    output logic       step,
    output logic       comp_clk,
    output logic       cal_done
);

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] SETTLE = 4'd1;
    localparam logic [3:0] FIRST_BIT = 4'd3;
    localparam logic [3:0] LAST_BIT = 4'd12;
    localparam logic [3:0] DONE = 4'd13;

    logic       clear_n;
    logic       ena_meta;
    logic       ena_sync;
    logic       running;
    logic [3:0] phase;
    logic [3:0] phase_next;
    logic       settle_next;
    logic       bits_next;
    logic [4:0] trial;
    logic       az_set;
    logic       az_hold;
    logic       comp_clk_hold;

    assign clear_n = rst_n & ena;

    // enable synchroniser
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            ena_meta <= 1'b0;
            ena_sync <= 1'b0;
        end else begin
            ena_meta <= 1'b1;
            ena_sync <= ena_meta;
        end
    end

    // one phase per cycle: 1 and 2 settle, 3 to 12 run the bits
    assign running = ena_sync && phase != DONE;
    assign phase_next = running ? phase + 4'd1 : phase;
    assign settle_next = phase_next >= SETTLE && phase_next < FIRST_BIT;
    assign bits_next = phase_next >= FIRST_BIT && phase_next <= LAST_BIT;

    // rising edge actions
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            phase <= IDLE;
            trial <= '0;
            code <= '0;
            sense_en <= 1'b0;
            az_set <= 1'b0;
            step <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            phase <= phase_next;
            sense_en <= settle_next || bits_next;
            az_set <= settle_next || (bits_next && phase_next[0]);
            step <= bits_next && !phase_next[0];
            cal_done <= phase_next == DONE;

            // comp high means gain above target and drops the trial bit
            if (phase_next == SETTLE) begin
                trial <= 5'b10000;
                code <= 5'b10000;
            end else if (step) begin
                trial <= trial >> 1;
                code <= (comp ? code & ~trial : code) | (trial >> 1);
            end
        end
    end

    // falling edge actions
    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            az_hold <= 1'b0;
            comp_clk_hold <= 1'b0;
        end else begin
            az_hold <= ena_sync && !(az_set && phase >= FIRST_BIT);
            comp_clk_hold <= step;
        end
    end

    // Each output edge comes from one flip-flop of the pair, so the gates
    // cannot glitch. AZ rises at a rising edge and falls at the next falling
    // edge, COMP_CLK rises at a falling edge and falls with STEP.
    assign az = az_set & az_hold;
    assign comp_clk = step & comp_clk_hold;

endmodule
