"""CPU time of every run in a signoff output folder, from the line each run prints in its own log."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

STAMP = "CPU time of ngspice"
BENCH = "CPU time of this bench and its children"
LINE = re.compile(rf"^({re.escape(STAMP)}|{re.escape(BENCH)}): (\S+) s$", re.M)


class CpuError(ValueError):
    pass


# stamp and report

def ancestor_named(name, pid=None):
    """The nearest ancestor process called name, or None."""
    pid = os.getppid() if pid is None else pid
    while pid > 1:
        stat = Path(f"/proc/{pid}/stat").read_text()
        command, fields = stat[stat.index("(") + 1:stat.rindex(")")], stat[stat.rindex(")") + 2:].split()
        if command == name:
            return pid
        pid = int(fields[1])
    return None


def process_seconds(pid):
    """User and system CPU of one process, all its threads, from /proc."""
    stat = Path(f"/proc/{pid}/stat").read_text()
    fields = stat[stat.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def stamp():
    """The last line of a plain deck, run through ngspice's shell. We read /proc because this ngspice
    is built with OpenMP, and its rusage then gives wall time under every name."""
    pid = ancestor_named("ngspice")
    if pid is None:
        print("error: rom256.cpu stamp found no ngspice process above it", file=sys.stderr)
        return 1
    print(f"{STAMP}: {process_seconds(pid):.2f} s", flush=True)
    return 0


def bench_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(stream=None):
    """The line a command bench prints last. Only children that were waited for are counted."""
    print(f"{BENCH}: {bench_seconds():.2f} s", file=stream or sys.stdout, flush=True)


# reading a run folder

def log_seconds(path):
    """The CPU seconds that one run's log reports. Exactly one report line must be there."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CpuError(f"{path}: {error.strerror or error}") from None
    found = LINE.findall(text)
    if not found:
        raise CpuError(f"{path}: no CPU report line")
    if len(found) > 1:
        raise CpuError(f"{path}: {len(found)} CPU report lines")
    try:
        seconds = float(found[0][1])
    except ValueError:
        raise CpuError(f"{path}: garbled CPU report '{found[0][1]}'") from None
    if not 0 <= seconds < 1e7:
        raise CpuError(f"{path}: CPU report of {seconds} s")
    return seconds


def run_log(folder):
    """The log of one run folder: run.log for a deck, command.log for a command bench."""
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise CpuError(f"{folder}: no run.log or command.log")


def runs(spec):
    """(bench, run, folder) for every run under a spec folder; a run is a corner, a sample or a sweep point."""
    found = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted((path for path in bench.iterdir() if path.is_dir()), key=run_order):
            found.append((bench.name, run.name, run))
    return found


def run_order(path):
    match = re.fullmatch(r"(.*)_sample_(\d+)", path.name)
    return (match.group(1), int(match.group(2))) if match else (path.name, 0)


def simulates(fault):
    """Whether a fault's rerun was of the spec rows. One of LVS or DRC alone has no bench runs."""
    command = fault / "run.log.cmd"
    if not command.is_file():
        return True
    return "--only =spec" in command.read_text() or "--only" not in command.read_text()


def collect(folder):
    """Rows (group, bench, run, seconds) of a signoff output folder: its spec runs, then the spec
    runs of each fault under faults/. Every failure is gathered before one error is raised."""
    folder = Path(folder)
    groups = [("spec", folder / "spec")]
    if (folder / "faults").is_dir():
        groups += [(f"fault {path.name}", path / "run" / "spec") for path in sorted((folder / "faults").iterdir())
                   if path.is_dir() and simulates(path)]
    rows, errors = [], []
    for group, spec in groups:
        if not spec.is_dir():
            errors.append(f"{spec}: no such folder")
            continue
        for bench, run, path in runs(spec):
            try:
                rows.append((group, bench, run, log_seconds(run_log(path))))
            except CpuError as error:
                errors.append(str(error))
    if not rows and not errors:
        errors.append(f"{folder}: no runs")
    if errors:
        raise CpuError("\n".join(errors))
    return rows


def table(rows):
    """Bench lines with each run's seconds, then the sums by group and the total, in CPU minutes too."""
    lines = [f"{'group':28s} {'bench':12s} {'runs':>5s} {'CPU s':>9s}  runs (CPU s)"]
    order = []
    for group, bench, _, _ in rows:
        if (group, bench) not in order:
            order.append((group, bench))
    for group, bench in order:
        mine = [(run, seconds) for g, b, run, seconds in rows if (g, b) == (group, bench)]
        total = sum(seconds for _, seconds in mine)
        detail = ", ".join(f"{run} {seconds:.0f}" for run, seconds in mine)
        lines.append(f"{group:28s} {bench:12s} {len(mine):5d} {total:9.0f}  {detail}")
    lines.append("")
    for group in dict.fromkeys(group for group, _, _, _ in rows):
        seconds = sum(row[3] for row in rows if row[0] == group)
        lines.append(f"{group:28s} {'':12s} {sum(row[0] == group for row in rows):5d} {seconds:9.0f}  {seconds / 60:.1f} CPU minutes")
    total = sum(row[3] for row in rows)
    lines.append(f"{'total':28s} {'':12s} {len(rows):5d} {total:9.0f}  {total / 60:.1f} CPU minutes")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rom256.cpu")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("stamp", help="print the CPU of the ngspice process above (the last line of a deck)")
    summary = commands.add_parser("table", help="CPU seconds of every run of signoff output folders")
    summary.add_argument("folders", nargs="+")
    arguments = parser.parse_args(argv)
    if arguments.command == "stamp":
        return stamp()
    failed, total = False, 0.0
    for folder in arguments.folders:
        try:
            rows = collect(folder)
        except CpuError as error:
            print(f"error: {folder}: runs without a readable CPU report:\n{error}", file=sys.stderr)
            failed = True
            continue
        print(f"CPU seconds by run in {folder}")
        print(table(rows))
        print()
        total += sum(row[3] for row in rows)
    if failed:
        return 1
    if len(arguments.folders) > 1:
        print(f"all folders: {total:.0f} CPU s, {total / 60:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
