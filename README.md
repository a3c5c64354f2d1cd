# ROM256

ROM256 is a 256-bit via-programmed NOR ROM macro for IHP SG13G2 at 1.2 V, meant for the firmware
and lookup tables of an optical-link transceiver. It holds 16 rows of 16 bitlines and reads a
4-bit word per clock at 100 MHz. Each cell is one sg13_lv NMOS that reads 0 where its drain via
is placed and 1 where it is not. The bitlines use the dynamic virtual guardian scheme DVG2: even
and odd bitlines have their own precharge-clamp control, and while the selected parity floats and
is sensed, the other parity stays clamped at VDD and shields it. At start-up a successive-
approximation search in SystemVerilog trims the wordline pulse on a replica column of 0-cells, so
the bitline swing lands near 350 mV at every corner.

Everything here is transistor-level SPICE on the kit's models, with the calibration logic
co-simulated through ngspice's d_cosim and Icarus. The macro is not drawn yet.

## Block diagram

```
        A[5:0] CLK RST_N                           VREF  VCAL (bench references, 1 kohm)
          |     |    |                               |     |
      +---v-----v----v---+   TRIM[4:0]   +-----------|-----|--------------------------+
      | rom_ctrl         |<--------------| rom_cal (SystemVerilog, d_cosim)  READY RANGE |
      | address regs,    |   CAL_CMP --->|                                            |
      | clamp controls,  |               +-----------|-----|--------------------------+
      | column selects   |---> rom_pulsegen (address replica, starved delay) -> WLEN, SAE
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
| RST_N | in | Low holds the calibration logic in reset. The search starts after it rises. |
| A[5:0] | in | Address, set up before CLK rises. A[5:2] is the row and A[1:0] the column within each group of four bitlines. |
| DOUT[3:0] | out | Read data, held from one read's sense enable to the next. |
| READY | out | High once the pulse width is set. Reads before it are invalid, and DOUT holds. |
| RANGE | out | High with READY when the search ended on code 0 or 31. |
| VREF | in | Data reference, 100 mV below VDD, fed through 1 kohm. |
| VCAL | in | Calibration reference, 350 mV below VDD, fed through 1 kohm. |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 125 C. |

## Results

Every figure below is from transistor-level schematic netlists (kit models, junction areas, and
the wire estimates of rom_wires), run by `signoff` on the benches named. None is from an
extracted layout or from a model, because neither exists yet. The corners are tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C), ff_hot (1.32 V, 125 C) and fs_hot (1.32 V,
125 C).

RESULTS_TABLE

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
| function | reset, calibration, all 64 addresses | errors, reads, mux_to_clamp_ns, held_changes, cycles |
| xt64 | command bench: one ngspice process for each crosstalk image, the two side by side, each calibrating and reading 32 words with a read of the nearest complement before each of its 16 timed reads | errors, reads, clock_to_data_ns |
| droop | calibration, one read of the droop image | victim_droop_mv, release_step_mv |
| margin | calibration, one read of the margin image | read1_mv, read0_mv |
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
| rom_wires | bitlines, wordlines, data and reference lines | the estimated wire load of 128 rows, kit wire capacitors |
| rom_rowdec | RA2..RA5 WLEN WL0..WL15 | 2+2 predecode with WLEN, NAND and driver per row |
| rom_prechg | BL PRE_N PRE VDD | 10 um clamp and a 1.5 um dummy in antiphase |
| rom_colmux | BL0..BL3 Y0..Y3 YB0..YB3 DL PCD_N | four transmission gates and the data-line precharge |
| rom_refline | VREF Y YB PCD_N REF | a copy of one mux path and data line |
| rom_sa | INP INN SAE OUT OUTB | StrongARM latch that fires 0.2 ns after SAE, NAND output latch |
| rom_pulsegen | CLK T0..T4 WLEN SAE | address-path replica, cell-starved delay with binary trim load, SAE from a replica wordline |
| rom_ctrl | CLK A0..A5 SAE, clock, address and select outputs | kit flops and latches, clamp drivers, column selects that fall on SAE |
| rom_core | bitlines, controls, references, DOUT, CAL_CMP, data and reference line taps | clamps, edge row, mux, reference lines, sense amplifiers, 1 pF MIM capacitors on VREF and VCAL |
| rom_cal | CLK RST_N CAL_CMP TRIM[4:0] READY RANGE | rtl/rom_cal.sv, synchronised reset, two cycles a bit |

Three port lists differ from the first plan, for reasons given in doc/design_notes.rst: rom_prechg
has the antiphase input PRE for its dummy, rom_ctrl drives PRE_E, PRE_O and PRE_R for the dummies
and the reference select YS and YSB, and rom_core brings out its data and reference lines so that
rom_wires can load them.

## Simulation time

CPU_LINE

## Documents

doc/design_review.rst holds the review of the plan with the test or run that covers each finding,
and doc/design_notes.rst each design failure met so far with its cause and fix.
