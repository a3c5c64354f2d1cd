// Gated clock pulses
// The gate may pass only whole high phases of CLK, so a shorter pulse is a gate fault even where
// the registers ignore it. Included inside a testbench module that has dut and check.
realtime gated_rise = -1.0;

always @(posedge dut.gated_clock)
    if (dut.gated_clock === 1'b1)
        gated_rise = $realtime;

always @(negedge dut.gated_clock)
    if (gated_rise >= 0.0 && $realtime - gated_rise < 4.0)
        check(0, $sformatf("gated clock pulse of %0.2f ns", $realtime - gated_rise));
