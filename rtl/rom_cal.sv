`timescale 1ns/1ps

// Start-up trim search for the wordline pulse. After reset we run a 5-bit
// successive-approximation search on TRIM, MSB first, one read per trial:
// the trial code goes out on a CLK falling edge, the next rising edge starts a
// read with it, and the replica comparator (CAL_CMP) is sampled on the rising
// edge after that, where a 1 (swing over the reference) clears the trial bit.
// READY rises with the final code after about 12 cycles, and TRIM then holds.
// Every register runs on a gated copy of CLK that stops once READY is out,
// so the idle logic draws no clock power. A reset opens the gate again, and
// the synchroniser then sees the clock that it needs for the release.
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
    logic [4:0] trial;
    logic [4:0] bit_mask;
    logic       sample_due;
    logic       done;
    logic [4:0] decided;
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
    // short pulse. done rises on a rising edge and the gate still passes the
    // falling edge after it, which puts READY out. done falls at once on a
    // reset, so the gate opens again in the next low phase.
    always_latch
        if (!CLK)
            gate_open = !done;

    assign gated_clock = CLK & gate_open;

    // Search state, rising edge
    assign decided = CAL_CMP ? (trial & ~bit_mask) : trial;

    always_ff @(posedge gated_clock or negedge run_n)
        if (!run_n) begin
            trial      <= 5'b10000;
            bit_mask   <= 5'b10000;
            sample_due <= 1'b0;
            done       <= 1'b0;
        end else if (!done) begin
            sample_due <= !sample_due;
            if (sample_due) begin
                trial    <= decided | (bit_mask >> 1);
                bit_mask <= bit_mask >> 1;
                done     <= bit_mask[0];
            end
        end

    // Outputs, falling edge
    // A reset clears TRIM and READY at once. rom_pulsegen latches TRIM only
    // while CLK is low and rom_ctrl samples READY on CLK's rise, so a read
    // under way when RST_N falls still finishes on its own code.
    always_ff @(negedge gated_clock or negedge run_n)
        if (!run_n) begin
            TRIM  <= 5'd0;
            READY <= 1'b0;
            RANGE <= 1'b0;
        end else begin
            TRIM  <= trial;
            READY <= done;
            RANGE <= done && (trial == 5'd0 || trial == 5'd31);
        end

endmodule
