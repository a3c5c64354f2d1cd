`timescale 1ns/1ps

// Reset test of rom_cal, from power-up with and without a falling edge on RST_N
module rom_cal_reset_tb;

    int level_unknowns, level_failures, edge_unknowns, edge_failures;
    bit level_done, edge_done;

    rom_cal_reset_run #(.FALLING_START(1'b0), .NAME("start without an edge")) level_start (
        .unknowns(level_unknowns), .failures(level_failures), .finished(level_done));
    rom_cal_reset_run #(.FALLING_START(1'b1), .NAME("start with a falling edge")) edge_start (
        .unknowns(edge_unknowns), .failures(edge_failures), .finished(edge_done));

    initial begin
        wait (level_done && edge_done);
        $display("failures = %0d", level_failures + edge_failures);
        $display("reset_unknowns = %0d", level_unknowns + edge_unknowns);
        $finish(0);
    end

endmodule

// One power-up and its resets
module rom_cal_reset_run #(
    parameter bit    FALLING_START = 1'b0,
    parameter string NAME          = ""
) (
    output int unknowns,
    output int failures,
    output bit finished
);

    localparam real SETTLE_NS     = 0.01;
    localparam int  SEARCH_CYCLES = 24;

    // In ngspice d_cosim RST_N is 0 from time 0 and rom_cal sees no falling edge. The declaration
    // initializer gives the same start here, and the other run adds a real edge at 1 ns.
    logic       CLK   = 1'b0;
    logic       RST_N = FALLING_START;
    logic       CAL_CMP;
    logic [4:0] TRIM;
    logic       READY;
    logic       RANGE;

    rom_cal dut (.*);

    bit      watching;
    realtime last_sample = -1.0;
    int      ready_rises;
    string   rises_seen;

    always #5 CLK = !CLK;

    always @(READY)
        if (READY === 1'b1)
            ready_rises++;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("%s: failed at %0.2f ns: %s", NAME, $realtime, what);
        end
    endtask

    // Comparator stand-in
    // CAL_CMP is left unknown from every RST_N fall to the first read after the release, as the
    // sense amplifier's latch is at power-up, so an X that leaks past the reset is counted too.
    always @(negedge RST_N) CAL_CMP = 1'bx;

    always @(posedge CLK)
        if (RST_N === 1'b1)
            #2 CAL_CMP = TRIM > 5'd17;

    // Unknown outputs
    // Every clock edge and output change is sampled once, after the delta cycles of its time step
    // have settled. Each sample waits in its own thread, so no event is lost during the wait.
    always @(CLK or TRIM or READY or RANGE)
        fork
            begin
                #(SETTLE_NS);
                if (watching && $realtime != last_sample) begin
                    last_sample = $realtime;
                    unknowns += $countbits({TRIM, READY, RANGE}, 1'bx, 1'bz);
                end
            end
        join_none

    // Outputs quiet while CLK is high
    // rom_pulsegen closes its TRIM latch and rom_ctrl samples READY on CLK's rise, so the outputs
    // may move only in the low phase. The clear while RST_N is low is the one exception.
    always @(TRIM or READY or RANGE)
        if (CLK === 1'b1 && RST_N === 1'b1)
            check(0, $sformatf("TRIM %0d, READY %b, RANGE %b changed while CLK was high", TRIM, READY, RANGE));

    `include "rom_cal_gate_check.svh"

    // READY rises after a release
    // Each window counts a fixed number of cycles from a release, and the next reset follows it.
    task automatic search_window(input string what, input int expected, input int cycles);
        int start = ready_rises;
        repeat (cycles) @(posedge CLK);
        check(ready_rises - start == expected,
              $sformatf("READY rose %0d times after the %s, expected %0d", ready_rises - start, what, expected));
        rises_seen = {rises_seen, $sformatf(" %0d", ready_rises - start)};
    endtask

    initial
        if (FALLING_START)
            #1 RST_N = 1'b0;

    // Sampling from the first clock edge in reset
    initial begin
        wait (RST_N === 1'b0);
        @(CLK);
        watching = 1;
    end

    initial begin
        // Release after power-up
        #32 RST_N = 1'b1;
        search_window("power-up release", 1, SEARCH_CYCLES);

        // Reset after READY
        #3 RST_N = 1'b0;
        #20 RST_N = 1'b1;
        search_window("first release after READY", 1, SEARCH_CYCLES);

        // Reset in mid-search
        // The search before this reset is cut short after 6 cycles, so READY must not rise in it.
        #3 RST_N = 1'b0;
        #20 RST_N = 1'b1;
        search_window("second release after READY", 0, 6);
        #3 RST_N = 1'b0;
        #13 RST_N = 1'b1;
        search_window("release in mid-search", 1, SEARCH_CYCLES);

        $display("%s: %0d unknown output bits, %0d failed checks, READY rises after each release:%s",
                 NAME, unknowns, failures, rises_seen);
        finished = 1;
    end

endmodule
