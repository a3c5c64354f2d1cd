"""Command bench flow: rom_cal through the kit's stock OpenROAD flow, figures from its own reports."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import cpu

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "rom_cal" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "rom_cal"
CORES = 2
FOLDERS = ("logs", "objects", "reports", "results")
FOLDER = ROOT / "build" / "flow"

# The typical library is characterised at 1.2 V, 25 C.
POWER_CORNER = "typ"
POWER_VDD = 1.2

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def sections(text):
    """Sections of an ORFS report, keyed by the title under each row of '='."""
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("=====") and index + 2 < len(lines) and lines[index + 2].startswith("-----"):
            title = lines[index + 1].strip()
            end = next((n for n in range(index + 3, len(lines)) if lines[n].startswith("=====")), len(lines))
            found[title] = "\n".join(lines[index + 3:end])
    return found


# Route DRC and antennas

def route_drc(report, log):
    """Violations in the final DRC report, checked against the router's last count in its log."""
    entries = len(re.findall(r"^violation type:", report, re.MULTILINE))
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("no final violation count (DRT-0199) in the detailed-route log")
    if int(counts[-1]) != entries:
        raise FlowError(f"the route log counts {counts[-1]} violations and the DRC report lists {entries}")
    return entries


def antenna_violations(log):
    """Nets that break the antenna rule in the last check_antennas of the detailed-route log."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise FlowError("no antenna check (ANT-0001, ANT-0002) in the detailed-route log")
    if (int(nets[-1]) == 0) != (int(pins[-1]) == 0):
        raise FlowError(f"antenna check counts {nets[-1]} nets but {pins[-1]} pins")
    return int(nets[-1])


# Timing

def worst_slack(report, check, corner):
    """Worst slack (ns) of one check at one corner, from the per-corner report of the final step."""
    title = f"finish {check} {corner}"
    body = sections(report).get(title)
    if body is None:
        raise FlowError(f"no section '{title}' in the corner report")
    slacks = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)", body, re.MULTILINE)
    if not slacks:
        raise FlowError(f"no slack line under '{title}'")
    return min(float(slack) for slack in slacks)


def derate_percent(sdc):
    """The on-chip variation derate that holds for every delay, from the flow's final SDC."""
    early = late = None
    for line in sdc.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] != "set_timing_derate":
            continue
        if words[1] == "-early":
            early = float(words[2])
        elif words[1] == "-late":
            late = float(words[2])
    if early is None or late is None:
        raise FlowError("the final SDC has no global early and late derate")
    return round(100 * min(1 - early, late - 1), 3)


# Power

def supply_ua(report, corner, vdd):
    """Supply current (uA) from the total power of one corner in the final report."""
    body = sections(report).get("finish report_power")
    if body is None:
        raise FlowError("no report_power section in the final report")
    blocks = re.split(r"^Corner: (\S+)[ \t]*$", body, flags=re.MULTILINE)
    tables = dict(zip(blocks[1::2], blocks[2::2]))
    if corner not in tables:
        raise FlowError(f"no power table for corner {corner}")
    match = re.search(r"^Total[ \t]+([^\n]*)$", tables[corner], re.MULTILINE)
    if not match:
        raise FlowError(f"no power total for corner {corner}")
    columns = match.group(1).split()
    if len(columns) < 4 or not all(re.fullmatch(NUMBER, value) for value in columns[:4]):
        raise FlowError(f"cannot read the power total '{match.group(1).strip()}'")
    return float(columns[3]) / vdd * 1e6


# Run

def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    folder.mkdir(parents=True, exist_ok=True)
    for name in FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", f"NUM_CORES={CORES}"]
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with exit {status}, see {folder / 'flow.log'}")
    return time.monotonic() - start


def figures(folder):
    tail = Path(PLATFORM, DESIGN, "base")
    reports = folder / "reports" / tail
    logs = folder / "logs" / tail
    results = folder / "results" / tail
    route_log = read(logs / "5_2_route.log")
    corners = read(reports / "6_finish_corners.rpt")
    values = {"route_drc_violations": route_drc(read(reports / "5_route_drc.rpt"), route_log),
              "antenna_violations": antenna_violations(route_log)}

    # check_antennas writes its report even when clean, so a missing one means it never ran.
    read(reports / "drt_antennas.log")

    for corner in ("slow", "fast"):
        values[f"setup_slack_{corner}_ns"] = worst_slack(corners, "setup", corner)
        values[f"hold_slack_{corner}_ns"] = worst_slack(corners, "hold", corner)
    values["derate_percent"] = derate_percent(read(results / "6_final.sdc"))
    values["supply_ua"] = supply_ua(read(reports / "6_finish.rpt"), POWER_CORNER, POWER_VDD)
    return values


def main(argv=None):
    """`run` runs the flow into build/flow, as make does ahead of signoff. Without it, the command
    bench prints the figures of that same run, which also gives the power bench its cells."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv == ["run"]:
            seconds = run_flow(FOLDER)
            print(f"flow: {seconds:.0f} s in {FOLDER}")
            return 0
        if argv:
            raise FlowError(f"unknown arguments {' '.join(argv)} (run, or none for the figures)")
        values = figures(FOLDER)
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu.report()
    sys.exit(status)
