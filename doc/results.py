"""Results table of a signoff run, for the README (markdown) and the datasheet (rst).

    python3 doc/results.py build/signoff/rom256/report.json [--rst]
"""

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MACRO = {"function", "xt64", "droop", "margin", "calibration", "power", "drift", "reset_read"}
KIND = {"model": "model (block runs at the corner), against one macro read on the extracted rom_core",
        "logic": "RTL in Icarus, on the model's swing tables", "flow": "stock OpenROAD flow, routed rom_cal",
        "ctrl": "schematic, extracted rom_core as load"}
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


def rows(report):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    for name, spec in specs().items():
        bench = spec["figure"].split(".")[0]
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        netlist = "extracted rom_core" if bench in MACRO else KIND.get(bench, "schematic")
        item = items.get(name)
        if item is None:
            if not spec.get("stretch"):
                raise SystemExit(f"error: row {name} is not in the report")
            yield [name, limit(spec), "not judged", "tt, 0.95 V", bench, netlist, "stretch row, gates nothing"]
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
            where = "tt, 3 sigma of 20 mismatch samples"
        status = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
        if spec.get("stretch"):
            status += " (stretch row, gates nothing)"
        yield [name, limit(spec), result, where, bench, netlist, status]


def main(argv):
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
