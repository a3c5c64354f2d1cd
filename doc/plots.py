#!/usr/bin/env python3
"""Datasheet plots from a signoff run of rom256."""

import argparse
import csv
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rom256 import measure
from rom256.schedule import load
from rom256.waves import WaveError, read_wrdata

LIMITS = ROOT / "signoff" / "rom256.limits.toml"
LANDING_INSIDE_MV = 40
SIZE_INCHES = (8, 5)
LANE = 0.65
DPI = 100

# The recomputed margin may differ from values.csv by its rounding to six digits only. A larger
# difference means the waves and the table are not from the same run.
MARGIN_AGREEMENT_MV = 0.05


class PlotError(Exception):
    pass


# run folder

class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise PlotError(f"{self.folder}: no such run folder")
        self.values = read_values(self.folder / "spec" / "values.csv")

    def bench(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise PlotError(f"{folder}: no run of bench {bench} at {corner}")
        return folder

    def row(self, name, corners):
        found = {}
        for corner in corners:
            values = self.values.get((name, corner))
            if not values:
                raise PlotError(f"{self.folder / 'spec' / 'values.csv'}: no row {name} at {corner}")
            if len(values) > 1:
                raise PlotError(f"{self.folder / 'spec' / 'values.csv'}: row {name} has {len(values)} values at {corner}")
            found[corner] = values[0]
        return found

    def post(self, bench, corner):
        path = self.bench(bench, corner) / "post.log"
        if not path.exists():
            raise PlotError(f"{path}: no such file")
        figures = {}
        for line in path.read_text().splitlines():
            name, equals, value = line.partition("=")
            if equals:
                figures[name.strip()] = value.strip()
        return figures

    def figure(self, bench, corner, name):
        figures = self.post(bench, corner)
        if name not in figures:
            raise PlotError(f"{self.bench(bench, corner) / 'post.log'}: no figure {name}")
        try:
            return float(figures[name])
        except ValueError:
            raise PlotError(f"{self.bench(bench, corner) / 'post.log'}: {name} = {figures[name]} is not a number") from None

    def waves(self, bench, corner, names):
        path = self.bench(bench, corner) / "waves.txt"
        waves = read_wrdata(path)
        need(waves, names, path)
        return waves

    def vdd(self, bench, corner):
        path = self.bench(bench, corner) / "run.sp"
        if not path.exists():
            raise PlotError(f"{path}: no such file")
        for line in path.read_text().splitlines():
            if line.lower().startswith(".param vdd="):
                return float(line.split("=", 1)[1])
        raise PlotError(f"{path}: no .param vdd line")

    def netlist(self, bench, corners):
        """The netlist of rom_core that the runs read, the same at every corner."""
        labels = set()
        for corner in corners:
            path = self.bench(bench, corner) / "cells.spice"
            if not path.exists():
                raise PlotError(f"{path}: no such file")
            text = path.read_text()
            labels.add("extracted rom_core" if "* rom_core, extracted" in text else "schematic")
        if len(labels) != 1:
            raise PlotError(f"{self.folder}: bench {bench} ran on {' and '.join(sorted(labels))} at different corners")
        return labels.pop()


def need(waves, names, path):
    missing = [name for name in names if name.lower() not in waves.signals]
    if missing:
        raise PlotError(f"{path}: no signal {', '.join(missing)}")


def read_values(path):
    if not path.exists():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise PlotError(f"{path}: the header must name row, where and value")
        values = {}
        for number, line in enumerate(reader, 2):
            try:
                values.setdefault((line["row"], line["where"]), []).append(float(line["value"]))
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: '{line['value']}' is not a number") from None
    return values


def read_schedule(root, bench):
    path = Path(root) / bench / "schedule.json"
    if not path.exists():
        raise PlotError(f"{path}: no such file")
    return load(path)


def read_limits():
    limits = tomllib.loads(LIMITS.read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    rows = {spec["name"]: spec for spec in limits["spec"]}
    return corners, rows


def limit(rows, name, side):
    if name not in rows or side not in rows[name]:
        raise PlotError(f"{LIMITS}: row {name} has no {side} limit")
    return rows[name][side]


def worst_corner(values):
    return min(values, key=values.get)


def read_tables(folder, corners):
    tables = {}
    for corner in corners:
        # CORNER.csv, or the model bench's own CORNER/swing.csv in a signoff run
        path = Path(folder) / f"{corner}.csv"
        if not path.exists() and (Path(folder) / corner / "swing.csv").exists():
            path = Path(folder) / corner / "swing.csv"
        if not path.exists():
            raise PlotError(f"{path}: no such file")
        with open(path, newline="") as stream:
            reader = csv.reader(stream)
            header = next(reader, None)
            if header != ["code", "swing_mv", "cal_cmp"]:
                raise PlotError(f"{path}:1: the header must be code,swing_mv,cal_cmp")
            lines = [line for line in reader if line]
        if len(lines) != 32:
            raise PlotError(f"{path}: {len(lines)} codes, 32 expected")
        swings = []
        for number, (code, swing, compared) in enumerate(lines, 2):
            if code.strip() != str(number - 2) or compared.strip() not in ("0", "1"):
                raise PlotError(f"{path}:{number}: expected code {number - 2} and cal_cmp 0 or 1")
            try:
                swings.append(float(swing))
            except ValueError:
                raise PlotError(f"{path}:{number}: swing '{swing}' is not a number") from None
        tables[corner] = swings
    return tables


# gathering

def rise_of(waves, schedule, cycle, vdd):
    when = waves.cross("clk", vdd / 2, True, (schedule.rise_ns(cycle) - 1) * 1e-9)
    if when is None:
        raise PlotError(f"cycle {cycle}: no CLK rise")
    return when


def window(waves, names, start, stop):
    inside = [n for n, time in enumerate(waves.time) if start <= time <= stop]
    return {"time": [waves.time[n] for n in inside],
            **{name: [waves[name][n] for n in inside] for name in names}}


def read_case(run, schedule, corner, kind, bit=None):
    """One read of the margin bench around its timed read: the data and reference lines of the bit,
    its bitline if saved, and the controls."""
    cycle = schedule.timed[0]
    row, select = schedule.notes["row"], schedule.notes["select"]
    word = schedule.expected(cycle)
    vdd = run.vdd("margin", corner)
    controls = ["clk", f"xrom.wl{row}", "xrom.sae", "xrom.xcore.saed"]
    waves = run.waves("margin", corner, controls + [f"xrom.dl{n}" for n in range(4)] + [f"xrom.ref{n}" for n in range(4)])
    sense = measure.sense_time(waves, schedule, cycle, vdd)
    if kind == "read1":
        if not word >> bit & 1:
            raise PlotError(f"read1_bit {bit} stores 0 in the timed word {word:X}")
        margin = waves.at(f"xrom.dl{bit}", sense) - waves.at(f"xrom.ref{bit}", sense)
    else:
        zeros = [n for n in range(4) if not word >> n & 1]
        if not zeros:
            raise PlotError(f"the timed word {word:X} holds no 0")
        bit = min(zeros, key=lambda n: waves.at(f"xrom.ref{n}", sense) - waves.at(f"xrom.dl{n}", sense))
        margin = waves.at(f"xrom.ref{bit}", sense) - waves.at(f"xrom.dl{bit}", sense)
    bitline = f"xrom.bl{4 * bit + select}"
    lines = [f"xrom.dl{bit}", f"xrom.ref{bit}"] + ([bitline] if bitline in waves.signals else [])
    clock = rise_of(waves, schedule, cycle, vdd)
    return {"corner": corner, "kind": kind, "bit": bit, "row": row, "bitline": bitline, "vdd": vdd,
            "margin_mv": margin * 1e3, "clock": clock, "sense": sense, "lines": lines, "controls": controls,
            "levels": (waves.at(f"xrom.dl{bit}", sense), waves.at(f"xrom.ref{bit}", sense)),
            "waves": window(waves, lines + controls, clock - 0.3e-9, sense + 2.5e-9)}


def gather_read_waves(run, schedules, corners, limits):
    schedule = read_schedule(schedules, "margin")
    ones = run.row("read1_margin", corners)
    zeros = run.row("read0_margin", corners)
    worst_one, worst_zero = worst_corner(ones), worst_corner(zeros)
    bit = int(run.figure("margin", worst_one, "read1_bit"))
    cases = [read_case(run, schedule, worst_one, "read1", bit), read_case(run, schedule, worst_zero, "read0")]
    for case, table in zip(cases, (ones, zeros)):
        if abs(case["margin_mv"] - table[case["corner"]]) > MARGIN_AGREEMENT_MV:
            raise PlotError(f"margin/{case['corner']}: the waves give {case['margin_mv']:.3f} mV, values.csv "
                            f"{table[case['corner']]:.3f} mV")
    return {"cases": cases, "netlist": run.netlist("margin", [worst_one, worst_zero]),
            "source": f"margin bench, {worst_one} (read-1) and {worst_zero} (read-0)"}


def gather_corners(run, schedules, corners, limits):
    return {"corners": corners,
            "read1": run.row("read1_margin", corners), "read0": run.row("read0_margin", corners),
            "access": run.row("clock_to_data", corners),
            "margin_limit": limit(limits, "read1_margin", "min"), "read0_limit": limit(limits, "read0_margin", "min"),
            "access_limit": limit(limits, "clock_to_data", "max"),
            "netlist": run.netlist("margin", corners), "access_netlist": run.netlist("xt64", corners),
            "source": f"margin and xt64 benches, {' '.join(corners)}"}


def gather_landing(run, schedules, corners, limits, tables=None):
    return {"corners": corners, "swing": run.row("replica_swing", corners),
            "code": {corner: int(run.figure("calibration", corner, "land_code")) for corner in corners},
            "low": limit(limits, "replica_swing", "min"), "high": limit(limits, "replica_swing", "max"),
            "tables": None if tables is None else read_tables(tables, corners),
            "netlist": run.netlist("calibration", corners),
            "source": f"calibration bench, {' '.join(corners)}" + ("" if tables is None else f", tables in {tables}")}


def gather_read_timing(run, schedules, corners, limits):
    """The read of the function bench at tt whose toggling output bit comes latest."""
    corner = "tt"
    schedule = read_schedule(schedules, "function")
    vdd = run.vdd("function", corner)
    waves = run.waves("function", corner, ["clk", "xrom.sae"] + measure.DOUT)
    slowest = None
    for cycle in schedule.timed:
        before, now = schedule.expected(cycle - 1), schedule.expected(cycle)
        clock = rise_of(waves, schedule, cycle, vdd)
        for bit in (bit for bit in range(4) if (before ^ now) >> bit & 1):
            out = waves.cross(measure.DOUT[bit], vdd / 2, bool(now >> bit & 1), clock, clock + schedule.period_ns * 0.5e-9)
            if out is None:
                raise PlotError(f"function/{corner}: cycle {cycle} DOUT{bit} never toggled")
            if slowest is None or out - clock > slowest[3] - slowest[2]:
                slowest = (cycle, bit, clock, out)
    if slowest is None:
        raise PlotError(f"function/{corner}: no timed read toggles an output bit")
    cycle, bit, clock, out = slowest
    address = schedule.addresses[cycle]
    select = f"xrom.y{address & 3}"
    names = ["clk", "xrom.wlen", select, "xrom.sae", measure.DOUT[bit]]
    waves = run.waves("function", corner, names)
    return {"corner": corner, "cycle": cycle, "address": address, "word": schedule.expected(cycle), "bit": bit,
            "clock": clock, "out": out, "vdd": vdd, "names": names,
            "labels": ["CLK", "WLEN", f"Y{address & 3} (column select)", "SAE", f"DOUT{bit}"],
            "waves": window(waves, names, clock - 3e-9, clock + 7e-9),
            "netlist": run.netlist("function", [corner]), "source": f"function bench, {corner}"}


def gather_calibration_timing(run, schedules, corners, limits):
    corner = "tt"
    schedule = read_schedule(schedules, "calibration")
    vdd = run.vdd("calibration", corner)
    trims = [f"xrom.trim{bit}" for bit in range(5)]
    waves = run.waves("calibration", corner, ["clk", "rst_n", "ready"] + trims)
    release, ready = measure.ready_time(waves, schedule, vdd)
    cycles = measure.calibration_cycles(waves, schedule, vdd)
    logged = run.figure("calibration", corner, "cycles")
    if cycles != logged:
        raise PlotError(f"calibration/{corner}: the waves give {cycles} cycles, post.log {logged:g}")

    # trim code, one value a cycle
    samples = [measure.trim_code(waves, schedule.rise_ns(cycle) * 1e-9, vdd) for cycle in range(schedule.cycles)]
    edges = [0.0]
    for cycle in range(1, schedule.cycles):
        if samples[cycle] != samples[cycle - 1]:
            edges.append(code_change(waves, vdd, samples[cycle], schedule.rise_ns(cycle - 1) * 1e-9, schedule.rise_ns(cycle) * 1e-9))
    codes = [samples[0]] + [samples[cycle] for cycle in range(1, schedule.cycles) if samples[cycle] != samples[cycle - 1]]
    code = int(run.figure("calibration", corner, "land_code"))
    if codes[-1] != code:
        raise PlotError(f"calibration/{corner}: the waves end on code {codes[-1]}, post.log gives land_code {code}")
    stop = schedule.cycles * schedule.period_ns * 1e-9
    return {"corner": corner, "code": code, "vdd": vdd, "names": ["clk", "rst_n", "ready"], "labels": ["CLK", "RST_N", "READY"],
            "waves": window(waves, ["clk", "rst_n", "ready"], 0.0, stop), "stop": stop,
            "codes": codes, "edges": edges + [stop], "release": release * schedule.period_ns * 1e-9, "ready": ready,
            "cycles": cycles, "netlist": run.netlist("calibration", [corner]), "source": f"calibration bench, {corner}"}


def code_change(waves, vdd, code, start, stop):
    """When the trim code settles on its new value, after the last sample that still differs."""
    settled = start
    for time in waves.time:
        if start < time < stop and measure.trim_code(waves, time, vdd) != code:
            settled = time
    later = [time for time in waves.time if settled < time <= stop]
    return later[0] if later else stop


# drawing

def figure(columns=1, rows=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.titlesize": 9, "figure.titlesize": 10})
    return pyplot.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, layout="constrained", **options)


def save(figure_, path):
    # A plot is written under a temporary name and renamed, so a failed save never leaves a partial PNG.
    partial = path.with_suffix(".partial.png")
    figure_.savefig(partial, dpi=DPI)
    os.replace(partial, path)
    import matplotlib.pyplot as pyplot
    pyplot.close(figure_)


def draw_read_waves(data, path):
    fig, axes = figure(2, 2, sharex="col", gridspec_kw={"height_ratios": [3, 2]})
    names = {"read1": "worst read-1", "read0": "worst read-0"}
    for column, case in enumerate(data["cases"]):
        waves, bit = case["waves"], case["bit"]
        time = [(t - case["clock"]) * 1e9 for t in waves["time"]]
        sense = (case["sense"] - case["clock"]) * 1e9
        top, bottom = axes[0][column], axes[1][column]

        top.plot(time, waves[f"xrom.dl{bit}"], color="tab:blue", label=f"DL{bit} (data line)")
        top.plot(time, waves[f"xrom.ref{bit}"], color="tab:orange", label=f"REF{bit} (reference)")
        if case["bitline"] in case["lines"]:
            top.plot(time, waves[case["bitline"]], color="tab:green", linestyle="--", label=case["bitline"][5:].upper())
        vdd = case["vdd"]
        top.set_ylim(vdd - 0.45, vdd + 0.06)
        top.set_ylabel("voltage (V)")
        top.set_title(f"{names[case['kind']]}, bit {bit}\nmargin bench, {case['corner']}, {data['netlist']}")
        top.legend(loc="lower right", fontsize=8)
        data_level, reference_level = case["levels"]
        top.annotate("", xy=(sense, data_level), xytext=(sense, reference_level),
                     arrowprops={"arrowstyle": "<->", "color": "black"})
        top.text(sense - 0.08, (data_level + reference_level) / 2, f"{case['margin_mv']:.1f} mV", ha="right", va="center")
        top.text(sense - 0.05, vdd - 0.43, "sense enable", rotation=90, ha="right", va="bottom", fontsize=8)

        bottom.plot(time, waves["clk"], color="tab:gray", label="CLK")
        bottom.plot(time, waves[f"xrom.wl{case['row']}"], color="tab:purple", label=f"WL{case['row']}")
        bottom.plot(time, waves["xrom.sae"], color="tab:red", label="SAE")
        bottom.plot(time, waves["xrom.xcore.saed"], color="tab:red", linestyle="--", label="SAED (core)")
        bottom.set_ylabel("voltage (V)")
        bottom.set_xlabel("time from CLK rise (ns)")
        bottom.legend(loc="center right", fontsize=7, ncols=2)
        for axis in (top, bottom):
            axis.axvline(sense, color="black", linewidth=0.8, linestyle=":")
            axis.grid(alpha=0.3)
    save(fig, path)


def draw_corners(data, path):
    fig, (margins, access) = figure(2, 1, gridspec_kw={"width_ratios": [3, 2]})
    corners = data["corners"]
    places = list(range(len(corners)))
    width = 0.38
    for offset, key, label, color in ((-width / 2, "read1", "read-1", "tab:blue"), (width / 2, "read0", "read-0", "tab:orange")):
        heights = [data[key][corner] for corner in corners]
        bars = margins.bar([p + offset for p in places], heights, width, label=label, color=color)
        margins.bar_label(bars, fmt="%.0f", fontsize=7)
    margins.axhline(data["margin_limit"], color="tab:red", linestyle="--", label=f"limit {data['margin_limit']:g} mV")
    if data["read0_limit"] != data["margin_limit"]:
        margins.axhline(data["read0_limit"], color="tab:red", linestyle=":", label=f"read-0 limit {data['read0_limit']:g} mV")
    margins.set_xticks(places, corners)
    margins.set_ylabel("margin at sense enable (mV)")
    margins.set_ylim(0, max(max(data["read1"].values()), max(data["read0"].values())) * 1.25)
    margins.set_title(f"read margins\nmargin bench, {data['netlist']}")
    margins.legend(loc="upper center", fontsize=8, ncols=3)

    heights = [data["access"][corner] for corner in corners]
    bars = access.bar(places, heights, 0.6, color="tab:green")
    access.bar_label(bars, fmt="%.2f", fontsize=7)
    access.axhline(data["access_limit"], color="tab:red", linestyle="--", label=f"limit {data['access_limit']:g} ns")
    access.set_xticks(places, corners)
    access.set_ylabel("clock to data (ns)")
    access.set_ylim(0, max(max(heights), data["access_limit"]) * 1.25)
    access.set_title(f"clock to data\nxt64 bench, {data['access_netlist']}")
    access.legend(loc="upper right", fontsize=8)
    for axis in (margins, access):
        axis.grid(axis="y", alpha=0.3)
    save(fig, path)


def draw_landing(data, path):
    tables = data["tables"]
    fig, axes = figure(2 if tables else 1, 1)
    landed = axes[0] if tables else axes
    corners = data["corners"]
    low, high = data["low"], data["high"]
    colors = dict(zip(corners, ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple"]))
    span = (low - 30, high + 30)

    for axis in ([landed] + ([axes[1]] if tables else [])):
        labelled = axis is landed
        axis.axhspan(low + LANDING_INSIDE_MV, high - LANDING_INSIDE_MV, color="tab:green", alpha=0.12,
                     label=f"aim {low + LANDING_INSIDE_MV:g} to {high - LANDING_INSIDE_MV:g} mV" if labelled else None)
        axis.axhline(low, color="tab:red", linestyle="--", label=f"limits {low:g} and {high:g} mV" if labelled else None)
        axis.axhline(high, color="tab:red", linestyle="--")
        axis.set_ylim(*span)
        axis.set_ylabel("replica swing (mV)")
        axis.grid(alpha=0.3)

    places = list(range(len(corners)))
    for place, corner in zip(places, corners):
        landed.plot(place, data["swing"][corner], "o", color=colors[corner])
        landed.annotate(f"{data['swing'][corner]:.0f} mV\ncode {data['code'][corner]}", (place, data["swing"][corner]),
                        textcoords="offset points", xytext=(0, 8), ha="center", fontsize=8)
    landed.set_xticks(places, corners)
    landed.set_xlim(-0.6, len(corners) - 0.4)
    landed.set_title(f"landed swing, calibration bench, {data['netlist']}")
    landed.legend(loc="lower right", fontsize=8)

    if tables:
        curves = axes[1]
        for corner in corners:
            curves.plot(range(32), tables[corner], color=colors[corner], linewidth=1, label=corner)
            curves.plot(data["code"][corner], data["swing"][corner], "o", color=colors[corner])
        every = [swing for corner in corners for swing in tables[corner]]
        curves.set_ylim(min(span[0], min(every) - 10), max(span[1], max(every) + 10))
        curves.set_xlabel("trim code")
        curves.set_xlim(0, 31)
        curves.set_title("model swing tables, dots from the calibration bench")
        curves.legend(loc="best", fontsize=7, ncols=2)
    save(fig, path)


def lanes(axis, data, time, names, labels, count):
    """Each signal in a lane of its own, 0 to VDD filling the lower part of the lane."""
    for lane, (name, label) in enumerate(zip(names, labels)):
        base = count - 1 - lane
        axis.plot(time, [base + LANE * value / data["vdd"] for value in data["waves"][name]], color="black", linewidth=1)
    axis.set_yticks([count - 1 - lane + LANE / 2 for lane in range(count)], labels)
    axis.set_ylim(-0.3, count)
    axis.tick_params(axis="y", length=0)
    for side in ("left", "right", "top"):
        axis.spines[side].set_visible(False)
    axis.grid(axis="x", alpha=0.3)


def draw_read_timing(data, path):
    fig, axis = figure()
    time = [(t - data["clock"]) * 1e9 for t in data["waves"]["time"]]
    count = len(data["names"])
    lanes(axis, data, time, data["names"], data["labels"], count)
    access = (data["out"] - data["clock"]) * 1e9
    level = (1 + LANE) / 2
    axis.annotate("", xy=(access, level), xytext=(0, level), arrowprops={"arrowstyle": "<->"})
    axis.text(access + 0.15, level, f"clock to data {access:.2f} ns", va="center", fontsize=8)
    for when in (0, access):
        axis.axvline(when, color="tab:blue", linewidth=0.8, linestyle=":")
    axis.set_xlabel(f"time from CLK rise (ns), lanes 0 to VDD = {data['vdd']:g} V")
    axis.set_title(f"read of address {data['address']} (word {data['word']:X}), cycle {data['cycle']}\n"
                   f"function bench, {data['corner']}, {data['netlist']}")
    save(fig, path)


def draw_calibration_timing(data, path):
    fig, axis = figure()
    time = [t * 1e9 for t in data["waves"]["time"]]
    count = len(data["names"]) + 1
    lanes(axis, data, time, data["names"], data["labels"] + ["TRIM[4:0]"], count)

    # trim code as a bus
    slope = 0.4
    for code, start, stop in zip(data["codes"], data["edges"], data["edges"][1:]):
        start, stop = start * 1e9, stop * 1e9
        axis.plot([start, start + slope, stop - slope, stop, stop - slope, start + slope, start],
                  [LANE / 2, LANE, LANE, LANE / 2, 0, 0, LANE / 2], color="tab:blue", linewidth=1)
        axis.text((start + stop) / 2, LANE / 2, str(code), ha="center", va="center", fontsize=7, color="tab:blue")

    release, ready = data["release"] * 1e9, data["ready"] * 1e9
    level = 2 - (1 - LANE) / 2
    axis.annotate("", xy=(ready, level), xytext=(release, level), arrowprops={"arrowstyle": "<->"})
    axis.text((release + ready) / 2, level + 0.05, f"{data['cycles']} CLK rises, reset release to READY",
              ha="center", fontsize=8)
    for when in (release, ready):
        axis.plot([when, when], [1 - (1 - LANE) / 2, count], color="tab:blue", linewidth=0.8, linestyle=":")
    axis.set_xlim(0, data["stop"] * 1e9)
    axis.set_xlabel(f"time (ns), lanes 0 to VDD = {data['vdd']:g} V")
    axis.set_title(f"calibration with a reset in mid-search, landed code {data['code']}\n"
                   f"calibration bench, {data['corner']}, {data['netlist']}")
    save(fig, path)


# command

def plans(tables):
    return [("read_waves.png", gather_read_waves, draw_read_waves),
            ("corners.png", gather_corners, draw_corners),
            ("landing.png", lambda *given: gather_landing(*given, tables=tables), draw_landing),
            ("read_timing.png", gather_read_timing, draw_read_timing),
            ("calibration_timing.png", gather_calibration_timing, draw_calibration_timing)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py", description="Datasheet plots from a signoff run of rom256.")
    parser.add_argument("run", metavar="RUN_FOLDER", help="output folder of signoff run signoff/rom256.toml (build/signoff/rom256)")
    parser.add_argument("schedules", metavar="SCHEDULE_ROOT", help="build folder holding BENCH/schedule.json")
    parser.add_argument("out", metavar="OUT_FOLDER", help="folder for the PNGs")
    parser.add_argument("--tables", metavar="FOLDER", help="model swing tables CORNER.csv or CORNER/swing.csv (code,swing_mv,cal_cmp)")
    arguments = parser.parse_args(argv)

    # Every plot's data is read and checked before the first PNG is written, so a missing file
    # or signal leaves no plot behind.
    try:
        run = Run(arguments.run)
        corners, limits = read_limits()
        gathered = [(name, gather(run, arguments.schedules, corners, limits), draw)
                    for name, gather, draw in plans(arguments.tables)]
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, data, draw in gathered:
            draw(data, out / name)
            print(f"{out / name}: {run.folder}, {data['source']}")
    except (PlotError, WaveError, measure.MeasureError, OSError, ImportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
