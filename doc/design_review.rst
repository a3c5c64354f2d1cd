Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation, against the
specification's limits. Each finding below is a failing case worked through the plan, the fix that
went into the architecture, and what now covers it. A second reading of the plan added the cases
D1 and D2 at the end. Where a row names a bench, its figures are in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At SAE the StrongARM tail pulls its common source down by about 0.6 V. Through the input
       pair's gate capacitance this kicks an isolated 12 fF data line down by 110 to 190 mV while
       VREF, on 1 pF, moves about 10 mV. A read of 1 is then misread and calibration lands low.
     - serious
     - Each sense amplifier compares its data line with a reference line (rom_refline) that is a
       copy of one mux path and data line, following VREF or VCAL until SAE and isolated on the
       same edge. The amplifier fires about 0.2 ns after SAE, once both lines float, so the kick
       and the switch injection meet equal capacitance.
     - benches/sa_trip.sp, the trip point with a real data line on INP and a reference line on
       INN, at every corner (project row sa_trip_residual); rows function, xt_patterns and
       replica_swing.
   * - R2
     - Bitline precharge returning in the same event as the mux opening lifts the data line of a
       read-0 by about 130 mV under a deciding amplifier (worst at fs_hot).
     - serious
     - Clamps and data-line precharge return only at CLK fall, after every mux and reference gate
       has opened on SAE and DOUT is latched. CLK stays high at least the clock-to-data time.
     - function bench figure mux_to_clamp_ns at every corner, held positive by the project row
       mux_clamp_gap; rows function and xt_patterns.
   * - R3
     - Two macros, each with its own calibration logic through d_cosim and Icarus, in one deck.
       The second Icarus engine in one ngspice process stops with the VVP reuse error, so the
       crosstalk bench prints nothing.
     - serious
     - xt64 is a command bench (rom256.simulate) that runs one ngspice process for each crosstalk
       image. Every deck holds exactly one d_cosim device.
     - rows xt_patterns, xt_reads and clock_to_data.
   * - R4
     - rom_blload as seven separate off devices per 0-cell gives 1,900 to 2,800 devices, about
       40 minutes of CI.
     - moderate
     - One kit sg13_lv_nmos per column with m = 7 x zeros and one cell's drain area and perimeter,
       none for a column with no 0-cell.
     - benches/blload_check.sp against 112 repeated cells (run once, recorded in the design
       notes); CPU per cycle and CI time in the README.
   * - R5
     - The kit's sf corner is a half skew, so sf_hot is not the slowest cell, and no row held
       slow-hot or the shortest pulse at fast-cold.
     - moderate
     - ss_hot is one of the five corners, and replica_swing_fast_cold holds ff at 1.32 V and
       -40 C.
     - every row at ss_hot; row replica_swing_fast_cold.
   * - R6
     - A released 10 um clamp couples its channel charge and overlap onto the floating line. Droop
       measured from VDD then comes out negative, and the replica swing is misread.
     - moderate
     - Droop and swing are measured from the line's level when its wordline starts to rise. A
       1.5 um dummy PMOS on the bitline, driven in antiphase, takes back most of the charge.
     - droop bench figure release_step_mv at every corner, held within 15 mV by the project row
       clamp_release_step; rows victim_droop and replica_swing. benches/prechg_step.sp
       characterises the clamp alone.
   * - R7
     - If every trial overshoots, or none does, the search ends on code 0 or 31 and the swing is
       bounded on one side only, with no sign of it.
     - moderate
     - RANGE rises with READY when the search ends on a rail code. The calibration bench prints
       the landed code and RANGE.
     - calibration bench (land_code, range_flag); benches/cal_cosim.sp runs a saturating search
       through d_cosim. The self-checking logic bench is not built yet (pending).
   * - R8
     - clock_to_data is timed on DOUT edges, so a timed read whose bits equal the previous word's
       moves no output and goes untimed.
     - moderate
     - Every timed read of the crosstalk sequence follows the read whose word is nearest its
       complement, and the measurement fails if a timed read toggles no bit.
     - tests/test_schedule.py and tests/test_measure.py; xt64 clock_to_data.
   * - R9
     - The replica's clamp and pass gate followed no stated control, so calibration at the other
       parity lands on code 31. The RST_N release was not synchronised for logic that uses both
       clock edges.
     - moderate
     - The replica has its own clamp control PRE_R_N and its pass gate follows YS, both on every
       read. rom_cal synchronises the RST_N release with two flops.
     - calibration bench, whose calibration reads alternate A0; benches/cal_cosim.sp (reset in
       mid-search). The logic reset test is not built yet (pending).
   * - D1
     - Every bench calibrates at the corner where it reads, so supply and temperature drift after
       start-up are never tested. A pulse that tracks the cell as C VDD / I gives a swing
       proportional to VDD: calibrated at 1.32 V to 275 mV, read at 1.08 V, the swing is 225 mV
       and read-0 margin about 69 mV before any temperature mistracking.
     - serious
     - The pulse delay is starved by devices of the cell's W/L so that it tracks the cell current,
       at 0.7 um, over twice the cell's length, so that it also tracks it over temperature, and a
       wide detecting PMOS keeps the supply out of the pulse's end (the first cut's pulse gave 24%
       more swing from 1.08 V, 125 C to 1.32 V, -40 C). The landing sits in the middle of the
       window (VCAL 245 mV below VDD on the extracted core), so drift has room on both sides.
     - command bench drift (rom256.drift) at every corner: calibrated at each of the four supply
       and temperature extremes and read at the opposite one with the code held by tie cells,
       rows drift_replica_swing, drift_read1_margin, drift_read0_margin and drift_errors.
       tests/test_measure.py and tests/test_generate.py cover its figures and its held top.
   * - D2
     - Crosstalk and clock-to-data never run on the extracted core, and droop is split between
       the schematic macro and a core-alone bench, so a layout coupling adds to the budgeted
       wire droop unseen.
     - moderate
     - Once rom_core is drawn, xt64 and droop run with its extracted netlist together with
       rom_array, rom_blload and rom_wires, and the core's own bench carries the same array load.
     - rom_core has its layout key in signoff/rom256.toml, so every macro bench runs on its
       extracted netlist, and signoff/rom_core.toml runs core_droop with the same array load.

Review of the first cut
-----------------------

The first cut was reviewed against the specification after its first whole run. These are its
findings and where they stand. The sense timing and calibration changes were then given to a
helper that had no part in them, whose findings follow in the next section.

.. list-table::
   :header-rows: 1
   :widths: 5 30 28 28

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - F1
     - replica_swing was read at SAE, on the slope where the data line shares charge back, not as
       the line's whole fall.
     - The figure is the replica bitline's fall from its level at the wordline's rise to its
       lowest point before the later of SAE and the wordline's fall. The level at SAE and the
       fall up to the clamp's return are printed beside it.
     - calibration bench (rows replica_swing, replica_swing_fast_cold, replica_swing_mismatch),
       drift bench (drift_replica_swing), measure unit tests.
   * - F2
     - The tail fired 0.2 ns after SAE while SAE itself closed the pass gates, a delay race.
     - The selects close on WLEN's fall, and rom_ctrl raises SAE only when every select line reads
       off (each NMOS gate low, each PMOS gate high). The amplifier's own delay was removed.
     - function bench row sense_gap (last pass gate off to first tail firing, at least 100 ps,
       extracted core); ctrl bench cycle 7, where SAEP comes before WLEN's fall and SAE must wait.
   * - F3
     - Clamp, dummy and select lines had no wire load, and the clamp dummy was balanced without it.
     - The lines are drawn in rom_core and extracted, and rom_wires holds only the bitline and
       wordline figures written from the extracted edge row by `make wires`.
     - droop bench row clamp_release_step on the extracted core; ctrl bench on rom_core.
   * - F4
     - The landing sat near the top of the 250 to 400 mV window.
     - VCAL moved to 245 mV below VDD and the pulse generator's trim load was rescaled for the
       extracted replica line.
     - calibration and drift rows at every corner and the 20-sample mismatch run.
   * - F5
     - The worst read-1 margin (70.1 mV at ff_hot) and clock_to_data (4.0 ns at ss_hot) had no
       breakdown into their terms.
     - The margin bench prints both breakdowns at every corner (read1_* and access_* figures).
     - margin bench; the figures are in the design notes.

Review of the sense timing and calibration
------------------------------------------

The new sense timing, the address replica and the calibration landing were given, with the
specification and the plan, to a helper that had no part in them, with the cases ss_hot and
ff_hot on the extracted core, both drift diagonals and a reset during a read. Every read in its
runs was correct, and every sense-gap and margin row held. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 28 28

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Drift at fs_hot, calibrated at 1.08 V and 125 C and read at 1.32 V and -40 C, swings
       391.8 mV, 8 mV inside the 400 mV end, and ff_hot reaches down to 284.3 mV. The 40 mV aim
       is missed at both, and the fs_hot spread (79 mV) is wider than the 70 mV it allows.
     - Not fixed. The pulse generator's tracking at fs and ff must improve before VCAL is
       centred again (signoff/pending, drift_landing_margin).
     - drift bench rows at every corner (250 to 400 mV); the 40 mV aim is only in the pending
       list.
   * - R2
     - A reset during the sense window (ss_hot, RST_N 3.41 ns after CLK) left a word on DOUT that
       was neither the old nor the new one, held through the new search. READY cleared at once
       and cut SAED in mid-regeneration.
     - rom_ctrl samples READY on CLK's rise into READ_EN, which gates the data amplifiers, so a
       read under way finishes.
     - bench reset_read at every corner, rows reset_read_words and reset_read_held.
   * - R3
     - The same reset stretched the read's wordline pulse by 32% (ss_hot, RST_N 1.5 ns into the
       read), and in one case held WLEN at mid-rail for 0.4 ns, because TRIM changed while X was
       high. rom_cal's comment said the opposite.
     - rom_pulsegen latches TRIM while CLK is low only, and the comment in rom_cal was corrected.
     - bench reset_read, row reset_read_pulse (within 5% of the read before).
   * - R4
     - READY's rise after calibration overlapped SAE's fall by about 70 ps at ff_hot (SAED bumped
       to 53 mV).
     - Fixed with R2, because READ_EN changes only at CLK's rise, while SAE is low.
     - function bench row dout_held and the reads that follow READY in every macro bench.
   * - R5
     - sense_gap read only three of the five tails and took each select's first crossing, so a
       blink could stand in for the real closing. No live error (611 and 258 ps recomputed).
     - All five tails, and each select's last crossing in the cycle.
     - function bench row sense_gap; tests/test_measure.py (a blink before the closing).
   * - R6
     - Stale documents: the sense gap at ff_hot (295 ps against 258 ps now), the drift range, the
       README's block table and VCAL in finding D1.
     - Updated with this review's runs.
     - none (documents)

Review of the model, the logic benches and the clock gate
---------------------------------------------------------

The read model, the logic testbench and reset test, and the clock gate that rom_cal gained for its
supply current were given, with the specification and the plan, to a helper that had no part in
them. It ran both Icarus benches, a differential bench of the gated RTL against the ungated one
(5 seeds of 400 random RST_N pulses, no output mismatch), four hand-made clock-gate slips, the
cal_cosim deck through d_cosim, the tt load run in ngspice with two lines driven, and the model's
functions on the five corners' parameters. It read the flow reports and found no flow fault. Its
findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 28 28

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - M1
     - The load run drives every bitline at once, so no coupling capacitor carries current and
       each line's capacitance lacked its couplings (line 6 at tt: 42.4 fF as run, 53.4 fF with
       two lines driven). The model divided by C_BL alone where the DVG paper's equations (1) and
       (2) divide by C_BL + Cc[n-1] + Cc[n], and it read the couplings of rom_wires only, missing
       the extracted core's own. The conventional-ROM failures came from this error.
     - Each line's capacitance is the load run's figure plus every coupling of rom_wires and of
       the extracted rom_core, and the replica line joins the crosstalk solve as a line that falls
       in every read.
     - tests/test_model.py (couplings join the capacitance); model bench at every corner.
   * - M2
     - The data-line fall took the whole switch lag off the common fall. Charge sharing leaves
       C_BL / C_total of it on the data line and puts C_DL / C_total on the bitline (tt replica at
       code 11: DLR 16.7 mV short).
     - data_fall and bitline_fall in rom256/model.py.
     - tests/test_model.py (read-0 against the worked answer).
   * - M3
     - The comparator used the mean trip point of ten mismatch copies, 4.5 to 6.3 mV above the
       nominal amplifier that the macro has, and the logic bench's one-copy tables used another
       mean.
     - The mean is the nominal amplifier's, from its own run, and the copies give only sigma.
     - model and logic benches.
   * - M4
     - The read-1 agreement came from two errors that cancelled. The model put the reference line
       at VREF and the data line at its bitline's release step, where the macro read has REF 11 to
       13 mV above VREF and DL 10 to 20 mV above the model.
     - The release run reads the quiet data lines and the reference lines when the sense amplifiers fire, and
       the model carries both shifts, and the VCAL line's for the comparator.
     - model bench row model_agreement.
   * - M5
     - The recorded model figures came from an earlier sense sweep, and model.patterns counted
       the patterns listed, not those judged.
     - The five corners rerun in CI, and patterns counts the patterns with a judged read-1.
     - model bench row xt_patterns_model_count.
   * - L1
     - Both logic benches passed a latch open while CLK is high and a gate with no latch. With no
       latch, TRIM and READY changed at a CLK rise, where rom_pulsegen and rom_ctrl sample them.
     - Both benches fail on any change of TRIM, READY or RANGE while CLK and RST_N are high.
     - tests/test_logic.py (each slip on a copy).
   * - L2
     - The reset test gave RST_N a falling edge at time 0, which d_cosim never does, and never
       checked that READY rises again after each release (a gate locked shut passed it).
     - The reset test runs both starts side by side, samples every output change and edge, and
       fails unless READY rises once after each release. With no edge the outputs are unknown
       until the first CLK rise (5 ns), before any read.
     - logic bench rows logic_bench and logic_reset.
   * - L3
     - The planted logic fault no longer applied without fuzz after the clock gate.
     - Regenerated against the gated RTL.
     - the fault inverted_cal_cmp in signoff/rom256.toml.

Review of the release
---------------------

The signed-off release was read as netlists, benches, waveforms and one clean-clone CI run by a
reader with no part in it. Its findings on the bitline load, the release step, the sense
amplifier's memory, the supply current and the model's comparison are fixed, and the CI cost is cut
but stands above its aim.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Magic couples only facing edges, so rom_wires had no coupling from a bitline to its second
       neighbour and the droop row judged the clamp term alone. With that coupling in, the droop
       bench gave 5.1 to 11.7 mV over the five corners and the read-1 margin at ff_hot fell from
       92.0 to 87.7 mV.
     - serious
     - A 2-D field solve of the drawn edge row (rom256/fieldsolve.py, the kit's typical stack)
       writes the second neighbours into rom_wires by `make wires`. VSS strips in Metal3, 0.4 um
       wide, are drawn over every track gap of the edge row and along the bitlines through
       rom_core, which cuts the solved Cc2 about tenfold. The trim unit of rom_pulsegen grew from
       2.06 to 2.47 um for the heavier lines, so every corner lands on its old code.
     - tests/test_fieldsolve.py and tests/test_wires.py; rows victim_droop, core_victim_droop,
       read1_margin, xt_patterns, xt_patterns_model and replica_swing with the solved coupling;
       the runs in the design notes (Second-neighbour coupling, Bitline shields).
   * - G2
     - rom_sa's trip point depends on its last decision, by 4.75 mV at tt and 12.75 mV at ff_hot
       when read after a 0 and after a 1 on the extracted line wiring.
     - serious
     - The cause is the NAND output latch, whose held output couples back onto the latch node that
       must fall; a drain reset left the memory at 5.25 mV. The output latch is two nor2b cells
       with the latch nodes on their inverted inputs. The reference lines now carry their data
       lines' wiring, which the amplifier's 0.4 V kick at firing had turned into a 3 to 5 mV
       offset and a 20 mV one on the replica.
     - rows sa_memory (every corner), sa_trip_residual, sa_offset_mismatch (tt) and
       sa_offset_mismatch_ff_hot, each trip read after a 0 and after a 1; the model's sense run
       two-sided; design notes (Sense amplifier memory, Sample margin of the search and the
       reference lines' load). sa_offset_mismatch_ff_hot stays open in signoff/pending.
   * - G3
     - The supply row leaves out the logic, which comes from the flow's estimate, and no run splits
       the current by block.
     - serious
     - The power bench gives every block its own supply, splits the extracted rom_core by the
       nets of each device, and runs rom_cal on its routed cells with the SPEF's wire load. The
       replica path stops after READY (its amplifier from the first read, its clamp from the
       second), and a kit clock gate stops the logic's clock ahead of its clock tree once READY is
       out. The macro went from 320.8 uA (logic on its cells, nothing stopped) to 299.1 uA with
       the replica stopped and 275.9 uA with the logic's clock gated, at tt with the logic in.
     - rows supply_current and supply_with_logic (the same figure, logic in), supply_block_sum and
       replica_stopped; tests/test_power.py, tests/test_cells.py and tests/test_generate.py;
       design notes (Supply by block, Logic clock stopped after READY). The aim of 250 uA is not
       met: the control block, with its parity clamp drivers, and the pulse generator take 155 uA.
   * - G4
     - clamp_release_step held by 0.71 mV at ss_hot, and a looser charge tolerance moved it 4 mV.
     - moderate
     - The clamp dummy grew from 1.5 to 2.1 um. `make convergence` runs the droop bench at ss_hot
       and ss_cold with reltol 1e-4, chgtol 1e-15 and a 20 ps largest step beside the CI
       settings.
     - row clamp_release_step; the convergence run in the design notes (Clamp dummy width).
   * - G5
     - The model's agreement run reads the transistors at the model's own landed code, read-0 is
       never compared, and no transistor run backs the conventional column.
     - moderate
     - The model bench's macro run calibrates the transistors with their own search and reads the
       margin image at their code, and prints both codes, swings and read-0 margins. The cause of
       the 4 to 7 code gap was the model's release run, a single read from the operating point,
       where no amplifier had fired: after a decision the input pair loads its data line with 8
       to 14 fF more. The release run now measures a second read, and the replica takes its own
       line shift. The model lands within 2 codes at every corner. The conventional scheme takes
       its own release run and landing, and `make dvg-compare` reads the xt, droop and margin
       images at tt and ff_hot with a bench-only copy of rom_ctrl that releases both parities.
     - rows model_agreement (each side at its own code) and model_landing; tests/test_model.py and
       tests/test_model_bench.py; design notes (Read model at its own calibration, DVG2 against a
       conventional read); the datasheet's conventional columns.
   * - G6
     - Minor: the CLK high time was stated, not run; the clamp release was judged against a fixed
       0.8 ns; the ctrl bench's VCAL sat 290 mV below VDD; drift and mismatch were never combined;
       address hold was run at 5 ns only.
     - minor
     - The ctrl bench carries rom_pulsegen and rom_rowdec with the array's load and judges the
       release against each cycle's wordline reaching 0.1 V, with VCAL 0.25 V below VDD.
       `make clock-high` steps the high time down at ss_hot, `make address-timing` finds the
       setup and hold at ss_hot and ff_hot, and `make drift-mismatch` runs the fs_hot and ff_hot
       drift cases on the tt landing's extreme mismatch samples.
     - row clamp_release_before_wordline; the README's CLK and address text and the datasheet's
       timing table; design notes (Clamp release against the wordline's own rise, DVG2 against a
       conventional read). Drift with mismatch reaches 405.3 mV at fs_hot, over the 400 mV end
       (signoff/pending, drift_landing_margin).
   * - CI
     - One clean-clone CI run took 55 to 64 minutes and 405 to 461 CPU minutes on 8 cores, against
       an aim of 30 minutes and about 200 CPU minutes, and every macro run spent 12 cycles in the
       search.
     - serious
     - rom_cal decides each trial on the fall of its own read, so the search takes 7 cycles.
       `make cpu` reads every run's own CPU time. The 20 mismatch samples of
       replica_swing_mismatch run on the shorter landing bench, and inverted_cal_cmp is caught by
       cal_sequences instead of the logic bench. cal_sample_margin, the new row on the search's
       timing, misses at ss_hot and ss_cold.
     - rows calibration_cycles, cal_sample_margin, cal_trim_setup, cal_sequences, logic_bench,
       flow_setup_slow and flow_setup_fast; `make cpu` and the README's Simulation time; design
       notes (One trial a cycle, CI cost). ci_time and cal_sample_margin stay open in
       signoff/pending. The clean-clone run of commit 4425b97, with the power bench on transistors
       throughout and the model bench's own search, took 70 minutes and 449 CPU minutes.
   * - G7
     - The documents overstated victim droop, address hold and automatic calibration.
     - minor
     - Droop rows name their victim; hold names its clock drive; RST_N stays low until VDD is in range.
     - README and datasheet port, timing and results rows.
   * - G8
     - CI of 07a0416 ran past 7200 s on a machine twice as slow.
     - serious
     - Shared runs, landing bench out of CI, faults tried at tt, parallel model read.
     - Design notes, CI time on a slower machine; README, Simulation time.
