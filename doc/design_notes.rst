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
