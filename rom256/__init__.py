"""ROM256 code images, netlist generation, read schedules and waveform measurements."""
