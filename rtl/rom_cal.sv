`timescale 1ns/1ps

// Start-up trim search for the wordline pulse. After reset we run a 5-bit
// successive-approximation search on TRIM, MSB first, one trial a cycle: each
// CLK fall takes the replica comparator's decision (CAL_CMP, a 1 clears the
// trial bit) on the read that has just run and puts the next trial code out.
// READY rises with the final code on the fall of the fifth trial read, and
// every register stops on a clock gate one cycle later, until the next reset.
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
    logic [4:0] code;
    logic [4:0] tested;
    logic       decision;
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
    // the high phase, so it goes straight into one register, decision, and
    // the trial bit it clears (tested) is taken out of the code after the
    // registers. TRIM and RANGE are gates on registers that all change on the
    // same fall, so they still move only in the low phase.
    assign TRIM  = code & ~(tested & {5{decision}});
    assign RANGE = READY && (TRIM == 5'd0 || TRIM == 5'd31);

    // A reset clears TRIM and READY at once. rom_pulsegen latches TRIM only
    // while CLK is low and rom_ctrl samples READY on CLK's rise, so a read
    // under way when RST_N falls still finishes on its own code.
    always_ff @(negedge gated_clock or negedge run_n)
        if (!run_n) begin
            step     <= 6'b100000;
            code     <= 5'd0;
            tested   <= 5'd0;
            decision <= 1'b0;
            READY    <= 1'b0;
        end else if (!READY) begin
            step     <= step >> 1;
            code     <= TRIM | step[5:1];
            tested   <= step[4:0];
            decision <= CAL_CMP;
            READY    <= step[0];
        end

endmodule
