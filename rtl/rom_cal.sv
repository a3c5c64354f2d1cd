`timescale 1ns/1ps

// Start-up trim search for the wordline pulse. After reset we run a 5-bit
// successive-approximation search on TRIM, MSB first, one trial a cycle: each
// CLK fall takes the replica comparator's decision (CAL_CMP, a 1 clears the
// trial bit) on the read that has just run and puts the next trial code out.
// READY rises with the final code on the fall of the fifth trial read, and
// every register then stops on a clock gate until the next reset.
module rom_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CAL_CMP,
    output logic [4:0] TRIM,
    output logic       READY,
    output logic       RANGE
);

    logic       sync_first;
    logic       run_n;
    logic       done;
    logic [5:0] step;
    logic [4:0] kept;
    logic [4:0] cleared;
    logic       gate_open;
    logic       gated_clock;

    // Reset synchroniser
    // RST_N clears at once but is released only on a CLK rising edge, so the
    // falling-edge registers below always see the release half a cycle early.
    always_ff @(posedge gated_clock or negedge RST_N)
        if (!RST_N) begin
            sync_first <= 1'b0;
            run_n      <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            run_n      <= sync_first;
        end

    // Clock gate
    // The enable is latched while CLK is low, so the gated clock never gets a
    // short pulse. done follows READY on the next rise, so the enable is
    // steady through every low phase and the gate shuts one idle cycle after
    // READY. A reset clears done at once, so the gate opens again in the next
    // low phase and the synchroniser sees the clock it needs.
    always_ff @(posedge gated_clock or negedge run_n)
        if (!run_n)
            done <= 1'b0;
        else
            done <= READY;

    always_latch
        if (!CLK)
            gate_open = !done;

    assign gated_clock = CLK & gate_open;

    // Search, falling edge
    // step is one-hot on the bit under trial, and its top bit marks the first
    // fall after the release, which puts out code 16. CAL_CMP comes late in
    // the high phase, so both outcomes of a trial are formed from registers
    // and CAL_CMP only selects one. On that first fall they are equal, as no
    // trial read has run yet. RANGE is formed the same way: on the last trial
    // TRIM[0] is set, and the code ends on a rail only if TRIM[4:1] is all 0
    // and CAL_CMP clears bit 0, or all 1 and CAL_CMP keeps it.
    assign kept    = TRIM | step[5:1];
    assign cleared = (TRIM & ~step[4:0]) | step[5:1];

    // A reset clears TRIM and READY at once. rom_pulsegen latches TRIM only
    // while CLK is low and rom_ctrl samples READY on CLK's rise, so a read
    // under way when RST_N falls still finishes on its own code.
    always_ff @(negedge gated_clock or negedge run_n)
        if (!run_n) begin
            step  <= 6'b100000;
            TRIM  <= 5'd0;
            READY <= 1'b0;
            RANGE <= 1'b0;
        end else if (!READY) begin
            step  <= step >> 1;
            TRIM  <= CAL_CMP ? cleared : kept;
            READY <= step[0];
            RANGE <= step[0] && (CAL_CMP ? TRIM[4:1] == 4'd0 : TRIM[4:1] == 4'd15);
        end

endmodule
