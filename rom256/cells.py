"""rom_cal's routed netlist from the stock flow as a SPICE subcircuit of kit cells, with each net's
wire capacitance from the flow's SPEF: python3 -m rom256.cells VERILOG SPEF OUTPUT."""

import argparse
import os
import re
import sys
from pathlib import Path

SUBCKT = "rom_cal_cells"
PORTS = ["CLK", "RST_N", "CAL_CMP", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "READY", "RANGE"]
SUPPLIES = ["VDD", "VSS"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The flow leaves fillers in the final Verilog on some platforms. They hold no device.
FILLERS = re.compile(r"^sg13g2_fill_\d+$")


class CellsError(ValueError):
    pass


def plain(name):
    """A Verilog or SPEF name without its escapes: \\code[0] and code\\[0\\] are both code[0]."""
    return name.replace("\\", "").strip()


def spice_name(name):
    """A net name that SPICE reads as one token, TRIM[3] becoming TRIM3 for the ports."""
    name = plain(name)
    found = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if found and found.group(1) + found.group(2) in PORTS:
        return found.group(1) + found.group(2)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_orders(text):
    """Each kit cell's ports in its SPICE order, and whether its body holds a device."""
    orders, devices, current = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            orders[current], devices[current] = [word for word in words[2:] if "=" not in word], 0
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].upper() in "MXDRC":
            devices[current] += 1
    return orders, devices


def read_verilog(text):
    """Module name, port names (bus bits as NAME[k]) and instances (cell, name, {pin: net})."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    module = re.search(r"\bmodule\s+(\w+)\s*\(", text)
    if not module:
        raise CellsError("no module in the netlist")
    body = text[module.end():text.index("endmodule")] if "endmodule" in text else None
    if body is None:
        raise CellsError("no endmodule in the netlist")
    ports, instances = [], []
    for statement in body.split(";")[1:]:
        statement = statement.strip()
        if not statement:
            continue
        words = statement.split()
        if words[0] in ("input", "output", "inout"):
            bus = re.fullmatch(r"(input|output|inout)\s+\[(\d+):(\d+)\]\s+(\w+)", " ".join(words))
            if bus:
                high, low = sorted((int(bus.group(2)), int(bus.group(3))), reverse=True)
                ports += [f"{bus.group(4)}[{bit}]" for bit in range(low, high + 1)]
            else:
                ports += [word.strip(",") for word in words[1:]]
            continue
        if words[0] in ("wire", "supply0", "supply1"):
            continue
        if words[0] == "assign":
            raise CellsError(f"assign in the routed netlist is not a cell: {statement}")
        found = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, flags=re.S)
        if not found:
            raise CellsError(f"cannot read the statement '{statement[:60]}'")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", found.group(3)):
            if re.fullmatch(r"\d*'[bBhHdD]\w+", net.strip()):
                raise CellsError(f"{plain(found.group(2))}: pin {pin} is tied to a constant, not a tie cell")
            pins[pin] = plain(net) if net.strip() else None
        instances.append((found.group(1), plain(found.group(2)), pins))
    return module.group(1), ports, instances


def read_spef(text):
    """Each net's total wire capacitance in farads, by its plain name."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    if not unit:
        raise CellsError("no *C_UNIT in the SPEF")
    scale = float(unit.group(1)) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[unit.group(2).upper()]
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*NAME_MAP")[-1], re.M))
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(key[1:], key) if key.startswith("*") else key
        caps[plain(name)] = float(value) * scale
    if not caps:
        raise CellsError("no *D_NET in the SPEF")
    return caps


def netlist(verilog, kit, spef=None, source="the routed rom_cal"):
    module, ports, instances = read_verilog(verilog)
    orders, devices = port_orders(kit)
    names = {spice_name(port): port for port in ports}
    if sorted(names) != sorted(PORTS):
        raise CellsError(f"module {module} has ports {', '.join(ports)}, not those of rom_cal")
    lines = [f"* {SUBCKT}: module {module} from {source}, written by rom256.cells",
             f".subckt {SUBCKT} {' '.join(PORTS + SUPPLIES)}", "", "* cells"]
    nets, used, kept = {}, set(), 0
    for cell, name, pins in instances:
        if cell not in orders:
            raise CellsError(f"{name}: no kit cell {cell}")
        if FILLERS.match(cell) and not devices[cell]:
            continue
        unknown = set(pins) - set(orders[cell])
        if unknown:
            raise CellsError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        terminals = []
        for pin in orders[cell]:
            net = pins.get(pin)
            if pin in SUPPLIES and net is None:
                net = pin
            elif net is None:
                # An unconnected output gets a net of its own. An unconnected input would float.
                if pin in ("Q", "Q_N", "X", "Y", "L_HI", "L_LO"):
                    net = f"open_{name}_{pin}"
                else:
                    raise CellsError(f"{name}: input {pin} of {cell} is not connected")
            spice = spice_name(net)
            if nets.setdefault(spice, net) != net:
                raise CellsError(f"nets {nets[spice]} and {net} both become {spice}")
            terminals.append(spice)
            used.add(plain(net))
        lines.append(f"X{spice_name(name)} {' '.join(terminals)} {cell}")
        kept += 1
    if not kept:
        raise CellsError(f"module {module} holds no cell")
    if spef is not None:
        caps = read_spef(spef)
        missing = sorted(net for net in used if net not in caps and net not in SUPPLIES and not net.startswith("open_"))
        if missing:
            raise CellsError(f"no SPEF net for {', '.join(missing[:5])}")
        lines += ["", "* wire capacitance of each net, the SPEF's total"]
        for net in sorted(used - set(SUPPLIES)):
            if net in caps and caps[net] > 0:
                lines.append(f"XW{spice_name(net)} {spice_name(net)} VSS cparasitic c={caps[net] * 1e15:.4g}f")
    lines.append(f".ends {SUBCKT}")
    return "\n".join(lines) + "\n", kept


def cell_types(text):
    """The kit cells that a written subcircuit instantiates."""
    return sorted({line.split()[-1] for line in text.splitlines() if line.startswith("X") and "cparasitic" not in line})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rom256.cells", description=__doc__)
    parser.add_argument("verilog", help="the flow's final netlist, 6_final.v")
    parser.add_argument("spef", help="the flow's final parasitics, 6_final.spef")
    parser.add_argument("output", help="the SPICE subcircuit to write")
    arguments = parser.parse_args(argv)
    try:
        text, kept = netlist(Path(arguments.verilog).read_text(), KIT_CELLS.read_text(), Path(arguments.spef).read_text(),
                             source=arguments.verilog)
    except (CellsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"{arguments.output}: {kept} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
