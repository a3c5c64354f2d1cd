"""rom_wires from the drawn edge row: python3 -m rom256.wires EXTRACTED OUTPUT --gds GDS [--itf ITF].

The edge row rom_edge is drawn one row pitch tall with the bitlines and shields as they run over
every array row, so each of its wire capacitances, times the 128 rows, is the array's wire load.
Magic couples only facing edges, so the second neighbours come from a field solve of the same row.
"""

import argparse
import re
import sys
from pathlib import Path

from rom256 import fieldsolve

ROWS = 128
BITLINES = [f"BL{column}" for column in range(16)] + ["BLR"]
WORDLINES = [f"WL{row}" for row in range(16)]
RAILS = ["VDD", "VSS"]
WORDLINE_FF = 5.0
DATA = BITLINES[:16]
SECOND_PAIRS = list(zip(DATA, DATA[2:]))
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class WireError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnua]?)f?", text.lower())
    if not match:
        raise WireError(f"'{text}' is not a capacitance")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def row_capacitances(path):
    """Wire capacitance of one row for each pair of bitlines and rails, in farads."""
    path = Path(path)
    if not path.exists():
        raise WireError(f"{path}: no such file")
    pairs = {}
    found = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            found = fields[1] == "rom_edge"
            continue
        if not found or fields[0][0].upper() != "C":
            continue
        if len(fields) < 4:
            raise WireError(f"{path}:{number}: '{line.strip()}' is not a capacitor line")
        ends = fields[1:3]
        for end in ends:
            if end not in BITLINES + RAILS:
                raise WireError(f"{path}:{number}: capacitor to {end}, which is neither a bitline nor a rail")
        farads = value(fields[3])
        if farads <= 0:
            raise WireError(f"{path}:{number}: capacitance {fields[3]} is not positive")
        if set(ends) <= set(RAILS):
            continue
        key = tuple(sorted(ends, key=(BITLINES + RAILS).index))
        pairs[key] = pairs.get(key, 0.0) + farads
    if not found:
        raise WireError(f"{path}: no subcircuit rom_edge")
    for line in BITLINES:
        if (line, "VSS") not in pairs:
            raise WireError(f"{path}: {line} has no capacitance to VSS")
    for left, right in zip(BITLINES[:15], BITLINES[1:16]):
        if (left, right) not in pairs:
            raise WireError(f"{path}: no coupling between neighbours {left} and {right}")
    return pairs


def summary(pairs):
    """Mean ground, neighbour and second-neighbour capacitance of one row of the data bitlines."""
    data = BITLINES[:16]
    ground = [pairs[(line, "VSS")] for line in data]
    first = [pairs[(a, b)] for a, b in zip(data, data[1:])]
    second = [pairs.get((a, b), 0.0) for a, b in zip(data, data[2:])]
    mean = lambda values: sum(values) / len(values)
    return mean(ground), mean(first), mean(second)


def solved_row(gds, itf=None, step=fieldsolve.STEP):
    stack = fieldsolve.kit_stack(itf)
    return fieldsolve.solve_row(gds, stack, BITLINES, step), step, stack.source


def neighbour_scale(extracted, section):
    """Magic's mean neighbour coupling of the data bitlines over the solver's. The two disagree
    on the absolute figures, so we keep the solver's ratio of second to first neighbour."""
    pairs = list(zip(DATA, DATA[1:]))
    magic = sum(extracted[pair] for pair in pairs)
    solver = sum(section.coupling(*pair) for pair in pairs)
    if solver <= 0:
        raise WireError("the field solve gives no neighbour coupling")
    return magic / solver


def netlist(pairs, source, solved=None, command=""):
    """rom_wires for 128 rows. solved is a field solve of the row and its grid step; its second
    neighbours take the place of the extraction's, which the extractor leaves out."""
    extracted = pairs
    second_source = {}
    if solved is not None:
        section, step, stack = solved
        scale = neighbour_scale(extracted, section)
        pairs = dict(pairs)
        for pair in SECOND_PAIRS:
            pairs[pair] = section.coupling(*pair) * scale
            second_source[pair] = "field solve"
    ground, first, second = summary(pairs)
    lines = [f"* rom_wires: written by `make wires` (python3 -m rom256.wires) from {source}",
             f"* one row: {ground * 1e15:.4f} fF to ground, {first * 1e15:.4f} fF to each neighbour, "
             f"{second * 1e15:.4f} fF to each second neighbour (data bitlines, mean), times {ROWS} rows"]
    if solved is not None:
        solver = fieldsolve.row_figures(section)
        magic = {"Cg": extracted[("BL7", "VSS")], "Cc": extracted[("BL7", "BL8")], "Cc2": extracted.get(("BL7", "BL9"), 0.0)}
        lines += ["* ground and neighbours: Magic's extraction of rom_edge (signoff extract signoff/rom_core.toml rom_edge)",
                  f"* second neighbours: 2-D field solve of rom_edge ({command}), a 2.5-D sum of {section.bands} "
                  f"bands along the row ({section.solved} distinct sections), grid step {step:g} um, stack {stack}, "
                  f"times {scale:.3f} (Magic's neighbour coupling over the solver's, so Cc2/Cc is the solver's)",
                  "* one row of BL7, field solve: " + ", ".join(f"{name} {value * 1e15:.4f} fF" for name, value in solver.items()),
                  "* one row of BL7, Magic: " + ", ".join(f"{name} {value * 1e15:.4f} fF" for name, value in magic.items())]
    lines.append(".subckt rom_wires " + " ".join(BITLINES + WORDLINES + RAILS))
    lines += ["", "* bitlines to ground"]
    for line in BITLINES:
        lines.append(f"XG{line} {line} VSS cparasitic c={pairs[(line, 'VSS')] * ROWS * 1e15:.4f}f")
    lines += ["", "* bitline couplings and shields"]
    order = BITLINES + RAILS
    for (a, b), farads in sorted(pairs.items(), key=lambda item: [order.index(name) for name in item[0]]):
        if b != "VSS" and (a, b) not in second_source:
            lines.append(f"XC{a}_{b} {a} {b} cparasitic c={farads * ROWS * 1e15:.4f}f")
    if second_source:
        lines += ["", "* second neighbours, field solve"]
        for a, b in SECOND_PAIRS:
            lines.append(f"XC{a}_{b} {a} {b} cparasitic c={pairs[(a, b)] * ROWS * 1e15:.4f}f")
    lines += ["",
              "* wordlines, not drawn: 27.3 um across 21 tracks of 1.3 um, poly strapped in Metal2"]
    for number, line in enumerate(WORDLINES):
        lines.append(f"XW{number} {line} VSS cparasitic c={WORDLINE_FF:g}f")
    lines.append(".ends rom_wires")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rom256.wires", description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="the extracted netlist of rom_edge")
    parser.add_argument("output", help="the rom_wires netlist to write")
    parser.add_argument("--gds", help="GDS of the drawn edge row, for the second-neighbour solve")
    parser.add_argument("--itf", help="ITF layer stack (default: the kit's typical one under $PDK_ROOT)")
    arguments = parser.parse_args(argv)
    try:
        pairs = row_capacitances(arguments.extracted)
        if arguments.gds is None:
            raise WireError("no GDS of rom_edge given, so the second neighbours cannot be solved")
        command = f"python3 -m rom256.fieldsolve {arguments.gds}" + (f" --itf {arguments.itf}" if arguments.itf else "")
        text = netlist(pairs, "the drawn edge row rom_edge", solved_row(arguments.gds, arguments.itf), command)
    except (WireError, fieldsolve.SolveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
