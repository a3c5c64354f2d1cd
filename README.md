# ROM256

ROM256 is a 256-bit via-programmed NOR ROM macro for IHP SG13G2 at 1.2 V, meant for the firmware
and lookup tables of an optical-link transceiver. It holds 16 rows of 16 bitlines and reads a
4-bit word per clock at 100 MHz. Each cell is one sg13_lv NMOS that reads 0 where its drain via
is placed and 1 where it is not. The bitlines use the dynamic virtual guardian scheme DVG2: even
and odd bitlines have their own precharge-clamp control, and while the selected parity floats and
is sensed, the other parity stays clamped at VDD and shields it. At start-up a successive-
approximation search in SystemVerilog trims the wordline pulse on a replica column of 0-cells, so
the bitline swing lands near 320 mV at every corner.

Everything here is transistor-level SPICE on the kit's models, with the calibration logic
co-simulated through ngspice's d_cosim and Icarus. rom_core (clamps, edge row, column mux,
reference lines, sense amplifiers and output buffers) is drawn by layout/rom_core.py, and every
macro bench reads through its extraction. The array, the decoder, the pulse generator and the
control are schematic netlists.

## Block diagram

```
        A[5:0] CLK RST_N                           VREF  VCAL (bench references, 1 kohm)
          |     |    |                               |     |
      +---v-----v----v---+   TRIM[4:0]   +-----------|-----|--------------------------+
      | rom_ctrl         |<--------------| rom_cal (SystemVerilog, d_cosim)  READY RANGE |
      | address regs,    |   CAL_CMP --->|                                            |
      | clamp controls,  |               +-----------|-----|--------------------------+
      | column selects   |---> rom_pulsegen (address replica, starved delay) -> WLEN, SAEP
      +---+----------+---+                           |     |
          |          |                               |     |
   +------v-----+  +-v-------------------------------v-----v---------------------+
   | rom_rowdec |  | rom_core: rom_prechg x17, edge row, rom_colmux x4,          |
   | predecode, |->|   rom_refline x6 (VREF x4, VCAL, replica pass), rom_sa x5   |
   | WL drivers |  | rom_array 16x16 + replica column, rom_blload, rom_wires     |
   +------------+  +-----------------------------------> DOUT[3:0], CAL_CMP -----+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | in | Read clock. A read starts on the rising edge, and CLK must stay high at least 4 ns. |
| RST_N | in | Low holds the calibration logic in reset, and READY falls at once. A read already started when it falls finishes, and DOUT then holds that word until the first read after the new search. |
| A[5:0] | in | Address, set up before CLK rises. A[5:2] is the row and A[1:0] the column within each group of four bitlines. |
| DOUT[3:0] | out | Read data, held from one read's sense enable to the next. |
| READY | out | High once the pulse width is set. Reads whose CLK rise comes before it are not performed, and DOUT holds. |
| RANGE | out | High with READY when the search ended on code 0 or 31. |
| VREF | in | Data reference, 100 mV below VDD, fed through 1 kohm. |
| VCAL | in | Calibration reference, 245 mV below VDD, fed through 1 kohm. |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 125 C. |

## Results

The table below is from the previous CI run on a clean clone (`signoff run
signoff/rom256.toml`), on transistor-level schematic netlists with the wire estimates of the time,
before rom_core was drawn. Since then every macro bench runs on the extracted rom_core (with the
schematic rom_array and rom_blload and rom_wires written from the extracted edge row), the sense
timing and amplifier changed, and VCAL moved to 245 mV below VDD. The table has not been rerun
since those changes. The figures of this session's runs on the extracted core (calibration,
drift, margin with its breakdown, function's sense gap, sa_trip offset) are in
doc/design_notes.rst with the run behind each. Only the line SIGNOFF PASS from `signoff` is a
sign-off. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C),
ff_hot (1.32 V, 125 C) and fs_hot (1.32 V, 125 C). The model, logic and flow rows are not
measured because those parts are not built.

| Row | Limit | Result | Where | Bench | Status in the run |
|---|---|---|---|---|---|
| function_typical | at most 0 | 0 | tt | function | met on the schematic |
| function | at most 0 | 0 | all five corners | function | met on the schematic |
| function_reads | at least 64 | 64 | all five corners | function | met on the schematic |
| xt_patterns | at most 0 | 0 | all five corners | xt64 | met on the schematic |
| xt_reads | at least 64 | 64 | all five corners | xt64 | met on the schematic |
| xt_patterns_model | at most 0 | not measured |  | model | not measured |
| xt_patterns_model_count | at least 10 | not measured |  | model | not measured |
| xt_patterns_low_vdd | at most 0 | 0 | tt vdd=0.95 | xt64 | met on the schematic (stretch) |
| clock_to_data | at most 5 ns | 1.894 to 4.005 ns | all five corners | xt64 | met on the schematic |
| victim_droop | at most 15 mV | 4.82 to 7.939 mV | all five corners | droop | met on the schematic |
| read1_margin | at least 60 mV | 70.13 to 109.9 mV | all five corners | margin | met on the schematic |
| read0_margin | at least 60 mV | 261.8 to 273.1 mV | all five corners | margin | met on the schematic |
| read1_margin_mismatch | at least 60 mV | 97.35 to 102.7 mV | tt, 20 mismatch samples | margin | met on the schematic |
| read0_margin_mismatch | at least 60 mV | 242.2 to 320.9 mV | tt, 20 mismatch samples | margin | met on the schematic |
| calibration_cycles | at most 16 | 12 | all five corners | calibration | met on the schematic |
| replica_swing | at least 250 and at most 400 mV | 356.5 to 399.1 mV | all five corners | calibration | met on the schematic |
| replica_swing_fast_cold | at least 250 and at most 400 mV | 384.5 mV | ff_hot temp=-40 | calibration | met on the schematic |
| supply_current | at most 300 uA | 195.6 uA | tt | power | met on the schematic |
| model_agreement | at most 15 mV | not measured |  | model | not measured |
| logic_bench | at most 0 | not measured |  | logic | not measured |
| logic_reset | at most 0 | not measured |  | logic | not measured |
| flow_route_drc | at most 0 | not measured |  | flow | not measured |
| flow_antenna | at most 0 | not measured |  | flow | not measured |
| flow_setup_slow | at least 0 ns | not measured |  | flow | not measured |
| flow_hold_slow | at least 0 ns | not measured |  | flow | not measured |
| flow_setup_fast | at least 0 ns | not measured |  | flow | not measured |
| flow_hold_fast | at least 0 ns | not measured |  | flow | not measured |
| flow_derate | at least 5 % | not measured |  | flow | not measured |
| mux_clamp_gap | at least 0 ns | 2.002 to 3.615 ns | all five corners | function | met on the schematic |
| dout_held | at most 0 | 0 | all five corners | function | met on the schematic |
| clamp_release_step | at least -15 and at most 15 mV | -1.145 to 11.78 mV | all five corners | droop | met on the schematic |
| sa_trip_residual | at least -15 and at most 15 mV | -3 to 1 mV | all five corners | sa_trip | met on the schematic |
| sa_offset_mismatch | at least -15 and at most 15 mV | -24.45 to 24.25 mV | tt, 3sigma of 20 samples, 20 mismatch samples | sa_trip | missed on the schematic |
| rowdec_decode | at most 0 | 0 | all five corners | rowdec | met on the schematic |
| trim_step | at most 60 mV | 7.597 to 10.93 mV | all five corners | pulse_trim | met on the schematic |
| calibration_in_range | at most 0 | 0 | all five corners | calibration | met on the schematic |
| clamp_release_before_wordline | at least 0 ns | 0.3075 to 0.5504 ns | all five corners | ctrl | met on the schematic |
| ctrl_selects | at most 0 | 0 | all five corners | ctrl | met on the schematic |
| cal_sequences | at most 0 | 0 | all five corners | cal_cosim | met on the schematic |

The rows that are not met, and every part not built yet, are listed with their reasons in
signoff/pending. The verdict of a whole run is therefore SIGNOFF OPEN.

## Getting started

The project needs the sign-off tool `signoff`, ngspice 45 with XSPICE and its Icarus co-simulation
library (ivlng), Icarus Verilog, GNU make, Python 3 with pytest, and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

On a fresh machine two commands do the set-up. The first runs the main job, a transistor-level
read of the function image at tt that prints each word read against the stored one (about 8
minutes of one core):

    make read

The second installs what the tests use and passes them, calling the test command `make test`
(unit tests, then `signoff run` on each configuration in signoff/):

    bash .ci/run

While working, one bench at one corner is run with `signoff sim signoff/rom256.toml BENCH --corner tt`.

## Code images

A code image in tests/cases is 64 lines of one hexadecimal digit each, the words of addresses 0
to 63 (`#` starts a comment). Bit k of the word at address a is stored on row a >> 2 and bitline
4k + (a & 3). `python3 -m rom256.build` writes the array, top, stimulus and read schedule of each
bench under build/, and `make` runs it. A malformed image stops it with the file and line.

| Image | Content |
|---|---|
| function | pseudo-random words (seed 256) |
| xt_a, xt_b | the crosstalk patterns CP0 to CP9 scaled to 16 rows, two images because patterns that share aggressor lines must share their 0-cell count |
| droop | bitline 6 reads 1 beside discharging same-parity lines and conducting clamped neighbours |
| margin | the worst read-1 for crosstalk and for leakage, and the worst read-0, in one read |
| allzero | every cell a 0-cell, for the supply current |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| function | reset, calibration, all 64 addresses | errors, reads, mux_to_clamp_ns, sense_gap_ps, held_changes, cycles |
| xt64 | command bench: one ngspice process for each crosstalk image, the two side by side, each calibrating and reading 32 words with a read of the nearest complement before each of its 16 timed reads | errors, reads, clock_to_data_ns |
| droop | calibration, one read of the droop image | victim_droop_mv, release_step_mv |
| margin | calibration, one read of the margin image | read1_mv, read0_mv, read1_* and access_* terms |
| reset_read | calibration, a read, RST_N falling 1.5 ns into the next read, calibration, a read | errors, held_changes, pulse_stretch_pct |
| calibration | a reset in mid-search, a whole search with reads on both parities, one read | cycles, replica_swing_mv, land_code, range_flag |
| power | calibration, 8 reads of the all-0 image at 100 MHz | supply_ua |
| sa_trip | rom_sa trip point with a real data line on INP and its reference line on INN | trip_mv, decide_ns |
| pulse_trim | rom_pulsegen and rom_rowdec on a replica-like bitline, all 32 codes | swing and step per code, land_code |
| rowdec | every row addressed once | wrong_rows, wordline edges |
| ctrl | rom_ctrl with its loads | release_margin_ns, mux_to_clamp_ns, wrong_selects |
| cal_cosim | rom_cal through d_cosim with a stand-in comparison of the trim code | cycles, land_code, rail searches, errors |
| prechg_step, blload_check | the clamp's release step and droop on one parity line; rom_blload against 112 repeated cells | step and droop; capacitance and leakage |

## Blocks

| Block | Ports | First cut |
|---|---|---|
| rom_cell0, rom_cell1 | BL WL VSS | one sg13_lv_nmos, W 0.15 um, L 0.3 um (50 uA at tt), cell1 with its drain left open |
| rom_blload | BL VSS, parameter zeros | one off kit device per column with m = 7 x zeros |
| rom_wires | bitlines, wordlines | the wire load of 128 rows, scaled from the extracted edge row by `make wires` |
| rom_rowdec | RA2..RA5 WLEN WL0..WL15 | 2+2 predecode with WLEN, NAND and driver per row |
| rom_prechg | BL PRE_N PRE VDD | 10 um clamp and a 1.5 um dummy in antiphase |
| rom_colmux | BL0..BL3 Y0..Y3 YB0..YB3 DL PCD_N | four transmission gates and the data-line precharge |
| rom_refline | VREF Y YB PCD_N REF | a copy of one mux path and data line |
| rom_sa | INP INN SAE OUT OUTB | StrongARM latch (8 um by 0.8 um input pair, 4 um by 0.4 um latch NMOS), NAND output latch |
| rom_pulsegen | CLK T0..T4 WLEN SAE | toggle-flop address replica, trim latches open while CLK is low, cell-starved delay with binary trim load, sense enable (SAEP at the macro) from a replica wordline |
| rom_ctrl | CLK A0..A5 WLEN SAEP READY, SAE READ_EN, clock, address and select outputs | kit flops and latches, clamp drivers, column selects that close on WLEN's fall, SAE only once every select reads off, READY sampled on CLK's rise as READ_EN |
| rom_core | bitlines, controls, references, DOUT, CAL_CMP, data and reference line taps | clamps, edge row, mux, reference lines, sense amplifiers, 1 pF MIM capacitors on VREF and VCAL, drawn and extracted |
| rom_cal | CLK RST_N CAL_CMP TRIM[4:0] READY RANGE | rtl/rom_cal.sv, synchronised reset, two cycles a bit |

Three port lists grew during the first cut, for reasons given in doc/design_notes.rst: rom_prechg
has the antiphase input PRE for its dummy, rom_ctrl drives PRE_E, PRE_O and PRE_R for the dummies
and the reference select YS and YSB, and rom_core brings out its data and reference lines, which
the first cut loaded with wire estimates and the drawn core now carries in its own extraction. After
the review of the first cut rom_ctrl also takes WLEN and rom_pulsegen's enable SAEP, and gives SAE
to rom_core once every select line reads off. It also takes READY and gives rom_core READ_EN, READY
sampled on CLK's rise, so a reset during a read lets that read finish.

## Simulation time

The whole macro takes 5.7 s of CPU for each simulated 10 ns cycle at tt, one thread: `make read` used 473.6 s for the 82.5 cycles of the function bench, with gear integration, reltol 1e-3 and xtrtol 7, before the benches moved to the KLU solver. The budget is 5 s. KLU took a 60 ns droop run at tt from 31 s to 28 s and at ss_cold from 118 s to 26 s (doc/design_notes.rst). The whole CI run (`bash .ci/run` on a clean clone, 8 cores) took 23 minutes 5 s.

## Documents

doc/design_review.rst holds the review of the plan with the test or run that covers each finding,
and doc/design_notes.rst each design failure met so far with its cause and fix.
