`timescale 1ns/1ps

// Self-checking bench of rom_cal on one swing table, given as +table=PATH
module rom_cal_tb;

    localparam int    MAX_CYCLES  = 7;
    localparam int    WAIT_CYCLES = 40;
    localparam int    HOLD_CYCLES = 8;
    parameter  real   DECIDE_NS   = 2.0;
    parameter  real   LIMIT_NS    = 5000.0;
    localparam string HEADER      = "code,swing_mv,cal_cmp";

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       CAL_CMP = 1'b0;
    logic [4:0] TRIM;
    logic       READY;
    logic       RANGE;

    rom_cal dut (.*);

    logic       cmp_table [32];
    bit         monotonic;
    int         expected;
    int         failures;
    int         rises;
    int         ready_rises;
    logic [4:0] read_code;
    string      table_path;
    logic [4:0] first_code, second_code;
    int         first_cycles, second_cycles;

    always #5 CLK = !CLK;

    always @(posedge CLK) rises++;
    always @(posedge READY) ready_rises++;

    // Outputs quiet while CLK is high
    // rom_pulsegen closes its TRIM latch and rom_ctrl samples READY on CLK's rise, so the outputs
    // may move only in the low phase. The clear while RST_N is low is the one exception.
    always @(TRIM or READY or RANGE)
        if (CLK === 1'b1 && RST_N === 1'b1)
            check(0, $sformatf("TRIM %0d, READY %b, RANGE %b changed while CLK was high", TRIM, READY, RANGE));

    `include "rom_cal_gate_check.svh"

    // Comparator
    // The decision is taken from the code at the read's CLK rise and then held until the next
    // decision, as the sense amplifier's output latch holds it.
    always @(posedge CLK) begin
        read_code = TRIM;
        #(DECIDE_NS) CAL_CMP = cmp_table[read_code];
    end

    // Limit by simulated time
    // A search that hangs ends here without a failures line, so it can never read as a pass.
    initial begin
        #(LIMIT_NS);
        $fatal(1, "simulated time limit of %0.0f ns reached", LIMIT_NS);
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("failed at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic string chomp(input string text);
        int last = text.len() - 1;
        // SystemVerilog has no \r escape, so line ends are matched by their codes.
        while (last >= 0 && (text[last] == 8'd10 || text[last] == 8'd13 || text[last] == " "))
            last--;
        return text.substr(0, last);
    endfunction

    // Swing table
    task automatic read_table(input string path);
        int    file, items, row, code, cmp;
        real   swing;
        string line, rest, problem;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open swing table %s", path);
        if (!$fgets(line, file) || chomp(line) != HEADER)
            $fatal(1, "%s: the first line is not %s", path, HEADER);

        row = 0;
        problem = "";
        while (problem == "" && $fgets(line, file)) begin
            if (chomp(line) == "")
                continue;
            rest = "";
            items = $sscanf(line, "%d,%f,%d%s", code, swing, cmp, rest);
            if (row > 31)
                problem = $sformatf("more than 32 rows at line %0d", row + 2);
            else if (items != 3 || code != row || !(cmp == 0 || cmp == 1))
                problem = $sformatf("line %0d is not %0d, a swing in mV and a cal_cmp of 0 or 1: %s",
                                    row + 2, row, chomp(line));
            else
                cmp_table[row] = cmp[0];
            row++;
        end
        $fclose(file);
        if (problem == "" && row != 32)
            problem = $sformatf("%0d rows instead of 32", row);
        if (problem != "")
            $fatal(1, "%s: %s", path, problem);

        monotonic = 1;
        expected = 0;
        for (int i = 0; i < 32; i++) begin
            if (i > 0 && cmp_table[i] < cmp_table[i - 1])
                monotonic = 0;
            if (!cmp_table[i])
                expected = i;
        end
    endtask

    // One search from an RST_N release
    // READY and TRIM change only on falling edges, so they are looked at 1 ns after each one.
    task automatic search(input string name, output logic [4:0] code, output int cycles);
        int   start_rises = rises;
        int   start_ready = ready_rises;
        bit   range_early = 0;
        bit   held = 1;
        logic range_landed;

        while (READY !== 1'b1 && rises - start_rises < WAIT_CYCLES) begin
            @(negedge CLK);
            #1;
            if (READY !== 1'b1 && RANGE !== 1'b0)
                range_early = 1;
        end
        cycles = rises - start_rises;
        code = TRIM;
        range_landed = RANGE;
        check(!range_early, $sformatf("%s: RANGE high before READY", name));
        if (READY !== 1'b1) begin
            check(0, $sformatf("%s: READY still low %0d cycles after the release", name, WAIT_CYCLES));
            return;
        end

        check(cycles <= MAX_CYCLES, $sformatf("%s: READY rose %0d cycles after the release, more than %0d",
                                              name, cycles, MAX_CYCLES));
        check(range_landed === (code == 5'd0 || code == 5'd31),
              $sformatf("%s: RANGE is %b with READY on code %0d", name, range_landed, code));

        repeat (2 * HOLD_CYCLES) begin
            @(CLK);
            #1;
            held &= TRIM === code && READY === 1'b1 && RANGE === range_landed;
        end
        check(held, $sformatf("%s: TRIM, READY or RANGE moved within %0d cycles after READY", name, HOLD_CYCLES));
        check(ready_rises - start_ready == 1, $sformatf("%s: READY rose %0d times", name, ready_rises - start_ready));

        $display("%s: code %0d, RANGE %b, READY after %0d cycles", name, code, range_landed, cycles);
    endtask

    initial begin
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "no swing table given, use +table=PATH");
        read_table(table_path);
        if (monotonic)
            $display("swing table %s: monotonic, the search should land on code %0d", table_path, expected);
        else
            $display("swing table %s: not monotonic, the landed code is compared between searches only", table_path);

        // Search from power-up
        RST_N = 1'b0;
        #23 RST_N = 1'b1;
        search("first search", first_code, first_cycles);
        if (monotonic)
            check(first_code === expected, $sformatf("first search landed on code %0d, expected %0d",
                                                     first_code, expected));

        // Reset after READY
        @(posedge CLK);
        #3 RST_N = 1'b0;
        #0.1;
        check(READY === 1'b0 && TRIM === 5'd0 && RANGE === 1'b0,
              "reset after READY did not clear READY, TRIM and RANGE at once");
        #20 RST_N = 1'b1;

        // Reset in mid-search
        // The pulse starts and ends between a rising and the next falling edge, so only the
        // asynchronous clear sees it.
        repeat (6) @(posedge CLK);
        #2 RST_N = 1'b0;
        #0.1;
        check(READY === 1'b0 && TRIM === 5'd0, "reset in mid-search did not clear READY and TRIM at once");
        #2.4 RST_N = 1'b1;
        search("search after the mid-search reset", second_code, second_cycles);
        check(second_code === first_code, $sformatf("search after the mid-search reset landed on code %0d, first on %0d",
                                                    second_code, first_code));

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
