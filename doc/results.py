"""Results table of a signoff run, for the README (markdown) and the datasheet (rst), and the
model's DVG2 against conventional table for the datasheet.

    python3 doc/results.py build/signoff/rom256/report.json [--rst]
    python3 doc/results.py --patterns build/signoff/rom256
"""

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MACRO = {"function", "xt64", "droop", "margin", "calibration", "landing", "power", "drift", "reset_read"}
KIND = {"model": "model (block runs at the corner), against one macro search and read on the extracted rom_core",
        "logic": "RTL in Icarus, on the model's swing tables", "flow": "stock OpenROAD flow, routed rom_cal",
        "ctrl": "schematic, extracted rom_core as load"}
# Conditions of a row's figure that its bench sets and a reader must know.
CONDITION = {"victim_droop": "on a victim line with no 0-cell of its own, measured from its level at the wordline's "
                             "rise; a victim whose other cells are 0-cells droops further by their leakage, which "
                             "the droop bench does not include"}
TEXT = re.compile(r"(\S+) (\S*) ?\((.*?)\) at (.*?)(?:; (\d+) values from (\S+) to (\S+?)(?:,.*)?)?$")


def specs():
    rows = {}
    for path in ("signoff/rom256.limits.toml", "signoff/rom256.toml"):
        with open(ROOT / path, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


STRETCH = re.compile(r"stretch row (\S+), (met|missed)[^:]*: (\S+) (\S*) ?\((.*?)\) at (.*)$")


def rows(report):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    stretch = {match.group(1): match for match in map(STRETCH.match, report["checks"]["spec"].get("notes", [])) if match}
    for name, spec in specs().items():
        bench = spec["figure"].split(".")[0]
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        netlist = "extracted rom_core" if bench in MACRO else KIND.get(bench, "schematic")
        item = items.get(name)
        if item is None:
            if name not in stretch:
                raise SystemExit(f"error: row {name} is not in the report")
            match = stretch[name]
            yield [name, limit(spec), f"{match.group(3)}{unit}", match.group(6), bench, netlist,
                   f"{match.group(2)} (stretch row, gates nothing)"]
            continue
        text = item["text"]
        if text.startswith("there is no"):
            yield [name, limit(spec), "not measured", "", bench, "", "not built (signoff/pending)"]
            continue
        match = TEXT.match(text)
        if not match:
            raise SystemExit(f"error: row {name}: cannot read '{text}'")
        worst, where = match.group(1), match.group(4)
        count = int(match.group(5) or 1)
        same = count > 1 and float(match.group(6)) == float(match.group(7))
        result = f"{worst}{unit}" if count == 1 or same else f"{match.group(6)} to {match.group(7)}{unit}"
        if count == 5 or (bench == "drift" and count == 10):
            where = "all five corners" if same else f"all five corners, worst {where}"
        elif count == 20:
            where = "tt, 20 mismatch samples"
        elif "3sigma" in where:
            where = f"{where.split(',')[0]}, 3 sigma of 20 mismatch samples"
        status = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
        if spec.get("stretch"):
            status += " (stretch row, gates nothing)"
        if name in CONDITION:
            where = f"{where}; {CONDITION[name]}"
        yield [name, limit(spec), result, where, bench, netlist, status]


# The DVG paper's Table II, CNV-FE and DVG2-FE at VREF = 1.45 V. Its CP9 row is not legible in
# the copy we hold, and Section IV-A says that DVG2-FE passed all ten patterns.
PAPER = {"CP0": ("pass", "pass"), "CP1": ("fail", "pass"), "CP2": ("pass", "pass"), "CP3": ("pass", "pass"),
         "CP4": ("fail", "pass"), "CP5": ("pass", "pass"), "CP6": ("pass", "pass"), "CP7": ("fail", "pass"),
         "CP8": ("fail", "pass"), "CP9": ("not legible", "pass")}
PATTERN_LINE = re.compile(r"^(CP\d)\s+(\d+)\s+(\d+)\s+(\d+)\s+(\S+)\s+(\d+)\s+(\S+)\s*$")


def patterns(run):
    """Worst read-1 margin and wrong words of each pattern over the corners of the model bench."""
    found = {}
    logs = sorted(Path(run, "spec", "model").glob("*/command.log"))
    if not logs:
        raise SystemExit(f"error: no model bench logs under {run}/spec/model")
    for log in logs:
        corner = log.parent.name
        lines = [match for match in map(PATTERN_LINE.match, log.read_text().splitlines()) if match]
        if len(lines) != len(PAPER):
            raise SystemExit(f"error: {log}: {len(lines)} pattern lines, {len(PAPER)} expected")
        for match in lines:
            name = match.group(1)
            entry = found.setdefault(name, {"zeros": (match.group(2), match.group(3)), "dvg2": [], "conventional": []})
            entry["dvg2"].append((float(match.group(5)), int(match.group(4)), corner))
            entry["conventional"].append((float(match.group(7)), int(match.group(6)), corner))
    header = ["Pattern", "Aggressor and victim 0-cells", "Paper, conventional", "Paper, DVG2",
              "Model, conventional: worst read-1, wrong words", "Model, DVG2: worst read-1, wrong words"]
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - " + "\n     - ".join(header))
    for name, entry in found.items():
        cells = [name, " and ".join(entry["zeros"]), *PAPER[name]]
        for scheme in ("conventional", "dvg2"):
            worst = min(entry[scheme])
            wrong = sum(count for _, count, _ in entry[scheme])
            cells.append(f"{worst[0]:.1f} mV at {worst[2]}, {wrong}")
        print("   * - " + "\n     - ".join(cells))
    return 0


def main(argv):
    if len(argv) == 3 and argv[1] == "--patterns":
        return patterns(argv[2])
    if len(argv) not in (2, 3) or (len(argv) == 3 and argv[2] != "--rst"):
        print(__doc__, file=sys.stderr)
        return 2
    report = json.loads(Path(argv[1]).read_text())
    header = ["Row", "Limit", "Result", "Where", "Bench", "Netlist or model", "Status"]
    table = list(rows(report))
    if len(argv) == 3:
        print(".. list-table::\n   :header-rows: 1\n")
        for line in [header] + table:
            print("   * - " + "\n     - ".join(cell or " " for cell in line))
    else:
        print("| " + " | ".join(header) + " |")
        print("|" + "---|" * len(header))
        for line in table:
            print("| " + " | ".join(line) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
