# ROM256

ROM256 is a 256-bit via-programmed NOR ROM macro for IHP SG13G2 at 1.2 V, meant for the firmware
and lookup tables of an optical-link transceiver. It holds 16 rows of 16 bitlines and reads a
4-bit word per clock at 100 MHz. Each cell is one sg13_lv NMOS that reads 0 where its drain via
is placed and 1 where it is not. The bitlines use the dynamic virtual guardian scheme DVG2: even
and odd bitlines have their own precharge-clamp control, and while the selected parity floats and
is sensed, the other parity stays clamped at VDD and shields it. At start-up a successive-
approximation search in SystemVerilog trims the wordline pulse on a replica column of 0-cells, so
the bitline swing lands near 320 mV at every corner. Once READY is out, the replica column stops
and a kit clock gate stops the logic's clock.

Everything here is transistor-level SPICE on the kit's models, with the calibration logic
co-simulated through ngspice's d_cosim and Icarus, except in the power bench, which simulates
rom_cal's routed cells. rom_core (clamps, edge row, column mux,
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
| CLK | in | Read clock, 100 MHz at 50% duty. A read starts on the rising edge. The sense amplifiers fire late in the high phase and are reset on the fall, where rom_cal also takes each trial of its search. At ss_hot with a 10 ns period the function image read right with CLK high for 3.75 ns (3.731 ns at the pin) and failed at 3.5 ns, where the search ended on code 31, so 28 of 64 words were wrong (`make clock-high`). The data can come after the fall (clock to data up to 4.65 ns at ss_hot, in the first read after READY), because each amplifier's output latch holds its decision. The replica amplifier settles its closest trial only around a 5 ns fall at ss_hot (see signoff/pending), so the landing code moves with the high time. |
| RST_N | in | Low holds the calibration logic in reset, and READY falls at once, which wakes the replica path for the new search. A read already started when it falls finishes, and DOUT then holds that word until the first read after the new search. Hold RST_N low from power-up until VDD is within 1.08 to 1.32 V, because the search sets the pulse for the supply at which it runs. |
| A[5:0] | in | Address, set up at least 0.07 ns before CLK rises and held 0.12 ns after it (ss_hot and ff_hot, `make address-timing`, at the pins, with CLK from a kit buf_4 fed with a 100 ps edge and A from kit buf_2). A slower clock edge needs more hold: with CLK from a kit buf_2, reads at ss_hot fail at 0.12 ns of hold (function image, extracted rom_core, a run outside CI). A[5:2] is the row and A[1:0] the column within each group of four bitlines. |
| DOUT[3:0] | out | Read data, held from one read's sense enable to the next. |
| READY | out | High once the pulse width is set. Reads whose CLK rise comes before it are not performed, and DOUT holds. |
| RANGE | out | High with READY when the search ended on code 0 or 31. |
| VREF | in | Data reference, 100 mV below VDD, fed through 1 kohm. |
| VCAL | in | Calibration reference, 250 mV below VDD, fed through 1 kohm. |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 125 C. |

## Results

The table is from the clean-clone CI run of commit 4fd148a (`bash .ci/run`, which runs
`signoff run signoff/rom256.toml` with `signoff run signoff/rom_core.toml` beside it). Its rom256
spec check met 55 of its 57 rows. The two it missed, cal_sample_margin and sa_offset_mismatch_ff_hot,
stand in signoff/pending with their reasons, so the rom256 verdict is SIGNOFF OPEN and not a
sign-off. The macro
benches simulate the extracted rom_core with the schematic array, rom_blload, rom_wires (written
from the extracted edge row, with the second neighbours from its field solve), decoder, pulse
generator and control, and the block benches simulate
their block's schematic. signoff labels every macro run "met on the schematic" because the other
blocks are not drawn. The model rows come from the read model with its block runs at the corner,
the logic rows from rom_cal's RTL in Icarus, and the flow rows from the routed rom_cal. The
corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C), ff_hot (1.32 V,
125 C) and fs_hot (1.32 V, 125 C). Only the line SIGNOFF PASS from `signoff` is a sign-off.

| Row | Limit | Result | Where | Bench | Netlist or model | Status |
|---|---|---|---|---|---|---|
| function_typical | at most 0 | 0 | tt | function | extracted rom_core | met |
| function | at most 0 | 0 | all five corners | function | extracted rom_core | met |
| function_reads | at least 64 | 64 | all five corners | function | extracted rom_core | met |
| xt_patterns | at most 0 | 0 | all five corners | xt64 | extracted rom_core | met |
| xt_reads | at least 64 | 64 | all five corners | xt64 | extracted rom_core | met |
| xt_patterns_model | at most 0 | 0 | all five corners | model | model (block runs at the corner), against one macro search and read on the extracted rom_core | met |
| xt_patterns_model_count | at least 10 | 10 | all five corners | model | model (block runs at the corner), against one macro search and read on the extracted rom_core | met |
| xt_patterns_low_vdd | at most 0 | 33 | tt vdd=0.95 | xt64 | extracted rom_core | missed (stretch row, gates nothing) |
| clock_to_data | at most 5 ns | 1.957 to 4.601 ns | all five corners, worst ss_hot | xt64 | extracted rom_core | met |
| victim_droop | at most 15 mV | 0.68713 to 3.2972 mV | all five corners, worst ff_hot; on a victim line with no 0-cell of its own, measured from its level at the wordline's rise; a victim whose other cells are 0-cells droops further by their leakage, which the droop bench does not include | droop | extracted rom_core | met |
| read1_margin | at least 60 mV | 88.091 to 114.21 mV | all five corners, worst ff_hot | margin | extracted rom_core | met |
| read0_margin | at least 60 mV | 151.96 to 160.76 mV | all five corners, worst ss_cold | margin | extracted rom_core | met |
| read1_margin_mismatch | at least 60 mV | 103.77 to 106.8 mV | tt, 20 mismatch samples | margin | extracted rom_core | met |
| read0_margin_mismatch | at least 60 mV | 122.54 to 183.79 mV | tt, 20 mismatch samples | margin | extracted rom_core | met |
| calibration_cycles | at most 16 | 7 | all five corners | calibration | extracted rom_core | met |
| replica_swing | 250 to 400 mV | 296.66 to 322.69 mV | all five corners, worst ff_hot | calibration | extracted rom_core | met |
| replica_swing_fast_cold | 250 to 400 mV | 314.82 mV | ff_hot temp=-40 | calibration | extracted rom_core | met |
| supply_current | at most 300 uA | 275.893 uA | tt | power | extracted rom_core | met |
| model_agreement | at most 15 mV | 1.9459 to 3.7329 mV | all five corners, worst ss_cold | model | model (block runs at the corner), against one macro search and read on the extracted rom_core | met |
| logic_bench | at most 0 | 0 | tt | logic | RTL in Icarus, on the model's swing tables | met |
| logic_reset | at most 0 | 0 | tt | logic | RTL in Icarus, on the model's swing tables | met |
| flow_route_drc | at most 0 | 0 | tt | flow | stock OpenROAD flow, routed rom_cal | met |
| flow_antenna | at most 0 | 0 | tt | flow | stock OpenROAD flow, routed rom_cal | met |
| flow_setup_slow | at least 0 ns | 0.3472 ns | tt | flow | stock OpenROAD flow, routed rom_cal | met |
| flow_hold_slow | at least 0 ns | 0.2872 ns | tt | flow | stock OpenROAD flow, routed rom_cal | met |
| flow_setup_fast | at least 0 ns | 0.3259 ns | tt | flow | stock OpenROAD flow, routed rom_cal | met |
| flow_hold_fast | at least 0 ns | 0.121 ns | tt | flow | stock OpenROAD flow, routed rom_cal | met |
| flow_derate | at least 5 % | 5 % | tt | flow | stock OpenROAD flow, routed rom_cal | met |
| xt_patterns_model_typical | at most 0 | 0 | tt | model | model (block runs at the corner), against one macro search and read on the extracted rom_core | met |
| read0_margin_typical | at least 60 mV | 158.848 mV | tt | margin | extracted rom_core | met |
| mux_clamp_gap | at least 0 ns | 2.2273 to 3.8988 ns | all five corners, worst ss_hot | function | extracted rom_core | met |
| sense_gap | at least 100 ps | 270.7 to 650.27 ps | all five corners, worst ff_hot | function | extracted rom_core | met |
| dout_held | at most 0 | 0 | all five corners | function | extracted rom_core | met |
| replica_stopped | at most 0 | 0 | all five corners | function | extracted rom_core | met |
| drift_replica_swing | 250 to 400 mV | 288.39 to 367.89 mV | all five corners, worst fs_hot | drift | extracted rom_core | met |
| drift_read1_margin | at least 60 mV | 85.26 to 107.26 mV | all five corners, worst ff_hot | drift | extracted rom_core | met |
| drift_read0_margin | at least 60 mV | 131.9 to 145.23 mV | all five corners, worst fs_hot | drift | extracted rom_core | met |
| drift_errors | at most 0 | 0 | all five corners | drift | extracted rom_core | met |
| clamp_release_before_wordline | at least 0 ns | 0.31866 to 0.74302 ns | all five corners, worst ff_hot | ctrl | schematic, extracted rom_core as load | met |
| ctrl_selects | at most 0 | 0 | all five corners | ctrl | schematic, extracted rom_core as load | met |
| reset_read_words | at most 0 | 0 | all five corners | reset_read | extracted rom_core | met |
| reset_read_held | at most 0 | 0 | all five corners | reset_read | extracted rom_core | met |
| reset_read_pulse | -5 to 5 % | -1.091 to 1.0225 % | all five corners, worst fs_hot | reset_read | extracted rom_core | met |
| trim_step | at most 60 mV | 13.679 to 20 mV | all five corners, worst fs_hot | pulse_trim | schematic | met |
| clamp_release_step | -15 to 15 mV | 1.6658 to 8.1055 mV | all five corners, worst ss_cold | droop | extracted rom_core | met |
| sa_trip_residual | -15 to 15 mV | -1.375 to -0.875 mV | all five corners, worst ff_hot | sa_trip | schematic | met |
| sa_memory | -2 to 2 mV | -0.25 to 0 mV | all five corners, worst tt | sa_trip | schematic | met |
| sa_offset_mismatch | -15 to 15 mV | -11.786 to 11.711 mV | tt, 3 sigma of 20 mismatch samples | sa_trip | schematic | met |
| sa_offset_mismatch_ff_hot | -15 to 15 mV | -18.718 to 16.618 mV | ff_hot, 3 sigma of 20 mismatch samples | sa_trip | schematic | missed (signoff/pending) |
| rowdec_decode | at most 0 | 0 | all five corners | rowdec | schematic | met |
| model_landing | at most 2 | 0 to 2 | all five corners, worst tt | model | model (block runs at the corner), against one macro search and read on the extracted rom_core | met |
| calibration_in_range | at most 0 | 0 | all five corners | calibration | extracted rom_core | met |
| cal_sample_margin | at least 300 ps | -6.8724 to 2727.3 ps | all five corners, worst ss_hot | calibration | extracted rom_core | missed (signoff/pending) |
| cal_trim_setup | at least 0 ps | 5023.7 to 5078.8 ps | all five corners, worst fs_hot | calibration | extracted rom_core | met |
| replica_swing_mismatch | 250 to 400 mV | 306.13 to 335.2 mV | tt, 20 mismatch samples | margin | extracted rom_core | met |
| supply_with_logic | at most 300 uA | 275.893 uA | tt | power | extracted rom_core | met |
| supply_block_sum | -1 to 1 % | 8.24136e-14 % | tt | power | extracted rom_core | met |
| cal_sequences | at most 0 | 0 | all five corners | cal_cosim | schematic | met |

The same run caught all three rom256 faults (inverted_cal_cmp by cal_sequences at every corner,
swapped_clamp_parity by read0_margin_typical and slow_mux_pmos by xt_patterns_model_typical, the
typical points of read0_margin and xt_patterns_model, on which each is tried at tt alone) and
ended SIGNOFF OPEN for rom256. The stretch
row xt_patterns_low_vdd, which gates nothing, read 33 of 64 words wrong at 0.95 V and stands in
signoff/pending. The rom_core configuration in the same run gave no DRC violation, an LVS match
(302 devices and 55 ports, rom_edge 17 devices and 19 ports), a capacitance-only extraction
(544.9 fF of wiring in rom_core, 6.01 fF in the edge row), core_victim_droop of 0.85 to 3.32 mV
against 15 mV over the five corners (the same victim line, with no 0-cell of its own), and caught
its layout fault open_precharge_drain in LVS: SIGNOFF PASS for rom_core. The whole `bash .ci/run`
took 4904 s (82 minutes, `make test` 4894 s) on 8 cores with 610 CPU minutes (every child process,
measured with getrusage).
The datasheet (doc/datasheet.rst) carries the same table with the timing, the supply current with
the logic's share, and the model's DVG2 against conventional comparison. signoff/pending lists the
project's open items: the two missed rows and the project's own items, which no locked row judges.

## Getting started

The project needs the sign-off tool `signoff`, ngspice 45 with XSPICE and its Icarus co-simulation
library (ivlng), Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and
OpenROAD, GNU make, Python 3 with pytest, numpy, scipy and the klayout module (and matplotlib for
the datasheet plots), and the IHP
SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Only a `signoff run` whose last line is SIGNOFF PASS is
signed off.

On a fresh machine two commands do the set-up. The first runs the main job, a transistor-level
read of the function image at tt that prints each word read against the stored one (about 8
minutes of one core):

    make read

The second installs what the tests use and passes them, calling the test command `make test`
(unit tests, then `signoff run` on each configuration in signoff/, rom_core's beside rom256's with
its output printed once it has ended):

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
| droop | bitline 6, with no 0-cell of its own, reads 1 beside discharging same-parity lines and conducting clamped neighbours |
| margin | the worst read-1 for crosstalk and for leakage, and the worst read-0, in one read |
| allzero | every cell a 0-cell, for the supply current |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| function | reset, calibration, all 64 addresses | errors, reads, mux_to_clamp_ns, sense_gap_ps, held_changes, cycles |
| xt64 | command bench: one ngspice process for each crosstalk image, the two side by side, each calibrating and reading 32 words with a read of the nearest complement before each of its 16 timed reads | errors, reads, clock_to_data_ns |
| droop | calibration, one read of the droop image | victim_droop_mv, release_step_mv |
| margin | calibration, one read of the margin image; its 20 mismatch samples at tt serve read1_margin_mismatch, read0_margin_mismatch and replica_swing_mismatch | read1_mv, read0_mv, read1_* and access_* terms, and replica_swing_mv with land_code from the first read after READY |
| reset_read | calibration, a read, RST_N falling 1.5 ns into the next read, calibration, a read | errors, held_changes, pulse_stretch_pct |
| drift | command bench: four cases, each a search at one supply and temperature extreme (1.08 or 1.32 V, -40 or 125 C) and a read of the margin image with that code held at the opposite one, two ngspice processes at a time. The bench sets supply and temperature itself, so ss_cold and ss_hot run the same eight simulations: the first of the two to start runs them and the other reads their results (shared-KEY.json beside the run folders, under a lock) | replica_swing_mv (both ends), read1_mv, read0_mv, errors, land_code of each start |
| calibration | a reset in mid-search, a whole search with reads on both parities, one read | cycles, replica_swing_mv, land_code, range_flag, sample_margin_ps (CAL_CMP ahead of the sampling fall), trim_setup_ps |
| landing | the calibration bench's search and read without its reset in mid-search; no row uses it, so CI does not run it, and `make landing-mismatch` and `make drift-mismatch` run it by hand | as calibration |
| power | command bench: calibration and 8 reads of the all-0 image at 100 MHz, each block on its own supply, rom_cal on its routed cells | supply_ua (every block, the logic too), array_ua, sense_ua, output_ua, decoder_ua, pulse_ua, control_ua, logic_ua, block_sum_ua, block_difference_pct, land_code |
| sa_trip | rom_sa trip point after a read of 0 and after a read of 1, with a real data line on INP, its reference line on INN and the extracted wiring of both | trip_after0_mv, trip_after1_mv, memory_mv, trip_mv (the one of the two farther from zero), band_mv, decide_ns |
| pulse_trim | rom_pulsegen and rom_rowdec on a replica-like bitline, all 32 codes | swing and step per code, land_code |
| rowdec | every row addressed once | wrong_rows, wordline edges |
| ctrl | rom_ctrl with its loads | release_margin_ns, mux_to_clamp_ns, wrong_selects |
| cal_cosim | rom_cal through d_cosim with a stand-in comparison of the trim code | cycles, land_code, rail searches, errors |
| model | command bench: the read model's block runs at the corner (cell, clamp, release for DVG2 and for a conventional ROM, load, pulse, switch, sense amplifier with ten mismatch copies), its own calibration for each scheme and judgement of every read of CP0 to CP9 over the whole array in both parities, and one macro run, beside the block runs, in which rom_cal calibrates the transistors and the margin image is read | xt_errors, patterns, land_code, conventional_land_code, transistor_land_code, landing_gap_codes, model and transistor swing, read1 and read0, agreement_mv, read0_agreement_mv |
| logic | command bench, run once: rom_cal's self-checking testbench in Icarus on the model's swing table of each corner and on two tables that saturate, and the reset test from both power-up starts. The tables' block runs are the model bench's nominal ones, and each is run once for both benches (rom256/shared.py) | failures, reset_unknowns |
| flow | command bench, run once: the figures of rom_cal's run through the kit's stock OpenROAD flow with slow and fast corners and a 5% derate, which make starts ahead of signoff in build/flow | route_drc_violations, antenna_violations, setup and hold slacks, derate_percent, supply_ua |
| prechg_step, blload_check | the clamp's release step and droop on one parity line; rom_blload against 112 repeated cells | step and droop; capacitance and leakage |

## Blocks

| Block | Ports | First cut |
|---|---|---|
| rom_cell0, rom_cell1 | BL WL VSS | one sg13_lv_nmos, W 0.15 um, L 0.3 um (50 uA at tt), cell1 with its drain left open |
| rom_blload | BL VSS, parameter zeros | one off kit device per column with m = 7 x zeros |
| rom_wires | bitlines, wordlines | the wire load of 128 rows, scaled from the extracted edge row by `make wires`, with the second neighbours from a field solve of the same row (rom256/fieldsolve.py) |
| rom_rowdec | RA2..RA5 WLEN WL0..WL15 | 2+2 predecode with WLEN, NAND and driver per row |
| rom_prechg | BL PRE_N PRE VDD | 10 um clamp and a 2.1 um dummy in antiphase |
| rom_colmux | BL0..BL3 Y0..Y3 YB0..YB3 DL PCD_N | four transmission gates and the data-line precharge |
| rom_refline | VREF Y YB PCD_N REF | a copy of one mux path and data line |
| rom_sa | INP INN SAE OUT OUTB | StrongARM latch (8 um by 0.8 um input pair, 8 um by 0.2 um latch NMOS), NOR output latch with the latch nodes on its inverted inputs |
| rom_pulsegen | CLK T0..T4 WLEN SAE | toggle-flop address replica, trim latches open while CLK is low, cell-starved delay with binary trim load (2.47 um unit), sense enable (SAEP at the macro) from a replica wordline |
| rom_ctrl | CLK A0..A5 WLEN SAEP READY, SAE READ_EN, clock, address and select outputs | kit flops and latches, clamp drivers, column selects that close on WLEN's fall, SAE only once every select reads off, READY sampled on CLK's rise as READ_EN, replica clamp held on from the second read after READY (READ_EN latched in the low phase) |
| rom_core | bitlines, controls, references, DOUT, CAL_CMP, data and reference line taps | clamps, edge row, mux, reference lines, sense amplifiers, 1 pF MIM capacitors on VREF and VCAL, VSS shields in Metal3 (0.4 um) over every bitline gap, replica amplifier enabled only while READY (READ_EN) is low, drawn and extracted |
| rom_cal | CLK RST_N CAL_CMP TRIM[4:0] READY RANGE | rtl/rom_cal.sv, synchronised reset, one trial read a cycle with CAL_CMP taken on the same read's CLK fall, READY 7 cycles after the release, every register on a clock gated off once READY is out |

Three port lists grew during the first cut, for reasons given in doc/design_notes.rst: rom_prechg
has the antiphase input PRE for its dummy, rom_ctrl drives PRE_E, PRE_O and PRE_R for the dummies
and the reference select YS and YSB, and rom_core brings out its data and reference lines, which
the first cut loaded with wire estimates and the drawn core now carries in its own extraction. After
the review of the first cut rom_ctrl also takes WLEN and rom_pulsegen's enable SAEP, and gives SAE
to rom_core once every select line reads off. It also takes READY and gives rom_core READ_EN, READY
sampled on CLK's rise, so a reset during a read lets that read finish.

## Simulation time

Every run prints its own CPU time in its log. A plain deck ends with `rusage all` and a line from
`python3 -m rom256.cpu stamp`, which reads the user and system time of the deck's ngspice process
from /proc, because this ngspice is built with OpenMP and its `rusage` gives wall time under every
name. A command bench (xt64, drift, model, logic, flow) prints the CPU of its own process and of
every child it waited for, and each ngspice run it starts has its CPU added to that run's log.
`make cpu` reads them from the output folders of a `signoff run` (`CPU_RUNS`, by default
build/signoff/rom256, and build/signoff/rom_core can be added) and prints the CPU seconds of every
bench by corner and sample, of every fault run, and the total. A run whose line is missing or
garbled fails the target with its path, and nothing is counted as zero. Wall time is never used,
because CI runs eight benches side by side. Note that the same simulation (equal iteration counts)
took 115 s and 137 s of CPU at two machine loads, so CPU figures less than about 20% apart should
be read as equal.

The table is `make cpu CPU_RUNS="build/signoff/rom256 build/signoff/rom_core"` on the clean-clone
CI run of commit 4fd148a, one line a bench with its runs (corners and mismatch samples) added up.
The flow runs in make ahead of signoff, and the flow bench only reads its reports. The logic
bench's block runs and the drift bench's runs at ss_cold are those of the model bench and of the
drift bench at ss_hot, which have the same inputs (rom256/shared.py, rom256/drift.py), so they
count there. Fault lines are the reruns of a fault's target row with the fault's patch applied.

| Bench | Run | Runs | CPU s |
|---|---|---|---|
| xt64 | spec | 6 | 7697 |
| function | spec | 5 | 5981 |
| model | spec | 5 | 4906 |
| margin | spec | 25 | 4511 |
| drift | spec | 5 | 2941 |
| calibration | spec | 6 | 1502 |
| sa_trip | spec | 45 | 1434 |
| reset_read | spec | 5 | 1366 |
| ctrl | spec | 5 | 1311 |
| pulse_trim | spec | 5 | 1135 |
| core_droop | rom_core spec | 5 | 1000 |
| droop | spec | 5 | 774 |
| power | spec | 1 | 390 |
| rowdec | spec | 5 | 178 |
| cal_cosim | spec | 5 | 54 |
| logic | spec | 1 | 1 |
| flow | spec | 1 | 0 |
| model | fault slow_mux_pmos | 1 | 818 |
| margin | fault swapped_clamp_parity | 1 | 161 |
| cal_cosim | fault inverted_cal_cmp | 5 | 49 |
| all | | 142 | 36209 (603.5 CPU minutes) |

The machines of this kind are now about twice as slow as those of the earlier runs: the margin
bench at tt took 204 s of CPU alone in this session against about 90 s a run in the CI run of
commit 4425b97, whose table summed to 445 CPU minutes. A macro run at tt costs about 18 s of CPU
for each simulated 10 ns cycle on this machine (margin, 204 s for 11.5 cycles, 2,385 time points
of which 406 were rejected, 9,951 Newton iterations, 177 of the 194 s of the transient in loading
the devices). The plan's budget is 5 s.

The whole CI run (`bash .ci/run` on a clean clone, 8 cores) took 4904 s (82 minutes, `make test`
4894 s) and 610 CPU minutes (getrusage of every child process) for commit 4fd148a: 4446 s in
rom256's spec check, 266 s in its faults, and rom_core's run beside it. The run of commit 07a0416,
the same benches as 4425b97 before these cuts, took 8438 s and 858 CPU minutes on a machine of the
same speed, past the 120-minute landing limit. The cuts are the margin bench's samples serving
replica_swing_mismatch in place of the landing bench's, shared runs for the drift bench's two ss
corners and for the logic bench's tables, the circuit faults tried at tt on their typical-corner
rows, the model bench's macro read beside its block runs and a 50 ps largest step in the ctrl
bench (doc/design_notes.rst, CI time on a slower machine). The aim of 30 minutes and about 200 CPU
minutes is not met, so ci_time stays in signoff/pending.

## Documents

doc/datasheet.rst is the macro's datasheet, with its timing, results and plots. Its tables come
from `python3 doc/results.py` and its plots from `make datasheet-plots` (doc/plots.py), both
reading a `signoff run`. doc/design_review.rst holds the reviews of the plan and of later changes,
with the test or run that covers each finding, and doc/design_notes.rst each design failure met so
far with its cause and fix.
