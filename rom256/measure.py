"""Figures of the macro benches, taken from the waveforms of one run against its read schedule."""

import math
import os
import sys
from pathlib import Path

from .schedule import RELEASE, SEARCH, SYNC, load, trial_cycles
from .waves import WaveError, Waves, read_wrdata

DOUT = ["dout0", "dout1", "dout2", "dout3"]


class MeasureError(ValueError):
    pass


def ready_time(waves, schedule, vdd):
    release = schedule.resets[-1][1] if schedule.resets else 2
    start = release * schedule.period_ns * 1e-9
    when = waves.cross("ready", vdd / 2, True, start)
    if when is None:
        raise MeasureError("READY never rose after the reset release")
    return release, when


def calibration_cycles(waves, schedule, vdd):
    """CLK rising edges from the reset release to READY, READY's own edge included."""
    release, when = ready_time(waves, schedule, vdd)
    return sum(1 for cycle in range(release, schedule.cycles) if schedule.rise_ns(cycle) * 1e-9 <= when)


def sample_time(schedule, cycle):
    """Where a read's word is taken, 50 ps before CLK's scheduled fall. The bench's clock buffer puts
    the pin's edges 0.1 to 0.2 ns after the scheduled ones, so this stays inside the 5 ns clock to
    data from the pin's rise at every corner."""
    return (schedule.rise_ns(cycle) + schedule.period_ns / 2 - 0.05) * 1e-9


def word_read(waves, schedule, cycle, vdd):
    time = sample_time(schedule, cycle)
    return sum((waves.at(name, time) > vdd / 2) << bit for bit, name in enumerate(DOUT))


def read_errors(waves, schedule, vdd):
    _, ready = ready_time(waves, schedule, vdd)
    errors = 0
    for cycle in schedule.reads:
        if schedule.rise_ns(cycle) * 1e-9 < ready:
            raise MeasureError(f"cycle {cycle} is a compared read before READY")
        errors += word_read(waves, schedule, cycle, vdd) != schedule.expected(cycle)
    return errors, len(schedule.reads)


def held_changes(waves, schedule, vdd):
    """DOUT edges between the reset release and READY: the outputs must hold while calibrating."""
    release, ready = ready_time(waves, schedule, vdd)
    return dout_edges(waves, vdd, release * schedule.period_ns * 1e-9, ready)


def dout_edges(waves, vdd, start, stop):
    changes = 0
    for name in DOUT:
        for rising in (True, False):
            time = start
            while (time := waves.cross(name, vdd / 2, rising, time, stop)) is not None:
                changes += 1
                time += 1e-12
    return changes


def wlen_width(waves, schedule, cycle, vdd):
    rise = schedule.rise_ns(cycle) * 1e-9
    up = waves.cross("xrom.wlen", vdd / 2, True, rise, rise + schedule.period_ns * 1e-9)
    down = None if up is None else waves.cross("xrom.wlen", vdd / 2, False, up, rise + schedule.period_ns * 1e-9)
    if down is None:
        raise MeasureError(f"cycle {cycle}: no whole WLEN pulse")
    return down - up


def reset_in_read(waves, schedule, vdd):
    """A reset that falls inside a read: wrong words among that read and the first read after the new
    search, DOUT edges from the first read's sampling point to the second's clock, and the first
    read's WLEN pulse against the read before it, as a stretch in %."""
    cycle, final = schedule.reads
    period = schedule.period_ns * 1e-9
    fall = (schedule.rise_ns(cycle) + schedule.notes["reset_ns"]) * 1e-9
    if waves.cross("ready", vdd / 2, False, fall, schedule.notes["restart"] * period) is None:
        raise MeasureError(f"cycle {cycle}: READY did not fall on the reset")
    ready = waves.cross("ready", vdd / 2, True, fall)
    if ready is None or ready > schedule.rise_ns(final) * 1e-9:
        raise MeasureError(f"cycle {final}: READY had not risen again")
    errors = sum(word_read(waves, schedule, read, vdd) != schedule.expected(read) for read in (cycle, final))
    sampled = sample_time(schedule, cycle)
    edges = dout_edges(waves, vdd, sampled, schedule.rise_ns(final) * 1e-9)
    stretch = (wlen_width(waves, schedule, cycle, vdd) / wlen_width(waves, schedule, cycle - 1, vdd) - 1) * 100
    return errors, edges, stretch


def mux_to_clamp(waves, schedule, vdd):
    """The shortest time from the last mux or reference gate opening to the first clamp turning on."""
    gaps = []
    for cycle in schedule.timed:
        rise = schedule.rise_ns(cycle) * 1e-9
        stop = rise + schedule.period_ns * 1e-9
        opened = [waves.cross(name, 0.25 * vdd, False, rise, stop) for name in ("xrom.y0", "xrom.y1", "xrom.y2", "xrom.y3", "xrom.ys")]
        clamped = [waves.cross(name, 0.75 * vdd, False, rise, stop) for name in ("xrom.pre_e_n", "xrom.pre_o_n", "xrom.pre_r_n")]
        opened, clamped = [t for t in opened if t is not None], [t for t in clamped if t is not None]
        if len(opened) < 2 or not clamped:
            raise MeasureError(f"cycle {cycle}: the mux select or the clamp controls never switched")
        gaps.append(min(clamped) - max(opened))
    return min(gaps) * 1e9


SELECTS = ["xrom.y0", "xrom.y1", "xrom.y2", "xrom.y3", "xrom.ys"]
SELECTS_B = ["xrom.yb0", "xrom.yb1", "xrom.yb2", "xrom.yb3", "xrom.ysb"]
FIRES = [f"xrom.xcore.xsa{amplifier}_fire" for amplifier in range(4)]
REPLICA_FIRE = "xrom.xcore.xsar_fire"


def last_cross(waves, name, level, rising, start, stop):
    found = None
    while (time := waves.cross(name, level, rising, start, stop)) is not None:
        found, start = time, time + 1e-12
    return found


def sense_gap(waves, schedule, vdd):
    """The shortest time, over every timed read, from the last pass gate off (its NMOS gate below 10%
    of VDD and its PMOS gate above 90%) to the first sense-amplifier tail gate rising through 25%.
    Each select's last crossing in the cycle counts, so a blink cannot stand in for its closing.
    Every data amplifier must fire, and the replica's tail counts where it fires too."""
    gaps = []
    for cycle in schedule.timed:
        rise = schedule.rise_ns(cycle) * 1e-9
        stop = rise + schedule.period_ns * 1e-9
        fired = [waves.cross(name, 0.25 * vdd, True, rise, stop) for name in FIRES]
        if None in fired:
            raise MeasureError(f"cycle {cycle}: a sense amplifier tail never fired")
        replica = waves.cross(REPLICA_FIRE, 0.25 * vdd, True, rise, stop)
        fired += [replica] if replica is not None else []
        off = [last_cross(waves, name, 0.1 * vdd, False, rise, stop) for name in SELECTS]
        off += [last_cross(waves, name, 0.9 * vdd, True, rise, stop) for name in SELECTS_B]
        off = [t for t in off if t is not None]
        if len(off) < 4:
            raise MeasureError(f"cycle {cycle}: the selected pass gates never turned off")
        gaps.append(min(fired) - max(off))
    return min(gaps) * 1e12


def replica_fires(waves, schedule, vdd):
    """Timed reads after READY in which the replica amplifier's tail rose through 25% of VDD."""
    _, ready = ready_time(waves, schedule, vdd)
    count = 0
    for cycle in schedule.timed:
        rise = schedule.rise_ns(cycle) * 1e-9
        if rise > ready:
            count += waves.cross(REPLICA_FIRE, 0.25 * vdd, True, rise, rise + schedule.period_ns * 1e-9) is not None
    return count


def clock_to_data(waves, schedule, vdd):
    """Clock rise to the last toggling output bit, worst timed read. Each timed read must toggle a bit."""
    worst = 0.0
    period = schedule.period_ns * 1e-9
    for cycle in schedule.timed:
        before = schedule.expected(cycle - 1)
        now = schedule.expected(cycle)
        if before == now:
            raise MeasureError(f"cycle {cycle}: the timed read toggles no output bit")
        clock = waves.cross("clk", vdd / 2, True, (schedule.rise_ns(cycle) - 1) * 1e-9)
        if clock is None:
            raise MeasureError(f"cycle {cycle}: no clock edge")
        for bit in range(4):
            if (before ^ now) >> bit & 1:
                when = waves.cross(DOUT[bit], vdd / 2, bool(now >> bit & 1), clock, clock + period / 2)
                worst = max(worst, period if when is None else when - clock)
    return worst * 1e9


def sense_time(waves, schedule, cycle, vdd, node="xrom.xcore.saed"):
    rise = schedule.rise_ns(cycle) * 1e-9
    when = waves.cross(node, vdd / 2, True, rise, rise + schedule.period_ns * 1e-9)
    if when is None:
        raise MeasureError(f"cycle {cycle}: {node} never rose")
    return when


def margins(waves, schedule, vdd):
    """Input difference at sense enable, for every bit of the timed read: the worst read-1 and read-0."""
    cycle = schedule.timed[0]
    when = sense_time(waves, schedule, cycle, vdd)
    word = schedule.expected(cycle)
    ones, zeros = [], []
    for bit in range(4):
        difference = waves.at(f"xrom.dl{bit}", when) - waves.at(f"xrom.ref{bit}", when)
        (ones if word >> bit & 1 else zeros).append(difference)
    if not ones or not zeros:
        raise MeasureError(f"the timed word {word:X} does not hold both a 1 and a 0")
    return min(ones) * 1e3, -max(zeros) * 1e3


def read1_terms(waves, schedule, vdd):
    """The worst read-1 of the timed read split into its terms, in mV: the selected bitline's level
    above VDD at the wordline's rise (release step), its fall from there to the select's closing
    (leakage and coupling), the data line's change from the bitline at closing to sense enable
    (mux share and injection) and the reference line's drop below VDD at sense enable. They add up
    to the margin."""
    cycle = schedule.timed[0]
    row, select = schedule.notes["row"], schedule.notes["select"]
    rise = schedule.rise_ns(cycle) * 1e-9
    sense = sense_time(waves, schedule, cycle, vdd)
    wordline = waves.cross(f"xrom.wl{row}", vdd / 2, True, rise, sense)
    closed = waves.cross(f"xrom.y{select}", 0.1 * vdd, False, rise, sense)
    if wordline is None or closed is None:
        raise MeasureError(f"cycle {cycle}: no wordline rise or select closing before sense enable")
    word = schedule.expected(cycle)
    worst = None
    for bit in (bit for bit in range(4) if word >> bit & 1):
        line = f"xrom.bl{4 * bit + select}"
        terms = {"step": waves.at(line, wordline) - vdd,
                 "fall": waves.at(line, closed) - waves.at(line, wordline),
                 "share": waves.at(f"xrom.dl{bit}", sense) - waves.at(line, closed),
                 "reference": vdd - waves.at(f"xrom.ref{bit}", sense)}
        if worst is None or sum(terms.values()) < sum(worst[1].values()):
            worst = (bit, terms)
    if worst is None:
        raise MeasureError(f"the timed word {word:X} holds no 1")
    return worst[0], {name: value * 1e3 for name, value in worst[1].items()}


def access_terms(waves, schedule, vdd):
    """Clock to data of the slowest toggling bit of the timed read, split in ns: clock to wordline
    rise, wordline high, wordline fall to sense enable, sense enable to the amplifier's output
    latch (Q) and Q to DOUT. The last two are left out when a toggling bit never reaches DOUT."""
    cycle = schedule.timed[0]
    row = schedule.notes["row"]
    rise = schedule.rise_ns(cycle) * 1e-9
    stop = rise + schedule.period_ns * 1e-9
    clock = waves.cross("clk", vdd / 2, True, rise - 1e-9, stop)
    wordline = waves.cross(f"xrom.wl{row}", vdd / 2, True, rise - 1e-9, stop)
    released = waves.cross(f"xrom.wl{row}", vdd / 2, False, wordline or rise, stop)
    sense = waves.cross("xrom.xcore.saed", vdd / 2, True, rise, stop)
    if None in (clock, wordline, released, sense):
        raise MeasureError(f"cycle {cycle}: no clock, wordline or sense enable edge")
    before, now = schedule.expected(cycle - 1), schedule.expected(cycle)
    toggling = [bit for bit in range(4) if (before ^ now) >> bit & 1]
    if not toggling:
        raise MeasureError(f"cycle {cycle}: the timed read toggles no output bit")
    times = [clock, wordline, released, sense]
    terms = {name: (times[n + 1] - times[n]) * 1e9 for n, name in enumerate(["address", "pulse", "to_sense"])}
    slowest, missed = None, 0
    for bit in toggling:
        rising = bool(now >> bit & 1)
        latched = waves.cross(f"xrom.xcore.q{bit}", vdd / 2, rising, sense, stop)
        out = waves.cross(DOUT[bit], vdd / 2, rising, sense, stop)
        if latched is None or out is None:
            missed += 1
        elif slowest is None or out > slowest[1]:
            slowest = (latched, out)
    # A wrong bit leaves no latch or output edge to time. We count it, and the margins still print.
    terms["missed_bits"] = missed
    if slowest is not None and not missed:
        terms["latch"] = (slowest[0] - sense) * 1e9
        terms["output"] = (slowest[1] - slowest[0]) * 1e9
    return terms


def line_droop(waves, schedule, vdd, line, row):
    """Largest fall of a line below its level at the wordline's rise, up to sense enable, its fall
    at sense enable, and its level at the wordline's rise above the supply (the release step)."""
    cycle = schedule.timed[0]
    rise = schedule.rise_ns(cycle) * 1e-9
    start = waves.cross(f"xrom.wl{row}", 0.1 * vdd, True, rise, rise + schedule.period_ns * 1e-9)
    if start is None:
        raise MeasureError(f"cycle {cycle}: WL{row} never rose")
    stop = sense_time(waves, schedule, cycle, vdd, "xrom.sae")
    reference = waves.at(line, start)
    return (reference - waves.lowest(line, start, stop)) * 1e3, (reference - waves.at(line, stop)) * 1e3, (reference - vdd) * 1e3


def clamp_return(waves, schedule, cycle, vdd, start):
    """When the replica's clamp starts to turn back on after the read, its gate 25% below VDD."""
    stop = (schedule.rise_ns(cycle) + schedule.period_ns) * 1e-9
    when = waves.cross("xrom.pre_r_n", 0.75 * vdd, False, start, stop)
    if when is None:
        raise MeasureError(f"cycle {cycle}: the replica clamp never returned")
    return when


def replica_fall(waves, schedule, vdd, cycle, row):
    """The replica line's fall in one read, from its level at the wordline's rise: its whole fall (the
    lowest point until both sense enable and the wordline's return below 10% of VDD), its fall at sense
    enable, and its lowest point before the clamp returns.

    The whole fall stops at the later of those two edges, because after them the line only leaks, and at
    ff_hot its off cells take it about 140 mV further down before the clamp returns at CLK fall."""
    rise = schedule.rise_ns(cycle) * 1e-9
    start = waves.cross(f"xrom.wl{row}", 0.1 * vdd, True, rise, rise + schedule.period_ns * 1e-9)
    if start is None:
        raise MeasureError(f"cycle {cycle}: WL{row} never rose")
    off = waves.cross(f"xrom.wl{row}", 0.1 * vdd, False, start, rise + schedule.period_ns * 1e-9)
    if off is None:
        raise MeasureError(f"cycle {cycle}: WL{row} never fell")
    sense = sense_time(waves, schedule, cycle, vdd, "xrom.sae")
    clamp = clamp_return(waves, schedule, cycle, vdd, sense)
    reference = waves.at("xrom.blr", start)
    fall = lambda level: (reference - level) * 1e3
    return (fall(waves.lowest("xrom.blr", start, max(sense, off))), fall(waves.at("xrom.blr", sense)),
            fall(waves.lowest("xrom.blr", start, clamp)))


def landed_replica(waves, schedule, vdd, cycle):
    """The calibration bench's replica figures and trim code, from one read at the landed code, for
    the landing bench."""
    found = {}
    found["replica_swing_mv"], found["replica_at_sense_mv"], found["replica_to_clamp_mv"] = replica_fall(
        waves, schedule, vdd, cycle, schedule.addresses[cycle] >> 2)
    found["land_code"] = trim_code(waves, sense_time(waves, schedule, cycle, vdd, "xrom.sae"), vdd)
    return found


def trim_code(waves, time, vdd):
    return sum((waves.at(f"xrom.trim{bit}", time) > vdd / 2) << bit for bit in range(5))


# Calibration timing

REPLICA_LATCH = ["xrom.xcore.xsar_latchp", "xrom.xcore.xsar_latchn"]
TRIM = [f"xrom.trim{bit}" for bit in range(5)]
TRIM_LATCH_GATE = "xrom.xpulse.clkt"
LOGIC_CLOCK = "xrom.cal_clk"


def settled(waves, name, vdd, start, stop):
    """The last time in the window at which a signal enters the band it ends in (above 90% of VDD
    when it ends high, below 10% when it ends low), or None when it never crossed into it."""
    high = waves.at(name, stop) > vdd / 2
    return last_cross(waves, name, (0.9 if high else 0.1) * vdd, high, start, stop)


def clock_edge(waves, schedule, time_ns, rising, vdd, clock="clk"):
    """A clock's crossing of VDD/2 within 1 ns of CLK's scheduled edge."""
    when = waves.cross(clock, vdd / 2, rising, (time_ns - 1) * 1e-9, (time_ns + 1) * 1e-9)
    if when is None:
        raise MeasureError(f"no {clock} {'rise' if rising else 'fall'} near {time_ns:g} ns")
    return when


def search_release(schedule):
    if not schedule.resets:
        raise MeasureError("the schedule has no reset release to time the search from")
    return schedule.resets[-1][1]


def cal_sample_margin(waves, schedule, vdd):
    """CAL_CMP settled ahead of the logic clock's fall that samples it (CAL_CLK, CLK through the
    logic's clock gate), worst trial read of the last search, in ps, with the latest replica sense
    enable after CLK's rise in ns.

    A read that repeats the last decision gives CAL_CMP no edge, so each read is timed from its
    replica latch: the time its two nodes come VDD/2 apart, plus the latch-to-CAL_CMP delay, which is
    the largest of those seen on the reads where CAL_CMP turned (to 90% or 10% of VDD), and never
    less than zero. Both latch nodes can dip before one of them recovers, so neither node's own edge
    marks the decision. A read whose CAL_CMP settles later still, after a glitch for one, is timed by
    CAL_CMP itself."""
    apart = Waves(waves.time, {"apart": [abs(p - n) for p, n in zip(waves[REPLICA_LATCH[0]], waves[REPLICA_LATCH[1]])]})
    reads = []
    for cycle in trial_cycles(search_release(schedule)):
        rise = clock_edge(waves, schedule, schedule.rise_ns(cycle), True, vdd)
        fall = clock_edge(waves, schedule, schedule.rise_ns(cycle) + schedule.period_ns / 2, False, vdd, LOGIC_CLOCK)
        stop = rise + schedule.period_ns * 1e-9
        resolved = apart.cross("apart", vdd / 2, True, rise, stop)
        if resolved is None:
            raise MeasureError(f"cycle {cycle}: the replica amplifier's latch never resolved")
        enable = waves.cross("xrom.xcore.saer", vdd / 2, True, rise, stop)
        if enable is None:
            raise MeasureError(f"cycle {cycle}: the replica sense enable never rose")
        turned = (waves.at("xrom.cal_cmp", rise) > vdd / 2) != (waves.at("xrom.cal_cmp", stop) > vdd / 2)
        reads.append((cycle, fall, resolved, settled(waves, "xrom.cal_cmp", vdd, rise, stop), turned, enable - rise))
    follow = [own - resolved for _, _, resolved, own, turned, _ in reads if turned]
    if not follow:
        raise MeasureError("CAL_CMP turned on no trial read, so the latch-to-CAL_CMP delay is unknown")
    follow = max(0.0, max(follow))
    margins = [fall - max(resolved + follow, own if own is not None else resolved) for _, fall, resolved, own, _, _ in reads]
    return min(margins) * 1e12, max(read[5] for read in reads) * 1e9


def trim_setup(waves, schedule, vdd):
    """TRIM settled (90% or 10% of VDD) ahead of rom_pulsegen's latch gate rising through VDD/2, worst
    code of the last search in ps: the first trial code, put out on the synchroniser's last fall, each
    later trial code, and the final code ahead of the first read. The final code can repeat the last
    trial, and only then may a window hold no TRIM edge."""
    release = search_release(schedule)
    setups = []
    for cycle in range(release + SYNC, release + SEARCH + 1):
        fall = clock_edge(waves, schedule, cycle * schedule.period_ns, False, vdd)
        stop = fall + 0.9 * schedule.period_ns * 1e-9
        closed = waves.cross(TRIM_LATCH_GATE, vdd / 2, True, fall, stop)
        if closed is None:
            raise MeasureError(f"cycle {cycle}: the trim latches never closed")
        edges = [settled(waves, name, vdd, fall, stop) for name in TRIM]
        edges = [time for time in edges if time is not None]
        if edges:
            setups.append(closed - max(edges))
        elif cycle < release + SEARCH:
            raise MeasureError(f"cycle {cycle}: no TRIM edge after the fall that puts out a trial code")
    return min(setups) * 1e12


def held_read_errors(waves, schedule, vdd):
    """Wrong words among the compared reads of a run whose trim is held and READY tied high."""
    return sum(word_read(waves, schedule, cycle, vdd) != schedule.expected(cycle) for cycle in schedule.reads)


def drift_calibration(waves, schedule, vdd):
    """Search cycles and the landed code of a calibration run that stops once READY has risen."""
    _, ready = ready_time(waves, schedule, vdd)
    if waves.end < ready + 1e-9:
        raise MeasureError(f"the run ends {(waves.end - ready) * 1e9:.2f} ns after READY, too soon to read the code")
    return calibration_cycles(waves, schedule, vdd), trim_code(waves, waves.end, vdd)


def drift_read(waves, schedule, vdd):
    """The replica swing in the read ahead of READY, and the margins and words of the reads after it."""
    found = {}
    found["replica_swing_mv"], found["replica_at_sense_mv"], _ = replica_fall(
        waves, schedule, vdd, schedule.notes["replica"], schedule.notes["row"])
    found["read1_mv"], found["read0_mv"] = margins(waves, schedule, vdd)
    found["errors"] = held_read_errors(waves, schedule, vdd)
    return found


def first_read_replica(waves, schedule, vdd):
    """The replica swing after calibration, from the first read after the search, because the
    replica clamp is held from the second one on, and the landed code at that read's sense enable.
    The read must follow READY's rise."""
    release = schedule.resets[-1][1] if schedule.resets else RELEASE
    first = release + SEARCH
    if ready_time(waves, schedule, vdd)[1] > schedule.rise_ns(first) * 1e-9:
        raise MeasureError(f"READY rose after the read of cycle {first}")
    found = {}
    found["replica_swing_mv"], found["replica_at_sense_mv"], found["replica_to_clamp_mv"] = replica_fall(
        waves, schedule, vdd, first, schedule.addresses[first] >> 2)
    found["land_code"] = trim_code(waves, sense_time(waves, schedule, first, vdd, "xrom.sae"), vdd)
    return found


def calibrated_read(waves, schedule, vdd):
    """A run that calibrates and then reads the margin image: the landed code with its replica swing
    (first_read_replica), the margins and wrong words of the timed read, and each trial code of the
    search with the replica's fall in its read, as (code, mV) pairs."""
    cycle = schedule.timed[0]
    release = schedule.resets[-1][1] if schedule.resets else RELEASE
    found = {"cycles": calibration_cycles(waves, schedule, vdd)}
    found["errors"], _ = read_errors(waves, schedule, vdd)
    replica = first_read_replica(waves, schedule, vdd)
    found["replica_swing_mv"], found["replica_at_sense_mv"] = replica["replica_swing_mv"], replica["replica_at_sense_mv"]
    found["land_code"] = trim_code(waves, sense_time(waves, schedule, cycle, vdd, "xrom.sae"), vdd)
    found["read1_mv"], found["read0_mv"] = margins(waves, schedule, vdd)
    trials = []
    for trial in trial_cycles(release):
        code = trim_code(waves, sense_time(waves, schedule, trial, vdd, "xrom.sae"), vdd)
        trials.append((code, replica_fall(waves, schedule, vdd, trial, schedule.addresses[trial] >> 2)[0]))
    return found, trials


def drift_worst(cases):
    """The figures over every drift case: both ends of the replica swing, the smaller margins and all errors."""
    if not cases:
        raise MeasureError("no drift case gave figures")
    swings = [case["replica_swing_mv"] for case in cases]
    return {"replica_swing_mv": [min(swings), max(swings)],
            "read1_mv": min(case["read1_mv"] for case in cases),
            "read0_mv": min(case["read0_mv"] for case in cases),
            "errors": sum(case["errors"] for case in cases)}


def mean_current(waves, schedule, source):
    """Average branch current of a voltage source over the timed reads, from the first one's CLK
    rise on, in uA."""
    first = schedule.timed[0]
    start = schedule.rise_ns(first) * 1e-9
    stop = start + len(schedule.timed) * schedule.period_ns * 1e-9
    name = f"i({source})" if f"i({source})" in waves.signals else f"{source}#branch"
    return waves.mean(name, start, stop) * 1e6


def supply_current(waves, schedule):
    return -mean_current(waves, schedule, "vddm")


def figures(bench, waves, schedule, vdd):
    if waves.end < (schedule.cycles + 0.5) * schedule.period_ns * 1e-9 * 0.999:
        raise MeasureError(f"the run ends at {waves.end * 1e9:.1f} ns, before the schedule's {schedule.cycles} cycles")
    found = {"cycles": calibration_cycles(waves, schedule, vdd)}
    if bench == "function":
        found["errors"], found["reads"] = read_errors(waves, schedule, vdd)
        found["mux_to_clamp_ns"] = mux_to_clamp(waves, schedule, vdd)
        found["sense_gap_ps"] = sense_gap(waves, schedule, vdd)
        found["held_changes"] = held_changes(waves, schedule, vdd)
        found["replica_fires"] = replica_fires(waves, schedule, vdd)
    elif bench == "droop":
        found["victim_droop_mv"], found["victim_at_sense_mv"], found["release_step_mv"] = line_droop(
            waves, schedule, vdd, f"xrom.bl{schedule.notes['victim']}", schedule.notes["row"])
        found["errors"], _ = read_errors(waves, schedule, vdd)
    elif bench == "margin":
        found["read1_mv"], found["read0_mv"] = margins(waves, schedule, vdd)
        found["read1_bit"], terms = read1_terms(waves, schedule, vdd)
        found.update({f"read1_{name}_mv": value for name, value in terms.items()})
        for name, value in access_terms(waves, schedule, vdd).items():
            found[f"access_{name}" if name == "missed_bits" else f"access_{name}_ns"] = value
        found.update(first_read_replica(waves, schedule, vdd))
    elif bench == "landing":
        cycle = schedule.timed[0]
        if ready_time(waves, schedule, vdd)[1] > schedule.rise_ns(cycle) * 1e-9:
            raise MeasureError(f"READY rose after the read of cycle {cycle}")
        found.update(landed_replica(waves, schedule, vdd, cycle))
        found["range_flag"] = int(waves.at("range", waves.end) > vdd / 2)
    elif bench == "calibration":
        cycle = schedule.timed[0]
        if ready_time(waves, schedule, vdd)[1] > schedule.rise_ns(cycle) * 1e-9:
            raise MeasureError(f"READY rose after the read of cycle {cycle}")
        found["replica_swing_mv"], found["replica_at_sense_mv"], found["replica_to_clamp_mv"] = replica_fall(waves, schedule, vdd, cycle, schedule.notes["row"])
        found["land_code"] = trim_code(waves, sense_time(waves, schedule, cycle, vdd, "xrom.sae"), vdd)
        found["range_flag"] = int(waves.at("range", waves.end) > vdd / 2)
        found["sample_margin_ps"], found["replica_sense_ns"] = cal_sample_margin(waves, schedule, vdd)
        found["trim_setup_ps"] = trim_setup(waves, schedule, vdd)
    elif bench == "reset_read":
        found["errors"], found["held_changes"], found["pulse_stretch_pct"] = reset_in_read(waves, schedule, vdd)
    elif bench == "power":
        found["supply_ua"] = supply_current(waves, schedule)
        found["errors"], found["reads"] = read_errors(waves, schedule, vdd)
    elif bench.startswith("xt"):
        found["errors"], found["reads"] = read_errors(waves, schedule, vdd)
        found["clock_to_data_ns"] = clock_to_data(waves, schedule, vdd)
    else:
        raise MeasureError(f"no bench {bench}")
    for name, value in found.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m rom256.measure BENCH  (in a signoff post, with SIGNOFF_DIR and SIGNOFF_VDD set)", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        found = figures(bench, read_wrdata(folder / "waves.txt"), load(Path("build") / bench / "schedule.json"), vdd)
    except (KeyError, MeasureError, WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
