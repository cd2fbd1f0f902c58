`timescale 1ns/1ps

module lna_cal_tb;

    localparam real HALF_NS = 50.0;
    localparam real EDGE_GUARD_NS = 0.001;
    localparam int CODES = 32;
    localparam int BITS = 5;
    localparam int FIRST_BIT_EDGE = 5;
    localparam int DONE_EDGE = 15;
    localparam int HOLD_EDGES = 4;
    localparam real CAL_LIMIT_NS = 1600.0;
    localparam real WATCHDOG_NS = 2.0e6;
    localparam real GAIN_TOLERANCE = 1.0e-9;
    localparam string TABLE = "lna_model_table.txt";

    // model pins
    real        vdd = 1.8;
    real        vss = 0.0;
    real        iref = 20.0e-6;
    real        rfin = 0.0;
    real        rfout;
    logic       ena = 1'b0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_done;
    logic [4:0] code;

    lna_model #(.TABLE(TABLE)) dut (
        .vdd(vdd),
        .vss(vss),
        .iref(iref),
        .rfin(rfin),
        .rfout(rfout),
        .ena(ena),
        .clk(clk),
        .rst_n(rst_n),
        .cal_done(cal_done),
        .code(code)
    );

    // {sense_en, az, step, comp_clk, cal_done, code}
    wire [9:0] lines = {dut.sense_en, dut.az, dut.step, dut.comp_clk, cal_done, code};

    // bench's own copy of the table and of the margins written into the model
    real a1 [CODES];
    real a3 [CODES];
    real margin [CODES];
    bit  table_read;

    // reference search
    logic [4:0] trials [BITS];
    logic [4:0] result;

    int   failures;
    int   checks;
    bit   finished;
    bit   clock_running;
    int   line_changes;
    int   done_rises;
    real  done_rise_ns;
    int   step_rises;
    logic [4:0] step_codes [BITS];

    function automatic string now();
        return $sformatf("%0.3f ns", $realtime);
    endfunction

    function automatic void fail(string message);
        failures++;
        $display("FAIL %s: %s", now(), message);
    endfunction

    function automatic void check(bit good, string message);
        checks++;
        if (!good)
            fail(message);
    endfunction

    // clock on a fixed 50 ns grid, held at its level while stopped
    initial forever begin
        #(HALF_NS);
        if (clock_running)
            clk = ~clk;
    end

    always @(lines) line_changes++;

    always @(posedge cal_done) begin
        done_rises++;
        done_rise_ns = $realtime;
    end

    always @(posedge dut.step) begin
        if (step_rises < BITS)
            step_codes[step_rises] = code;
        step_rises++;
    end

    // Invariants sampled every 10 ns, 2.5 ns off the clock grid and off every
    // stimulus time, so that no sample falls inside a time step's updates.
    initial begin
        #2.5;
        forever begin
            if (dut.az && dut.step)
                fail("AZ and STEP are high together");
            if (dut.comp_clk && !dut.step)
                fail("COMP_CLK is high outside STEP");
            if ((dut.az || dut.step) && !dut.sense_en)
                fail("AZ or STEP is high without SENSE_EN");
            if (cal_done && dut.sense_en)
                fail("CAL_DONE and SENSE_EN are high together");
            if ((!ena || !rst_n) && lines != '0)
                fail($sformatf("outputs %b while ENA %b and RST_N %b", lines, ena, rst_n));
            #10.0;
        end
    end

    // table
    task automatic read_table();
        int    file;
        int    fields;
        int    index;
        real   noise;
        real   table_margin;
        string header;
        file = $fopen(TABLE, "r");
        if (file == 0) begin
            fail($sformatf("cannot open %s", TABLE));
            return;
        end
        void'($fgets(header, file));
        for (int row = 0; row < CODES; row++) begin
            fields = $fscanf(file, "%d %f %f %f %f\n", index, a1[row], a3[row], noise, table_margin);
            if (fields != 5 || index != row) begin
                fail($sformatf("row %0d of %s is not 'code a1 a3 noise margin'", row, TABLE));
                $fclose(file);
                return;
            end
            margin[row] = table_margin;
        end
        $fclose(file);
        table_read = 1'b1;
    endtask

    // A code above the target reads above target, and every margin stays at
    // least 0.5 mV away from zero.
    task automatic aim_at(int target);
        for (int index = 0; index < CODES; index++) begin
            margin[index] = index > target ? 1.5 * (index - target) : 1.5 * (index - target) - 0.5;
            dut.margin_mv[index] = margin[index];
        end
    endtask

    function automatic void reference_search();
        logic [4:0] held = '0;
        logic [4:0] trial;
        for (int index = 0; index < BITS; index++) begin
            trial = held | (5'b10000 >> index);
            trials[index] = trial;
            if (!(margin[trial] > 0.0))
                held = trial;
        end
        result = held;
    endfunction

    // outputs expected in the half period after a given count of rising edges
    function automatic logic [9:0] expected_lines(int rising, bit low_half);
        int bit_index;
        if (rising < 3)
            return '0;
        if (rising < FIRST_BIT_EDGE)
            return {5'b11000, 5'b10000};
        if (rising < DONE_EDGE) begin
            bit_index = (rising - FIRST_BIT_EDGE) / 2;
            if ((rising - FIRST_BIT_EDGE) % 2 == 0)
                return {1'b1, !low_half, 3'b000, trials[bit_index]};
            return {3'b101, low_half, 1'b0, trials[bit_index]};
        end
        return {5'b00001, result};
    endfunction

    function automatic string phase_name(int rising);
        if (rising < 3)
            return "synchroniser";
        if (rising < FIRST_BIT_EDGE)
            return "settle";
        if (rising < DONE_EDGE)
            return $sformatf("bit %0d cycle %0d", (rising - FIRST_BIT_EDGE) / 2 + 1,
                             (rising - FIRST_BIT_EDGE) % 2 + 1);
        return "done";
    endfunction

    function automatic string half_name(bit low_half);
        return low_half ? "low" : "high";
    endfunction

    function automatic string differences(logic [9:0] seen, logic [9:0] wanted);
        string text = "";
        string names [5] = '{"SENSE_EN", "AZ", "STEP", "COMP_CLK", "CAL_DONE"};
        for (int index = 0; index < 5; index++)
            if (seen[9 - index] !== wanted[9 - index])
                text = {text, $sformatf(" %s %b not %b", names[index], seen[9 - index], wanted[9 - index])};
        if (seen[4:0] !== wanted[4:0])
            text = {text, $sformatf(" CODE %0d not %0d", seen[4:0], wanted[4:0])};
        return text;
    endfunction

    // Follows a search released just now, edge by edge, until a few cycles
    // after CAL_DONE. Each half period is sampled 1 ps after its edge and 1 ps
    // before the next one, with no change of any output in between, so every
    // transition is pinned to the edge that the phase table gives it.
    task automatic follow_search(string name);
        real        release_ns = $realtime;
        real        done_edge_ns = -1.0;
        int         rising = 0;
        int         changes;
        logic [9:0] wanted;
        reference_search();
        done_rises = 0;
        step_rises = 0;

        #(EDGE_GUARD_NS);
        check(lines == '0, $sformatf("%s: outputs %b at the release", name, lines));

        while (rising < DONE_EDGE + HOLD_EDGES) begin
            @(clk);
            if (clk) begin
                rising++;
                if (rising == DONE_EDGE)
                    done_edge_ns = $realtime;
            end
            wanted = expected_lines(rising, !clk);
            #(EDGE_GUARD_NS);
            check(lines === wanted, $sformatf("%s: %s %s half, after the edge:%s", name,
                  phase_name(rising), half_name(!clk), differences(lines, wanted)));
            changes = line_changes;
            #(HALF_NS - 2.0 * EDGE_GUARD_NS);
            check(lines === wanted, $sformatf("%s: %s %s half, before the next edge:%s", name,
                  phase_name(rising), half_name(!clk), differences(lines, wanted)));
            check(line_changes == changes, $sformatf("%s: %s %s half, outputs changed inside the half",
                  name, phase_name(rising), half_name(!clk)));
        end

        check(code === result, $sformatf("%s: final code %0d, expected %0d", name, code, result));
        check(step_rises == BITS, $sformatf("%s: %0d STEP pulses, expected %0d", name, step_rises, BITS));
        for (int index = 0; index < BITS && index < step_rises; index++)
            check(step_codes[index] === trials[index], $sformatf("%s: trial %0d was code %0d, expected %0d",
                  name, index + 1, step_codes[index], trials[index]));
        check(done_rises == 1, $sformatf("%s: CAL_DONE rose %0d times", name, done_rises));
        check(done_rises > 0 && done_rise_ns == done_edge_ns,
              $sformatf("%s: CAL_DONE rose at %0.3f ns, not at the rising edge %0d at %0.3f ns",
                        name, done_rise_ns, DONE_EDGE, done_edge_ns));
        check(done_rises > 0 && done_rise_ns - release_ns <= CAL_LIMIT_NS,
              $sformatf("%s: CAL_DONE %0.3f ns after the release", name, done_rise_ns - release_ns));
    endtask

    function automatic void compare_gain(string name);
        real wanted = a1[code] * rfin + a3[code] * rfin * rfin * rfin;
        check((rfout - wanted) ** 2 <= (GAIN_TOLERANCE * wanted) ** 2,
              $sformatf("%s: RFOUT %.9g V for %.9g V in at code %0d, expected %.9g V",
                        name, rfout, rfin, code, wanted));
    endfunction

    // The input is already applied when the search ends, so the first
    // comparison also shows that RFOUT follows the code.
    task automatic check_gain(string name);
        real amplitudes [2] = '{0.2, 1.0e-3};
        if (!table_read) begin
            fail({name, ": no table to compare the RF path with"});
            return;
        end
        compare_gain({name, ", input applied before the search"});
        foreach (amplitudes[index]) begin
            rfin = amplitudes[index];
            #1.0;
            compare_gain(name);
        end
    endtask

    // ENA low for two cycles, then a release 10 ns after a rising edge
    task automatic restart_with_ena();
        ena = 1'b0;
        repeat (2) @(posedge clk);
        #10.0;
        ena = 1'b1;
    endtask

    task automatic wait_halves(int halves);
        repeat (halves) @(clk);
    endtask

    task automatic expect_cleared(string name);
        #(EDGE_GUARD_NS);
        check(lines == '0, $sformatf("%s: outputs %b, expected all low", name, lines));
        check(dut.comp == 1'b0 || ena, $sformatf("%s: COMP %b with ENA low", name, dut.comp));
    endtask

    // checks
    int case_checks;

    task automatic start_case(string name);
        case_checks = checks;
    endtask

    task automatic end_case(string name);
        if (checks == case_checks)
            fail({name, ": made no checks"});
        else
            $display("case %s: %0d checks", name, checks - case_checks);
    endtask

    initial begin : cases
        string name;
        int    target;
        read_table();
        #1.0;
        rst_n = 1'b1;
        clock_running = 1'b1;

        // (a) the table's own margins, then every code
        start_case("calibration");
        rfin = 1.0e-3;
        if (table_read) begin
            for (int index = 0; index < CODES; index++)
                dut.margin_mv[index] = margin[index];
            restart_with_ena();
            follow_search("table margins");
            check_gain("table margins");
        end
        for (target = 0; target < CODES; target++) begin
            name = $sformatf("target %0d", target);
            aim_at(target);
            restart_with_ena();
            follow_search(name);
            check_gain(name);
        end
        rfin = 0.0;
        end_case("calibration");

        // (b) a 60 ns ENA glitch in every half period of a search and after it
        start_case("ENA glitch");
        for (int half = 0; half < 2 * (DONE_EDGE + 2); half++) begin
            name = $sformatf("ENA glitch in half %0d", half);
            aim_at((7 * half + 3) % CODES);
            restart_with_ena();
            wait_halves(half);
            #20.0;
            ena = 1'b0;
            expect_cleared({name, ", ENA falling"});
            #(60.0 - EDGE_GUARD_NS);
            expect_cleared({name, ", end of the glitch"});
            ena = 1'b1;
            follow_search({name, ", new search"});
        end
        end_case("ENA glitch");

        // (c) ENA low while the clock is stopped high or low, in every phase
        start_case("ENA low, no clock");
        rfin = 0.01;
        for (int half = 0; half < 2 * (DONE_EDGE + 2); half++) begin
            name = $sformatf("ENA low with no clock in half %0d", half);
            aim_at((11 * half + 5) % CODES);
            restart_with_ena();
            wait_halves(half);
            #20.0;
            clock_running = 1'b0;
            #100.0;
            ena = 1'b0;
            expect_cleared({name, ", ENA falling"});
            check(rfout == 0.0, $sformatf("%s: RFOUT %g V in power-down", name, rfout));
            #300.0;
            expect_cleared({name, ", 300 ns later"});
            ena = 1'b1;
            #300.0;
            expect_cleared({name, ", ENA high with no clock"});
            clock_running = 1'b1;
            #20.0;
            follow_search({name, ", clock restarted"});
        end
        rfin = 0.0;
        end_case("ENA low, no clock");

        // (d) RST_N low for 110 ns in every half period, ENA held high
        start_case("reset");
        for (int half = 0; half < 2 * (DONE_EDGE + 2); half++) begin
            name = $sformatf("RST_N low in half %0d", half);
            aim_at((13 * half + 9) % CODES);
            restart_with_ena();
            wait_halves(half);
            #20.0;
            rst_n = 1'b0;
            expect_cleared({name, ", RST_N falling"});
            #(110.0 - EDGE_GUARD_NS);
            expect_cleared({name, ", end of the reset"});
            rst_n = 1'b1;
            follow_search({name, ", new search"});
        end
        end_case("reset");

        finished = 1'b1;
        $display("failures = %0d", failures);
        $finish;
    end

    // A search that never ends leaves the run without a result, so it fails here.
    initial begin
        #(WATCHDOG_NS);
        if (!finished) begin
            fail("the cases did not finish");
            finished = 1'b1;
            $display("failures = %0d", failures);
            $finish;
        end
    end

endmodule
