`timescale 1ns/1ps

// Unknown output bits of rom_cal around its resets
module rom_cal_reset_tb;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       CAL_CMP;
    logic [4:0] TRIM;
    logic       READY;
    logic       RANGE;

    rom_cal dut (.*);

    int unknowns;
    int edges;
    int ready_rises;

    always #5 CLK = !CLK;

    always @(posedge READY) ready_rises++;

    // Comparator stand-in
    // CAL_CMP is left unknown from every RST_N fall to the first read after the release, as the
    // sense amplifier's latch is at power-up, so an X that leaks past the reset is counted too.
    always @(negedge RST_N) CAL_CMP = 1'bx;

    always @(posedge CLK)
        if (RST_N === 1'b1)
            #2 CAL_CMP = TRIM > 5'd17;

    // Sampling, both edges
    // The outputs are read as the edge finds them, before rom_cal's own updates at that edge.
    always @(CLK) begin
        edges++;
        foreach (TRIM[i])
            unknowns += $isunknown(TRIM[i]);
        unknowns += $isunknown(READY) + $isunknown(RANGE);
    end

    // RST_N is set in an initial block rather than by a declaration initializer, which would
    // give rom_cal no negedge at time 0.
    initial begin
        RST_N = 1'b0;

        // Release after power-up
        #32 RST_N = 1'b1;
        repeat (24) @(posedge CLK);

        // Reset after READY
        #3 RST_N = 1'b0;
        #20 RST_N = 1'b1;

        // Reset in mid-search
        repeat (6) @(posedge CLK);
        #3 RST_N = 1'b0;
        #13 RST_N = 1'b1;
        repeat (24) @(posedge CLK);

        $display("sampled %0d clock edges, READY rose %0d times", edges, ready_rises);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
