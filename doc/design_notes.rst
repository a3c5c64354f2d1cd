Design notes
============

Each entry is a failure met while building the macro, with its cause and the fix. Figures name
the bench and corner that gave them, and all are from schematic netlists with the wire estimates
of rom_wires.

Clamp release step
------------------

A 10 um clamp (rom_prechg) released from a floating, all-0 bitline lifted it by 155 mV at tt
(benches/prechg_step.sp, no dummy). The clamp's channel charge splits onto the line when it turns
off, which is far more than the overlap estimate of the budget. We added a dummy PMOS on the bitline,
source and drain tied together, whose gate (PRE) falls as the clamp's rises, so its channel takes
the charge back. A 5 um dummy overshot to -70 mV and 3 um left -5.6 mV at tt.

In the whole macro the 3 um dummy overshot badly. The first margin run at tt gave a read-1 margin
of 57 mV against 60, and a probe of the run showed the light bitline 6 falling 47 mV at release
and the heavy ones 25 mV. In rom_ctrl the clamp line is driven by an inv_16 into eight clamps and
the dummy line (PRE) is taken from the clamp line through an inv_8, so the clamps turn off on a
slow edge that sends most of their charge to VDD, and the dummies turn on afterwards on a fast one.
Trial widths in the margin bench at tt gave a release step on bitline 6 of +58 mV with no dummy,
+22 mV at 1 um, +4.5 mV at 1.5 um and -12 mV at 2 um. We took 1.5 um. The droop bench now prints
the victim's level above VDD at the wordline's rise (release_step_mv): -1.4 to +12.3 mV over the
five corners, and read-1 margin rose to 70 mV (ff_hot) to 110 mV (ss_cold).

The block bench benches/prechg_step.sp, which drives one parity line through rom_ctrl, still
shows +14 to +41 mV, because its lines have neither the mux and data line nor the neighbour
coupling of the array. The project row clamp_release_step is therefore judged in the macro's
droop bench, and the block bench only characterises the clamp's droop with a conducting cell
(10 mV at tt, 12 mV at fs_hot).

CPU cost of the kit's MOS model
-------------------------------

The first macro run (droop bench at tt) took 364 s for 20.5 cycles, 17.7 s a cycle, with about
700 time steps a cycle. ngspice lowers the truncation tolerance trtol from 7 to 1 whenever a deck
holds XSPICE devices, and the d_cosim bridges are such devices. With `xtrtol=7` and reltol 1e-3
(gear) the same run took 103 s, and its figures moved by at most 0.5 mV (victim droop 4.9 mV
against 5.4 mV with the tight settings, calibration cycles and read errors equal). Trapezoidal
integration at the same tolerance was faster still (78 s) but moved the droop by 1.4 mV, so the
macro benches use gear, reltol 1e-3 and xtrtol 7.

At ss_cold every macro bench took about 3.5 times the CPU of the other corners (margin bench
327 s against 103 to 121 s), and the first whole run stopped the crosstalk bench there on its
12-minute limit for each image. ngspice's statistics for 60 ns of the droop bench showed the same
4,800 Newton iterations at tt and ss_cold, but 79 s of matrix factoring at ss_cold against 1.8 s
at tt: the cold off-currents are so small that the default sparse solver pivots badly. With KLU
the ss_cold run took 26 s against 118 s, and tt 28 s against 31 s, with the same iteration
counts, so every bench now runs with `klu`. The crosstalk images also run side by side, with
40 minutes each, and the function bench has 60 minutes.

A first timing test with 1,000 idle PSP devices took 45 ms for each time step, about 45 us a
device, so a budget of 5 s of CPU for a 10 ns cycle covers only about 110 time steps.
The benches therefore use a 0.1 ns largest step, save only the nodes that they measure, and the
bitline load of rows 16 to 127 is one device a column (rom_blload). benches/blload_check.sp shows
that the one-device load equals 112 repeated cells within 0.01% in capacitance (12.18 fF) and in
leakage (2.17 nA at tt, 1.44 uA at ff_hot).

Sense amplifier kick and the mux opening
----------------------------------------

In the first rom_sa the latch fired straight from SAE, while rom_ctrl opened the mux and
reference gates one gate later. The tail's kick then landed while the data line was still tied to
its 50 fF bitline and the reference line to the 1 pF VREF node, so it was not common-mode, and
benches/sa_trip.sp showed about 45 mV of error. rom_sa now delays its own firing by about 0.2 ns
behind SAE, so both lines float when it fires. The trip point is then -3 to +1 mV over the corners.
The margin is thin at ss_cold, where YSB reaches 0.8 V 262 ps after SAE and the tail reaches
0.5 V 13 ps later. Opening the gates from the wordline enable's fall instead would restore the
margin and let the amplifier fire sooner.

The kick is larger than the review's 110 to 190 mV: an input pair sized for offset has about
10 fF of gate against a 13 fF line, and both lines fall to about 0.57 V, so the pair decides near
its threshold. With the sense latch's internal nodes on the top input of the output NAND latch,
the load followed the held output and gave about 24 mV of hysteresis, which moving them to the
bottom input removed.

Sense amplifier offset
----------------------

A 10-sample mismatch run of benches/sa_trip.sp at tt gave a trip spread of -11 to +17 mV
(sigma 7.9 mV, 3 sigma about 24 mV) against the 15 mV budget. With mismatch in the input pair
alone sigma is 4.3 mV, and in the four latch devices alone 5.3 mV, so the latch dominates because
the pair works near threshold after the kick. Attempt 1 is the present sizing. The project row
sa_offset_mismatch is listed in signoff/pending. Larger latch devices need the earlier gate
opening above to pay for their speed.

Port changes against the first plan
-----------------------------------

rom_prechg has a second control, PRE, for the antiphase dummy above. rom_ctrl therefore drives
PRE_E, PRE_O and PRE_R as well as the clamp lines, and also the reference select YS and YSB, which
the six rom_refline copies (four VREF lines, the VCAL line and the replica pass path) share. The
data and reference lines are ports of rom_core so that their wire estimates stay in rom_wires with
the other wire loads.

Calibration landing code
------------------------

The first whole run of all corners ended the search on code 31 with RANGE high at ss_hot and
ss_cold (calibration bench, replica swing 342 and 372 mV), and on 26 at tt. The macro's replica
line is heavier than the stand-in line of benches/pulse_trim.sp, and the replica data line lags
its bitline by about 12 mV at sense enable, so the macro needs a longer pulse than the block
bench showed. We added a fixed load of ten trim units on the starved node of rom_pulsegen, which
moves every landing down by about ten codes (attempt 1). The project rows that held the block
bench's code-0 and code-31 swings against the landing window were dropped with it, because that
bench's line is not the macro's replica. calibration_in_range and the replica_swing rows judge
the landing in the macro at every corner.

The replica swing lands at 370 to 395 mV, near the top of the 250 to 400 mV window, for three
reasons that add up. The search stops when the replica data line falls below VCAL, 350 mV under
VDD. The replica bitline starts about 20 mV above VDD after its clamp releases, and the swing is
measured from there. Its data line trails the bitline by about 12 mV at sense enable. Driving the
replica's clamp and dummy (PRE_R_N, PRE_R) from an inv_4 each gave 379 mV at tt, against 395 mV
with an inv_2 and an inv_1 and 389 mV with an inv_8 on the dummy, the spread being mostly the
quantisation of one trim step (about 10 mV).

The whole run of all corners then gave 356 mV (ff_hot) to 399.1 mV (ss_cold), which meets the
row with under 1 mV to spare at ss_cold. The next attempt should take the replica's release step
out of the swing, for example with a replica dummy sized for its own heavier line, or set the
comparison a trim step lower, and then recheck the read-0 margin, which is 260 mV or more today.

rom_pulsegen starves its delay through cell-sized devices so that the pulse tracks the cell
current, but its landing code in benches/pulse_trim.sp still moves from 6 (ff at -40 C) to 22
(ss_hot) across the corners, because part of the pulse path is ordinary logic and the trim load
is MOS-gate capacitance that changes with the corner. Every corner lands inside the range, and
the step is 7 to 13 mV of swing, well under the 60 mV limit. In the macro the landing code is 24
at tt (calibration bench), higher than the block bench's 12 because the replica column is heavier
than the bench's stand-in line.

Replica swing figure
--------------------

The row replica_swing now judges the replica line's whole fall in the calibration bench's read,
from its level at the wordline's rise to its lowest point. The level at SAE, which the row used
before, lies on the slope where the data line shares charge back into the bitline, so it read
low by 4 to 10 mV. The bench prints it beside the whole fall as replica_at_sense_mv.

The lowest point is taken up to the later of SAE and the wordline's return below 10% of VDD.
Past both, the line only leaks through the off cells of its 128 rows until the clamp returns at
CLK fall. At ff_hot that leakage takes it about 140 mV further down, so a window up to the
clamp's return would measure the clock's high time, not the pulse. The returning clamp's falling
gate also pulls the line down by 7 to 30 mV through its overlap before the channel forms. The
bench prints the lowest point up to the clamp's return as replica_to_clamp_mv, for reference
only. The table gives the first cut's design (VCAL 350 mV below VDD) measured this way, from
one calibration bench run at every corner with the read one cycle after READY.

.. list-table:: Replica figures of the first cut's design, calibration bench, schematic
   :header-rows: 1

   * - Corner
     - Code
     - Whole fall (mV)
     - At SAE (mV)
     - To the clamp's return (mV)
     - Level at the wordline's rise above VDD (mV)
   * - tt
     - 13
     - 385.3
     - 376.4
     - 396.2
     - 11.9
   * - ss_cold
     - 21
     - 397.6
     - 388.5
     - 404.8
     - 17.0
   * - ss_hot
     - 25
     - 389.3
     - 382.4
     - 397.6
     - 14.1
   * - ff_hot
     - 7
     - 352.2
     - 347.8
     - 494.4
     - -18.4
   * - fs_hot
     - 7
     - 381.5
     - 373.5
     - 440.3
     - 1.0
   * - ff_hot at -40 C
     - 5
     - 377.7
     - 368.0
     - 390.0
     - 6.9

Landing in the middle of the window
-----------------------------------

The search ends on the largest code whose replica data line stays above VCAL when the replica
amplifier fires. The whole fall therefore lands at the depth of VCAL below VDD, plus the level
the replica line starts at above VDD, plus the lag of the data line behind its bitline, plus the
replica amplifier's offset, less up to one trim step. With VCAL 350 mV below VDD that gave 352
to 398 mV, against a window of 250 to 400 mV.

The depth of VCAL is one setting, CALIBRATION_DROP in rom256/schedule.py, which writes the bench
source behind the 1 kohm feed. We moved it from 350 to 290 mV. The landing follows it about one
for one, because the comparison alone sets the landing and the pulse generator only decides
which code gets there. With attempt 4's design (below) at tt the calibration bench gave:

.. list-table:: Landing against the depth of VCAL, calibration bench at tt, schematic
   :header-rows: 1

   * - VCAL below VDD (mV)
     - Whole fall at 27 C, mV (code)
     - Whole fall at -40 C, mV (code)
   * - 260
     - 290.0 (8)
     - 298.7 (10)
   * - 290
     - 323.0 (12)
     - 323.4 (13)
   * - 320
     - 353.6 (16)
     - 354.8 (17)

That is 0.94 to 1.06 mV of landing for each mV of VCAL, the rest being the quantisation of one
trim step (8 to 11 mV at tt).

The spread between corners comes from two terms that VCAL cannot remove. The replica line starts
18 mV below VDD at ff_hot, mostly because it leaks for the 0.5 ns between the clamp's release
and the wordline, and 17 mV above it at ss_cold, where the clamp's release step dominates. The data line
also lags its bitline by 12 mV at ff_hot and 40 mV at ss_cold, where the pulse is longest and
the pass gate weakest. Both terms add at ss_cold and subtract at ff_hot. The next change to the
sense timing (pass gates off at WLEN's fall, an earlier sense) will change the lag, so the
landing must then be re-tuned. The recipe is to run the calibration bench at every corner with
``--samples 0``, take the middle of the lowest and highest replica_swing_mv, and deepen
CALIBRATION_DROP by that middle less 325 mV. The trim codes must then stay clear of 0 and 31, and
the fixed load XCB in rom_pulsegen moves them all by about one code a unit.

.. list-table:: Landing attempts, calibration bench, schematic, whole fall in mV (code)
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - fs_hot
     - ff_hot at -40 C
   * - 1. First cut's design, VCAL 350 mV below VDD
     - 385.3 (13)
     - 397.6 (21)
     - 389.3 (25)
     - 352.2 (7)
     - 381.5 (7)
     - 377.7 (5)
   * - 2. VCAL 290 mV, starve devices 0.6 um long, ten 1 um fixed units
     - 322.0 (9)
     - 332.3 (25)
     - not run
     - 291.1 (0, RANGE high)
     - not run
     - 318.0 (3)
   * - 3. As 2 with seven fixed units
     - not run
     - code 29 in the drift bench at 1.08 V, -40 C
     - not run
     - not run
     - not run
     - not run
   * - 4. As 2 with 1.15 um trim units and five fixed units
     - 323.0 (12)
     - 335.6 (26)
     - 329.9 (22)
     - 289.8 (4)
     - 329.2 (6)
     - 321.4 (7)
   * - 5. XDP 16 um, starve devices 0.35/0.7 um, 1.24 um trim units, four fixed units
     - 335.1 (15)
     - 337.4 (26)
     - 329.5 (24)
     - 297.7 (7)
     - 322.9 (7)
     - 322.8 (9)

Attempts 4 and 5 differ in the pulse generator only (next section), and 5 is the design. Its landing
sits at 297.7 to 337.4 mV, inside 290 to 360 mV at every corner. Attempt 4 had left ff_hot 0.2 mV
short of it. A 20-sample mismatch run of the calibration bench at tt (row replica_swing_mismatch)
landed at 308.3 to 339.2 mV with a sigma of 8.0 mV, on codes 9 to 21. The read-0 margin (margin
bench, every corner) fell with the swing from 262 to 273 mV in the first cut to 205.7 (ss_cold) to
212.0 mV (tt), and the read-1 margin is 68.6 mV (ff_hot) to 109.5 mV (ss_cold). With attempt 4 the
mismatch run gave 308.7 to 343.5 mV (sigma 8.3 mV, codes 9 to 18), read-0 203.2 to 207.9 mV and
read-1 68.9 to 109.5 mV.

Supply and temperature drift
----------------------------

The trim is set once at start-up, so the swing must hold when the supply and temperature move
afterwards. The command bench drift (rom256/drift.py) calibrates the macro at each corner of
1.08 to 1.32 V and -40 to 125 C, at the process of the signoff corner, and reads the margin image
at the opposite corner with the landed code held. One ngspice process holds one Icarus engine,
so every read runs in a process of its own on a top that the generator writes with kit tie cells
on the TRIM nets and on READY, and without rom_cal. Each deck includes the signoff header and then
sets its own supply (``.param vdd``) and temperature (``.temp``) after it, which replace the
header's, while the models and options stay the corner's. The four cases are:

.. list-table::
   :header-rows: 1

   * - Calibrated at
     - Read at
   * - 1.08 V, -40 C
     - 1.32 V, 125 C
   * - 1.32 V, 125 C
     - 1.08 V, -40 C
   * - 1.08 V, 125 C
     - 1.32 V, -40 C
   * - 1.32 V, -40 C
     - 1.08 V, 125 C

A calibration run stops once READY has risen (14 cycles), and a read run is two cycles: the word
nearest the complement of the timed word, then the timed word. The bench prints one line a case
and then, for the rows, the lowest and highest replica swing, the smaller read-1 and read-0
margins and the read errors of all four cases.

The first cut's pulse generator starved its delay through three devices of the cell's own size,
so the pulse followed the cell's current, but not its temperature: DONE rises after a shorter
fall of X when hot, so the pulse stretched less than the cell slowed. benches/pulse_trim.sp at tt
showed it: the code that reached 443 mV on its line at 1.08 V and 125 C gave 549 mV at 1.32 V and
-40 C, 24% more, and the reverse case lost 19%. The other diagonal stayed within 4%, because there
the supply and the temperature move the swing in opposite directions. (That bench's line has a
bare clamp and starts about 100 mV above VDD, so its swings run higher than the macro's.)

We compared variants of rom_pulsegen on a copy of benches/pulse_trim.sp with the trim held at
code 0 and at code 31, its line given the rom_prechg clamp with its dummy and a rom_blload of 16
zeros, and the swing taken down to the wordline's end (this deck is not in the repository). The
table gives the largest change of swing from one extreme to the opposite one, over both codes and
the processes run, as a fraction of the swing at the calibration extreme. Diagonal 1 runs from
1.08 V, -40 C to 1.32 V, 125 C, and diagonal 2 from 1.08 V, 125 C to 1.32 V, -40 C.

.. list-table:: Pulse generator variants, tracking deck, schematic
   :header-rows: 1

   * - Variant
     - Processes
     - Diagonal 1
     - Diagonal 2
   * - First cut, starve devices 0.15/0.3 um
     - tt ss ff
     - -5.2%
     - +27.8%
   * - Starve devices 0.3/0.6 um (attempt 4)
     - tt ss ff fs
     - +15.5%
     - +13.4%
   * - Starve devices 0.5/1 um
     - tt ss ff fs
     - +21.5%
     - +7.5%
   * - Starve devices 0.75/1.5 um
     - tt ss ff fs
     - +22.3%
     - +6.2%
   * - Starve devices 1/2 um
     - tt ss ff
     - +19.6%
     - +10.3%
   * - XDN 0.15/1 um, first cut's starve devices (code 8 only)
     - tt ss
     - -11.9%
     - +27.3%
   * - XDN gate on VDD, 0.15/1 um, first cut's starve devices
     - tt ss
     - -13.5%
     - +30.5%
   * - XDN gate on VDD, starve devices 1/2 um
     - tt ss
     - +13.8%
     - +9.7%
   * - Detector on a light node and two inverters, starve devices 0.3/0.6 um
     - tt ss ff fs
     - +4.2%
     - +17.1%
   * - As above, starve devices 0.75/1.5 um
     - tt ss ff fs
     - -6.8%
     - +15.0%
   * - As above, starve devices 1/2 um
     - tt ss ff fs
     - -13.3%
     - +18.5%
   * - Starve devices 0.4/0.8 um
     - tt ss ff fs
     - +19.4%
     - +9.4%
   * - XDP 2 um
     - tt ss ff fs
     - +19.9%
     - +13.2%
   * - XDN 0.6 um
     - tt ss ff fs
     - +16.1%
     - +12.1%
   * - XDP 8 um
     - tt ss ff fs
     - +11.2%
     - +13.7%
   * - XDP 16 um
     - tt ss ff fs
     - +7.7%
     - +15.8%
   * - XDP 8 um, starve devices 0.4/0.8 um
     - tt ss ff fs
     - +14.2%
     - +10.1%
   * - XDP 16 um, starve devices 0.4/0.8 um
     - tt ss ff fs
     - +10.9%
     - +12.2%
   * - XDP 16 um, starve devices 0.35/0.7 um (the design, with 1.15 um units here)
     - tt ss ff fs
     - +9.3%
     - +13.4%
   * - XDP 24 um, starve devices 0.4/0.8 um
     - tt ss ff fs
     - +8.7%
     - +12.8%
   * - XDP 16 um, starve devices 0.5/1 um
     - tt ss ff fs
     - +11.7%
     - +9.5%

A longer starve device loses more current when hot, which takes back the temperature error, but
its current also grows faster with the supply, and at ss it overshoots, so diagonal 1 grows as
diagonal 2 shrinks. The supply term comes from X falling further before DONE rises at a higher
supply. A detector on a light node cuts that term but brings the temperature error of the PMOS
threshold back. A wider XDP does the same more gently. The last ten rows were run with a 1.15 um
trim unit, the ones above them with the first cut's 1 um unit.

Attempt 4 took 0.3/0.6 um, which needs one device changed and halves the worst case. Attempt 5
added XDP at 16 um with 0.35/0.7 um starve devices. The worst figures of the table come from
codes the macro does not use there (ss lands on codes 20 to 26 and ff on 7 to 11), and at the
codes in use this variant stays within about 10%. Its gate adds about nine trim units to X, so
the trim unit went from 1.15 to 1.24 um and the fixed load from five units to four, which keeps
ff_hot on code 7 and ss_cold on 26. What is left is a temperature error of opposite sign at ss
and at ff, so a detector whose threshold neither the supply nor the temperature moves is the
open item for the next attempt.

The drift bench gave the figures below (schematic, each signoff corner's process and parasitic
corner). ss_cold and ss_hot run the same four cases, because the bench sets its own supply and
temperature, and their figures are equal.

.. list-table:: Drift cases with the design (attempt 5), whole replica fall in mV (landed code), command bench drift
   :header-rows: 1

   * - Process (corner)
     - 1.08 V, -40 C to 1.32 V, 125 C
     - 1.32 V, 125 C to 1.08 V, -40 C
     - 1.08 V, 125 C to 1.32 V, -40 C
     - 1.32 V, -40 C to 1.08 V, 125 C
     - Smallest read-1 / read-0 margin (mV)
   * - tt
     - 338.7 (16)
     - 312.0 (14)
     - 341.8 (16)
     - 301.8 (14)
     - 94.5 / 187.7
   * - ss (ss_cold, ss_hot)
     - 368.8 (26)
     - 299.7 (20)
     - 340.6 (24)
     - 326.9 (22)
     - 99.8 / 173.1
   * - ff (ff_hot)
     - 328.8 (11)
     - 298.6 (7)
     - 317.1 (8)
     - 290.7 (9)
     - 62.9 / 178.1
   * - fs (fs_hot)
     - 349.0 (10)
     - 314.1 (7)
     - 340.1 (9)
     - 312.4 (8)
     - 92.5 / 178.7

Every case read both words right, and the drift rows hold at every corner. The swing stays
inside 290 to 360 mV except at ss, calibrated at 1.08 V and -40 C and read at 1.32 V and 125 C,
where it reaches 368.8 mV, 9% above its landing of 337.4 mV. That case and the ff case read at
1.08 V and 125 C (290.7 mV) bound VCAL from both sides, so no depth of VCAL puts every figure
inside the band. The
thinnest margin is read-1 at ff, calibrated at 1.32 V and -40 C and read at 1.08 V and 125 C
(62.9 mV), a hot read at the low supply, where the off cells leak longest before SAE.

.. list-table:: Drift cases with attempt 4, whole replica fall in mV (landed code), command bench drift
   :header-rows: 1

   * - Process (corner)
     - 1.08 V, -40 C to 1.32 V, 125 C
     - 1.32 V, 125 C to 1.08 V, -40 C
     - 1.08 V, 125 C to 1.32 V, -40 C
     - 1.32 V, -40 C to 1.08 V, 125 C
     - Smallest read-1 / read-0 margin (mV)
   * - tt
     - 355.4 (15)
     - 297.3 (11)
     - 359.8 (16)
     - 298.7 (12)
     - 94.4 / 174.2
   * - ss (ss_cold, ss_hot)
     - 389.7 (26)
     - 280.9 (17)
     - 339.5 (21)
     - 323.6 (20)
     - 99.6 / 154.8
   * - ff (ff_hot)
     - 336.6 (9)
     - 274.3 (4)
     - 323.2 (7)
     - 288.6 (7)
     - 62.9 / 154.7
   * - fs (fs_hot)
     - 359.7 (9)
     - 299.5 (5)
     - 346.8 (8)
     - 315.2 (7)
     - 92.5 / 163.0

With attempt 4 every row held too, but the swing left the band at ss (389.7 and 280.9 mV) and at
ff (274.3 and 288.6 mV). The tracking deck had given +15% for that ss case, and the macro showed
+16% (landed at 335.6 mV at ss_cold, read at 389.7 mV), so the deck predicts the macro well.

CPU of one run, one thread, schematic (ngspice alone, measured with time on the run's own deck
for the calibration and margin benches with attempt 4, and printed by the drift bench with
attempt 5):

.. list-table::
   :header-rows: 1

   * - Run
     - tt (s)
     - ss_cold (s)
   * - calibration bench, 22 cycles
     - 89.3
     - 86.2
   * - margin bench, 20 cycles
     - 81.6
     - 80.1
   * - drift, one calibration (14.25 cycles)
     - 56.8 to 65.3
     - 55.1 to 64.7
   * - drift, one read (2.5 cycles)
     - 11.3 to 12.4
     - 11.6 to 13.4

benches/pulse_trim.sp with the design gives a trim step of 6.2 to 11.1 mV at every corner (row
trim_step, at most 60 mV), rising with every code. The other macro benches were run once with the
design at every corner: the function bench read all 64 words right (mux_clamp_gap 2.04 ns at
least), xt64 read its 64 words right with a clock-to-data time of 1.85 to 3.86 ns (ss_hot), the
droop bench gave 4.4 to 7.2 mV of droop and a release step of -5.8 to 11.2 mV, and the supply
current at tt is 201.2 uA.

A drift corner is four calibrations and four reads, about 290 s, and the mismatch row adds 20
calibration runs at tt, about 1,800 s. The calibration bench's read now follows READY at once
(22 cycles in place of 26), which saves about 15 s a run.

Sense timing after the review
-----------------------------

The first cut fired the tails 0.2 ns after SAE while SAE also closed the pass gates, which left
the isolation to a delay race. The selects now close on WLEN's fall (an a21oi from WLEN and a
wlen_seen latch in rom_ctrl), and rom_ctrl passes rom_pulsegen's enable (SAEP) on as SAE only
when a small gate tree reads every select line off. The amplifier's long-channel fire delay was
then taken out. Closing at WLEN's fall also stops the off cells leaking into the data lines
earlier. On the extracted core the function bench at ff_hot gave 295 ps from the last pass gate
off to the first tail firing (row sense_gap, at least 100 ps), and the ctrl bench at tt gave
253 ps from the last select off to SAE. The faster off-detect described under the access time
below brings the ff_hot gap to 258 ps.

Sense amplifier offset, attempts 2 and 3
----------------------------------------

With the new sequence the first sizing gave 3 sigma of 27 mV (benches/sa_trip.sp, tt, 20
samples, schematic). Attempt 2 doubled the input pair (8 um by 0.8 um) and took the latch NMOS to
4 um by 0.4 um and the PMOS to 2 um by 0.4 um. Drawn as single devices it gave 17 to 19 mV over
three runs with different tail and finger choices. Attempt 3 kept those sizes with the latch NMOS
in two fingers, the latch node on the shared middle diffusion, and gave 13.6 to 14.0 mV in two
runs, within the 15 mV limit. A larger variant (10 um pair, 8 um latch NMOS) gave 12.5 mV but
did not fit the 5.2 um amplifier pitch without a new floor plan. The trip point at the seed is
-3 to +5 mV over the five corners.

Landing on the extracted core
-----------------------------

The extracted bitline carries about 23 fF a line where the estimate had 7 fF, so the search ran
out of codes (code 31 with RANGE high at tt). The trim unit of rom_pulsegen grew from 1.24 um to
2.06 um and its fixed load from four to eight units, which keeps the codes' share of the load.
Because the mux now closes while the wordline is still falling, the replica bitline falls about
75 mV further after the data line is isolated, so VCAL moved from 290 to 245 mV below VDD to put
the whole fall near the window's middle. Calibration bench, extracted core:

========== ========== =========
Corner     Code       Swing
========== ========== =========
tt         14         327.5 mV
ff_hot     11         318.6 mV
ss_cold    24         350.0 mV
ss_hot     24         340.3 mV
fs_hot     9          332.0 mV
========== ========== =========

The ff_hot, ss_cold, ss_hot and fs_hot lines are from the run at 255 mV, one step before the
final 245 mV, and sit about 10 mV high against it. The 20-sample mismatch run at tt with 245 mV
gave 314 to 348 mV. The drift bench at 245 mV gave 282 to 373 mV, so the 40 mV margin to both
ends is not yet met at ff_hot and fs_hot, although the rows (250 to 400 mV) are. It also gave
three wrong words at ss with the read at 1.08 V, where DOUT settled 5.0 to 5.2 ns after CLK,
past the sampling point at 4.8 ns. The amplifier's fire delay was removed after that run.

Read-1 margin and access time in terms
--------------------------------------

The margin bench prints the worst read-1 split into the selected bitline's level above VDD at the
wordline's rise (release step), its fall up to the select's closing (leakage and coupling), the
data line's change from there to sense enable (mux share and injection) and the reference's drop
below VDD. Extracted core, after the fire delay was removed:

========== ======= ======= ======= ========= ========
Corner     Step    Fall    Share   Reference Margin
========== ======= ======= ======= ========= ========
ff_hot     -5.9    2.3     7.2     86.6      90.2 mV
ss_hot     15.7    11.9    7.4     87.4      122.4 mV
========== ======= ======= ======= ========= ========

The reference term is below 100 mV because the YSB edge that closes the reference line injects
charge onto it. The access time of the same read at ss_hot is 1.75 ns from CLK to the wordline,
1.20 ns of wordline, 1.01 ns from its fall to sense enable, 0.93 ns to the amplifier's latch and
0.21 ns to DOUT, 5.10 ns in all, above the 5 ns limit of clock_to_data (listed in
signoff/pending). At ff_hot the terms are 0.94, 0.38, 0.44, 0.47 and 0.09 ns.

Access time at ss_hot
---------------------

The first run on the extracted core read the timed word at ss_hot in 5.10 ns, and the function
and crosstalk benches saw DOUT after their sampling point at 4.8 ns. Saved node edges of the
margin bench at ss_hot showed where it went. The row address was settled 0.49 ns after CLK, but
rom_pulsegen's address replica (two 0.8 um inverters delaying the gate of a kit latch) raised WLEN
only at 1.45 ns. In the sense path the last select fell 0.5 ns after WLEN, and the off-detect
(NOR3, NAND2, NOR3 and an AND2 with SAEP) took another 0.42 ns to SAE.

The address replica is now a kit flop of the address registers' own kind that toggles on every
CLK rise, with an XOR against its previous value held in a latch that is open while CLK is low.
GO rises one clock-to-Q after CLK, as the row address does, and WLEN follows at 0.89 ns. The
off-detect takes the select lines in two-input gates and ends in a NAND3 and a NOR3 that drives
SAE itself, and YS, which carries six pass gates, got a driver twice the size. Margin bench at
ss_hot, extracted core, before and after:

========== ======= ======= ========= ======= ======= =======
Run        Address Pulse   To sense  Latch   Output  Total
========== ======= ======= ========= ======= ======= =======
before     1.75    1.20    1.01      0.93    0.21    5.10 ns
after      1.20    1.21    0.84      0.92    0.21    4.37 ns
========== ======= ======= ========= ======= ======= =======

The read-1 margin there moved from 122.4 to 119.5 mV and the read-0 margin from 144.5 to
150.0 mV. The ctrl bench at ss_hot gives 287 ps from the last select off to SAE (354 ps before).
The amplifier itself (fire buffer and regeneration, 0.92 ns) is left as drawn, because a wider
tail does not fit the drawn amplifier without moving the VDD strap.

With these changes the xt64 bench at ss_hot reads all 64 words with clock_to_data 4.34 ns, the
function bench reads every word at ss_hot and ff_hot with sense_gap 611 and 258 ps, and the drift
bench at ss_cold gives no wrong word (codes 19 to 23, swing 304.6 to 346.6 mV). The 20-sample
calibration run at tt, where sample 19 had stopped on 'Timestep too small' before, now finishes
every sample, at 317.3 to 336.4 mV (sigma 5.9 mV). The swapped-parity fault now gives a read-0
margin of -89.7 mV at tt, because the margin bench counts the bits that never reach DOUT
(access_missed_bits) in place of stopping. All of these are on the extracted core.

The drift bench after the change, extracted core:

========== ============ ================= ======= =======
Corner     Codes        Replica swing     Read-1  Read-0
========== ============ ================= ======= =======
tt         14 to 17     297.9 to 354.9    108.1   130.2 mV
ss_cold    19 to 23     304.6 to 346.6    114.3   126.3 mV
ff_hot     9 to 12      284.3 to 351.5    89.1    126.2 mV
fs_hot     8 to 14      313.1 to 391.8    105.4   116.6 mV
========== ============ ================= ======= =======

Every drift row holds with no wrong word, but ff_hot and fs_hot keep less than 40 mV to an end of
the window. The worst case is calibrating at 1.08 V and 125 C and reading at 1.32 V and -40 C,
where fs_hot lands code 14 and swings 391.8 mV. The fs_hot spread of 79 mV is wider than the
70 mV between the two 40 mV margins, so no VCAL can center it, and the item stays open in
signoff/pending (drift_landing_margin) with the pulse generator's tracking as its cause.

The wordline now rises sooner after the clamp's release, so the release step, read at the
wordline's rise, has had less time to leak back. Droop bench, extracted core:

========== ============ ===========
Corner     Before       After
========== ============ ===========
tt         at most 6.8  12.8 mV
ss_cold    at most 6.8  14.5 mV
ss_hot     15.9         14.8 mV
ff_hot     at most 6.8  8.0 mV
fs_hot     at most 6.8  13.4 mV
========== ============ ===========

The column before is the clean-clone CI run of commit 55adea7, which printed 15.9 mV at ss_hot
and at most 6.8 mV at the other corners.

Every corner is inside the 15 mV limit of clamp_release_step, with little to spare at ss_hot
and ss_cold. The line jumps about 26 mV at the release at ss_hot and leaks back from there, so
the clamp dummy cancels only part of the clamp's channel charge at the slow corners.

Reset in a read
---------------

rom_cal clears TRIM and READY at once when RST_N falls, and READY gated the data amplifiers'
enable directly. A reset inside a read therefore did two things. A trim leg switched while X was
still high lifted X through its channel, so that read's wordline pulse stretched (WLEN stayed at
mid-rail for about 0.4 ns in one case). And READY could cut SAED in mid-regeneration, which left a
word on DOUT that was neither the old nor the new one when the cut came at the right moment
(ss_hot, RST_N falling 3.41 ns after CLK). READY's rise after calibration also overlapped the end
of SAE by about 70 ps at ff_hot, which only the gate's inertia kept from firing the amplifiers.

rom_pulsegen now passes TRIM through kit latches that are open only while CLK is low, and rom_ctrl
samples READY on CLK's rise into READ_EN, which rom_core takes in its place. The read under way
then finishes on its own code, and the enable changes only while SAE is low. The bench reset_read
(margin image) calibrates, reads, lets RST_N fall 1.5 ns into the next read, calibrates again and
reads once more. Single runs of that bench on the extracted core, before with the circuits of
commit 2d06e29 and after with those of d8c4e8e:

========== ====================== ============ ================= ===============
Run        Corner                 Wrong words  DOUT edges held   Pulse stretch
========== ====================== ============ ================= ===============
before     ss_hot                 1            0                 32.3 %
before     ff_hot                 0            0                 0.2 %
after      ss_hot                 0            0                 -0.3 %
after      ff_hot                 0            0                 0.2 %
========== ====================== ============ ================= ===============

At ss_hot the reset fell mid-pulse, so the old circuit dropped the read (DOUT kept the word before)
and stretched the pulse. At ff_hot READY only fell after the amplifiers had decided, so that
case showed nothing.
The rows reset_read_words, reset_read_held and reset_read_pulse keep the case at every corner.

With the five latches' gates on CLKI, CLKI rose 15 ps later and the data-line precharge (PCD_N,
timed from CLKI) let go 40 ps later. The clean-clone CI run of that state (commit d8c4e8e) then
gave a clamp release step of 17.7 mV at ss_cold and 16.2 mV at ss_hot, above the 15 mV of
clamp_release_step, where 2d06e29 had given 14.5 and 14.8 mV. The same shift moved the tt
landing from code 15 (329.4 mV) to code 13 (318.4 mV), because at code 14 the replica data line
sits within 3 mV of its reference at SAE. We tried three ways back, each with the droop bench at
ss_cold and ss_hot on the extracted core:

========================================================== ========= =========
Attempt                                                    ss_cold   ss_hot
========================================================== ========= =========
PCD_N from CLK ahead of the clock buffer                   16.9 mV   17.1 mV
clamp dummies' edge two inverters later                    15.8 mV   15.2 mV
trim latches on a buffer of their own, CLKI as at 2d06e29  14.3 mV   14.4 mV
the last two together                                      15.2 mV   14.9 mV
========================================================== ========= =========

The third is kept. The clean-clone CI run of commit 0e8b8c7 gives 13.0 (tt), 14.3 (ss_cold),
14.4 (ss_hot), 9.1 (ff_hot) and 13.4 mV (fs_hot), which meets the row with well under 1 mV to
spare at ss, so the step is the first thing to watch when anything near the clock changes again.
A larger clamp dummy in the drawn core is the lasting fix and has not been tried.

The same CI run gives the drift bench 290.7 to 354.9 mV at tt, 303.4 to 346.9 mV at ss_cold and
ss_hot, 288.3 to 350.2 mV at ff_hot and 312.7 to 373.7 mV at fs_hot. Every drift row holds, but
ff_hot keeps only 38.3 mV to the low end and fs_hot only 26.3 mV to the high end, so VCAL would
have to move both ways at once (signoff/pending, drift_landing_margin). The reset_read
rows hold at all five corners (no wrong word, no DOUT edge, pulse within -0.5 to +0.7%).

Clamp dummy width
-----------------

The clean-clone CI run of commit c39e721 gave clamp_release_step 9.13 to 14.29 mV, only 0.71 mV
inside the 15 mV limit at ss_hot, and an earlier trial had moved the step by 4 mV with a charge
tolerance one decade looser. We widened the clamp dummy (XM2 in sp/rom_prechg.sp, drawn from
CLAMP_DUMMY_W in layout/rom_core.py) from 1.5 to 2.1 um and left rom_ctrl's edges as they were.

Every figure below is from the droop bench on the extracted rom_core, one run per width and
corner (``signoff sim signoff/rom256.toml droop --corner CORNER --samples 0 -j 1``, after
``make layout`` at that width). The CI settings are those of [spice] options (method=gear,
reltol 1e-3, chgtol 1e-14, xtrtol 7, KLU) with the deck's 0.1 ns largest step. The convergence
settings are reltol 1e-4, chgtol 1e-15 and a 20 ps largest step.

========== ========== ============ ============ ===========
Width      Corner     Release step Victim droop Settings
========== ========== ============ ============ ===========
1.5 um     tt         12.99 mV     3.60 mV      CI
1.5 um     ss_cold    14.20 mV     2.01 mV      CI
1.5 um     ss_cold    14.84 mV     2.15 mV      convergence
1.5 um     ss_hot     14.29 mV     2.14 mV      CI
1.5 um     ss_hot     13.62 mV     2.01 mV      convergence
1.5 um     ff_hot     9.13 mV      5.52 mV      CI
1.5 um     fs_hot     13.31 mV     4.39 mV      CI
1.7 um     tt         10.07 mV     3.48 mV      CI
1.7 um     ss_cold    11.73 mV     1.88 mV      CI
1.7 um     ss_hot     11.90 mV     1.99 mV      CI
1.7 um     ff_hot     5.99 mV      5.35 mV      CI
1.7 um     fs_hot     10.36 mV     4.36 mV      CI
1.9 um     tt         6.44 mV      3.32 mV      CI
1.9 um     ss_cold    9.43 mV      1.87 mV      CI
1.9 um     ss_hot     9.01 mV      1.72 mV      CI
1.9 um     ff_hot     2.73 mV      5.00 mV      CI
1.9 um     fs_hot     7.17 mV      4.07 mV      CI
2.1 um     tt         4.10 mV      3.17 mV      CI
2.1 um     ss_cold    7.04 mV      1.74 mV      CI
2.1 um     ss_cold    7.80 mV      1.92 mV      convergence
2.1 um     ss_hot     6.73 mV      1.61 mV      CI
2.1 um     ss_hot     6.66 mV      1.74 mV      convergence
2.1 um     ff_hot     -0.48 mV     4.71 mV      CI
2.1 um     fs_hot     3.99 mV      3.87 mV      CI
========== ========== ============ ============ ===========

The 1.5 um runs at CI settings give the CI run's extremes (9.1345 and 14.291 mV of step, 2.0137
and 5.5214 mV of droop) to the last digit, so the solver change described below does not move
what CI runs. The step falls in a straight line with the width,
within 0.44 mV of the fit over 1.5 to 2.1 um at every corner. The slope is 11.9 mV/um at ss_cold,
12.8 at ss_hot, 15.1 at tt, 15.6 at fs_hot and 16.1 mV/um at ff_hot. By the fit, a step of at
most 10 mV at ss_cold needs at least 1.85 um (about 1.91 um with the convergence shift), and
ff_hot reaches -5 mV at 2.38 um. We took 2.1 um, near the middle of that window, which leaves
7.80 mV at worst in the convergence run and -0.48 mV at its lowest. 1.9 um gives 9.43 mV at
ss_cold with the CI settings, and the convergence shift seen at 1.5 and 2.1 um would take it to
about 10.1 to 10.2 mV (that run was not made). The victim droop
falls with the width at every corner, from 5.52 to 4.71 mV at ff_hot, the worst corner.

The block bench benches/prechg_step.sp overstates the slope about fourfold (its light line steps
24.1, 11.6, -0.4 and -12.1 mV at tt for 1.5, 1.7, 1.9 and 2.1 um), for the reasons given under
the clamp release step, so widths were judged in the macro alone.

A lower step costs read-1 margin. The margin bench at ff_hot with 2.1 um gives a read-1 margin of
84.7 mV (92.0 mV in the CI run at 1.5 um) and a read-0 margin of 143.1 mV. rom_wires did not
change, since the edge row holds no dummy, and rom_core passes DRC and LVS (284 devices and 55
ports) at 2.1 um (``signoff run signoff/rom_core.toml --only drc,lvs``). The core_droop bench of
signoff/rom_core.toml gives core_victim_droop of 1.68 to 4.71 mV over the five corners at 2.1 um
(1.89 to 5.11 mV in the CI run of commit 5795806). The function, xt64, calibration, drift, model
and power benches were not run at 2.1 um.

The step does not follow the bitline load as a charge over a capacitance would. In a scratch copy
of the project with every bitline's ground term in rom_wires raised by 30% (about 7 fF a line),
the droop bench gave:

========== ========== ============ ============ ============
Width      Corner     Nominal      Heavier      Change
========== ========== ============ ============ ============
1.5 um     ss_hot     14.29 mV     14.23 mV     -0.06 mV
2.1 um     ss_cold    7.04 mV      7.57 mV      +0.53 mV
2.1 um     ss_hot     6.73 mV      7.30 mV      +0.57 mV
2.1 um     ff_hot     -0.48 mV     0.87 mV      +1.35 mV
========== ========== ============ ============ ============

At 1.5 um the heavier line steps as much as the nominal one, and at 2.1 um it steps 0.5 to
1.4 mV more, so the part that the dummy takes back shrinks with the load while the rest stays
about the same. At ss_hot the slope between 1.5 and 2.1 um went from 12.6 to 11.6 mV/um, 8% less
for 7 fF more. To carry the table to a heavier bitline, such as one with VSS shields over the
gaps, we would keep step(1.5 um) and scale the slope down about in proportion to the added
capacitance. With the convergence shift added, that puts ss_cold and ss_hot at 7.2 to 8.4 mV for
this load, still inside 10 mV.

Convergence run
~~~~~~~~~~~~~~~

``make convergence`` runs the droop bench at ss_hot and ss_cold, once with the CI settings and
once with the convergence settings, in the folders build/signoff/convergence_ci_CORNER and
build/signoff/convergence_tight_CORNER, and prints both figures of each run. It is not part of
CI. The tolerances are the [vars] entries reltol and chgtol of signoff/rom256.toml, which the
target sets with -D, and the largest step is the deck's parameter max_step, which it sets with
``--at max_step=20p``. The droop deck used to carry its own .options line. ngspice applies that
line after the one signoff writes from [spice] options, so it would have kept reltol at 1e-3
whatever the configuration said, and we removed it. The other decks still carry theirs.

========== ========== ==================== ====================
Dummy      Corner     CI settings          Convergence settings
========== ========== ==================== ====================
1.5 um     ss_hot     14.29 mV (2.14 mV)   13.62 mV (2.01 mV)
1.5 um     ss_cold    14.20 mV (2.01 mV)   14.84 mV (2.15 mV)
2.1 um     ss_hot     6.73 mV (1.61 mV)    6.66 mV (1.74 mV)
2.1 um     ss_cold    7.04 mV (1.74 mV)    7.80 mV (1.92 mV)
========== ========== ==================== ====================

Each entry is release_step_mv, with victim_droop_mv in parentheses. The tight settings move the
step by less than 0.8 mV, downward at ss_hot and upward at ss_cold, and the droop by less than
0.2 mV. The 4 mV seen earlier came from chgtol 1e-13, a decade looser than the CI value. A run with
the convergence settings took 7.5 to 9 minutes of one core, and one with the CI settings about
2 minutes.

CI time
-------

The clean-clone CI run of commit 0e8b8c7 took 52 minutes on 8 cores, 47 of them in the rom256
spec check, against an aim of 30 minutes. Summing the wall time of each run folder of the
previous CI run (commit d8c4e8e, the same benches) gives where it goes:

============ ====== ===============
Bench        Runs   Minutes, summed
============ ====== ===============
function     5      70.9
calibration  26     69.3
margin       25     56.1
xt64         6      49.0 (two ngspice processes a run)
drift        5      32.5 (eight ngspice processes a run)
reset_read   5      18.6
droop        5      14.1
others       46     33.2
============ ====== ===============

A function run took about 6 minutes alone and about 14 minutes in CI, with eight runs side by
side. The mismatch
rows (20 calibrations and 20 margin reads at tt) and the five 82-cycle function runs are the bulk.
The saved vectors are already few. No cut was made in this session, so the 30-minute aim is not
met.

The clean-clone CI run of commit 60e3a6a, with the model, logic and flow benches, took 68 minutes,
54 of them in the rom256 spec check and 9 in its faults. Each model run took 4 to 4.6 minutes in
CI (block runs on three threads, then one macro read), the logic bench 4.6 minutes (the model's
block runs at five corners for its tables) and the flow 1.8 minutes. The model fault reruns the
model at every corner. The run of commit 5795806 took 70 minutes (make test 4212 s). No cut has
been made.

Where a macro run's CPU goes, measured on commit 9f8d98f with ngspice's ``rusage all`` on the first
60 ns of the function deck at tt (extracted core, one thread): 5,082 Newton iterations over 1,242
time points, 221 of them rejected, on 5,075 equations; 59.8 s of the 65.4 s of the transient went
into loading the devices and 2.7 s into factoring. The run holds 1,467 PSP devices, 395 of them in
the extracted rom_core (its schematic has about 230: the extraction keeps each finger as a device),
which comes to about 8 us for each device evaluation. The whole function run at tt
(``signoff sim signoff/rom256.toml function --corner tt``) took 1,005 s of CPU for 82.5 cycles,
12.2 s a cycle, against 5.7 s on the first schematic run and the plan's 5 s.

We tried these cuts on that commit, each with ``signoff sim ... --corner tt`` on a copy:

1. Solver tolerances, on the same 60 ns: abstol 1e-10, vntol 1e-5 and itl4 30 each left the
   iteration count within 2% and the time unchanged. chgtol 1e-13 took the window from 72 s to
   42 s and cut the rejected time points from 221 to 11, but the margin bench then gave a read-1
   margin of 114.7 mV against 111.7, a release step of 16.5 mV against 12.2 and a wordline pulse of
   0.633 ns against 0.580 ns; chgtol 3e-14 gave a read-0 margin of 153.2 mV against 144.8. The
   charge tolerance sets the step on the small wiring nodes, so these were not taken. xtrtol 10 took
   the window to 58 s; it was not carried on to a whole bench.
2. Largest step 0.5 ns in the macro decks instead of 0.1 ns: function 919 s against 1,005 s, margin
   213 s against 235 s, droop 222 s against 247 s, calibration (tt and its -40 C run) 473 s against
   526 s. The margins moved by 0.3 and 0.5 mV and the droop by 0.02 mV, but the calibration at tt
   landed on code 14 instead of 15 (replica swing 326.6 against 330.1 mV). Not taken: a tenth of
   the time does not bring the aim within reach, every macro figure would move, and
   clamp_release_step stood 0.55 mV inside its limit at ss_hot.
3. The model's block runs: of the 8.2 CPU minutes of a model run at tt, the pulse run took 153 s and
   the ten-copy sense run 234 s, both with a 20 ps largest step. At 0.1 ns the pulse run took 73 s
   but its wordline widths moved by up to 2.7% and the charge a pulse draws by up to 3.2%, and the
   model's landing code went from 9 to 10, so the pulse run keeps 20 ps. The sense runs at 0.1 ns
   gave the same ten trip points and the same nominal one, in 120 s against 257 s. Taken: at
   ss_hot the model bench gave the same figures (agreement 9.43 mV, landing code 16) in 8.5 CPU
   minutes against 11.5, 4.3 minutes of wall time against 6.8.
4. Taken: every macro bench waited until cycle RELEASE + 16, the longest search that the
   specification allows, before its first read, though the search always takes 12 cycles. The
   first read now comes in the cycle after READY rises, as a user who waits for READY reads, and a
   search that ran longer would put a compared read before READY, which the measurements refuse.
   This takes four cycles out of every macro run: margin and droop 16 cycles instead of 20,
   function 78 instead of 82, each crosstalk image 46 instead of 50, power 22 instead of 26 and
   reset_read 30 instead of 34, and the same from each of the 20 mismatch margin runs. A unit test
   holds each plain deck's stop time to its schedule. With it the margin bench at tt gave read-1
   and read-0 margins of 111.4 and 145.0 mV (111.7 and 144.8 before), the droop bench at ss_hot a
   release step of 14.29 mV (14.45 mV in the CI run of commit 5795806) and reset_read at tt no
   wrong word.

The largest remaining lever is the search itself: every macro run spends 12 of its cycles
calibrating. A search of one trial a cycle would need CAL_CMP sampled on the falling edge of the
read that makes it. At ss_hot the data reach DOUT 4.366 ns after the rise (xt64 bench, CI run of
commit 5795806), which would leave about 0.6 ns to that edge, and the replica amplifier's output was
not timed against it; it was not attempted in this session.

The clean-clone CI run of commit 4e9358f, with cuts 3 and 4, spent 5,274 s (88 minutes) in the
rom256 spec check, against 55 minutes for commit 5795806, and was stopped in its faults after the
power bench's post failed (next entry). It ran on another machine of the same kind: there the
function bench at tt alone took 1,005 s of CPU where about 6 minutes were recorded earlier, and every
run took about twice its time in the table above. Summing the wall time of each run folder of
that run:

============ ====== ===============
Bench        Runs   Minutes, summed
============ ====== ===============
calibration  26     140.9
function     5      134.8
margin       25     104.7
xt64         6      93.1 (two ngspice processes a run)
drift        5      56.4 (eight ngspice processes a run)
reset_read   5      35.6
model        5      29.1 (three threads a run)
droop        5      23.0
others       48     77.4
============ ====== ===============

The clean-clone CI run of commit c39e721 took 98 minutes in all (make test 5866 s) on
the same machine. The aim of 30 minutes is not met, and the cuts above do not show against a
machine about twice as slow; the calibration bench, whose schedule the cut did not change, is now
the largest item.

Power bench window at the run's end
-----------------------------------

With the first read right after READY, the power bench's eight reads end at 225 ns, where the run
stops. In the CI run of commit 4e9358f its post failed with "i(vddm) asked at 225.000 ns, outside
the run": 145 ns plus eight 10 ns periods, added in seconds, comes out one rounding error past the
run's last point, 225 ns as ngspice writes it. The same sum had landed exactly on 265 ns before.
The waveform lookup now takes a time within a femtosecond of either end as that end, and still
refuses one further out (tests/test_waves.py). The post then gave 276.675 uA on that run's
waveforms, against 276.607 uA before the cut.

Crossing corners
----------------

The signoff corners pair the slow process with the low supply and the fast process with the high
one, and each MOS corner with the MIM, resistor and HBT corner of the same sense. We ran each
block's shortest bench and one macro read (the function bench, which calibrates and then reads
all 64 words) once at four crossings, with the command below. It is not part of CI.

.. code-block:: sh

   make crossings

The target builds the netlists and the layout, then runs `signoff sim` on sweeps/crossings.toml
(the benches of signoff/rom256.toml) and on sweeps/crossings_core.toml (core_droop of
signoff/rom_core.toml) at each corner with `--samples 0 -j 1`, three runs at a time. Every run
has its own folder and log under build/signoff (for example build/signoff/cross_sa_trip_ff_low_hot
and its .log), and a run that fails or misses a row makes the target end non-zero after the
others have finished. The crossing files only add corners and take every limit from the files
they include.

============ ======= ======= ======= =============
Corner       Process VDD     Temp    Res, cap, HBT
============ ======= ======= ======= =============
ff_low_hot   ff      1.08 V  125 C   bcs
ss_high_cold ss      1.32 V  -40 C   wcs
ss_cold_bcs  ss      1.08 V  -40 C   bcs
ff_hot_wcs   ff      1.32 V  125 C   wcs
============ ======= ======= ======= =============

The function and core_droop runs use rom_core as extracted by Magic, with the schematics of the
other blocks. signoff calls the function rows met "on the schematic" because of those blocks. The
block benches are schematic. The whole set took about 25 minutes on three cores, and the function bench 9 to 12
minutes a run.

Every project row that these benches feed was met at every crossing:

.. list-table:: Project rows at the crossing corners, command make crossings
   :header-rows: 1

   * - Bench
     - Row (limit)
     - ff_low_hot
     - ss_high_cold
     - ss_cold_bcs
     - ff_hot_wcs
   * - function
     - function, wrong words (0)
     - 0
     - 0
     - 0
     - 0
   * - function
     - function_reads (at least 64)
     - 64
     - 64
     - 64
     - 64
   * - function
     - mux_clamp_gap (at least 0 ns)
     - 3.53 ns
     - 3.59 ns
     - 2.66 ns
     - 3.92 ns
   * - function
     - sense_gap (at least 100 ps)
     - 361.4 ps
     - 356.7 ps
     - 618.5 ps
     - 258.5 ps
   * - function
     - dout_held (0)
     - 0
     - 0
     - 0
     - 0
   * - core_droop
     - core_victim_droop (at most 15 mV)
     - 3.78 mV
     - 3.06 mV
     - 1.83 mV
     - 4.96 mV
   * - sa_trip
     - sa_trip_residual (-15 to 15 mV)
     - 3 mV
     - -1 mV
     - -1 mV
     - 5 mV
   * - rowdec
     - rowdec_decode (0)
     - 0
     - 0
     - 0
     - 0
   * - pulse_trim
     - trim_step (at most 60 mV)
     - 13.96 mV
     - 12.10 mV
     - 13.97 mV
     - 12.55 mV
   * - ctrl
     - clamp_release_before_wordline (at least 0 ns)
     - 0.537 ns
     - 0.563 ns
     - 0.421 ns
     - 0.604 ns
   * - ctrl
     - ctrl_selects (0)
     - 0
     - 0
     - 0
     - 0
   * - cal_cosim
     - cal_sequences (0)
     - 0
     - 0
     - 0
     - 0

Because `--corner` replaces each row's own corners, signoff also judged function_typical in the
function runs, with the same 0 wrong words. The function bench's calibration ended after 12 cycles
at every crossing.

The slowest timing is at ss_cold_bcs, where the low supply meets the cold MOS and the ctrl bench gives
303 ps from the last select off to SAE (176 ps at ff_low_hot). That corner also has the smallest
clamp margin, 0.421 ns. The sense gap is smallest at ff_hot_wcs (258.5 ps), still 2.5 times the
100 ps limit. The droop on the extracted core stays below 5 mV everywhere. Its release step, which
no rom_core row judges, reaches 14.6 mV at ss_cold_bcs (8.8 to 12.0 mV at the other crossings),
close to the 15 mV of clamp_release_step that the macro's droop bench is judged by.

rom_prechg and rom_blload have no project row, so their benches give characterisation figures
only:

.. list-table:: Block figures without a row at the crossing corners, command make crossings
   :header-rows: 1

   * - Bench
     - Figure
     - ff_low_hot
     - ss_high_cold
     - ss_cold_bcs
     - ff_hot_wcs
   * - prechg_step
     - clamp_droop_mv
     - 8.69
     - 9.34
     - 7.74
     - 10.31
   * - prechg_step
     - step_light_mv
     - 5.26
     - 36.90
     - 44.44
     - 4.45
   * - blload_check
     - cap_one_ff (error)
     - 12.31 (0%)
     - 12.09 (0%)
     - 12.47 (0%)
     - 11.91 (0%)
   * - blload_check
     - leak_one_na (error)
     - 1351 (0%)
     - 0.0047 (-3.0%)
     - 0.0021 (-5.5%)
     - 1440 (0%)

At the five signoff corners the prechg_step bench gives a clamp droop of 7.5 to 12.4 mV and a
light-line step of 3.8 to 41.3 mV, so the crossings lie inside the known spread, apart from the
step at ss_cold_bcs. As noted under the clamp release step, the block bench lacks the mux, data
line and neighbour coupling, and the row is judged in the macro. At -40 C the one-device load
leaks 3 to 5.5% less than the 112 cells it stands for, but that is a few pA on a line that reads
against hundreds of mV, so the load model holds.

The first crossing run of prechg_step stopped in ngspice at all four corners with "Too few
parameters for subcircuit type "rom_ctrl" (instance: xxctrl)". The deck's rom_ctrl instance had
not been given the SAEP and SAE ports added with the sense-enable gate, and because the bench
feeds no row, no signoff run had tried it since. The instance now ties SAEP low and leaves SAE
open, and the figures above are from the mended deck. No circuit was changed for these runs.

Kit traps met in the layout
---------------------------

The kit's ntap1 PCell brings a buried layer that makes a notch against the one the rule deck
derives, so the well taps are drawn by hand. Standard cells must sit on the 0.48 um site grid to
share rails, via centres on a 10 nm grid, and an isolated cut landing needs the least metal area.
Magic's extraction of the edge row gives no coupling between second neighbours (Cc2 is zero), so
rom_wires takes that coupling from a field solve (next section).

Second-neighbour coupling
-------------------------

Magic's sidewall rule couples only edges that face each other, so a bitline got no coupling to its
second neighbour, the same-parity line two tracks away. In DVG2 that is the line that
floats beside a sensed one while the neighbour between them is clamped. rom_wires now keeps
Magic's ground and neighbour capacitors and adds one capacitor for each second-neighbour pair of
data bitlines (BL0-BL2 to BL13-BL15) from a field solve of the same drawn row. BLR has VDD tracks
on both sides, so it gets none.

The solver (rom256/fieldsolve.py) is a finite-volume Laplace solve on a rectilinear grid with a
line on every conductor and dielectric edge, no step above 0.05 um up to 1 um over the highest
conductor, and coarser steps above that. The stack is read from the kit's sg13g2_typ.itf. The
substrate is ground, and the top of the stack (20 um) and the sides, 2 um outside the row, are
open. The row is cut across the bitlines wherever a drawn edge of poly, a poly contact, Metal1 to
Metal5 or a via changes along y, which gives 11 bands and 8 distinct sections, and the bands are
summed by their length (a 2.5-D sum of 2-D sections). Each bitline, with the drain pad and via
joined to it, is a signal, and every other shape (VSS rail, VDD tracks, gate poly) is ground.
Diffusion is left out because its capacitance is in the device model.

`make layout` and then `python3 -m rom256.fieldsolve build/layout/rom_edge.gds` gave these
figures for one row of BL7:

.. list-table:: One row of BL7, drawn edge row, no shields
   :header-rows: 1

   * - Figure
     - Field solve (aF)
     - Magic (aF)
   * - Cg, to ground
     - 83.0
     - 181.6
   * - Cc, each neighbour
     - 25.0
     - 35.8
   * - Cc2, each second neighbour
     - 2.92
     - 0
   * - Cc3, each third neighbour
     - 1.18
     - 0

Cc2 is 0.117 of the solver's own Cc. A one-off solve of the Metal2 tracks alone, without the
Metal1, poly and vias, gave 0.145 Cc, so the Metal1 rail and the drain pads screen about a fifth
of it. The solver's ground and
neighbour figures are well below Magic's, and we have not traced why. The kit's Magic tables give a
Metal2 edge 34.8 aF/um of fringe to the substrate, about 63 aF a row for the two edges of a
bitline before any screening by its neighbours, where the whole solved ground term is 83 aF. The written netlist keeps Magic's figures for ground and neighbours, which load the
line more, and scales each solved second neighbour by Magic's mean neighbour coupling over the
solver's (1.429), so Cc2 stands at the solver's 0.117 Cc. Written as the bare solve it would be
0.082 of the Cc that the benches see. rom_wires writes 0.533 fF (BL7-BL9) to 0.576 fF (BL0-BL2)
for 128 rows. The pairs at the ends of the row are larger, most of all BL0-BL2, which has only one
VDD track between it and the row's edge. Cc3 couples lines of opposite
parity, one of which is always clamped, and rom_wires leaves it out.

Halving the grid step from 0.05 um moves Cc2 by 0.1%, Cc by 0.6% and Cg by 0.8% (same command
with `--step`, seconds of one core for the whole row):

.. list-table:: Grid convergence, one row of BL7, no shields
   :header-rows: 1

   * - Step (um)
     - Cg (aF)
     - Cc (aF)
     - Cc2 (aF)
     - Seconds
   * - 0.1
     - 84.51
     - 25.26
     - 2.921
     - 1.3
   * - 0.05
     - 83.00
     - 24.96
     - 2.917
     - 4.5
   * - 0.025
     - 82.31
     - 24.82
     - 2.914
     - 20.1
   * - 0.0125
     - 82.02
     - 24.76
     - 2.913
     - 112.2

`make wires` runs the 0.05 um step (about 5 s). Moving the open sides from 2 um to 1 um or 4 um
outside the row changes BL7's Cc2 by under 0.3%, but the edge pair BL0-BL2 by about 2% (3.20, 3.15
and 3.09 aF), because the outer field of the edge lines reaches the sides. tests/test_fieldsolve.py
checks the solver against parallel plates, two dielectrics in series and a Hammerstad-Jensen
microstrip, and a made-up row for its bands, nets and step.

Read model against the transistors
----------------------------------

The model (rom256/model.py) takes every parameter from block runs at the corner
(rom256/characterise.py). Four of its first terms were wrong against one macro read of the margin
image at tt, and each was mended from a block run rather than by a fitted constant.

The release step was first taken as the charge that a clamp injects into a line held at VDD, over
the line's capacitance. The held line took 4.9 fC, which gives about 120 mV on a 40 fF line,
against 12 to 14 mV in the macro. A floating line lets most of the channel charge flow back through
the still-conducting clamp, and two floating lines of 34 and 45 fF on the estimated clamp wires
both stepped 25.4 mV, so the step does not scale as a charge over a capacitance. The release run now
drives the drawn core with rom_ctrl, rom_rowdec and rom_pulsegen at a tied code and reads every even
line when row 15's wordline rises, with no cell conducting. At tt the selected lines, which carry a
data line, step 9.6 to 13.9 mV and the unselected floating ones 26.4 to 28.5 mV, and the model takes
the mean of each group.

The swing was first I_cell T_WL / C_BL with I_cell the mean of the on current at the top and bottom
of the swing and T_WL the wordline's width at half VDD. That came out about 10% high, because the
cell draws little current on the wordline's edges. The pulse run now holds one cell's drain 0.15 V
below VDD and integrates the charge it draws in each code's pulse, and the swing is that charge over
the line's capacitance. The model's replica swing at code 15, tt, is then 341.7 mV against 325 mV
in the calibration bench.

With only those terms the model landed the calibration at code 1 at tt, where the transistors land
at 15. The search compares the replica data line DLR, not BLR, and at tt DLR trails BLR by 63 to
77 mV at sense enable in the calibration bench, for every code from 0 to 16. The data line follows
its bitline through the select switch, so at the slope S of the discharge it trails by R C_DL S.
The switch run measures the mux path and the replica pass gate (4.78 kohm each at tt), and the
load run gives the data line's capacitance (21.9 fF for a data line, 22.5 fF for DLR). The model
then lands at code 11 at tt. A first version let the lag decay because the select opens 110 ps
after the wordline's fall at half VDD. That landed at code 5, so it was dropped, since the cell is
still conducting in the wordline's falling edge.

The sense run first swept the data line from -20 to +20 mV about the reference. At ff_hot one of
its ten mismatch copies never turned to 1, so the run stopped. The sweep now has 3 mV steps from
-24 to +24 mV and wide steps out to 300 mV, and a copy that does not flip inside 300 mV still
stops the model.

A design review of the model (doc/design_review.rst, M1 to M5) found that each line's capacitance
lacked its couplings, that the switch lag was taken whole off the data line where charge sharing
leaves C_BL / C_total of it, that the comparator used the mean of the mismatch copies, and that
the read-1 agreement came from two errors that cancelled. After those fixes the model carries the
data and reference lines' shifts at sense from the release run. In the clean-clone CI run of
commit 60e3a6a (model bench, every corner) the read-1 margin agrees within 1.4 to 9.4 mV (worst
ss_hot), and the model lands 4 to 7 codes below the transistors (tt 9 against 15, ss_cold 18
against 23, ss_hot 16 against 23, ff_hot and fs_hot 4 against 8). Its replica line falls about
10% faster than the transistors' at the same code, 5% from the charge per pulse over the line's
capacitance and 5% from the data line's share of the lag. The release run's reference lines sit
3 to 6 mV above VREF when the amplifiers fire, against 11 to 13 mV in the macro read, and its data
lines rise less too. These are open and stated in the datasheet's known limits.

Clock gate in rom_cal
---------------------

The first run of rom_cal through the stock flow reported 122.5 uA at the typical library and
100 MHz, 77% of it the clock pins of the 21 registers and 22% the clock tree. The clock runs on
after READY, so with the 276.6 uA of the transistor power bench the macro would have drawn about
399 uA against the specification's 300 uA. Every register now runs on a copy of CLK gated by a
latch that is open while CLK is low, and the gate closes in the low phase after done rises. The
flow then reports 21 uA, most of it the latch and the clock tree up to the gate, for 297.6 uA in
all. A first version kept the reset synchroniser on the free clock and left 35.8 uA. Its enable,
taken from READY on the falling edge, reached the latch while it was open, so the latch borrowed
time and the flow reported a setup slack of exactly 0 ns at both corners. The enable is now done,
launched on the rising edge, and the slow corner's setup slack is 2.9 ns. A power report with the
gate held closed by case analysis would show the idle current directly, but OpenROAD's report_power
stopped with a segmentation fault under case analysis on the gate's latch or its load pin.

Planted model fault
-------------------

The planted model fault draws the column-mux PMOS at l=1.3u where 0.13u was meant. It first made
the sense run stop, because with the slow switch the data line stays far above its bitline and
every copy read 1 from -36 to +36 mV. With the sweep out to 100 mV the sense run gave trip points
of -62.5 to -87.5 mV at tt, the switch run 37.3 kohm, and the model 588 wrong words over the ten
patterns. In the clean-clone CI run of commit 60e3a6a the fault was still not caught. The model
counted 588 wrong words at tt and 378 at ss_cold, but at ff_hot, ss_hot and fs_hot no copy flipped
inside 100 mV and the bench stopped, and signoff did not count the row as caught. With the sweep out to 300 mV the patched copy gives trip points
of -87.5 to -125 mV at ff_hot and 588 wrong words at both ff_hot and ss_hot (model bench on a
patched copy). The clean-clone CI run of commit 5795806 caught the fault at every corner, with 378
to 588 wrong words.

Bitline shields
---------------

Every gap between two tracks carries a VSS strip in Metal3, 0.4 um wide (SHIELD_WIDTH in
layout/rom_core.py) and centred on the gap, so every bitline, BL0, BL15 and BLR included, has a
strip on each side, 0.35 um clear of its edge. The strips are there for the coupling between a
bitline and its second neighbour, which the clamped line between them hardly screens. Magic
cannot see that coupling with or without the strips, and the field solve of the previous section
gives it for rom_wires. The solve's sweep of the strip width over the drawn section without the
strips' landings (BL7, one row, aF) shows that any strip takes out nearly all of it, and that a
wider strip only adds ground:

========== ======== ======= ======== ========
Width (um) Cg       Cc      Cc2      Cc2/Cc
========== ======== ======= ======== ========
none       83.00    24.96   2.92     0.117
0.3        126.32   16.33   0.26     0.016
0.4        127.99   16.05   0.24     0.015
0.6        130.93   15.62   0.23     0.014
0.8        133.28   15.34   0.22     0.014
1.0        135.00   15.18   0.21     0.014
========== ======== ======= ======== ========

We took 0.4 um, which keeps a margin over the 0.2 um minimum width for the landings. With the
strips drawn, landings included, `make wires` gives Cg 162.5 aF, Cc 12.7 aF and Cc2 0.2 aF a row
from the solve (Magic 291.1 aF and 25.8 aF), and rom_wires carries 0.057 fF from BL7 to BL9 over
the 128 rows, where it carried 0.533 fF without the strips.

In the edge row rom_edge each strip runs the full row pitch, so the array's rows abut into
continuous lines, and is cut down to the row's Metal1 VSS rail through Via2, a Metal2 landing of
0.6 by 0.26 um in the gap and Via1. The landing is flat to keep it inside the row. In rom_core the
strips carry on down the bitlines to the pass tiles of the mux. Metal3 is also the layer of the
clamp controls and of the mux's select bands, so the layout script breaks every strip 0.24 um short
of any other Metal3 (the wide-metal space, because a strip is wider than 0.39 um) and leaves out
pieces under 0.5 um. Gap n lies between tracks n - 1 and n, so gap 1 is left of BL0 and gap 20
right of BLR, and y is measured from the top of the edge row:

.. list-table:: Shield pieces in rom_core
   :header-rows: 1

   * - y (um)
     - Gaps
     - Ends at
   * - -0.9 to 0 (edge row)
     - 1 to 20
     - the edge row's own ends
   * - -1.26 to -0.9, joined to the edge row
     - 1 to 17, 20
     - PRE_E_N (PRE_R_N over gap 20)
   * - -7.24 to -2.04
     - 1 to 17, 20
     - PRE_E_N and PRE_E (PRE_R_N and PRE_R over gap 20)
   * - -14.02 to -8.82
     - 1 to 17
     - PRE_O and PRE_O_N
   * - -14.65 to -8.02
     - 20
     - PRE_R and the select band YSB
   * - -14.65 to -0.9, joined to the edge row
     - 18, 19
     - YSB (no clamp line runs over the two VDD tracks)
   * - -19.96 to -17.37
     - all but 2, 6, 10, 14, 18
     - the select band YB0 and the bitlines' end at the pass tiles
   * - -18.88 to -17.37
     - 2, 6, 10, 14, 18
     - YB0 and the cut of a mux output up to Metal4

The mux's select bands lie on a 0.5 um pitch, so no strip fits between them. A gap has strips
along 13.2 to 17.2 um of the bitlines' 20 um run through rom_core (edge row included). Three Metal4
VSS straps, 0.3 um wide, cross the core at y = -4.64, -11.42 and -18.66 um between the VSS spines
at both sides, and every piece that the edge row does not reach has a Via3 on each strap it
crosses. The layout script stops with an error if a piece reaches no strap. The strips are wires
on VSS only, so the schematics and port lists of rom_edge and rom_core are unchanged.

``signoff run signoff/rom_core.toml --only drc,lvs`` gave no DRC violation and an LVS match
(rom_core 284 devices and 55 ports, rom_edge 17 devices and 19 ports) with SHIELD_WIDTH at 0.4,
0.6 and 0.9 um, which give the same pieces. The whole ``signoff run signoff/rom_core.toml`` at
0.6 um ended SIGNOFF PASS, and its
layout fault open_precharge_drain (remade on the moved lines) was caught by LVS.

``signoff extract signoff/rom_core.toml rom_edge`` gives for one row, in fF:

.. list-table:: Edge row extraction, one row, before and after the strips
   :header-rows: 1

   * - Line
     - To ground
     - To each bitline neighbour
     - To a VDD track
     - To the second neighbour
   * - BL1 to BL14
     - 0.1816 / 0.2981
     - 0.0358 / 0.0258
     - none
     - 0 / 0
   * - BL0
     - 0.1823 / 0.2988
     - 0.0358 / 0.0258
     - 0.0348 / 0.0248
     - 0 / 0
   * - BL15
     - 0.1671 / 0.2840
     - 0.0358 / 0.0258
     - 0.0347 / 0.0247
     - 0 / 0
   * - BLR
     - 0.1677 / 0.2846
     - none
     - 0.0348 and 0.0347 / 0.0248 and 0.0247
     - none

A data bitline's wiring grows from 0.253 to 0.350 fF a row, 38% more, or from 32.4 to 44.8 fF over
the 128 rows. ``make wires`` wrote these into sp/rom_wires.sp (to ground 23.25 to 38.15 fF, to
each neighbour 4.58 to 3.30 fF). ``signoff extract signoff/rom_core.toml rom_core`` gives, for the
bitlines' own run through the extracted core:

.. list-table:: rom_core extraction, each bitline, before and after the strips (fF)
   :header-rows: 1

   * - Line
     - Total
     - To VSS
     - To VDD
     - To other bitlines
   * - BL1 to BL14
     - 4.79 to 4.91 / 5.48 to 5.62
     - 0.23 to 0.27 / 0.95 to 1.00
     - 1.73 to 1.76, unchanged
     - 1.48 to 1.55 / 1.46 to 1.53
   * - BL0
     - 4.66 / 5.35
     - 0.35 / 1.07
     - 2.29 / 2.28
     - 0.80 / 0.79
   * - BL15
     - 4.87 / 5.59
     - 0.23 / 0.98
     - 2.42 / 2.41
     - 0.78 / 0.77
   * - BLR
     - 4.55 / 5.34
     - 0.29 / 1.12
     - 3.21 / 3.19
     - 0.01 / 0.01

In the core the neighbour coupling hardly moves, because most of it sits in the clamps' Metal1
combs and the pass tiles, not between the Metal2 lines. The core's whole wiring (pex) rose from
493.2 to 527.5 fF, and the edge row's from 4.02 to 6.15 fF. The core_droop bench with the new
rom_wires gave a victim droop of 2.55 mV at tt, 1.36 at ss_cold, 1.44 at ss_hot, 4.06 at ff_hot
and 3.37 at fs_hot, against 3.43, 1.95, 2.01, 5.15 and 4.24 mV for the parent commit in the same
configuration (``signoff run signoff/rom_core.toml --only spec``). That fits a heavier line with
less coupling to its neighbours.

Of the macro benches only the calibration bench was rerun with the strips, at tt, ss_hot and
ss_cold (``signoff sim signoff/rom256.toml calibration --corner CORNER --samples 0``). At tt the
search landed on code 19 with a replica swing of 307.1 mV (code 21 and 322.4 mV at -40 C). At
ss_hot and ss_cold it ran out of codes and ended on code 31 with RANGE high (swings of 306.3 and
323.5 mV), so the row calibration_in_range is missed at both. The parent commit landed on code 15
(330.1 mV) at tt and on code 23 at ss_hot and ss_cold (322.5 and 332.6 mV) in the same bench. About 12 fF
more on every bitline asks for a longer pulse than the trim range gives, and the pulse generator's
trim or fixed load must be resized before the macro can pass with the strips. The width is no
lever here. The edge row's ground capacitance is 0.2911 fF a row at 0.4 um, 0.2981 at 0.6 um and
0.3107 at 0.9 um, against 0.1816 fF without strips, and its neighbour coupling is 0.0258 fF at all
three. The other rows of signoff/rom256.toml were not rerun.

Second neighbours, shields, trim unit and dummy together
--------------------------------------------------------

We first ran the macro benches with the solved second neighbours in rom_wires and no strips
(commit 5250079, extracted core, CI settings, one run per corner with
``signoff sim signoff/rom256.toml BENCH --corner CORNER --samples 0 -j 1``):

========== ============ ============== ============= ============
Corner     Droop (mV)   Release (mV)   Read-1 (mV)   Read-0 (mV)
========== ============ ============== ============= ============
tt         10.25        13.25          105.3         144.4
ss_cold    7.31         14.44
ss_hot     5.05         14.46
ff_hot     11.66        9.36           87.7          146.8
fs_hot     10.58        13.55
========== ============ ============== ============= ============

The droop rose by 3 to 6 mV at every corner, as the release review had found with its own
estimate, and ff_hot kept 3.3 mV to the 15 mV limit. The xt64 bench at tt read its 64 words
right with a clock to data of 2.52 ns, and the model bench at tt judged all ten patterns with an
agreement of 2.25 mV. Margin, xt64 and model were not run at the other corners in this state.

The strips then went in at 0.4 um with the rest unchanged. The calibration ran out of codes at the
ss corners (previous section), so the trim and fixed-load unit of rom_pulsegen grew by the
bitline's share, from 2.06 to 2.47 um, and the landing codes came back to their old places: tt 15,
ss_cold 23, ss_hot 24, ff_hot 9 and fs_hot 9 in the calibration bench, 293.4 to 325.2 mV. With the
1.5 um dummy the droop bench then gave a droop of 1.40 to 4.78 mV but a release step of 9.98 to
14.20 mV, so the heavier line does not lower the step, as the dummy sweep had also shown on a line
with 30% more ground (Clamp dummy width).

With the 2.1 um dummy as well, the droop bench gave:

========== ============ ============== 
Corner     Droop (mV)   Release (mV)   
========== ============ ============== 
tt         2.49         5.81           
ss_cold    1.20         7.85           
ss_hot     1.16         8.05           
ff_hot     4.13         1.48           
fs_hot     3.11         5.49           
========== ============ ============== 

`make convergence` on the same state gave a release step of 7.55 mV at ss_hot and 8.38 mV at
ss_cold with the tight settings (8.05 and 7.85 mV with the CI ones), and a droop of 1.19 and
1.34 mV. The margin bench at ff_hot gave a read-1 margin of 86.9 mV and a read-0 margin of
147.6 mV, and the xt64 bench at ss_hot read every word right with a clock to data of 4.485 ns
(4.366 ns in the CI run of commit c39e721), the pulse being longer for the heavier lines.

The calibration bench at the five corners then landed the replica at 290.4 mV (ff_hot) to
322.8 mV (tt), which left ff_hot 0.4 mV above the 290 mV that keeps 40 mV to the lower end of
the window. VCAL went 5 mV deeper, to 250 mV below VDD (CALIBRATION_DROP in rom256/schedule.py).
The calibration bench then landed tt on code 15 at 322.8 mV, ss_cold on 24 at 326.3 mV, ss_hot on
25 at 310.8 mV, ff_hot on 11 at 304.1 mV and fs_hot on 9 at 316.8 mV, every corner inside 290 to
360 mV, and the model bench at ss_hot judged all ten patterns with an agreement of 10.7 mV.

The clean-clone CI run of commit eadf3c4 met every row of both configurations with this state.
Two figures moved the wrong way and stand in signoff/pending. The supply current of the power
bench rose from 276.7 to 287.3 uA, because every bitline now swings about 12 fF more, and with the
flow's 21 uA for the logic the macro is over 300 uA (supply_by_block). The stretch row at 0.95 V,
which gates nothing, read 30 of 64 words wrong where the run of c39e721 read all of them
(xt_patterns_low_vdd), and was not examined further.

One trial a cycle
-----------------

rom_cal took two cycles for each bit of its search. The trial code went out on a CLK fall, the
next rise started a read with it, and CAL_CMP was sampled on the rise after that, so READY rose
12 cycles after the reset release. The replica amplifier's output latch holds its decision from
its sense enable through the low phase, so the decision of a read can be taken on the fall of the
same read. The next trial code then goes out on that fall and reaches rom_pulsegen's trim latches
while CLK is low. rom_cal now works that way, and READY rises with the final code on the fall of
the fifth trial read, 7 cycles after the release (two of them in the reset synchroniser). Every
schedule follows SEARCH = 7 in rom256/schedule.py, and every macro deck stops 50 ns earlier for
each search it holds (function at 735 ns instead of 785 ns, reset_read at 205 ns instead of
305 ns).

CAL_CMP now arrives late in the high phase, so it goes straight into one register, and the trial
bit it clears is taken out of TRIM after the registers. The flow's constraints give CAL_CMP
4.7 ns after the rise, which leaves the 300 ps that cal_sample_margin asks ahead of the fall. We
did not take the bench's own worst figure there, because at ss_hot (5.58 ns) it falls after the
capturing edge. The flow bench at tt took four runs to close. With TRIM and RANGE as registers fed
through the search logic, the slow corner's setup slack was -0.215 ns (CAL_CMP to RANGE through
the compare with 0 and 31). With RANGE formed with CAL_CMP as a select only, it was -0.091 ns, and
with both outcomes of a trial formed from registers it was still -0.029 ns, because synthesis
folded the select into three gates with CAL_CMP on six loads. With one decision register it is
+0.347 ns. A first
version also took the clock gate's enable from READY, which changes on a fall while the enable
latch is open, and the fast corner reported the 0 ns slack of a borrowing latch, as in Clock gate
in rom_cal. The enable is again done, now a rising-edge copy of READY, so the gate passes one idle
cycle after READY.

The calibration bench now times CAL_CMP against the fall that takes it (cal_sample_margin, at
least 300 ps) and TRIM against the gate of rom_pulsegen's latches (cal_trim_setup, at least 0). A
read that repeats the previous decision gives CAL_CMP no edge, so each read is timed from the
replica latch, at the time its two nodes are VDD/2 apart, plus the largest latch-to-CAL_CMP delay
of the reads where CAL_CMP turned. One latch node alone does not mark the decision, because on a
close read both nodes dip below VDD/2 before one of them recovers (the first trial at tt and
-40 C, and the read at code 24 at ss_cold).

The calibration bench gave the figures below on the final RTL, beside those of the state before
this change from the previous section (ff_hot at -40 C from the README):

============== ============== ================== ============= ============== ============
Corner         Code, before   Replica swing,     Sample        Replica sense  TRIM setup
               and now        before, now (mV)   margin (ps)   enable (ns)    (ps)
============== ============== ================== ============= ============== ============
tt             15, 15         322.8, 319.9       1990          1.93           5087
ss_cold        24, 24         326.3, 323.9       207           3.26           5159
ss_hot         25, 24         310.8, 310.3       -580          3.41           5173
ff_hot         11, 11         304.1, 304.3       2588          1.44           5063
fs_hot         9, 9           316.8, 313.4       2036          1.77           5078
ff_hot, -40 C  9, 9           311.0, 309.8       3144          1.25           5051
============== ============== ================== ============= ============== ============

The replica sense enable is the latest of the five trial reads after CLK's rise. Every corner took
7 cycles and stayed in range, and the TRIM setup is about 5 ns everywhere, because TRIM settles
about 0.15 ns after the fall and the latches close on the next rise.

cal_sample_margin is missed at ss_hot and ss_cold. At ss_hot the replica sense enable rose 3.15 to
3.42 ns after CLK's rise. On the trials at codes 26 and 25, the two nearest the trip point, the
latch came VDD/2 apart 1.6 and 2.0 ns after it, 0.03 and 0.37 ns after the fall. The first kept
the previous decision, so CAL_CMP did not move. On the second CAL_CMP fell 0.53 ns after the fall,
rom_cal took the previous read's 1, and the search landed on code 24 instead of 25 (310.3 against
310.8 mV). At ss_cold the trial at code 24 came apart 1.45 ns after its sense enable and left
207 ps. Both come from the amplifier's regeneration on the small input of a close trial, which is
slowest at the ss corners, and rom_sa is unchanged here. The old search sampled 5 ns later. A
wrong decision on a close trial costs about one code, within the trim step, but a CAL_CMP caught
while it turns can leave rom_cal's decision register metastable. Sampling later in the low phase,
which the TRIM setup of about 5 ns would allow, was not tried, and neither was a faster replica
amplifier.

At the same codes the replica swing is 2.4 to 3.4 mV lower than before at tt, ss_cold and fs_hot. The
read before the timed read now has the other parity (address 1 in cycle 15, where the old
schedule read address 0 in cycle 20). This was not examined further.

The other runs used the final RTL. cal_cosim gave 7 cycles, code 17, a restart after the
mid-search reset in 7 cycles on the same code, both rail searches with RANGE, and 0 errors. The
logic bench gave 0 failures and 0 unknown outputs on the model's five tables and the two saturated
ones. With inverted_cal_cmp applied to a copy, rom_cal's testbenches, run through rom256.logic on
the tables of that logic run, gave 7 failed checks (each table's search landed on a rail). The flow bench gave no route DRC or antenna violation,
setup slacks of 0.347 ns (slow) and 0.326 ns (fast) against 2.922 and 3.557 ns before, hold slacks
of 0.287 and 0.121 ns (0.286 and 0.121 ns before) and 21.0 uA at the typical library (21 uA
before). The margin
bench at tt gave a read-1 margin of 105.33 mV and a read-0 margin of 149.49 mV (105.14 and
149.50 mV at commit f8823d2). The reset_read bench gave 0 wrong words and 0 held-output edges, with a
pulse stretch of -0.46% at tt and 0.24% at ss_hot (-0.79% and 0.03% at commit f8823d2).

Three more benches were run once as a check of the shorter schedule. The function bench at tt read
all 64 words right, the first of them in the cycle after READY, with a mux-to-clamp gap of 3.48 ns,
a sense gap of 370 ps and no DOUT edge before READY. The power bench at tt gave 286.97 uA (287.28 uA
in the CI run of commit eadf3c4). The droop bench at ss_hot gave a droop of 0.86 mV and a release
step of 7.92 mV (1.16 and 8.05 mV before), on the code 24 that ss_hot now lands on. Every other
bench and corner was left to CI.

Replica swing from the margin bench
-----------------------------------

The project row replica_swing_mismatch spends 20 calibration runs at tt on the replica swing alone,
while the margin bench already calibrates in each of its 20 mismatch samples. We made the margin
bench measure its first read after READY the way the calibration bench measures its own read
(``landed_replica`` in rom256/measure.py, replica_fall and the trim code at sense enable), and
compared the two at tt on commit a626de6 (extracted core, ``signoff sim ... --corner tt
--samples 0 -j 1``). Both landed on code 15, but the margin bench gave 320.50 mV and the
calibration bench 322.82 mV, 2.3 mV apart where we wanted 0.5 mV.

The search reads of the two runs show where the difference comes from, because every search read
is on row 0 as well. The wordline rises 864 ps after the clock edge in odd cycles and 900 ps in
even ones (we take this to be the toggle-flop address replica of rom_pulsegen), and the
calibration bench's read falls in cycle 21, after a read of the same address, where the margin
bench's falls in cycle 14, after a read of address 1. Within the calibration run the reads at
code 15 gave 319.74, 319.19 and 322.82 mV, so the figure moves by 3 mV with the read's history
alone. With the calibration bench's restart one cycle later (a scratch copy, restart at RELEASE +
8), its read has the margin bench's history, and it gave 319.33 mV at code 15, still 1.2 mV from
the margin bench. The reset in mid-search leaves nothing behind (below), so that 1.2 mV is the
image (function against margin).

The margin bench's replica figures were therefore taken out again. Note that the replica_swing
row itself carries this 3 mV dependence on the read's cycle and the address before it, and the
calibration bench's restart parity decides which one it sees.

The same runs showed that the calibration bench's reset in mid-search leaves nothing behind: a
scratch copy with a single search released at cycle 3, so that its read falls in cycle 15, odd and
after a read of address 0 as the calibration bench's does, gave 322.82 mV (318.65 at sense, code
15) against 322.815 mV (318.644, code 15). The bench landing (benches/landing.sp, the calibration
image and deck, ``landing_schedule`` in rom256/build.py) is that run, with the release placed from
the calibration bench's restart so that the parity holds whatever the search length, and
replica_swing_mismatch now reads its figure. Its first two mismatch samples at tt gave 323.257 and
336.751 mV on codes 13 and 14, where the calibration bench's samples 1 and 2 in the CI run of
2c90f0b gave 323.254 and 336.757 mV on the same codes, so the samples draw the same mismatch. A
landing run is 16.5 cycles against 22.5 and took 128 and 135 s of CPU per sample against 161 s for
the calibration bench at tt. The replica_swing rows stay on the calibration bench.

We also merged this branch with the search of one trial a cycle (seven search cycles) in a scratch
clone, with the landing deck's stop moved to 115 ns, and ran both benches at tt with two samples
(a scratch row gave the calibration bench its samples). The landing bench gave 322.916 and
327.818 mV on codes 13 and 14, and the calibration bench 322.933 and 327.808 mV on the same codes,
in 97.6 and 94.1 s of CPU a sample against 135.4 and 129.6 s.

Simulation settings of a macro run
----------------------------------

The margin bench at tt on commit a626de6 (extracted core, one thread) gives the profile of a
macro run: 16.5 cycles in 115.4 s of CPU, 3,460 time points with 626 of them rejected, 14,756
Newton iterations on 5,017 equations, and 100.4 s of the 109.4 s transient in loading the devices
(4.3 s factoring). The run holds 1,465 PSP devices: rom_core 395 (extracted), rom_ctrl 326,
rom_array 287, rom_pulsegen 233, rom_rowdec 152, the output buffers 28 and the bench's drivers and
loads 44. That is about 5 us for each device evaluation.

We tried three settings, each on a scratch copy with the same command, against the unchanged run
(read-1 105.14 mV, read-0 149.50 mV, code 15, replica swing 320.50 mV, wordline pulse
657.8 ps):

.. list-table:: Margin bench at tt, settings against the unchanged run
   :header-rows: 1

   * - Setting
     - Iterations
     - Time points (rejected)
     - CPU s
     - Figures
   * - unchanged (xtrtol 7, 0.1 ns largest step)
     - 14,756
     - 3,460 (626)
     - 115.4
     - code 15, read-1 105.14 mV, read-0 149.50 mV, pulse 657.8 ps
   * - xtrtol 10
     - 13,105
     - 3,020 (468)
     - 119.2
     - code 16, read-1 105.98 mV, read-0 154.65 mV, pulse 672.4 ps
   * - largest step 0.2 ns
     - 13,630
     - 2,967 (656)
     - 124.4
     - code 14, read-1 104.52 mV, read-0 147.75 mV, pulse 651.2 ps
   * - itl4 30
     - 14,756
     - 3,460 (626)
     - 136.8
     - equal to the unchanged run

None was taken. Both changes that cut the work moved the landing by a code, and with it the
read-0 margin by up to 5 mV, the replica swing by 7 to 9 mV and the wordline pulse by up to 15 ps.
A search decides on differences of a few millivolts, so any change in the step sequence near a
decision flips a trial bit. itl4 30 changed
nothing at all, so the rejected points are truncation-error rejections, not Newton failures. It
also shows how much CPU time moves with the machine's load: 115.4 and 136.8 s for the same
iterations. The save list is already the measured nodes only, and the print step is the largest
step (ngspice takes the print step as the largest step when none is given), so neither was tried
on its own.

Faults on shorter benches
-------------------------

A fault reruns its row's bench at every corner the row names, so we checked which rows catch each
planted fault at the lowest cost, each on a scratch copy with the patch applied and one corner run
with ``signoff sim``:

- inverted_cal_cmp: the cal_cosim bench at tt gave errors = 4 (cal_sequences, at most 0), landing
  on code 0 with RANGE high where 17 is right. cal_cosim takes 11 s of CPU a corner, against
  798 s for one run of the logic bench, most of it in the pulse runs (about 110 s a corner) of
  its swing tables. The fault now fails cal_sequences. On the scratch merge with the seven-cycle
  search (Replica swing from the margin bench), with the patch remade for that RTL, cal_cosim at tt
  gave errors = 4 the same way.
- swapped_clamp_parity: the ctrl bench at tt (76 s of CPU) voids its run, because its clamp
  measures find no edge, and the function bench at tt read 61 of 64 words wrong (function_typical)
  in 604 s. The fault's five margin runs took 818 s of wall time in the CI run of 2c90f0b, about
  what one function run took there (898 s at tt), and a voided run is a weaker catch than a
  figure, so the fault stays on read0_margin.
- slow_mux_pmos: only the model's switch run sees the patched rom_colmux, because every macro
  bench reads the extracted rom_core, so it stays on xt_patterns_model.

CI cost
-------

``make cpu`` now gives the CPU of every run of a ``signoff run`` from the run's own log (README,
Simulation time). From the file times of the CI run of 2c90f0b and the runs above:

- Each mismatch row shares one bench's sample runs: the folder holds spec/margin/tt_sample_1 to 20
  once, for read1_margin_mismatch and read0_margin_mismatch, and spec/calibration/tt_sample_1 to 20
  for replica_swing_mismatch alone.
- The 20 samples of replica_swing_mismatch run on the landing bench, which leaves out the
  calibration bench's reset in mid-search and gives its figures to 0.01 mV, with 6 of 22.5 cycles
  less a sample (26 to 33 s of CPU a sample at tt, about 10 CPU minutes over the 20, and 32 to
  38 s a sample with the seven-cycle search). The margin
  bench's first read after READY does not give them to 0.5 mV (Replica swing from the margin
  bench).
- The drift bench runs the same eight simulations at ss_cold and at ss_hot, because it sets the
  supply and temperature itself and both corners have the ss models with wcs parasitics. Their
  figures are equal to the last digit in the CI run of 2c90f0b. Removing either would cut a corner
  or share results between runs, so both stay. No drift calibration repeats within one run.
- No macro bench simulates idle cycles. Each stops half a cycle after its last measured read,
  where the read's DOUT sampling, sense timing and clamp return are measured. The calibration
  bench's reset in mid-search is part of what it checks at the five corners, and only the mismatch
  samples leave it out.
- The model bench's block runs each give parameters that no other run of it gives, and the logic
  bench repeats the same block runs at every corner for its swing tables. Benches share no results,
  so neither was cut.
- inverted_cal_cmp moved from the logic bench to cal_sequences, about 12 CPU minutes less.
- No simulation setting held the margin bench's figures (Simulation settings of a macro run).

These two cuts come to about 22 of the 461 CPU minutes of the CI run of 2c90f0b. The cut to seven
search cycles in every macro bench is a separate change, and the CPU of the whole CI run is to be
taken from ``make cpu`` on the next clean-clone run. The single runs at tt in the README (Simulation
time) put a macro run at 7 to 8 s of CPU a cycle.

Sense amplifier memory
----------------------

The release review found that rom_sa's trip point depends on its last decision. benches/sa_trip.sp
had ramped the input difference upwards only, so it read the trip point after a 0 alone, and it
loaded both inputs with 10 fF estimates. The bench now reads every difference twice, once after a
forced 0 (a read at -60 mV) and once after a forced 1 (a read at +60 mV). Each run of its control
block reads -60 mV, a difference, +60 mV and a difference. The first run reads both sides at -32
and +32 mV, eight runs halve each side's bracket to 0.25 mV, and a last run reads each side 1 mV
below and above its trip point, so that a mixed zone shows up in band_mv. trip_after0_mv and
trip_after1_mv are the two trip points, memory_mv is the second less the first, and trip_mv is the
one of the two farther from zero, which sa_trip_residual and both mismatch rows judge. The largest
time step is 100 ps: at tt the old amplifier gave the same trip points with 20, 50 and 100 ps, and
a run takes about 20 s of CPU at every corner.

The data line and the reference line carry the wiring of DL1 and REF1 from
``signoff extract signoff/rom_core.toml rom_core``, every coupling summed by the net on its other
side: 9.24 fF on DL1 and 8.90 fF on REF1, of which 0.64 fF couples the two lines, 0.90 and 0.89 fF
reach the amplifier's drains and tail, and up to 0.5 fF reach the select lines. The review's figure
of about 22 fF for the data line holds the devices as well. The mux, reference pass gate and the
amplifier's gates are devices in the bench already, so only the wiring is added.

On the amplifier as released, the new bench gives (sa_trip, schematic, one run a corner):

========== ========= ========= ========= =========
Corner     After 0   After 1   Memory    Decision
========== ========= ========= ========= =========
tt         -0.875    -5.625    -4.75     0.405 ns
ss_cold    -2.875    -2.375    0.5       0.613 ns
ss_hot     -4.125    -9.625    -5.5      0.666 ns
ff_hot     1.625     -11.125   -12.75    0.332 ns
fs_hot     0.125     -8.875    -9.0      0.393 ns
========== ========= ========= ========= =========

Trip points and memory are in mV. After a 1 the amplifier turns to 1 at a lower difference, so it
leans towards the decision it holds.

The first attempt was the reset that the review asked for, a 0.5 um PMOS from each input-pair drain
to VDD on the fire node. At tt it gave -0.375 mV after a 0 and -5.625 mV after a 1, a memory of
-5.25 mV, so the drains were not the cause. The state that lasts from one read to the next is the
NAND output latch. Each latch node drove a NAND input whose PMOS has its drain on the NAND's output.
On the side whose output is low, the falling latch node turns that PMOS on, and the output's rise
couples back onto the node as it falls, slowing the side that must flip the latch. Scratch runs of
the sa_trip deck with rom_sa edited by hand showed it: with a buf_2 between each latch node and its
NAND input the memory was 0 at tt (trip point -3.125 mV, decision 0.477 ns), with or without the
drain reset.

The output latch is now two sg13g2_nor2b_1 cells with the latch nodes on their inverted inputs
(B_N), so each latch node drives only the cell's own input inverter, whose load does not depend on
what the latch holds. The two cells are 2.4 um wide and take the place of the two NANDs in the 5.2 um
amplifier. Because the left inverted input sits under the old Metal2 column of SAE, SAE passes the
latch on Metal3, and the cells' implant is carried to the amplifier's edges to avoid a 0.2 um gap
to the next amplifier's. `signoff run signoff/rom_core.toml --only drc,lvs` passes. The wiring of
DL1 and REF1 in a fresh extraction is unchanged to the last digit.

========== ========= ========= ========= =========
Corner     After 0   After 1   Memory    Decision
========== ========= ========= ========= =========
tt         -3.375    -3.125    0.25      0.519 ns
ss_cold    -1.125    -2.125    -1.0      0.791 ns
ss_hot     2.125     1.875     -0.25     0.838 ns
ff_hot     -5.125    -4.375    0.75      0.473 ns
fs_hot     -4.625    -4.125    0.5       0.509 ns
========== ========= ========= ========= =========

The input inverter and the NOR's series PMOS add 0.11 to 0.18 ns to the decision. The drain reset was
tried again with the NOR latch. It left the memory where it was (0.25 mV at tt, 0.75 mV at ff_hot),
cost another 0.05 ns, and raised the mismatch sigma at tt from 4.19 to 5.04 mV, so it was not
taken.

Mismatch runs (sa_trip, 20 samples, the signoff seeds, trip_mv being the worse side of each sample):

=============================== ======= ======= ================ ==================
Run                             Sigma 0 Sigma 1 Memory           trip_mv, 3 sigma
=============================== ======= ======= ================ ==================
released, tt                    4.00    4.02    -5.25 to -4.25   -21.3 to 12.4
released, ff_hot                5.58    5.58    -13.75 to -11.25 -39.5 to 22.1
NOR latch, tt                   4.10    4.10    0.25 to 0.5      -15.6 to 9.6
NOR latch, ff_hot               5.74    5.72    0.5 to 0.75      -22.8 to 12.7
NOR latch and drain reset, tt   4.94    4.93    0.25 to 0.5      -17.5 to 12.8
=============================== ======= ======= ================ ==================

Sigma 0 and sigma 1 are the spreads of the two sides, and the last column is the mean less and
plus 3 sigma of trip_mv, all in mV. The NOR latch leaves the spread of each
side as it was and removes the memory, but both mismatch rows stay missed. At tt the mean sits at
-3.0 mV and 3 sigma is 12.6 mV, against the aim of 12 mV, and ff_hot, the corner with the nominal
trip point farthest from zero, has 3 sigma of 17.7 mV about -5.1 mV. The old row passed at
-11.1 to 14.1 mV because it read the side after a 0 on 10 fF lines. The offset at the seed does not
come from the extracted couplings: with the couplings into the amplifier left out the trip point at
tt moved by +0.25 mV, and with those to the select lines left out by -1.75 mV. A smaller spread needs
a larger latch, which the amplifier's pitch does not hold today (Sense amplifier offset, attempts 2
and 3).

The macro benches that the amplifier touches were run on the extracted core with the NOR latch
(``signoff sim signoff/rom256.toml BENCH --corner CORNER --samples 0 -j 1``). The released figures
at tt are the same commands on the parent commit, or the clean-clone CI run of commit eadf3c4:

========================== ================ ================
Figure                     Released         NOR latch
========================== ================ ================
margin tt, read-1          105.14 mV        105.23 mV
margin tt, read-0          149.50 mV        156.72 mV
margin ss_cold, read-1     (not rerun)      111.88 mV
margin ss_cold, read-0     (not rerun)      157.45 mV
margin ss_hot, read-1      (not rerun)      113.37 mV
margin ss_hot, read-0      (not rerun)      165.13 mV
calibration tt, code       15 (CI)          17
calibration tt, swing      322.8 mV (CI)    335.8 mV
power tt, supply           287.3 uA (CI)    295.2 uA
model tt, landing code     10               11
model tt, agreement        3.01 mV          3.00 mV
model tt, sense trip       1.50 mV          -1.50 mV
model tt, sense sigma      6.20 mV          6.49 mV
========================== ================ ================

The model's sense run now reads its deltas up from a 0 and down from a 1 and takes the side farther
from zero. At tt both sides are -1.50 mV in its 3 mV steps, on the 10 fF line estimates that the
model's sense deck still uses. The replica amplifier lost its memory too, so the search lands two
codes higher at tt. The access time of the margin image's read is 4.56 ns at ss_hot (1.21 ns
address, 1.42 ns pulse, 0.83 ns to sense enable, 0.89 ns latch, 0.21 ns output) and 4.31 ns at
ss_cold, and the latch term at tt went from 0.561 to 0.546 ns, so the slower decision of the sa_trip
bench (its OUT rise after a 0 crosses both NOR cells) does not reach the macro's timed read. The
supply current rose by 7.9 uA, which leaves 4.8 uA to the 300 uA limit for the transistors. The
sa_trip deck with rom_sa edited by hand drew 0.99 uA more from its supply with the NOR latch than
with the NAND latch, so most of the rise is the five input inverters, which switch on every read.

Sample margin of the search and the reference lines' load
----------------------------------------------------------

With one trial a cycle, the replica amplifier must settle the closest trial of the search before
CLK falls, because its sense enable falls with CLK and resets it. At ss_hot the sense enable rises
about 3.4 to 3.6 ns after CLK's rise, so about 1.4 ns are left, and cal_sample_margin asks for
300 ps of them. Four attempts were run on the calibration bench (extracted core, one run a corner):

=============================== ============ ============ ========================================
Attempt                         ss_hot (ps)  ss_cold (ps) Landing (tt, ss_cold, ss_hot, ff_hot, fs_hot)
=============================== ============ ============ ========================================
NAND output latch (One trial)   -580         207          15, 24, 24, 11, 9
NOR output latch                -629         57           17, 28, 29, 13, 12
latch at 0.2 um, same area      -244         57           17, 28, 30, 13, 12
reference lines balanced        -83          150          16, 25, 26, 10, 10
=============================== ============ ============ ========================================

The NOR latch is the memory fix of the section before. The landing at the slow corners climbed by
four to five codes with it, and the waves at ss_hot showed why. When the tail fires, both inputs of
the amplifier fall by about 0.4 V through the input pair's gate capacitance, because they are
isolated lines of about 9 fF of wiring. REFC had 7.69 fF of wiring against 8.85 fF on DLR (the
rom_core extraction), so it fell further, and at code 28 a difference of -15.5 mV at the sense
enable had turned to +3 mV half a nanosecond later. The amplifier then kept the bit, and the
search at ss_hot ended on code 30 where the swing crosses VCAL near code 25. The same effect, 0.3 fF
lighter on REF0 to REF3, put the data amplifiers' nominal trip points at -3 to -5 mV.

Two fixes were taken. The latch devices are 8 um by 0.2 um (NMOS) and 4 um by 0.2 um (PMOS), the
area of the 4 by 0.4 um and 2 by 0.4 um pair before, so the offset holds while a 1 mV input
resolves in 1.10 ns at ss_hot against 1.53 ns (a bench of rom_sa alone on 22 fF lines fed through
10 kohm, decision taken when the latch nodes are VDD/2 apart). And the reference lines' Metal4
drops are widened so that each carries its data line's wiring: REFC to 1.06 um (8.88 against
8.89 fF) and REF0 to REF3 to 0.42 um (8.89 against 8.92 fF). With both, the landing is back near
the old codes, the swing is 299 to 327 mV over the five corners, and the row still misses at
ss_hot (-83 ps) and ss_cold (150 ps). The nearest trials there come 1 to 6 mV from VCAL, and the
kick still changes the difference during the decision, so the latch takes 1.3 to 1.5 ns. A CAL_CMP
caught while it turns costs at most the trial bit, about one code.

Further sizing was tried on the rom_sa bench alone and not taken. An input pair of 16 um by 0.4 um,
a fire buffer three times wider and a 4 um tail resolve 1 mV in 0.77 ns, but the pair does not fit
the amplifier's pitch (DRC and LVS failed on the drawn core). An input pair of 8 um by 0.4 um fits
and gives 0.12 ns more at ss_hot, but widened the ff_hot mismatch spread from 5.9 to 6.8 mV. The
row needs about another 0.4 ns, which sizing does not give. The fix left is in the timing: hold the
replica amplifier's enable through the low phase and let rom_cal take the decision, through a latch
open in the low phase, just ahead of the trim latches' close on the next rise.

The reference lines' balance also moved the sense amplifier's rows (sa_trip, schematic with the new
extraction):

=================== ================= ================= =================
Figure              NOR latch         latch at 0.2 um   lines balanced
=================== ================= ================= =================
trip tt             -3.375            -3.625            -0.875
trip ff_hot         -5.125            -5.125            -1.375
trip ss_hot         2.125             -3.875            -1.375
mismatch tt         -15.6 to 9.6      -14.5 to 8.9      -11.8 to 11.7
mismatch ff_hot     -22.8 to 12.7     -22.5 to 13.0     -18.7 to 16.6
=================== ================= ================= =================

All figures are in mV, mismatch being the mean less and plus 3 sigma of 20 samples. The tt row is
met with 3 sigma inside the 12 mV aim. The ff_hot row stays missed with a sigma of 5.9 mV, which
needs about 1.4 times the latch area that the amplifier's pitch holds. The input pair at 0.4 um
(8 um wide) gave -24.0 to 17.0 mV there and was not taken. Power at tt is 294.0 uA and the margin
bench at tt gives 105.7 mV read-1 and 155.0 mV read-0 with the balanced lines.

The clean-clone CI run of commit e13c897 took 3148 s and 372 CPU minutes (52 minutes, against 62
minutes and 461 CPU minutes for commit 2c90f0b). `make cpu` on its folders counts 370 CPU minutes
of bench runs, of which xt64, function and margin take 163. The first clean-clone run of this work
(commit 9f96c80) failed on the fault inverted_cal_cmp: cal_cosim loads the compiled rom_cal, and
the fault's copy still held the unpatched build, so the bench gave 0 errors. The fault now rebuilds
build/rom_cal.vvp after its patch, and the rerun caught it with 4 errors at every corner.

Clamp release against the wordline's own rise
---------------------------------------------

The ctrl bench used to judge the clamp release against a fixed 0.8 ns after CLK's rise, while the
wordline really rises 0.52 ns after CLK at ff_hot and 1.14 ns at ss_hot (earliest of the bench's eight cycles). The bench now carries the
wordline path itself: rom_pulsegen on CLKI with the trim held at code 16 (the trim sets the pulse's
end, not its start), rom_rowdec on the registered row address, and every wordline loaded by the
function image's array and rom_wires. Each cycle's clamp and dummy are judged against that cycle's
selected wordline reaching 0.1 V. VCAL now sits 0.25 V below VDD, as in the macro benches, where
the bench used 0.29 V.

=================== ============== ============== ==============
ctrl bench          tt             ff_hot         ss_hot
=================== ============== ============== ==============
release margin      0.446 ns       0.314 ns       0.713 ns
earliest wordline   0.722 ns       0.522 ns       1.139 ns
=================== ============== ============== ==============

The figures come from the ctrl bench at each corner (schematic rom_ctrl, pulse generator and
decoder, extracted rom_core as load). ff_hot is now the binding corner, where the fixed time made
ss_hot look worst.

Supply by block
---------------

The power bench measured the transistors alone (294.0 uA in the CI run of commit e13c897), with
rom_cal in Icarus through d_cosim and the flow's 21 uA estimate for the logic on top, so the macro
stood near 315 uA against the specification's 300 uA, and no run showed where the current went.

The bench is now a command bench, rom256/power.py. Every block of the top has its own supply port
with its own ideal source at VDD, so the circuit is still the macro's own and each source carries
its block's current. rom_core is simulated as Magic extracts it, flat with one VDD, so the bench
splits it in its own run folder. Every device and capacitor with a VDD terminal moves onto the
supply of the block that its other nets name. A net inside an instance keeps the instance's name
(xsa0_latchp, xout2_net1), and rom_core's own nets are sorted by a table: bitlines and clamp
controls to the array, data and reference lines, selects, PCD_N, SAE and the amplifiers' nets to
the sense block, DOUT and CAL_CMP to the output block. Where a device touches two blocks, a net
inside an instance decides first and then the gate, so a clamp goes to the array by its gate
PRE_E_N and a data-line precharge to the sense block by PCD_N. Whatever no rule places stays on VDD
and its own source VDDM, and shows up as the difference between the macro's current (all sources)
and the blocks' sum, which the project row supply_block_sum holds within 1%. We split the netlist
rather than draw a supply pin for each block, because the product keeps its one VDD and the split
needs no layout of its own. In the present extraction only the 75.6 fF between VDD and VSS stays on
VDD, so the difference is zero to the solver's precision. A first version hung the blocks on VDD
through 0 V sources, the same circuit, but its operating point did not converge (gmin and source
stepping failed, and the transient start stopped at its first point), so each block has a source.

The logic runs on its routed cells. make runs the stock flow once (build/flow, whose reports the
flow bench now reads instead of running the flow again), and rom256/cells.py writes rom_cal's final
netlist as a subcircuit of the kit's cells in their SPICE port order (build/cal/rom_cal_cells.sp,
97 cells). Fillers are left out, this flow places no decap or tap cells, and every net carries its
total wire capacitance from the flow's SPEF as a kit cparasitic to VSS. The power bench uses it in
place of d_cosim and its six output buffers. A power run now takes 263 s of CPU at tt against
125 s as a deck with d_cosim, and the flow's 70 s moved from the flow bench into make.

The runs below are the power bench at tt on the extracted core, one run a column, all reading the
8 words right in 7 calibration cycles. Figures are in uA.

============ ========= ========= ============ ============ ==========
Block        d_cosim   cells     clamp held   amplifier    final
============ ========= ========= ============ ============ ==========
array        50.83     50.03     50.12        50.27        50.22
sense        76.43     78.36     75.31        60.34        60.45
output       0.00      0.70      0.00         0.00         0.00
decoder      8.42      8.47      8.36         8.40         8.38
pulse        62.53     62.30     62.35        62.34        62.29
control      95.77     95.64     91.56        91.47        92.72
logic        0.00      25.34     25.00        24.94        25.02
macro        294.00    320.84    312.70       297.76       299.08
landing      16        15        15           15           15
============ ========= ========= ============ ============ ==========

The first column runs rom_cal through d_cosim on the split supplies (its output buffers draw on the
logic's supply), and it gives the CI figure of 294.0 uA. On its cells the logic draws 25.3 uA, a
little over the flow's 21 uA. Most of it is the clock that still runs after READY: the gate latch
takes its clock through three delay buffers and three clock buffers, and the gate's NAND input
through two more, eight buf_2 that switch every cycle. The three delay buffers come from the clock
tree's latency balancing (CTS-0033, CTS-0036 in the flow's log). A scratch copy of the flow with
-delay_buffer_derate 0 added to the tree's options inserted the same three, so the flow's
configuration is unchanged.

The search on cells ends on code 15, where d_cosim ends on 16. The first trial, code 16, is kept
through d_cosim and cleared on cells, and every later trial goes the same way. We reran both to
100 ns with the replica nodes saved (power bench decks, final design, tt). At code 16 the replica
data line is 0.9 mV below REFC when SAE rises through d_cosim and 4.9 mV below on cells, so the
trial sits on the amplifier's trip point either way, and through d_cosim it was kept at -0.9 mV.
On cells the wordline enable is 1.9 ps longer (694.1 against 692.2 ps) and the replica line falls
3.4 mV further (326.5 against 323.1 mV at SAE). The search's later trials show the step: code 17
falls 5.5 mV further than 16. Where CAL_CMP is taken is not the cause, since CAL_CMP had settled
high well before the fall and the decision flop's clock comes 0.51 ns after it. Nor is TRIM's later
edge (0.90 to 1.06 ns after the CLK fall on cells against 0.23 ns): with the d_cosim outputs
delayed by 0.7 ns, TRIM at 0.92 ns, the search still lands on 16. How the cells lengthen the pulse
by 1.9 ps is not traced; their load on CLK (two buf_2 inputs and 7 fF of wire from the SPEF) is
one path that d_cosim lacks. The 8 reads are right at both codes.

Then the replica path stops once READY is out (the last three columns, each adding to the one
before it):

- Clamp held. rom_ctrl latches READ_EN while CLK is low (a dllrq) and gates the replica clamp's
  release with it (a nand2b ahead of the inv_4 driver, one stage as before). The replica line then
  stays at VDD, and its cell, turned on by every wordline, draws its current through the clamp for
  the pulse instead of discharging the floating line. That costs 0.09 uA in the array against
  8.1 uA saved: 4.1 uA in the control (the PRE_R_N and PRE_R drivers), 3.0 uA in the sense block
  (the replica data line and amplifier outputs) and 0.7 uA in the output block (CAL_CMP, which
  toggled on every read at code 15). The columns above are from a first version that latched
  READY itself, so the clamp held from the first read after READY. The calibration bench then
  stopped with "the replica clamp never returned", because it takes the replica swing in that read,
  the only one at the landed code (the landing bench does the same). Latching READ_EN, READY as
  sampled on CLK's rise, lets that first read release the line and holds the clamp from the second.
  READ_EN's flop has no reset, though, and the ctrl bench found the replica held in its first cycle
  from the state the flop took at power-up (release margin -9.46 ns, one wrong cycle). The latch now
  takes READY and READ_EN through an and2, so READY low releases the replica whatever READ_EN holds.
- Amplifier stopped. rom_core's tie cell under the enable gates became an inverter of its READY
  input (READ_EN, READY sampled on CLK's rise), and the replica's enable gate takes that in place
  of the tie, so the replica amplifier fires only while READY is low. It saves 15.0 uA. rom_core
  keeps its port list, and DRC and LVS are clean (signoff run signoff/rom_core.toml --only drc,lvs).

The last column is the design: the replica's release in the first read after READY costs 1.2 uA
of the eight reads' average, in the control block. One step before it, with the latch on READ_EN
alone, the same bench gave 299.02 uA.

A reset wakes both: READY falls at once, the latch in rom_ctrl takes it on the next CLK fall, so
the clamp releases again from the next rise, and READ_EN falls on that rise, which enables the
amplifier. The reset synchroniser's two cycles come first, so every trial read has the whole replica
path. The reset_read bench at tt gives 0 wrong words, 0 held-output edges and a pulse stretch of
-0.18%, against 1.04% with the latch on READ_EN alone and 0.02% with the first version; the row
allows 5%. At ss_hot, where the reset falls in mid-pulse, it gives 0, 0 and 0.67%, and at ff_hot,
where it falls at sense enable, 0, 0 and 0.04%. With the replica path stopped the macro draws 299.1 uA with the logic, inside the
300 uA by 1 uA, and far above the aim of 250 uA.

The other benches touched by the stop were run at tt alone, on the extracted core, one run each.
The calibration bench lands on 16 with a replica swing of 325.4 mV, a sample margin of 2018 ps
and a TRIM setup of 5095 ps (318.9 mV at -40 C), and the landing bench, without its mismatch
samples, lands on 16 with 324.2 mV. At ss_hot the calibration bench lands on 26 with 321.1 mV
(327.2 mV at -40 C), and its sample margin of -37 ps stays the open row it was (-83 ps in the CI
run of commit e13c897). The function bench reads all 64 words with a
mux-to-clamp gap of 3.46 ns, a sense gap of 381 ps, no DOUT edge before READY and no replica
firing after it (row replica_stopped); that run was one step before the and2 in rom_ctrl, which
changes nothing once the first CLK rise has set READ_EN. The ctrl bench, whose READY now rises
after cycle 4, gives a release margin of 0.543 ns and no wrong cycle, with the replica clamp held
in cycles 6 and 7; it was also run at the other four corners, with release margins of 0.402 ns
(ss_hot), 0.401 ns (ss_cold), 0.603 ns (ff_hot) and 0.567 ns (fs_hot) and no wrong cycle. The drift bench gives 290.7 to 347.1 mV, read-1 102.9 mV, read-0 138.6 mV and
no error at tt, and 298.2 to 348.2 mV, 107.5 mV, 133.0 mV and no error at ss_hot. Other benches and
corners were not run.

The drift bench holds READY high in its reads, which would now stop the replica. Its held logic
takes READY from RST_N through a kit buffer, and each drift read is four cycles: two of the timed
word with RST_N low, the second giving the replica swing, and the complement and timed words with
READY high. The swing is thus read one cycle ahead of the data reads, at the same code and row,
and each read run takes 31 to 34 s of CPU at tt.

Not done: the replica pass gate and the VCAL reference line still follow YS. With the clamp held
the replica data line stays at VDD, and only REFC still falls towards VCAL in each read, by the
whole 250 mV once the amplifier no longer fires (the saved run above, first read after READY). Closing
both needs a select pair of their own from rom_ctrl, a port on rom_ctrl and rom_core and a band in
both pass tiers. By the line's load (about 9 fF of wiring and the amplifier's 8 um by 0.8 um input)
it would save about 1 uA; that is an estimate, not a run. The larger blocks left are the control
(92.7 uA, of which one parity's clamp line and dummy line, 250 and 125 fF charged once a read,
come to about 45 uA by C V f), the pulse generator
(62.3 uA), the four data amplifiers (about 15 uA each by the replica's share) and the logic's free
clock (25.0 uA).

Read model at its own calibration
---------------------------------

The model bench used to read the transistors at the model's own landed code, so the model's main
error, a landing four to seven codes low, stayed outside model_agreement. Its macro run now resets
the macro, lets rom_cal search through d_cosim as the calibration and landing benches do, and
reads the margin image at the code the transistors landed on. The bench prints both codes, both
replica swings, both worst read-1 and read-0 margins and each trial of the search with the model's
swing at the same code, and the project row model_landing holds the gap to at most 2 codes.
model_agreement now compares the model's worst read-1 at its code with the transistors' at theirs.

Cause of the landing gap
~~~~~~~~~~~~~~~~~~~~~~~~

We first put the search trials of the calibration bench (clean-clone CI run of commit e13c897,
extracted rom_core) beside the model's swing table. At every corner the model's replica line fell
7 to 9% further than the transistors' at the same code:

========== ====== ============ ==========
Corner     Code   Transistors  Model
========== ====== ============ ==========
tt         16     323.2 mV     350.2 mV
tt         24     384.4 mV     412.4 mV
ss_hot     16     268.1 mV     294.1 mV
ss_hot     28     329.3 mV     354.4 mV
ff_hot     12     312.7 mV     343.9 mV
========== ====== ============ ==========

The data line DLR also trailed BLR by 69 to 79 mV at the replica's sense enable at tt, where the
model gave 54 mV, so the model needed less swing again before CAL_CMP turned. Both errors point the
same way. The charge per pulse and the switch were not the cause. WL0's width in the macro came
within 2% of the pulse run at every code, and a copy of the calibration run at tt with a current
probe on row 0's replica cell gave 31.6 to 32.0 fC at code 16 against the pulse run's 32.4 fC, with
the same 49.1 uA on the pulse's flat top as the cell run. The line was heavier. Its current over
its slope came to 100.4 fF, where the load run gives 96.1 fF.

The release run of the model showed why. It was one read from the operating point, and there it
gave 94.1 fF and a 344.7 mV fall at code 16. Copies of it at tt narrowed the difference down:

================================= ========== ========== ========== ============
Release run at tt, code 16        C (I/S)    BLR fall   DLR lag    VCAL line
================================= ========== ========== ========== ============
one read, 5 ps steps (as it was)  94.1 fF    344.7 mV   56.2 mV    -2.9 mV
largest step 0.1 ns               94.2 fF    336.6 mV   57.7 mV    -3.3 mV
row 0 instead of row 15           (n/a)      345.6 mV   55.9 mV    -2.9 mV
second of two reads               100.0 fF   329.2 mV   67.9 mV    +4.9 mV
second read, READY low            100.0 fF   329.1 mV   67.7 mV    +4.8 mV
calibration bench, code 16        100.2 fF   322.3 mV   69.4 mV    +4.4 mV
================================= ========== ========== ========== ============

The falls are taken from the wordline's 10% rise to the replica's sense enable and the VCAL line
(REFC) is its level above VCAL's source there. Only the second read matches the macro, which always
reads after a decision. At the operating point the sense amplifiers' tail nodes sit at 1.12 V at
tt. After a decision the tail is pulled to 0 V, and in the low phase it only comes back to about
0.86 V through the input pair, so when the next read lowers the data line the 8 um by 0.8 um input
devices are still on and draw charge from it. Over a read that is 9.6 fF more on DLR than the load
run's small-signal figure at the operating point, and the same device sits on every data line.
The same run showed the reference lines 11.5 mV above VREF at sense in the second read against
3 to 6 mV in the first, which had been an open difference to the macro read since the model was
first built (Read model against the transistors).

The 0.1 ns largest step of the macro benches shortens the pulse by about 2% (678 against 691 ps)
and its charge by about 2% against the block runs' 5 to 20 ps, which the section after the fix
comes back to.

Fix
~~~

The release run now reads row 15 twice at code 16 and measures only the second read: the even
lines' steps, the quiet data and reference lines at the data amplifiers' sense enable, the VCAL
line at the replica's own sense enable, the replica line's own step, and the charge that row 15's
replica cell draws (through a probe) from the wordline's rise to the select's closing, with the
falls of BLR and DLR over the same time. Its off cells' leakage over that time is added to the
charge (about 1 fC of 33 fC at ff_hot; without it the read load there came out 4.3 fF instead of
7.9 fF and the model landed 3 codes low). The charge balance Q = C_BL dV_BL + C_DL dV_DL with C_BL
from the load run gives DLR's load in a read, and the excess over the load run (read_load_f) is
added to DLR and to every data line, since each carries the same amplifier. The comparator takes
the replica's own step rather than the mean of the selected data lines. A largest step of 20 ps
gave the second read's figures within 1 mV and 0.1 fC of 5 ps steps, and the two-read run takes
24 to 28 s of CPU against about 32 s for the old single read.

A conventional ROM releases both parities on every read, so the release run has a second case in
which a second rom_ctrl, A0 held high, drives the odd clamps, each driver with its own load as in
DVG2. It gives the conventional scheme its own steps, shifts and replica step, and the model lands
a conventional calibration of its own (model.search with the scheme). At tt the steps came out
within 0.3 mV of DVG2's, because a released neighbour reaches a line only through its 4 fF
coupling, and the replica's step was 2.8 mV against 3.7 mV.

The model bench's macro run is the margin bench's schedule (two reset cycles, the 7-cycle search,
the complement read and the timed read), 11.5 cycles against the 2.5 of the held-code read before.
It took 87 to 94 s of CPU over the five corners (20 to 22 s before), and the whole bench 391 to
452 s (321 to 348 s in the CI run of commit e13c897), about 2,100 s over the five corners against
1,658 s.

Attempts and the macro benches' time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three versions of the fix were run on the model bench, one corner at a time (``signoff sim
signoff/rom256.toml model --corner CORNER --samples 0 -j 1``). The table gives the model's code
against the transistors' code from the bench's own macro run; the first row is the CI run of commit
e13c897, whose transistor codes come from its calibration bench.

============================================== ========= ======= ======= ======= =======
Model version                                  tt        ss_cold ss_hot  ff_hot  fs_hot
============================================== ========= ======= ======= ======= =======
before (CI run of commit e13c897)              11/16     20/25   18/26   6/10    6/10
1: second read, read load, replica step        16/16     -       -       8/11    -
2: 1 with the off cells' leakage               16/16 (a) -       29/26   10/11   9/10
3: 2 with DLR's own shift (taken)              14/16     27/26   25/26   9/11    8/10
============================================== ========= ======= ======= ======= =======

A dash is a corner that version was not run at.

(a) The leakage at tt is 2.4 nA on the whole replica line, so version 1's run stands for version 2.

Version 2 matched the transistors' swing at ss_hot within 1 to 8 mV at every trial code from 16 to
28, yet landed 3 codes high, which at ss_hot is only 7 mV of swing because the top codes add 1 to
6 mV each. The comparator gave DLR the shift of the quiet data lines, 12.2 mV at tt and 18.4 mV at
ss_hot. A quiet line stays near VDD, where its amplifier's input pair is on, and it keeps rising
after the select closes. DLR has fallen about 250 mV by then and its own shift (DLR less BLR at the
wordline's rise, plus its change from the select's closing to the replica's sense enable, both in
the release run's second read) is -0.7 mV at tt, 1.3 mV at ss_hot and 0.8 mV at ff_hot and fs_hot.
The calibration bench's trial reads give +1 to +2 mV at tt and ss_hot. Version 3 gives a data line
the quiet lines' shift when it has not fallen and DLR's when it has fallen as far as DLR, on a
straight line between the two, and the comparator takes DLR's.

With version 3 the model lands 2 codes below the transistors at tt. A copy of the bench's macro run
at tt with a largest step of 20 ps, as the block runs use, landed on code 14, the model's code:

============ ====================== ======================= ==============
Code         Transistors, 0.1 ns    Transistors, 20 ps      Model
============ ====================== ======================= ==============
8            (not tried)            269.6 mV                269.5 mV
12           (not tried)            301.0 mV                299.3 mV
14           (not tried)            317.3 mV (landed)       314.3 mV
15           (not tried)            324.7 mV                321.2 mV
16           325.7 mV (landed)      332.2 mV                328.1 mV
17           333.6 mV               (not tried)             335.1 mV
read-1       105.7 mV               104.5 mV                103.7 mV
read-0       155.0 mV               153.4 mV                149.6 mV
============ ====================== ======================= ==============

The swings are the replica's fall in each search trial, and read-1 and read-0 belong to the read of
the margin image after the search. The macro benches' 0.1 ns step thus puts the transistors two
codes higher at tt than the same netlist at 20 ps, and the model now follows the finer run within
4 mV a code. The model bench's macro run keeps 0.1 ns, as the calibration and landing benches do,
so its landing is the one they sign off. The 20 ps run took about 1.7 times as long (wall time of
one run on a shared machine, not measured as CPU).

The final version (commit 49febd3) at each corner, model bench, the transistors on the extracted
rom_core after their own search:

======== ============ ============ ============ ============ ========= ======== =========
Corner   Codes        Swing,       Read-1,      Read-0,      Read-1    Read-0   Read load
         (model,      model and    model and    model and    diff.     diff.    on DLR
         transistors) transistors  transistors  transistors
======== ============ ============ ============ ============ ========= ======== =========
tt       14, 16       314.3, 321.4 103.7, 105.7 149.6, 155.0 2.02      5.36     9.6 fF
ss_cold  27, 26       333.2, 335.1 109.5, 111.6 155.7, 161.7 2.02      5.96     14.4 fF
ss_hot   25, 26       314.2, 322.7 111.4, 113.4 155.7, 161.1 2.00      5.49     11.7 fF
ff_hot   9, 11        300.5, 309.6 85.2, 87.8   137.6, 163.8 2.64      26.24    7.9 fF
fs_hot   8, 10        317.8, 327.3 98.3, 100.0  141.2, 157.8 1.69      16.68    7.8 fF
======== ============ ============ ============ ============ ========= ======== =========

Swings, margins and differences are in mV. model_agreement is met with 1.7 to 2.6 mV, inside the
5 mV aim, and model_landing with at most 2 codes, at the limit at tt, ff_hot and fs_hot. The read-0
difference is largest at ff_hot and fs_hot, where the model also lands two codes low, which alone
takes about 16 mV off its read-0. The conventional scheme landed on the DVG2 code at every corner.

The logic bench takes its swing tables from the same block runs, so it was run once on this
version (``signoff sim signoff/rom256.toml logic --samples 0 -j 1``). rom_cal landed on the model's
codes (tt 14, ss_cold 27, ss_hot 25, ff_hot 9, fs_hot 8) with no failed check and no unknown
output after reset, in 722 s of CPU (695 s in the CI run of commit e13c897).

The planted fault slow_mux_pmos was applied to a copy of the tree and the model bench run on it at
tt. The model counted 588 wrong words over the ten patterns, as before, so xt_patterns_model still
catches it, and with the slow switch's lag the model landed on code 27 against the transistors' 16.
The other corners were not run with the fault.

Logic clock stopped after READY
-------------------------------

With the replica path stopped, the power bench at tt gave 299.08 uA, 0.92 uA inside the 300 uA
limit, and the calibration logic drew 25.0 uA of it. rom_cal's own clock gate shuts its registers
one cycle after READY, but the clock tree in front of the gate's latch (eight buf_2, three of them
the flow's latency-balancing delay buffers) kept toggling at 100 MHz on every read.

The macro now gates the logic's clock ahead of rom_cal with a kit clock gate (sg13g2_lgcp_1) and an
inverter of READY. The gate's latch is open while CLK is low, and READY rises on a CLK fall, so the
gate shuts before the next rise. A reset clears READY at once, the gate opens in the next low phase
and the synchroniser gets its clock. rom_cal's RTL and the flow are unchanged; the logic simply
sees its clock about one gate later than CLK.

The power bench at tt (extracted rom_core, rom_cal on its routed cells) then gives 275.89 uA with
the logic at 1.30 uA and the other blocks within 0.5 uA of the run before (array 50.62, sense
60.37, decoder 8.42, pulse 62.22, control 92.95 uA). The calibration bench lands on code 15 at tt
(16 before, the code sitting on the comparator's trip point) with a replica swing of 317.5 mV, and
on code 26 at ss_hot with 322.4 mV. cal_sample_margin is still timed against CLK's fall at the pin
and gives -110 ps at ss_hot (was -83 ps), so the gate's delay is not counted in its favour.
reset_read at tt reads right with a 0.47% pulse stretch.

DVG2 against a conventional read, read timing, and drift with mismatch
----------------------------------------------------------------------

These runs are made by hand through make targets of their own and never from CI. Each target runs
`signoff sim` on sweeps/timing.toml, which includes signoff/rom256.toml and adds command benches
(rom256/dvg.py, rom256/timing.py, rom256/drift_sample.py) and one mismatch row for the last of
them. Every run has its own folder and log under build/signoff, and all of them read the extracted
rom_core. The netlists under sp/ were those of commit ecf2bcb.

DVG2 against a conventional read (`make dvg-compare`). The xt_a, xt_b, droop and margin images
were read at tt and ff_hot with the product rom_ctrl and with a copy that rom256/dvg.py writes into
the run folder from sp/rom_ctrl.sp. In the copy the column inputs of xpre_e and xpre_o (col0_b and
col0) are tied to the control's tie-high net, so both parities are released on every read. The
substitution fails the run if either gate or the subcircuit name is not found exactly once, so a
change of rom_ctrl cannot leave the copy silently equal to the product. The figures are measure.py's
(wrong words over the compared reads, data line less reference line at the amplifiers' enable,
victim droop of the droop image), taken over every timed read of an image.

=============== ========================== ========================== ==============================
Image           DVG2, tt / ff_hot          Conventional, tt / ff_hot  Figure
=============== ========================== ========================== ==============================
droop           2.1 / 4.0 mV               42.5 / 42.6 mV             victim droop
xt_a            104.7 / 86.0 mV            69.2 / 52.9 mV             worst read-1
xt_b            103.4 / 84.8 mV            84.0 / 66.3 mV             worst read-1
margin          105.7 / 87.8 mV            68.1 / 54.6 mV             worst read-1
margin          155.0 / 163.8 mV           190.1 / 194.9 mV           worst read-0
=============== ========================== ========================== ==============================

No word came out wrong in any of the 16 runs. The conventional read falls under the 60 mV read-1
limit at ff_hot (CP2 and CP3 in xt_a, and the margin image), and its droop victim falls 42.5 mV,
nearly three times the 15 mV limit. The weakest conventional reads are the victims whose adjacent
lines hold a 0-cell on the read row. Those lines float and discharge in a conventional read, and
the images, drawn for DVG2, put 0-cells there freely. The patterns' own aggressors two pitches away
move the result by only about 4 mV (CP4 and CP7, whose neighbours read 1), because the Metal3
shields cut the second-neighbour coupling. The datasheet has the figures by pattern. The DVG2 runs
repeat the CI run's worst droop and read-1 (3.9531 and 87.817 mV at ff_hot) exactly, so the bench
reads the same circuit as the droop and margin benches. The 16 runs took 58 CPU minutes.

CLK high time (`make clock-high`). The function image was read at ss_hot with a 10 ns period and
the high phase shortened, calibration included, through the schedule's high_ns. The high time at
the macro's pin is 19 ps shorter than at the source, because of the bench's clock buffer.

=========== =========== ============ ===== ============== =================== ===============
High (ns)   At pin (ns) Wrong words  Code  Replica swing  Latest enable (ns)  Mux to clamp
=========== =========== ============ ===== ============== =================== ===============
4.5         4.481       0 of 64      28    336.1 mV       3.70                1.69 ns
4.0         3.981       0 of 64      24    325.0 mV       3.64                1.25 ns
3.875       3.857       0 of 64      24    326.5 mV       3.64                1.12 ns
3.75        3.731       31 of 64     28    351.3 mV       3.73                0.90 ns
3.5         3.481       48 of 64     31    366.8 mV       3.78                0.58 ns
=========== =========== ============ ===== ============== =================== ===============

The latest enable is the data amplifiers' fire (SAED) after CLK's rise, the worst of the 64 reads.
Down to 3.875 ns every word read right and the search landed inside the window. At 3.75 ns 31
words were wrong: the data amplifiers fired up to 3.73 ns after CLK's rise, at the very fall at
the pin (3.731 ns), where the data lines precharge again and the amplifiers are reset. At 3.5 ns
the fall came about as early as the replica amplifier's own enable, the search ended on code 31
with RANGE high, the longer pulse put the enable at 3.78 ns, after the fall, and 48 words went
wrong. Clock to data (4.37 to 4.59 ns at ss_hot) can exceed the high time because each
amplifier's output latch holds its decision after the fall. What the high phase must cover is the amplifiers' enable
and decision, about 3.7 ns at ss_hot. The landing code moves with the high time (28 at 4.5 ns, 24
at 4.0 ns), because rom_cal takes each trial on the fall, and at ss_hot the closest trial settles
only around the 5 ns fall (cal_sample_margin). At 3.75 ns the search landed four codes above the
3.875 ns run, and its longer pulse moved the enable from 3.64 to 3.73 ns, so the read failed
through the calibration as much as through the read itself. The runs at 4.5, 4.0 and 3.5 ns came
first, then 3.75 and 3.875 ns, one process each (73 cycles, 520 to 550 s of CPU a run).

Address setup and hold (`make address-timing`). Ten reads of the function image each toggle all
six address lines against the read next to them (the complement address, ahead of the read for
setup and after it for hold). The test addresses are chosen so that their word differs from the
word of every address one line away, and a read passes only when its word is right and the row
flops and column latches hold its address 2 ns after the rise. The address edge was stepped from
1.2 to -0.15 ns ahead of the rise (setup) and from 1.0 to -0.1 ns after it (hold) at ss_hot and
ff_hot, and then in 20 ps steps around the edges at ss_hot. The figures are taken at the macro's
pins, from CLK's rise to the latest (setup) or earliest (hold) of the six address crossings.

============== ======================= ======================= ======================================
Run            Setup, passes / fails   Hold, passes / fails    What the first failure held
============== ======================= ======================= ======================================
ss_hot         0.080 / -0.024 ns       0.147 / 0.086 ns        setup: A0 old; hold: A3 new
ss_hot, 20 ps  -0.013 ns / none        0.112 / 0.086 ns        hold: A3 and A4 new
ff_hot         0.069 / -0.032 ns       0.102 / 0.040 ns        setup: A0, A2, A4 old; hold: A5 new
============== ======================= ======================= ======================================

Every larger setup or hold read right. The edges depend a little on the address, since the
reads differ in which lines rise and which fall (address 22 failed at -0.024 ns in the first run
and passed at 0.008 ns in the second). A setup near zero is enough because the column latches are
open while CLK is low and the row flops take A on CLKI, one buffer after CLK. The hold is positive
for the same reason: the flops and latches close on CLKI, so A must stay until the clock buffer has
switched, about 0.1 ns at ss_hot. The datasheet gives 0.07 ns of setup and 0.12 ns of hold, the
passing figures that cover both corners. Each run took about 4 CPU minutes.

Drift with mismatch (`make landing-mismatch`, then `make drift-mismatch`). The tt mismatch run
of the landing bench (20 samples, the command of `make landing-mismatch`, run into
build/signoff/timing_landing_mismatch) gave 311.66 to 330.99 mV, as in CI. Sample 2 gave the
highest replica swing (330.99 mV, code 14) and sample 6 the lowest (311.66 mV, code 20).

signoff cannot give a drift run one chosen sample. It numbers a run's samples from 1 and writes the
number as the header's seed (with --seed S they start at S x 10000 + 1), and it refuses --samples 1,
so sample 6 could only be reached by running samples 1 to 6 at every corner. Nor would the drift
bench reproduce a sample's mismatch under its seed. ngspice draws each device's mismatch in
netlist order, and the drift bench's margin image has two columns without a 0-cell, whose bitline
load rom256.generate leaves out, so every device after them draws other numbers. The expanded
netlists (ngspice `listing e`, seed 6, tt) of the landing deck and of the drift bench's calibration
deck agreed on only 1,015 of 1,485 devices, and on none of rom_core's.

The nearest equivalent we found is rom256/drift_sample.py. It runs the drift bench's four cases on
the header that signoff writes for its mismatch sample 1 or 2, with the seed replaced by that of
landing sample 6 or 2, and pads the margin image's array with a load on VSS for each column that
has none. The padding draws its mismatch and loads nothing. The same listing then matched the
landing deck on every device of the calibration deck but the 16 column loads, whose draws are the
same numbers scaled by their own m (seven times each image's 0-cell count), and on every device of
the read decks but the 28 of the held trim's tie cells, which stand in for the logic's buffers.
signoff's headers of two samples differ only in the seed line (the landing decks of samples 1 and
2 compared). The listing was a one-off check on decks written from the landing run and from
drift_sample's netlists, outside the make targets.

========================== ================= ================= ================= ===========
Run                        Drifted swing     Worst read-1      Worst read-0      Wrong words
========================== ================= ================= ================= ===========
ff_hot, sample 6           310.2 to 376.3 mV 86.9 mV           161.1 mV          0 of 8
ff_hot, sample 2           268.1 to 332.2 mV 84.6 mV           125.5 mV          0 of 8
fs_hot, sample 2           302.6 to 349.7 mV 99.2 mV           127.6 mV          0 of 8
fs_hot, sample 6, 3 cases  345.0 to 410.4 mV 101.9 mV          152.8 mV          0 of 6
fs_hot, sample 2, 1e-4     307.7 to 344.7 mV 98.2 mV           116.3 mV          0 of 8
fs_hot, sample 6, 1e-4     348.0 to 405.3 mV 101.0 mV          151.4 mV          0 of 8
========================== ================= ================= ================= ===========

The limits are 250 to 400 mV for the swing and 60 mV for each margin. Without mismatch the drift
bench gives 286.85 mV at ff_hot and 371.79 mV at fs_hot at the two ends (CI run of e13c897). The
first fs_hot run stopped on sample 6 in one case: the read at 1.32 V and -40 C of the code landed
at 1.08 V and 125 C ended at its first time point ("Timestep too small", trouble at node vref),
so the bench failed and `make drift-mismatch` ended non-zero. Its other three cases are in the
table, taken afterwards from their waveforms by a one-off call of the drift bench's own
measurement (rom256.measure.drift_read). Both samples
were then run again at fs_hot with reltol 1e-4 (`make drift/fs_hot DRIFT_SETTINGS="-D
reltol=1e-4" DRIFT_TAG=_reltol1e-4`), and every case ran. That run ended non-zero too, because the
sweep's row missed.

Drift and mismatch together leave the window at fs_hot. On sample 6 a code landed at 1.08 V and
-40 C and read at 1.32 V and 125 C gives 405.3 mV, and one landed at 1.08 V and 125 C and read at
1.32 V and -40 C gives 404.3 mV. The CI settings gave 410.4 mV in the first case. The read margins
stay far from 60 mV (read-1 at least 84.6 mV, read-0 at least 116.3 mV) and no word was wrong, so
the swing limit is missed with the reads still sound. At ff_hot the low end falls from 286.85 to
268.1 mV, 18 mV inside the window. The tolerance alone moved the landed codes by up to two (sample 6
landed on 20, 13, 18 and 14 at reltol 1e-3 and on 18, 12, 17 and 13 at 1e-4), which moved the
ends of the swing by about 5 mV. Only the two samples were run, so the spread over more samples is
not known. The fs_hot runs took 15 CPU minutes at reltol 1e-3 and 30 at 1e-4, and the ff_hot run 14.

The samples that bound the tt landing do not bound the drift: the sample with the lowest tt swing
gave the highest drifted swing at both corners, and the highest the lowest. A sample's tt swing
depends on where it lands within one trim step (14 to 20 mV), which says little about its drift.

Two of these targets started together once raced on their common prerequisites (`layout`
rewrites the GDS and `build/wires/rom_wires.sp` extracts the edge row), and one of them stopped on
a missing rom_edge.spice before any run. Start one target at a time.

Model release run after the replica stop
----------------------------------------

With the replica amplifier enabled only before READY and the replica clamp held from the second
read after it, the model's release run (READY tied high, two reads, the second measured) no longer
saw the replica amplifier fire, and its measure of the replica's sense enable failed. The data
amplifiers fire only after READY and the replica only before, so no single read of the macro has
both. The release run is now two runs of the same deck: a normal read with READY high for the
clamp steps and the data and reference lines, and a calibration read with READY low for the
replica line's charge balance and the VCAL line. The conventional case does the same. The model
bench's macro run takes the transistors' replica swing in the first read after the search, as the
calibration bench does, because the margin image's timed read is the second read and its replica
line is held.

The model bench at tt after both changes (extracted rom_core) lands the model on code 14 and the
transistors on 16, a gap of 2 codes, with read-1 margins 1.95 mV apart.

First read after READY and the read's sampling point
----------------------------------------------------

After this work's changes the function bench at ss_hot read one word wrong: the first read after
READY (cycle 9, address 0, stored F) gave 1. DOUT came up at 99.83 ns, 4.65 ns after the CLK pin's
rise, and the bench took the word 4.8 ns after the scheduled rise, which is 4.62 ns after the pin's
rise because the bench's clock buffer adds 0.18 ns. The data amplifiers never fire during the
search, so their tails sit near VDD when the first read comes, and that read takes 1.25 ns from
SAED to DOUT at ss_hot against 0.97 ns in the reads after it (0.72 against 0.58 ns at tt). The
same holds for the design before this work: its function bench at tt takes 0.75 ns in the first
read. Its ss_hot run passed only because DOUT powered up as 1111, the first word of the function
image, where this run powered up as 0001.

The specification gives clock to data as at most 5 ns from the clock's rise. The word is now taken
50 ps before CLK's scheduled fall (4.95 ns after the scheduled rise, 4.77 ns after the pin's rise
at ss_hot), which is still inside that bound at every corner, where 4.8 ns had been a stricter
choice of the bench's own. clock_to_data is measured on the crosstalk benches' timed reads, which
do not include the first read after READY, so the 4.65 ns of that read is recorded here and in the
datasheet. A design fix would keep the data amplifiers' tails low during the search, inside rom_sa,
and was not made.

CLK high time on this design
----------------------------

`make clock-high` ran again at ss_hot after the replica stop and the logic's clock gate, and its
waveforms were measured again once the word was taken 50 ps before the scheduled fall (First read
after READY and the read's sampling point). The search lands on code 28 at 4.5 ns, 24 at 4, 3.875
and 3.75 ns, and 31 with RANGE high at 3.5 ns. Every word reads right down to 3.75 ns (3.731 ns at
the pin), and 3.5 ns gives 28 of 64 wrong. With the 4.8 ns sampling point the same runs had each
read the first word after READY wrong, and the run at 4.5 ns seven words.

`make dvg-compare` ran again on the netlists of commit 4425b97 (replica stop and logic clock gate
in). No word was wrong in any run. At ff_hot the conventional read keeps 53.5 mV of read-1 on xt_a
(CP3) and 55.2 mV on the margin image, against 85.6 and 88.1 mV with DVG2, and the droop victim
falls 41.7 mV against 3.3 mV (42.5 against 1.7 mV at tt). The datasheet's columns are from this
run. The address timing and the drift with mismatch were not run again after the replica stop
and the clock gate, so their figures are of commit ecf2bcb's netlists.

The clean-clone CI run of commit 4425b97 exited 0 in 4180 s with 449 CPU minutes (`make cpu`: 445
CPU minutes of bench runs). rom256 ended SIGNOFF OPEN with 53 of 55 rows met and 3 of 3 faults
caught, the two missed rows being cal_sample_margin (-6.9 ps at ss_hot, 153 ps at ss_cold) and
sa_offset_mismatch_ff_hot (-18.7 to 16.6 mV), both in signoff/pending. rom_core ended SIGNOFF PASS.
Its figures equal the single runs above: supply 275.89 uA, model landing gaps 2, 2, 0, 2 and 1
codes (tt, ss_cold, ss_hot, ff_hot, fs_hot), function 0 wrong words at every corner, and
clamp_release_before_wordline 0.319 ns at ff_hot. The run took 18 minutes more than the one of
commit e13c897, mostly in the drift (+890 CPU s), model (+870), ctrl (+660), power (+110) and
model fault (+1,220) runs.

CI time on a slower machine
---------------------------

The CI run of commit 07a0416 (documents only) did not finish inside the 7200 s landing limit: make
was stopped in rom256's `signoff run`. The same run on an 8-core machine here took 8438 s, with
every bench at about twice the CPU of the 4425b97 run. In this session the margin bench at tt took
204 s of CPU (``signoff sim signoff/rom256.toml margin --corner tt``, one run alone), against about
90 s a run in the 4425b97 run, so the machines of this kind are now about twice as slow, and CI must
fit that.

Where that run's 8438 s went: 5748 s in rom256's spec check, 2258 s in its faults, and about 430 s
in the flow, the layout, the edge row's extraction and rom_core's run. The spec check starts its
runs in row order, eight at a time, and keeps the cores busy: about 44,000 CPU seconds over eight
cores is 5500 s, so only less CPU shortens it. In the faults check signoff gives each of the three
faults 8 // 3 = 2 cores, so the model fault's five model runs go in three waves, and each model run
did its block runs three at a time and then its macro read, one after the other.

These cuts leave every row, sample and corner as it was, and move no figure except where stated:

1. replica_swing_mismatch now reads the margin bench's 20 samples, which search and read anyway,
   and the landing bench leaves CI (its 20 runs took 205 s of CPU each at tt here). The figure is
   the replica's fall in the first read after READY, measured as the calibration bench and the
   model bench's macro read measure it (``first_read_replica`` in rom256/measure.py). At tt
   without mismatch the margin bench gave 322.36 mV at code 16 and the landing bench 317.46 mV at
   code 15 (``signoff sim`` at tt, this session): the margin image moves the search across a code
   boundary, where the entry Replica swing from the margin bench had found 1.2 mV between the two
   images at the same code. That entry had kept the landing bench to give the calibration bench's
   figure to 0.5 mV; the mismatch row now holds the search and read of the margin image instead.
   The margin bench's own figures did not move (read-1 105.826 mV and read-0 158.848 mV at tt,
   before and after its deck saved the replica's nodes).
2. The drift bench sets supply and temperature itself, so at ss_cold and ss_hot it ran the same
   eight simulations twice. The first of the two corners to take a lock beside the run folders now
   runs them and leaves their results there, and the other reads them. The key is a hash of the
   header without its comment, supply and temperature lines, the netlist, rom_cal.vvp, the image and
   the bench's sources, so corners whose inputs differ in anything else run their own.
   ``signoff sim ... drift --corner ss_cold,ss_hot``: ss_hot ran them in 1010 s of CPU, ss_cold took
   0.3 s, and both printed the same figures.
3. The model bench runs its macro read beside its block runs, which still go three at a time, so a
   model run lasts the longer of the two and not their sum. This shortens each of the model fault's
   three waves, and its CPU is unchanged.
4. The ctrl bench's largest step is 50 ps instead of 20 ps: at tt 352.7 s of CPU against 420.3 s,
   with every edge time within 0.3 ps (release margin 0.45464 against 0.45440 ns). 100 ps gave
   352.4 s, no further cut, because its reltol of 1e-4 sets the step on the edges.
5. make runs rom_core's `signoff run` beside rom256's and prints its output after it.
6. The project rows stand in signoff/rom256.toml with the long runs (drift, ctrl, reset_read,
   pulse_trim) ahead of the short block benches, so these fill the cores at the end.
7. Each crosstalk image's ngspice process may now take the xt64 bench's own 80 minutes, not 40, so a
   crowded machine meets signoff's limit for the bench and not a shorter one of ours.
8. The logic bench's swing tables come from the model bench's block runs at each corner, without
   the mismatch copies and the conventional runs. rom256/shared.py keys each block deck by its text
   and the text of the project files it includes, comment lines left out, and the first bench to
   take a key's lock runs it while the other reads its log. For the keys to match, the logic bench
   now writes each corner's header as signoff does (the diode section of the corner's process, the
   bondpad include and the configuration's options), which adds nothing its decks use.
9. The model bench starts its two longest block runs first (the ten-copy sense run, 373 s of CPU at
   tt, and the pulse run, 226 s), because the ten-copy run had started last and set the end.
10. The two circuit faults are tried at tt alone, on two new project rows that are the typical
    points of read0_margin and xt_patterns_model, as function_typical is of function. A fault's
    rerun simulates its target row alone at that row's corners, so slow_mux_pmos now costs one model
    run instead of five in three waves. On patched copies at tt, swapped_clamp_parity gave a read-0
    margin of -90.8 mV (margin bench) and slow_mux_pmos 588 wrong model words over the ten patterns
    (model bench). The spec check still judges both locked rows at all five corners.

Tried or weighed and not taken:

- pulse_trim with a 50 ps largest step instead of 25 ps: 278.7 s against 324.4 s at tt, but the
  smallest step between codes moved from 11.66 to 10.59 mV.
- A larger largest step in the macro decks: the model bench's landing gap stands at its limit of
  2 codes at tt, ss_cold and ff_hot, and most of that gap is the 0.1 ns step (Read model at its
  own calibration), so a coarser step would move the transistors' landing away from the model.
- One reset cycle instead of two before the search: every macro run would be a cycle shorter,
  but every search's history would change, with the same risk at the landing gap's limit.
- The model bench's macro read is the margin bench's run at the same corner (at tt both gave
  read-1 105.826 mV, read-0 158.848 mV and code 16), but the margin bench is a plain deck that
  signoff runs itself, so the two are not shared.

``signoff sim signoff/rom256.toml model logic --corner tt`` with the shared runs: each of the
eight block runs the two benches have in common at tt ran once, four in each bench, and the model
bench gave the figures of its run alone (model code 14, transistor code 16, agreement 1.94585 mV),
the logic bench no failure and no unknown output.

The clean-clone CI run of commit 4fd148a, with these cuts, exited 0 in 4904 s (`make test`
4894 s) with 610 CPU minutes, on the same machine as the 8438 s run: 4446 s in rom256's spec check
against 5748 s, 266 s in its faults against 2258 s, and rom_core's SIGNOFF PASS beside it.
``make cpu`` counts 603.5 CPU minutes against 833. rom256 ended SIGNOFF OPEN with 55 of 57 rows
met (the same two misses) and 3 of 3 faults caught. Every figure equals the 4425b97 run's but two:
replica_swing_mismatch, now from the margin bench, 306.13 to 335.2 mV against 307.6 to 334.9 mV,
and clamp_release_before_wordline, with the ctrl bench's 50 ps step, 0.31866 to 0.74302 ns against
0.31878 to 0.74263 ns. The logic bench took 1 s of CPU of its own, every block run being the model
bench's, and drift at ss_cold 0 s. The aim of 30 minutes is still missed by far, and a machine
with two cores would take about five hours. The largest items left are the xt64, function, model
and margin runs, about 64% of the CPU, and the 9-cycle reset and search ahead of every macro read.
