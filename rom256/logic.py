"""Command bench logic: rom_cal in Icarus on the model's swing tables, and its reset test."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

from . import cpu

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "rom_cal.sv"
BENCH = ROOT / "rtl" / "rom_cal_tb.sv"
RESET_BENCH = ROOT / "rtl" / "rom_cal_reset_tb.sv"
HEADER = ["code", "swing_mv", "cal_cmp"]
CODES = 32

# Each bench stops itself at a fixed simulated time, so this wall limit only catches a hung
# process, and is set far above the fraction of a second a run takes.
WALL_SECONDS = 300


class LogicError(RuntimeError):
    pass


def run(command, log):
    """Run one tool, keeping its output in log; the output text."""
    try:
        result = subprocess.run(command, cwd=log.parent, capture_output=True, text=True, timeout=WALL_SECONDS)
    except subprocess.TimeoutExpired as stopped:
        log.write_text(f"{stopped.stdout or ''}{stopped.stderr or ''}")
        raise LogicError(f"{Path(command[0]).name} ran past {WALL_SECONDS} s; see {log}") from None
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        lines = (result.stdout + result.stderr).strip().splitlines()
        errors = [line.strip() for line in lines if re.search(r"fatal|error", line, re.I)]
        detail = (errors or lines or ["no output"])[0]
        raise LogicError(f"{Path(command[0]).name} failed with exit code {result.returncode} ({detail}); see {log}")
    return result.stdout


def compile_bench(bench, folder, source=None):
    """Compile rom_cal from rtl/ (or source) with one bench, so a patched source is always the one simulated."""
    output = folder / f"{bench.stem}.vvp"
    run(["iverilog", "-g2012", "-I", str(bench.parent), "-s", bench.stem, "-o", str(output), str(source or SOURCE), str(bench)],
        folder / f"{bench.stem}_compile.log")
    return output


def figure(text, name):
    """The one integer printed as 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(lines)}")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise LogicError(f"cannot read the figure in '{lines[0]}'")
    return int(found.group(1))


def run_table(compiled, name, table, folder):
    """One run of the self-checking bench; its failure count and the lines it printed before it."""
    text = run(["vvp", "-n", str(compiled), f"+table={Path(table).resolve()}"], folder / f"logic_{name}.log")
    failures = figure(text, "failures")
    notes = [line for line in text.splitlines() if line.strip() and not line.startswith("failures")]
    return failures, notes


def run_reset(compiled, folder):
    """One run of the reset test; its failure count, its unknown output bits and the lines it printed."""
    text = run(["vvp", "-n", str(compiled)], folder / "logic_reset.log")
    failures = figure(text, "failures")
    unknowns = figure(text, "reset_unknowns")
    notes = [line for line in text.splitlines()
             if line.strip() and not re.match(r"(failures|reset_unknowns)\b", line)]
    return failures, unknowns, notes


def swing_tables(folder):
    """The model's swing table of every corner."""
    folder.mkdir(parents=True, exist_ok=True)
    # The model is a separate module, so any error in it fails this bench rather than the import.
    try:
        from .model_bench import write_swing_tables
        tables = write_swing_tables(folder)
    except Exception as error:
        raise LogicError(f"the model gave no swing tables: {type(error).__name__}: {error}") from None
    if not isinstance(tables, dict) or not tables:
        raise LogicError(f"the model gave no swing tables: {tables!r}")
    for name, table in tables.items():
        if not Path(table).is_file():
            raise LogicError(f"swing table of {name} is missing: {table}")
    return {str(name): Path(table) for name, table in tables.items()}


def saturated_tables(tables, folder):
    """Copies of one corner table with every cal_cmp set to 1 and to 0, for searches that end on a rail."""
    corner = "tt" if "tt" in tables else sorted(tables)[0]
    with open(tables[corner], newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != HEADER or len(rows) != CODES + 1 or any(len(row) != 3 for row in rows[1:]):
        raise LogicError(f"{tables[corner]}: not a header and {CODES} rows of code, swing_mv and cal_cmp")

    saturated = {}
    for value in ("1", "0"):
        name = f"{corner}_every_cmp_{value}"
        path = folder / f"{name}.csv"
        with open(path, "w", newline="") as stream:
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(HEADER)
            writer.writerows([code, swing, value] for code, swing, _ in rows[1:])
        saturated[name] = path
    return saturated


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise LogicError("SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)

        tables = swing_tables(folder / "tables")
        tables.update(saturated_tables(tables, folder / "tables"))
        bench = compile_bench(BENCH, folder)
        reset_bench = compile_bench(RESET_BENCH, folder)

        failures = 0
        for name, table in tables.items():
            count, notes = run_table(bench, name, table, folder)
            for line in notes:
                print(f"{name}: {line}")
            print(f"{name}: {count} failed checks")
            failures += count

        # Reset test
        # Its failed checks are added to failures, because reset_unknowns counts only unknown bits.
        count, unknowns, notes = run_reset(reset_bench, folder)
        for line in notes:
            print(f"reset test: {line}")
        print(f"reset test: {count} failed checks")
        failures += count
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu.report()
    sys.exit(status)
