ROM256 datasheet
================

ROM256 is a 256-bit via-programmed NOR ROM macro for IHP SG13G2, organised as 64 words of 4 bits
and read once per clock at 100 MHz. Each cell is one sg13_lv NMOS, and a cell reads 0 where its
drain via is placed. The bitlines use the dynamic virtual guardian scheme DVG2 ("A Full
Code-Patterns Coverage High-Speed Embedded ROM Using Dynamic Virtual Guardian Technique",
Section III): even and odd bitlines have their own precharge clamps, and while the selected parity
floats and is sensed, the other parity stays clamped at VDD and shields it from the lines beyond.
A successive-approximation search in rom_cal trims the wordline pulse at start-up on a replica
column of 0-cells, so the bitline swing is set near 320 mV at every corner.

Every figure below names the bench, the corner and whether it comes from the model, the schematic
or the extracted layout. Macro benches simulate the extracted rom_core with the schematic array,
decoder, pulse generator and control. The figures and the plots other than the layout are from
the clean-clone CI run of commit 4fd148a (`bash .ci/run`, `signoff run signoff/rom256.toml`), whose
spec check met 55 of 57 rows and which ended SIGNOFF OPEN for rom256, because cal_sample_margin and
sa_offset_mismatch_ff_hot are missed and stand in signoff/pending.

Block diagram
-------------

::

        A[5:0] CLK RST_N                           VREF  VCAL (references, 1 kohm)
          |     |    |                               |     |
      +---v-----v----v---+   TRIM[4:0]   +-----------|-----|-----------------+
      | rom_ctrl         |<--------------| rom_cal (SystemVerilog)  READY RANGE
      | address regs,    |   CAL_CMP --->|                                   |
      | clamp controls,  |               +-----------|-----|-----------------+
      | column selects   |---> rom_pulsegen (address replica, starved delay) -> WLEN, SAEP
      +---+----------+---+                           |     |
          |          |                               |     |
   +------v-----+  +-v-------------------------------v-----v------------------+
   | rom_rowdec |  | rom_core: clamps x17, edge row, column mux x4,           |
   | predecode, |->|   reference lines x6, StrongARM sense amplifiers x5      |
   | WL drivers |  | array 16 x 16 + replica column, 128-row bitline load     |
   +------------+  +-----------------------------------> DOUT[3:0], CAL_CMP --+

A read starts on CLK's rise. The address registers and a toggle-flop replica of them start the
wordline pulse, whose width the trim code sets, and the selected parity's clamps release just
ahead of it. When the pulse ends, the column selects open and the sense amplifiers compare each
data line with its reference line, a copy of one mux path that follows VREF (100 mV below VDD)
until then. DOUT is latched and held until the next read's sense enable. The clamps and data lines
precharge again on CLK's fall.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Port
     - Direction
     - Description
   * - CLK
     - in
     - Read clock. A read starts on the rising edge.
   * - RST_N
     - in
     - Low holds the calibration logic in reset and clears READY at once. A read already started
       finishes, and DOUT holds that word until the first read after the new search. Hold RST_N
       low from power-up until VDD is within 1.08 to 1.32 V, because the search sets the pulse for
       the supply at which it runs.
   * - A[5:0]
     - in
     - Address. A[5:2] is the row and A[1:0] the column within each group of four bitlines.
   * - DOUT[3:0]
     - out
     - Read data, held from one read's sense enable to the next.
   * - READY
     - out
     - High once the pulse width is set. Reads whose CLK rise comes before it are not performed,
       and DOUT holds.
   * - RANGE
     - out
     - High with READY when the search ended on code 0 or 31.
   * - VREF
     - in
     - Data reference, 100 mV below VDD, fed through 1 kohm onto 1 pF inside the macro.
   * - VCAL
     - in
     - Calibration reference, 250 mV below VDD, fed through 1 kohm onto 1 pF inside the macro.
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - Condition
     - Value
     - Note
   * - Supply VDD
     - 1.08 to 1.32 V
     - 1.2 V typical
   * - Temperature
     - -40 to 125 C
     -
   * - Clock
     - 100 MHz, 50% duty
     - every macro bench runs at 100 MHz with CLK from a kit buf_4 fed with a 100 ps edge, and A
       from kit buf_2. tAS and tAH hold for this drive; a slower clock edge needs more hold
   * - Output load
     - 20 fF and one kit inverter
     - on each DOUT, READY and RANGE
   * - Corners run
     - tt, ss_cold, ss_hot, ff_hot, fs_hot
     - tt 1.2 V 27 C; ss_cold 1.08 V -40 C; ss_hot 1.08 V 125 C; ff_hot and fs_hot 1.32 V 125 C

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 28 10 12 12 38

   * - Parameter
     - Symbol
     - Min
     - Max
     - Worst corner and run
   * - Clock period
     - tCYC
     - 10 ns
     -
     - every bench runs at 100 MHz; shorter periods were not run
   * - Clock high
     - tCH
     - 3.75 ns
     -
     - ss_hot at a 10 ns period, `make clock-high`, function image, extracted rom_core: every word
       right at 4.5, 4, 3.875 and 3.75 ns (3.731 ns at the pin) and 28 of 64 wrong at 3.5 ns, where
       the search ended on code 31 with RANGE high. CLK's fall precharges the data lines and resets
       the amplifiers, whose output latches hold DOUT after it, and rom_cal takes each trial on it,
       so the landing moves with the high time (code 28 at 4.5 ns, 24 at 3.75 to 4 ns, 26 at 5 ns).
       Other corners not run
   * - Clock low
     - tCL
     - 5 ns
     -
     - as run; the clamps and data lines precharge while CLK is low
   * - Address setup to CLK rise
     - tAS
     - 0.07 ns
     -
     - `make address-timing` on the netlists of commit ecf2bcb, before the replica stop and the
       logic's clock gate, extracted rom_core, reads of the function image that each toggle all
       six address lines, figures at the pins: right down to 0.069 ns and wrong at -0.032 ns at
       ff_hot (0.1 ns steps), right down to -0.013 ns and wrong at -0.024 ns at ss_hot (20 ps
       steps), with CLK from a kit buf_4 fed with a 100 ps edge and A from kit buf_2. The benches
       themselves change A on CLK's fall, 5 ns ahead
   * - Address hold after CLK rise
     - tAH
     - 0.12 ns
     -
     - same runs: right down to 0.112 ns and wrong at 0.086 ns at ss_hot (20 ps steps), right down
       to 0.102 ns and wrong at 0.040 ns at ff_hot, with the same drive. The row flops and the
       column latches take A on the buffered clock, so the hold covers the clock buffer and grows
       with a slower clock edge: with CLK from a kit buf_2, reads at ss_hot fail at 0.12 ns of hold
       (function image, extracted rom_core, a run outside CI)
   * - Clock to data
     - tCD
     -
     - 4.65 ns
     - ss_hot, the first read after READY in the function bench, extracted rom_core: the data
       amplifiers have not fired during the search and take 0.28 ns longer. The crosstalk sequence's
       worst is 4.59 ns at ss_hot (xt64 bench, 1.951 ns at ff_hot)
   * - Calibration time, RST_N release to READY
     - tCAL
     -
     - 7 cycles (70 ns)
     - every corner, calibration bench, extracted rom_core; two cycles of the reset synchroniser, then
       one trial read a cycle for the five bits, each decided on its own CLK fall


The read and the calibration as they run in the function and calibration benches at tt (extracted
rom_core):

.. image:: read_timing.png

.. image:: calibration_timing.png

Read margins and waveforms
--------------------------

The worst read-1 and read-0 of the margin image at their worst corners (margin bench, extracted
rom_core). The read-1 victim is the line with fifteen 0-cells reading its only 1, whose off cells
leak for the whole pulse; the read-0 is the heaviest line, all sixteen rows 0-cells.

.. image:: read_waves.png

Margins and clock to data at each corner:

.. image:: corners.png

The replica swing landed by calibration at each corner (calibration bench, extracted rom_core) and
the model's swing against trim code:

.. image:: landing.png

The model bench calibrates both ways at each corner: the model with its own search on its swing
table, and the transistors with rom_cal's search through d_cosim in the bench's macro run
(extracted rom_core), after which the margin image is read at the code each side landed on. The
figures below are the model bench's runs in the clean-clone CI run of commit 4fd148a.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model: code, replica swing
     - Transistors: code, replica swing
     - Read-1, model and transistors
     - Read-0, model and transistors
     - Read-1 difference
   * - tt
     - 14, 314.5 mV
     - 16, 322.4 mV
     - 103.9 and 105.8 mV
     - 149.7 and 158.8 mV
     - 1.95 mV
   * - ss_cold
     - 27, 332.5 mV
     - 25, 326.0 mV
     - 109.9 and 113.7 mV
     - 153.9 and 152.0 mV
     - 3.73 mV
   * - ss_hot
     - 25, 313.3 mV
     - 25, 313.6 mV
     - 112.0 and 114.2 mV
     - 153.5 and 156.4 mV
     - 2.23 mV
   * - ff_hot
     - 9, 299.3 mV
     - 11, 306.0 mV
     - 85.2 and 88.1 mV
     - 135.6 and 160.8 mV
     - 2.90 mV
   * - fs_hot
     - 9, 325.5 mV
     - 10, 325.4 mV
     - 98.4 and 100.4 mV
     - 147.6 and 153.3 mV
     - 2.07 mV

The landing gap is held to 2 codes by the project row model_landing and the read-1 difference to
15 mV by model_agreement. The model lands within two codes of the transistors, below them at
tt, ff_hot and fs_hot, on their code at ss_hot and above them at ss_cold. Its block runs use steps of 20 ps or less, and the macro benches a
largest step of 0.1 ns, which draws about 2% less charge from the replica cell in each pulse. At
tt the same macro run at 20 ps landed on the model's code 14 (doc/design_notes.rst, Read model at
its own calibration). The logic bench drives rom_cal from the model's tables.

Results
-------

Every row of the specification and every project row, from the clean-clone CI run of commit
4fd148a. The model, logic and flow rows come from the model, the RTL and the stock flow as the Netlist or model column says.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Where
     - Bench
     - Netlist or model
     - Status
   * - function_typical
     - at most 0
     - 0
     - tt
     - function
     - extracted rom_core
     - met
   * - function
     - at most 0
     - 0
     - all five corners
     - function
     - extracted rom_core
     - met
   * - function_reads
     - at least 64
     - 64
     - all five corners
     - function
     - extracted rom_core
     - met
   * - xt_patterns
     - at most 0
     - 0
     - all five corners
     - xt64
     - extracted rom_core
     - met
   * - xt_reads
     - at least 64
     - 64
     - all five corners
     - xt64
     - extracted rom_core
     - met
   * - xt_patterns_model
     - at most 0
     - 0
     - all five corners
     - model
     - model (block runs at the corner), against one macro search and read on the extracted rom_core
     - met
   * - xt_patterns_model_count
     - at least 10
     - 10
     - all five corners
     - model
     - model (block runs at the corner), against one macro search and read on the extracted rom_core
     - met
   * - xt_patterns_low_vdd
     - at most 0
     - 33
     - tt vdd=0.95
     - xt64
     - extracted rom_core
     - missed (stretch row, gates nothing)
   * - clock_to_data
     - at most 5 ns
     - 1.957 to 4.601 ns
     - all five corners, worst ss_hot
     - xt64
     - extracted rom_core
     - met
   * - victim_droop
     - at most 15 mV
     - 0.68713 to 3.2972 mV
     - all five corners, worst ff_hot; on a victim line with no 0-cell of its own, measured from its level at the wordline's rise; a victim whose other cells are 0-cells droops further by their leakage, which the droop bench does not include
     - droop
     - extracted rom_core
     - met
   * - read1_margin
     - at least 60 mV
     - 88.091 to 114.21 mV
     - all five corners, worst ff_hot
     - margin
     - extracted rom_core
     - met
   * - read0_margin
     - at least 60 mV
     - 151.96 to 160.76 mV
     - all five corners, worst ss_cold
     - margin
     - extracted rom_core
     - met
   * - read1_margin_mismatch
     - at least 60 mV
     - 103.77 to 106.8 mV
     - tt, 20 mismatch samples
     - margin
     - extracted rom_core
     - met
   * - read0_margin_mismatch
     - at least 60 mV
     - 122.54 to 183.79 mV
     - tt, 20 mismatch samples
     - margin
     - extracted rom_core
     - met
   * - calibration_cycles
     - at most 16
     - 7
     - all five corners
     - calibration
     - extracted rom_core
     - met
   * - replica_swing
     - 250 to 400 mV
     - 296.66 to 322.69 mV
     - all five corners, worst ff_hot
     - calibration
     - extracted rom_core
     - met
   * - replica_swing_fast_cold
     - 250 to 400 mV
     - 314.82 mV
     - ff_hot temp=-40
     - calibration
     - extracted rom_core
     - met
   * - supply_current
     - at most 300 uA
     - 275.893 uA
     - tt
     - power
     - extracted rom_core
     - met
   * - model_agreement
     - at most 15 mV
     - 1.9459 to 3.7329 mV
     - all five corners, worst ss_cold
     - model
     - model (block runs at the corner), against one macro search and read on the extracted rom_core
     - met
   * - logic_bench
     - at most 0
     - 0
     - tt
     - logic
     - RTL in Icarus, on the model's swing tables
     - met
   * - logic_reset
     - at most 0
     - 0
     - tt
     - logic
     - RTL in Icarus, on the model's swing tables
     - met
   * - flow_route_drc
     - at most 0
     - 0
     - tt
     - flow
     - stock OpenROAD flow, routed rom_cal
     - met
   * - flow_antenna
     - at most 0
     - 0
     - tt
     - flow
     - stock OpenROAD flow, routed rom_cal
     - met
   * - flow_setup_slow
     - at least 0 ns
     - 0.3472 ns
     - tt
     - flow
     - stock OpenROAD flow, routed rom_cal
     - met
   * - flow_hold_slow
     - at least 0 ns
     - 0.2872 ns
     - tt
     - flow
     - stock OpenROAD flow, routed rom_cal
     - met
   * - flow_setup_fast
     - at least 0 ns
     - 0.3259 ns
     - tt
     - flow
     - stock OpenROAD flow, routed rom_cal
     - met
   * - flow_hold_fast
     - at least 0 ns
     - 0.121 ns
     - tt
     - flow
     - stock OpenROAD flow, routed rom_cal
     - met
   * - flow_derate
     - at least 5 %
     - 5 %
     - tt
     - flow
     - stock OpenROAD flow, routed rom_cal
     - met
   * - xt_patterns_model_typical
     - at most 0
     - 0
     - tt
     - model
     - model (block runs at the corner), against one macro search and read on the extracted rom_core
     - met
   * - read0_margin_typical
     - at least 60 mV
     - 158.848 mV
     - tt
     - margin
     - extracted rom_core
     - met
   * - mux_clamp_gap
     - at least 0 ns
     - 2.2273 to 3.8988 ns
     - all five corners, worst ss_hot
     - function
     - extracted rom_core
     - met
   * - sense_gap
     - at least 100 ps
     - 270.7 to 650.27 ps
     - all five corners, worst ff_hot
     - function
     - extracted rom_core
     - met
   * - dout_held
     - at most 0
     - 0
     - all five corners
     - function
     - extracted rom_core
     - met
   * - replica_stopped
     - at most 0
     - 0
     - all five corners
     - function
     - extracted rom_core
     - met
   * - drift_replica_swing
     - 250 to 400 mV
     - 288.39 to 367.89 mV
     - all five corners, worst fs_hot
     - drift
     - extracted rom_core
     - met
   * - drift_read1_margin
     - at least 60 mV
     - 85.26 to 107.26 mV
     - all five corners, worst ff_hot
     - drift
     - extracted rom_core
     - met
   * - drift_read0_margin
     - at least 60 mV
     - 131.9 to 145.23 mV
     - all five corners, worst fs_hot
     - drift
     - extracted rom_core
     - met
   * - drift_errors
     - at most 0
     - 0
     - all five corners
     - drift
     - extracted rom_core
     - met
   * - clamp_release_before_wordline
     - at least 0 ns
     - 0.31866 to 0.74302 ns
     - all five corners, worst ff_hot
     - ctrl
     - schematic, extracted rom_core as load
     - met
   * - ctrl_selects
     - at most 0
     - 0
     - all five corners
     - ctrl
     - schematic, extracted rom_core as load
     - met
   * - reset_read_words
     - at most 0
     - 0
     - all five corners
     - reset_read
     - extracted rom_core
     - met
   * - reset_read_held
     - at most 0
     - 0
     - all five corners
     - reset_read
     - extracted rom_core
     - met
   * - reset_read_pulse
     - -5 to 5 %
     - -1.091 to 1.0225 %
     - all five corners, worst fs_hot
     - reset_read
     - extracted rom_core
     - met
   * - trim_step
     - at most 60 mV
     - 13.679 to 20 mV
     - all five corners, worst fs_hot
     - pulse_trim
     - schematic
     - met
   * - clamp_release_step
     - -15 to 15 mV
     - 1.6658 to 8.1055 mV
     - all five corners, worst ss_cold
     - droop
     - extracted rom_core
     - met
   * - sa_trip_residual
     - -15 to 15 mV
     - -1.375 to -0.875 mV
     - all five corners, worst ff_hot
     - sa_trip
     - schematic
     - met
   * - sa_memory
     - -2 to 2 mV
     - -0.25 to 0 mV
     - all five corners, worst tt
     - sa_trip
     - schematic
     - met
   * - sa_offset_mismatch
     - -15 to 15 mV
     - -11.786 to 11.711 mV
     - tt, 3 sigma of 20 mismatch samples
     - sa_trip
     - schematic
     - met
   * - sa_offset_mismatch_ff_hot
     - -15 to 15 mV
     - -18.718 to 16.618 mV
     - ff_hot, 3 sigma of 20 mismatch samples
     - sa_trip
     - schematic
     - missed
   * - rowdec_decode
     - at most 0
     - 0
     - all five corners
     - rowdec
     - schematic
     - met
   * - model_landing
     - at most 2
     - 0 to 2
     - all five corners, worst tt
     - model
     - model (block runs at the corner), against one macro search and read on the extracted rom_core
     - met
   * - calibration_in_range
     - at most 0
     - 0
     - all five corners
     - calibration
     - extracted rom_core
     - met
   * - cal_sample_margin
     - at least 300 ps
     - -6.8724 to 2727.3 ps
     - all five corners, worst ss_hot
     - calibration
     - extracted rom_core
     - missed
   * - cal_trim_setup
     - at least 0 ps
     - 5023.7 to 5078.8 ps
     - all five corners, worst fs_hot
     - calibration
     - extracted rom_core
     - met
   * - replica_swing_mismatch
     - 250 to 400 mV
     - 306.13 to 335.2 mV
     - tt, 20 mismatch samples
     - margin
     - extracted rom_core
     - met
   * - supply_with_logic
     - at most 300 uA
     - 275.893 uA
     - tt
     - power
     - extracted rom_core
     - met
   * - supply_block_sum
     - -1 to 1 %
     - 8.24136e-14 %
     - tt
     - power
     - extracted rom_core
     - met
   * - cal_sequences
     - at most 0
     - 0
     - all five corners
     - cal_cosim
     - schematic
     - met

Supply current
--------------

The macro draws 275.9 uA reading the all-0 image at 100 MHz, 1.2 V, 27 C, tt, after calibration,
with every block on transistors and rom_cal on its routed cells with their wire capacitance (power
bench, extracted rom_core). Each block has its own supply in the power bench, and the extracted
rom_core is split over the array, sense and output blocks by the nets of each device
(doc/design_notes.rst, Supply by block). After READY the replica amplifier no longer fires, the
replica clamp is held from the second read, and a clock gate stops the logic's clock ahead of its
clock tree.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Block
     - uA
     - Contents
   * - Array
     - 50.62
     - clamps and dummies, edge row, bitline wires and load
   * - Sense
     - 60.37
     - column mux, data and reference lines with their precharge, five amplifiers, enable gates
   * - Output
     - 0.00
     - DOUT buffers and the CAL_CMP buffer (the image reads 0 on every bit)
   * - Decoder
     - 8.42
     - rom_rowdec
   * - Pulse generator
     - 62.22
     - rom_pulsegen
   * - Control
     - 92.95
     - rom_ctrl, with the clock buffer and the clamp and select drivers
   * - Calibration logic
     - 1.30
     - rom_cal's 97 routed cells and the clock gate ahead of them, stopped after READY
   * - Macro
     - 275.89
     - the sum of the blocks, which equals the total of every source

Run: power bench, tt, extracted rom_core, schematic of the other blocks, in the clean-clone CI run
of commit 4fd148a. The replica path stops once READY is out: from the first read after READY its
amplifier does not fire, and from the second its clamp stays on. That saved 21.8 uA, and the
logic's clock gate another 23.2 uA; with neither, the macro drew 320.8 uA in the same bench.
Before this work the bench ran rom_cal through d_cosim, whose current it leaves out, and gave
294.0 uA, the figure of the CI run of commit e13c897.

DVG2 against a conventional ROM
-------------------------------

The model judges every read of the 16-row array for each of CP0 to CP9, both parities, once as
DVG2 and once as a conventional ROM that releases every bitline on every read, with the same
reference. Each scheme is calibrated on its own. The conventional one takes its release steps,
line shifts and replica step from a release run in which a second rom_ctrl releases the odd
parity together with the even one, and the model's search lands it at its own code
(conventional_land_code). That came out on the DVG2 code at every corner (tt 14, ss_cold 27,
ss_hot 25, ff_hot 9, fs_hot 9). The replica line is released in every calibration read of both
schemes and is shielded from BL15, so its step moved by 2 mV or less. The patterns are
those of "A Full Code-Patterns Coverage High-Speed Embedded ROM Using Dynamic Virtual Guardian
Technique", Section IV-A, scaled from 512 rows to 16. A read counts as wrong when its difference is
inside the sense amplifier's offset (nominal trip point and 3 sigma of ten mismatch copies). The
paper's columns are its Table II at VREF = 1.45 V, measured on its fabricated ROMs. The model's
columns are the worst over the five corners of the model bench runs named in Read margins and
waveforms.

The transistor columns come from `make dvg-compare` (sweeps/timing.toml), which reads the xt_a,
xt_b, droop and margin images on the extracted rom_core at tt and ff_hot, once with the product
rom_ctrl and once with a copy of it that the bench writes into its run folder. In the copy the
parity clamp gates (xpre_e and xpre_o) have their column input tied high, so both parities are
released on every read. Each entry is the pattern victim's read-1 on the pattern's read, the worse
of the two corners, and the wrong words of that read. The netlists under sp/ are those of commit
4425b97.

.. list-table::
   :header-rows: 1

   * - Pattern
     - Aggressor and victim 0-cells
     - Paper, conventional
     - Paper, DVG2
     - Model, conventional: worst read-1, wrong words
     - Model, DVG2: worst read-1, wrong words
     - Transistors, conventional: worst read-1, wrong words
     - Transistors, DVG2: worst read-1, wrong words
   * - CP0
     - 0 and 0
     - pass
     - pass
     - 90.9 mV at ff_hot, 0
     - 93.6 mV at ff_hot, 0
     - 100.2 mV at ff_hot, 0
     - 102.8 mV at ff_hot, 0
   * - CP1
     - 16 and 0
     - fail
     - pass
     - 58.6 mV at ff_hot, 0
     - 92.1 mV at ff_hot, 0
     - 61.0 mV at ff_hot, 0
     - 98.7 mV at ff_hot, 0
   * - CP2
     - 16 and 8
     - pass
     - pass
     - 57.1 mV at ff_hot, 0
     - 88.2 mV at ff_hot, 0
     - 56.4 mV at ff_hot, 0
     - 91.5 mV at ff_hot, 0
   * - CP3
     - 16 and 15
     - pass
     - pass
     - 56.0 mV at ff_hot, 0
     - 85.3 mV at ff_hot, 0
     - 53.5 mV at ff_hot, 0
     - 86.3 mV at ff_hot, 0
   * - CP4
     - 8 and 0
     - fail
     - pass
     - 54.8 mV at ff_hot, 0
     - 89.5 mV at ff_hot, 0
     - 95.7 mV at ff_hot, 0
     - 99.1 mV at ff_hot, 0
   * - CP5
     - 8 and 8
     - pass
     - pass
     - 53.6 mV at ff_hot, 0
     - 88.1 mV at ff_hot, 0
     - 71.4 mV at ff_hot, 0
     - 91.7 mV at ff_hot, 0
   * - CP6
     - 8 and 15
     - pass
     - pass
     - 52.7 mV at ff_hot, 0
     - 85.2 mV at ff_hot, 0
     - 68.4 mV at ff_hot, 0
     - 86.5 mV at ff_hot, 0
   * - CP7
     - 1 and 0
     - fail
     - pass
     - 50.6 mV at ff_hot, 0
     - 92.0 mV at ff_hot, 0
     - 93.6 mV at ff_hot, 0
     - 98.2 mV at ff_hot, 0
   * - CP8
     - 1 and 8
     - fail
     - pass
     - 49.8 mV at ff_hot, 0
     - 88.1 mV at ff_hot, 0
     - 69.4 mV at ff_hot, 0
     - 90.8 mV at ff_hot, 0
   * - CP9
     - 1 and 15
     - not legible
     - pass
     - 49.1 mV at ff_hot, 0
     - 85.1 mV at ff_hot, 0
     - 66.8 mV at ff_hot, 0
     - 85.6 mV at ff_hot, 0

In this 16-row array no conventional read goes wrong in the model, because the offset is small
against what is left, but the conventional worst read-1 margin falls to 49.1 mV (CP9 at ff_hot), under the 60 mV
that the specification asks, in every pattern with aggressors. DVG2 keeps at least 85.1 mV. The
paper's conventional ROM failed CP1, CP4, CP7 and CP8 at this reference. In the model the lightest
aggressors (CP7 to CP9) give the weakest conventional reads and CP4 to CP6 follow, because a light
aggressor swings furthest.

The transistors agree that no word goes wrong in either scheme, and that only the conventional
read drops under 60 mV: 53.5 mV (CP3) and 56.4 mV (CP2) at ff_hot, where DVG2 keeps 85.6 mV or
more. They rank the patterns by another term, though. In a conventional read the lines next to
the victim float too, and a neighbour with a 0-cell on the read row pulls the victim down through
the whole adjacent coupling. The xt images were drawn for DVG2, where those neighbours stay
clamped, so what they hold is not part of the pattern. At ff_hot CP4 and CP7, whose neighbours
read 1 on the read row, lose 3 to 5 mV against DVG2, the other patterns with one conducting neighbour
lose 18 to 21 mV, and CP1 to CP3, between two columns of 0-cells, lose 33 to 38 mV. The pattern's own aggressors two pitches away couple through the second-neighbour
capacitance, which the VSS shields cut about tenfold. Every image at both corners:

.. list-table::
   :header-rows: 1

   * - Image
     - Scheme
     - Victim droop, tt and ff_hot
     - Worst read-1, tt and ff_hot
     - Worst read-0, tt and ff_hot
     - Wrong words, both corners
   * - xt_a
     - DVG2
     -
     - 104.9, 86.3 mV
     - 151.5, 158.7 mV
     - 0 of 64
   * - xt_a
     - conventional
     -
     - 67.3, 53.5 mV
     - 168.8, 175.3 mV
     - 0 of 64
   * - xt_b
     - DVG2
     -
     - 103.7, 85.6 mV
     - 154.1, 159.2 mV
     - 0 of 64
   * - xt_b
     - conventional
     -
     - 83.0, 66.8 mV
     - 164.5, 174.8 mV
     - 0 of 64
   * - droop
     - DVG2
     - 1.7, 3.3 mV
     - 103.4, 98.6 mV
     -
     - 0 of 2
   * - droop
     - conventional
     - 42.5, 41.7 mV
     - 66.7, 59.8 mV
     -
     - 0 of 2
   * - margin
     - DVG2
     -
     - 105.8, 88.1 mV
     - 158.8, 160.8 mV
     - 0 of 2
   * - margin
     - conventional
     -
     - 68.5, 55.2 mV
     - 189.3, 193.1 mV
     - 0 of 2

The droop victim, bitline 6 with no 0-cell of its own between two conducting neighbours, falls
42.5 mV below its level at the wordline's rise in the conventional read against 1.7 mV with DVG2
at tt, where the specification allows 15 mV. A victim whose other cells are 0-cells droops further
by their leakage, which the droop image does not include. The read-0 margins grow in the conventional read because the neighbours that discharge pull
a read-0 line further down.

Layout
------

rom_core holds the seventeen clamps, the edge row, the column mux, the six reference lines, the
five sense amplifiers and the output buffers. VSS strips in Metal3, 0.4 um wide, lie over every
gap between bitline tracks in the edge row and along the bitlines down to the mux, where no other
Metal3 runs, and cut a bitline's coupling to its second neighbour about tenfold (field solve of the
edge row). It is drawn by layout/rom_core.py, passes DRC and LVS in its own configuration
(signoff/rom_core.toml) and is extracted with capacitance only for every macro bench.

.. image:: rom_core.png

Stability and start-up
----------------------

The macro holds no feedback amplifier and no self-biased block, so no stability or start-up row
applies. The sense amplifiers are StrongARM latches, regenerative comparators that are reset on
every clock and have no closed loop to compensate. The pulse generator's starve devices take their
gates from VDD and the trim legs from kit inverters, so no bias loop can settle in a wrong state.
VREF and VCAL come from outside the macro. The only state at start-up is the calibration logic's,
and its reset test and the reset_read bench cover it.

Known limits
------------

- The search settles its closest trial only 6.9 ps after the logic clock's fall at ss_hot and
  153 ps ahead of it at ss_cold, against the 300 ps that cal_sample_margin asks (calibration
  bench, extracted rom_core). A late decision costs at most that trial's bit, about one code.
- The first read after READY is the slowest, 4.65 ns from the CLK pin's rise to DOUT at ss_hot
  (function bench), because the data amplifiers do not fire during the search.
- The sense amplifier's mismatch spread at ff_hot is -18.7 to 16.6 mV (3 sigma of 20 samples,
  sa_trip), against +-15 mV. At tt it is -11.8 to 11.7 mV.
- The model lands up to 2 codes from the transistors' search (tt 14 against 16, ss_cold 27
  against 25, ss_hot 25 against 25, ff_hot 9 against 11, fs_hot 9 against 10; model bench,
  extracted rom_core for the transistors), so model_landing holds at its limit at tt, ff_hot and
  ss_cold. Most of the gap is the macro benches' 0.1 ns largest step, which draws about 2% less
  charge from the replica cell than the block runs' finer steps. At tt the macro run at 20 ps
  landed on the model's code. The model's read-0 margin of the margin image is within 3 to 9 mV
  of the transistors' at tt, fs_hot and the slow corners and 25 mV below at ff_hot, each side at
  its own code.
- Under drift the replica swing stays inside 250 to 400 mV at every corner, but not 40 mV inside
  both ends at ff_hot (288.4 mV) and fs_hot (367.9 mV) (drift bench, extracted rom_core).
- Drift and mismatch together leave the window at fs_hot. On sample 6 of the landing bench's tt
  mismatch run, the code landed at 1.08 V and -40 C and read at 1.32 V and 125 C gives a replica
  swing of 405.3 mV against 400 mV (404.3 mV landed at 125 C and read at -40 C, and 410.4 mV at
  the CI solver settings), and at ff_hot sample 2 falls to 268.1 mV (`make drift-mismatch` on the netlists of commit ecf2bcb,
  extracted rom_core). The read margins hold (read-1 at least 84.6 mV, read-0 at least 116.3 mV)
  and no word was wrong. Only the samples with the highest and the lowest tt landing were run, and
  they do not bound the drift.
- The field solve of the edge row gives about half of Magic's ground term and two thirds of its
  neighbour coupling, which is not traced yet. rom_wires keeps Magic's figures, the heavier ones.
- Address setup and hold were run at ss_hot and ff_hot only, in 20 ps steps at ss_hot and 0.1 ns
  steps at ff_hot (`make address-timing`).
- The supply current is simulated at tt only. The control block, with its parity clamp drivers, and
  the pulse generator take 155 uA of the 275.9 uA, and the 250 uA that the design aimed at is not
  reached.
- The stretch row at 0.95 V reads 33 of 64 words wrong (xt64 at tt).

Open items
----------

signoff/pending lists every open item with its reason. At the run named above it holds:

- rom256:spec:cal_sample_margin and rom256:spec:sa_offset_mismatch_ff_hot: the two rows above that
  are missed, each after the attempts in doc/design_notes.rst.
- drift_landing_margin: the drifted replica swing keeps 250 to 400 mV but not 40 mV inside both
  ends at ff_hot and fs_hot, and with the tt landing's extreme mismatch samples fs_hot reaches
  405.3 mV.
- ci_time: `bash .ci/run` took 82 minutes and 610 CPU minutes on 8 cores of a machine about twice
  as slow as the one of earlier runs, against an aim of 30 minutes and about 200 CPU minutes.
- wire_cap_agreement: the field solve and Magic disagree on the ground and neighbour terms.
- xt_patterns_low_vdd: the stretch row reads 33 words wrong at 0.95 V.
