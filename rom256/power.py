"""Command bench power: the macro's supply current, whole and by block, with rom_cal on its routed cells."""

import os
import re
import sys
from pathlib import Path

from . import cpu
from .cells import cell_types
from .generate import BLOCKS, CORE_BLOCKS, supply_net
from .measure import MeasureError, calibration_cycles, mean_current, read_errors, supply_current, trim_code
from .schedule import load
from .simulate import SimulationError, run_ngspice
from .waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "build" / "cal" / "rom_cal_cells.sp"
CORE = "rom_core"
SPLIT = "rom_core_by_block"
SUPPLIES = ("VDD", "VSS")

# rom_core's nets by block: instance prefixes of the schematic's hierarchy, then its own nets
PREFIXES = {"array": ("xpre", "xedge"),
            "sense": ("xmux", "xref", "xpassr", "xsa", "xtie", "xcv"),
            "output": ("xout", "xcmp")}
NETS = {"array": r"bl\d+|blr|pre_[eor](_n)?",
        "sense": r"dl\d|dlr|ref\d|refc|vref|vcal|y\d|yb\d|ys|ysb|pcd_n|sae|saed|saer|ready|cal_en|qb?\d|qb?r",
        "output": r"dout\d|cal_cmp"}
SAVED = ["v(clk)", "v(rst_n)", "v(ready)", "v(range)", "v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)",
         "v(xrom.trim0)", "v(xrom.trim1)", "v(xrom.trim2)", "v(xrom.trim3)", "v(xrom.trim4)", "v(xrom.sae)", "i(vddm)"]
SAVED += [f"i(vblock_{block})" for block in BLOCKS]


class PowerError(ValueError):
    pass


def net_block(net):
    """The block of one rom_core net, or None for a net that no rule names. An inner net of an
    instance is named after it, as xsa0_latchp for XSA0's latchp."""
    net = net.lower()
    for block, prefixes in PREFIXES.items():
        if "_" in net and net.startswith(prefixes):
            return block
    for block, pattern in NETS.items():
        if re.fullmatch(pattern, net):
            return block
    return None


def terminals(words):
    """The nodes of one element line: a subcircuit call's words up to its model, or a two-terminal
    element's two nodes."""
    kind = words[0][0].upper()
    if kind == "X":
        end = next((n for n, word in enumerate(words) if "=" in word), len(words))
        return words[1:end - 1]
    if kind in "CRDL":
        return words[1:3]
    if kind == "M":
        return words[1:5]
    raise PowerError(f"cannot read the element '{' '.join(words[:4])}'")


def element_block(words):
    """The block of an element that touches VDD: the block of a net with an instance prefix first, then
    that of a MOS gate, then that of any other net."""
    nodes = terminals(words)
    others = [node for node in nodes if node.upper() not in SUPPLIES]
    hierarchical = [node for node in others if "_" in node and net_block(node) and node.lower().startswith("x")]
    if hierarchical:
        return net_block(hierarchical[0])
    if words[0][0].upper() in "XM" and len(nodes) == 4 and nodes[1].upper() not in SUPPLIES and net_block(nodes[1]):
        return net_block(nodes[1])
    for node in others:
        if net_block(node):
            return net_block(node)
    return None


def subckt_lines(text, name):
    """The lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not inside:
            inside = len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name
            if inside:
                lines.append(line)
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
        if words and words[0].lower() == ".ends":
            return lines
    raise PowerError(f"no subcircuit {name} in the netlist" if not lines else f"subcircuit {name} has no .ends")


# Supply split
# Every block of the top has its own supply port and its own ideal source at VDD. rom_core is
# simulated as extracted, flat with one VDD, so we split it here rather than draw a supply pin for
# each block: the drawn core keeps its one VDD and the split needs no layout. Each device and
# capacitor that touches VDD moves onto the supply of the block that its other nets name, and one
# that no rule places stays on VDD, whose source VDDM then feeds it alone, so it shows up as the
# difference between the macro's current (all sources) and the blocks' sum. The blocks have
# sources of their own rather than 0 V sources on one VDD, because with those the operating point
# did not converge.

def split_core(text):
    """rom_core of the netlist as rom_core_by_block, its ports followed by one supply port for each of
    CORE_BLOCKS, and the number of elements moved to each block (None: left on VDD)."""
    lines = subckt_lines(text, CORE)
    header = lines[0].split()
    if "VDD" not in header:
        raise PowerError(f"{CORE} has no VDD port")
    out = [" ".join([".subckt", SPLIT] + header[2:] + [supply_net(block) for block in CORE_BLOCKS])]
    counts = {block: 0 for block in CORE_BLOCKS + [None]}
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] in "*." or "VDD" not in terminals(words):
            out.append(line)
            continue
        block = element_block(words)
        counts[block] += 1
        if block is not None:
            nodes = len(terminals(words))
            words = [words[0]] + [supply_net(block) if word == "VDD" else word for word in words[1:nodes + 1]] + words[nodes + 1:]
        out.append(" ".join(words))
    out[-1] = f".ends {SPLIT}"
    return "\n".join(out) + "\n", counts


def block_currents(waves, schedule):
    """Average current of each block over supply_ua's window, in uA, from its own source."""
    return {block: -mean_current(waves, schedule, f"vblock_{block}") for block in BLOCKS}


def power_figures(waves, schedule, vdd):
    found = {"cycles": calibration_cycles(waves, schedule, vdd)}
    blocks = block_currents(waves, schedule)
    found["supply_ua"] = supply_current(waves, schedule) + sum(blocks.values())
    found["errors"], found["reads"] = read_errors(waves, schedule, vdd)
    found["land_code"] = trim_code(waves, schedule.rise_ns(schedule.timed[0]) * 1e-9, vdd)
    found.update({f"{block}_ua": value for block, value in blocks.items()})
    found["block_sum_ua"] = sum(blocks.values())
    found["block_difference_pct"] = difference_pct(found["supply_ua"], blocks)
    return found


def difference_pct(supply, blocks):
    """The macro's current less the blocks' sum, in % of the macro's."""
    if supply <= 0:
        raise MeasureError(f"the macro draws {supply:.3g} uA")
    return (supply - sum(blocks.values())) / supply * 100


def deck(folder, header, netlist, stop_ns):
    lines = ["ROM256 supply current by block", *header,
             f".include {netlist}",
             f".include {CELLS}",
             f".include {ROOT}/build/power/rom_array.sp",
             f".include {ROOT}/build/power/rom256.sp",
             f".include {ROOT}/build/power/stimulus.sp",
             ".options method=gear reltol=1e-3 xtrtol=7 klu",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(SAVED),
             f"tran 0.1n {stop_ns:g}n",
             "wrdata waves.txt " + " ".join(SAVED),
             ".endc", ".end"]
    path = folder / "power.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        cells = CELLS.read_text()
        missing = [cell for cell in cell_types(cells) if not re.search(rf"(?mi)^\.subckt\s+{cell}\s", netlist)]
        if missing:
            raise PowerError(f"the bench's cell list lacks {', '.join(missing)}, used by {CELLS.name}")
        split, counts = split_core(netlist)
        (folder / f"{SPLIT}.sp").write_text(split)
        print("rom_core elements on VDD by block: " + ", ".join(f"{block or 'none'} {count}" for block, count in counts.items()))
        schedule = load(ROOT / "build" / "power" / "schedule.json")
        header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
        path = deck(folder, header, folder / f"{SPLIT}.sp", (schedule.cycles + 0.5) * schedule.period_ns)
        run_ngspice(path, 30)
        found = power_figures(read_wrdata(folder / "waves.txt"), schedule, vdd)
    except (KeyError, PowerError, SimulationError, MeasureError, WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu.report()
    sys.exit(status)
