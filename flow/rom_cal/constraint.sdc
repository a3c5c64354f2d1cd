# rom_cal constraints, 100 MHz read clock

current_design rom_cal

create_clock -name CLK -period 10.0 -waveform {0 5} [get_ports CLK]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# CAL_CMP leaves rom_core through a buf_1. TRIM drives the rom_pulsegen latches and READY a
# rom_ctrl register, each a few fF, so 10 fF covers the pin and the wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK RST_N}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports CAL_CMP]
set_load 0.01 [all_outputs]

# Replica comparator
# CAL_CMP is set by the read that starts on a rise and is taken by the falling-edge registers
# half a cycle later, so its delay is given from the rise and timed against that fall. The
# calibration bench holds the replica path to CAL_CMP settled 300 ps ahead of the fall
# (cal_sample_margin), which leaves rom_cal the last 300 ps of the high phase. It cannot change
# before its own read's replica sense enable, 1.25 ns after the rise at the earliest (calibration
# bench, ff_hot at -40 C), so the hold check takes 1 ns.
set_input_delay -max 4.7 -clock CLK [get_ports CAL_CMP]
set_input_delay -min 1.0 -clock CLK [get_ports CAL_CMP]

# Trim code and flags
# These launch on the falling edge, and rom_pulsegen's latches close and rom_ctrl samples
# READY on the next rise. 1 ns of that half cycle is kept for the latch setup and for the
# trim legs to settle before the pulse starts.
set_output_delay -max 1.0 -clock CLK [get_ports {TRIM[*] READY RANGE}]
set_output_delay -min 0.0 -clock CLK [get_ports {TRIM[*] READY RANGE}]

# Reset
# RST_N clears the synchroniser at once and its release is resynchronised on CLK, so no
# arrival time of its own is checked. The synchroniser's output is timed as usual.
set_false_path -from [get_ports RST_N]
