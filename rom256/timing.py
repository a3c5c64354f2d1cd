"""Command benches of the read clock's high time and the address setup and hold, run outside CI:
python3 -m rom256.timing clock_high|setup|hold [fine]."""

import os
import sys
from dataclasses import replace
from pathlib import Path

from . import cpu
from .build import CASES
from .dvg import macro_deck
from .image import read_image
from .measure import (MeasureError, calibration_cycles, held_changes, mux_to_clamp, read_errors, replica_fall,
                      sense_gap, trim_code, word_read)
from .schedule import FIRST_READ, Schedule, calibration_addresses, function_schedule
from .simulate import SimulationError, run_ngspice
from .waves import WaveError, read_wrdata

IMAGE = CASES / "function.hex"
MINUTES = 60
COMMON = ["v(clk)", "v(rst_n)", "v(ready)", "v(range)", "v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)", "v(xrom.sae)",
          "v(xrom.xcore.saed)", "v(xrom.trim0)", "v(xrom.trim1)", "v(xrom.trim2)", "v(xrom.trim3)", "v(xrom.trim4)"]
CLOCK_SAVED = COMMON + ["v(xrom.y0)", "v(xrom.y1)", "v(xrom.y2)", "v(xrom.y3)", "v(xrom.ys)", "v(xrom.pre_e_n)",
                        "v(xrom.pre_o_n)", "v(xrom.pre_r_n)", "v(xrom.yb0)", "v(xrom.yb1)", "v(xrom.yb2)", "v(xrom.yb3)",
                        "v(xrom.ysb)", "v(xrom.xcore.xsa0_fire)", "v(xrom.xcore.xsa1_fire)", "v(xrom.xcore.xsa2_fire)",
                        "v(xrom.xcore.xsa3_fire)", "v(xrom.xcore.xsar_fire)", "v(xrom.wlen)", "v(xrom.blr)", "v(xrom.wl0)"]
ADDRESS_SAVED = COMMON + [f"v(a{bit})" for bit in range(6)] + ["v(xrom.ra2)", "v(xrom.ra3)", "v(xrom.ra4)", "v(xrom.ra5)",
                                                                "v(xrom.xctrl.col0)", "v(xrom.xctrl.col1)"]

# Test addresses, alternating A0. Each one's word differs from its complement's and from that of every
# address one bit away, so a wrong bit on any address line shows in the word.
TESTS = [58, 5, 10, 51, 60, 27, 46, 35, 22, 39]

# Source offsets in ns, the address edge ahead of the CLK rise (setup) or after it (hold). The bench
# buffers move both edges, so the figures are taken at the macro's pins.
OFFSETS = {"setup": [1.2, 0.8, 0.6, 0.45, 0.35, 0.25, 0.15, 0.05, -0.05, -0.15],
           "hold": [1.0, 0.6, 0.45, 0.35, 0.25, 0.18, 0.12, 0.06, 0.0, -0.1]}

# 20 ps steps around the edges that the first runs found at ss_hot
FINE = {"setup": [0.14, 0.12, 0.10, 0.08, 0.06, 0.04, 0.02, 0.0, -0.02, -0.04],
        "hold": [0.22, 0.20, 0.18, 0.16, 0.14, 0.12, 0.10, 0.08, 0.06, 0.04]}

# Registers are read this long after the CLK rise, well after their clock to Q.
CAPTURED_NS = 2.0


def clock_high_schedule(words, high_ns):
    return replace(function_schedule(str(IMAGE), words), name="clock_high", high_ns=high_ns)


def address_schedule(kind, words, offsets=None, tests=TESTS):
    """Calibration, then each test address beside its complement, which toggles every address line. For
    setup the complement is read first and the test address applied offset ns ahead of its CLK rise; for
    hold the test address comes first and its complement is applied offset ns after that rise."""
    offsets = OFFSETS[kind] if offsets is None else offsets
    if len(offsets) > len(tests):
        raise ValueError(f"{len(offsets)} offsets for {len(tests)} test addresses")
    period = 10.0
    addresses = calibration_addresses()
    times, timed = [cycle * period for cycle in range(len(addresses))], []
    for offset, address in zip(offsets, tests):
        pair = [address ^ 63, address] if kind == "setup" else [address, address ^ 63]
        for read in pair:
            times.append(len(addresses) * period)
            addresses.append(read)
        cycle = len(addresses) - 1 if kind == "setup" else len(addresses) - 2
        rise = (cycle + 0.5) * period
        if kind == "setup":
            times[cycle] = rise - offset
        else:
            times[cycle + 1] = rise + offset
        timed.append(cycle)
    schedule = Schedule(f"address_{kind}", str(IMAGE), words, addresses, timed=timed,
                        compared=list(range(FIRST_READ, len(addresses))), address_ns=times, period_ns=period)
    schedule.notes = {"kind": kind, "offsets": list(offsets[:len(timed)])}
    return schedule


def pin_edges(waves, schedule, cycle, vdd):
    """CLK's rise at the pin and the A0 to A5 crossings nearest it, one for every line."""
    rise = schedule.rise_ns(cycle) * 1e-9
    clock = waves.cross("clk", vdd / 2, True, rise - 1e-9, rise + 1e-9)
    if clock is None:
        raise MeasureError(f"cycle {cycle}: no CLK rise")
    window = (rise - 4e-9, rise + 4e-9)
    edges = []
    for bit in range(6):
        found = [waves.cross(f"a{bit}", vdd / 2, rising, *window) for rising in (True, False)]
        found = [time for time in found if time is not None]
        if not found:
            raise MeasureError(f"cycle {cycle}: A{bit} has no edge within 4 ns of the CLK rise")
        edges.append(min(found, key=lambda time: abs(time - clock)))
    return clock, edges


def captured(waves, schedule, cycle, vdd):
    """The address held by the row flops and the column latches once the read is under way."""
    when = (schedule.rise_ns(cycle) + CAPTURED_NS) * 1e-9
    nodes = ["xrom.xctrl.col0", "xrom.xctrl.col1", "xrom.ra2", "xrom.ra3", "xrom.ra4", "xrom.ra5"]
    return sum((waves.at(node, when) > vdd / 2) << bit for bit, node in enumerate(nodes))


def address_figures(waves, schedule, vdd):
    """Each test read with its setup or hold at the pins (ns) and whether it read right, and the
    smallest passing figure with the largest failing one. A read passes when its word is right and the
    row flops and column latches hold its address."""
    kind = schedule.notes["kind"]
    cycles = calibration_cycles(waves, schedule, vdd)
    errors, reads = read_errors(waves, schedule, vdd)
    rows = []
    for cycle in schedule.timed:
        clock, edges = pin_edges(waves, schedule, cycle, vdd)
        figure = clock - max(edges) if kind == "setup" else min(edges) - clock
        address, held = schedule.addresses[cycle], captured(waves, schedule, cycle, vdd)
        read = word_read(waves, schedule, cycle, vdd)
        rows.append((figure * 1e9, address, held, read, read == schedule.expected(cycle) and held == address))
    rows.sort(key=lambda row: -row[0])
    passed = failed = None
    for figure, *_, right in rows:
        if not right:
            failed = figure
            break
        passed = figure
    return {"cycles": cycles, "errors": errors, "reads": reads, "rows": rows, "pass_ns": passed, "fail_ns": failed}


def pin_high(waves, schedule, vdd):
    """The shortest CLK high time at the macro's pin over the timed reads, VDD/2 to VDD/2."""
    highs = []
    for cycle in schedule.timed:
        rise = waves.cross("clk", vdd / 2, True, (schedule.rise_ns(cycle) - 1) * 1e-9, (schedule.rise_ns(cycle) + 1) * 1e-9)
        fall = None if rise is None else waves.cross("clk", vdd / 2, False, rise, rise + schedule.period_ns * 1e-9)
        if fall is None:
            raise MeasureError(f"cycle {cycle}: no whole CLK pulse at the pin")
        highs.append(fall - rise)
    return min(highs) * 1e9


def clock_figures(waves, schedule, vdd):
    """The function bench's figures with a shorter high time, each one that cannot be taken named with
    its reason, and where the reads went wrong."""
    found, notes = {}, []
    found["cycles"] = calibration_cycles(waves, schedule, vdd)
    found["errors"], found["reads"] = read_errors(waves, schedule, vdd)
    first = schedule.timed[0]
    found["land_code"] = trim_code(waves, schedule.rise_ns(first) * 1e-9, vdd)
    for name, measure in (("mux_to_clamp_ns", mux_to_clamp), ("sense_gap_ps", sense_gap), ("held_changes", held_changes)):
        try:
            found[name] = measure(waves, schedule, vdd)
        except MeasureError as error:
            notes.append(f"{name}: not taken, {error}")
    try:
        found["replica_swing_mv"] = replica_fall(waves, schedule, vdd, first, schedule.addresses[first] >> 2)[0]
    except MeasureError as error:
        notes.append(f"replica_swing_mv: not taken, {error}")

    found["pin_high_ns"] = pin_high(waves, schedule, vdd)
    late = []
    for cycle in schedule.timed:
        rise = schedule.rise_ns(cycle) * 1e-9
        sense = waves.cross("xrom.xcore.saed", vdd / 2, True, rise, rise + schedule.period_ns * 1e-9)
        late.append(None if sense is None else (sense - rise) * 1e9)
    fired = [value for value in late if value is not None]
    found["missed_sense"] = len(late) - len(fired)
    if fired:
        found["latest_sense_ns"] = max(fired)
    wrong = [(cycle, schedule.addresses[cycle], schedule.expected(cycle), word_read(waves, schedule, cycle, vdd))
             for cycle in schedule.reads if word_read(waves, schedule, cycle, vdd) != schedule.expected(cycle)]
    return found, notes, wrong


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("clock_high", "setup", "hold") or argv[1:] not in ([], ["fine"]) or argv == ["clock_high", "fine"]:
        print("usage: python3 -m rom256.timing clock_high|setup|hold [fine]  (clock_high takes --at clock_high=NS)", file=sys.stderr)
        return 2
    kind = argv[0]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
        words = read_image(IMAGE)
        if kind == "clock_high":
            high = float(os.environ["SIGNOFF_CLOCK_HIGH"])
            if not 0.5 <= high <= 9.5:
                raise ValueError(f"a CLK high time of {high:g} ns leaves no low phase or no high phase in 10 ns")
            schedule, saved = clock_high_schedule(words, high), CLOCK_SAVED
            title = f"ROM256 function image with CLK high {high:g} ns"
        else:
            offsets = FINE[kind] if argv[1:] == ["fine"] else OFFSETS[kind]
            schedule, saved = address_schedule(kind, words, offsets), ADDRESS_SAVED
            title = f"ROM256 address {kind}, edges {' '.join(f'{o:g}' for o in schedule.notes['offsets'])} ns from CLK rise"
        deck = macro_deck(folder / kind, title, header, words, IMAGE.name, schedule, saved)
        _, seconds = run_ngspice(deck, MINUTES)
        waves = read_wrdata(folder / kind / "waves.txt")
        if waves.end < (schedule.cycles + 0.5) * schedule.period_ns * 1e-9 * 0.999:
            raise MeasureError(f"the run ends at {waves.end * 1e9:.1f} ns, before its {schedule.cycles} cycles")
        if kind == "clock_high":
            found, notes, wrong = clock_figures(waves, schedule, vdd)
        else:
            found = address_figures(waves, schedule, vdd)
    except (KeyError, SimulationError, MeasureError, WaveError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{title} at {os.environ.get('SIGNOFF_CORNER', 'its corner')}, {seconds:.1f} s of CPU")
    if kind == "clock_high":
        for note in notes:
            print(note)
        for cycle, address, stored, read in wrong:
            print(f"wrong read: cycle {cycle}, address {address}, stored {stored:X}, read {read:X}")
        print(f"clock_high_ns = {high:g}")
        for name, value in found.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
        return 0
    print(f"{kind} (ns)  address  held  read  result")
    for figure, address, held, read, right in found["rows"]:
        print(f"{figure:9.3f}  {address:7d}  {held:4d}  {read:4X}  {'right' if right else 'wrong'}")
    for name in ("cycles", "errors", "reads"):
        print(f"{name} = {found[name]}")
    for name in ("pass_ns", "fail_ns"):
        if found[name] is None:
            print(f"{kind}_{name}: none in this run")
        else:
            print(f"{kind}_{name} = {found[name]:.4g}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu.report()
    sys.exit(status)
