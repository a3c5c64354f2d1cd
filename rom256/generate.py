"""Array and top netlists of ROM256 for one code image."""

import argparse
import sys
from pathlib import Path

from .image import COLUMNS, ROWS, ImageError, cell_bits, read_image, zeros_per_column

BITLINES = [f"BL{column}" for column in range(COLUMNS)]
WORDLINES = [f"WL{row}" for row in range(ROWS)]
TRIM = [f"TRIM{bit}" for bit in range(5)]
TOP_PORTS = ["CLK", "RST_N", "A0", "A1", "A2", "A3", "A4", "A5", "VREF", "VCAL",
             "DOUT0", "DOUT1", "DOUT2", "DOUT3", "READY", "RANGE", "VDD", "VSS"]
CONTROLS = ["PRE_E_N", "PRE_E", "PRE_O_N", "PRE_O", "PRE_R_N", "PRE_R",
            "Y0", "Y1", "Y2", "Y3", "YB0", "YB1", "YB2", "YB3", "YS", "YSB", "PCD_N"]
SENSE_LINES = ["DL0", "DL1", "DL2", "DL3", "DLR", "REF0", "REF1", "REF2", "REF3", "REFC"]
LOGIC_PORTS = ["CLK", "RST_N", "CAL_CMP"] + TRIM + ["READY", "RANGE"]

# Supply blocks of the power bench. rom_core's share is split over the first three by rom256.power.
BLOCKS = ["array", "sense", "output", "decoder", "pulse", "control", "logic"]
CORE_BLOCKS = BLOCKS[:3]


def array_netlist(words, source):
    bits = cell_bits(words)
    lines = [f"* rom_array for {source}, written by rom256.generate",
             ".subckt rom_array " + " ".join(BITLINES + ["BLR"] + WORDLINES + ["VSS"])]
    for row in range(ROWS):
        lines.append("")
        lines.append(f"* row {row}")
        for column in range(COLUMNS):
            cell = "rom_cell1" if bits[row][column] else "rom_cell0"
            lines.append(f"XR{row}C{column} BL{column} WL{row} VSS {cell}")
        lines.append(f"XR{row}CR BLR WL{row} VSS rom_cell0")
    lines.append("")
    lines.append("* rows 16 to 127")
    for column, zeros in enumerate(zeros_per_column(bits)):
        if zeros:
            lines.append(f"XLOAD{column} BL{column} VSS rom_blload zeros={zeros}")
    lines.append(f"XLOADR BLR VSS rom_blload zeros={ROWS}")
    lines.append(".ends rom_array")
    return "\n".join(lines) + "\n"


def calibration_logic(vvp, supply="VDD"):
    """rom_cal through d_cosim and Icarus, its outputs buffered by kit cells."""
    outputs = TRIM + ["READY", "RANGE"]
    # Icarus fills a vector port MSB first, so TRIM4 leads the output vector.
    order = TRIM[::-1] + ["READY", "RANGE"]
    digital = {name: f"dig_{name.lower()}" for name in outputs}
    analog = {name: f"{name.lower()}_dac" for name in outputs}
    lines = [
        "* calibration logic",
        "ACALIN [CAL_CLK RST_N CAL_CMP] [dig_clk dig_rst_n dig_cmp] rom_cal_in",
        f"ACAL [dig_clk dig_rst_n dig_cmp] [{' '.join(digital[name] for name in order)}] rom_cal_logic",
        f"ACALOUT [{' '.join(digital[name] for name in outputs)}] [{' '.join(analog[name] for name in outputs)}] rom_cal_out",
        ".model rom_cal_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p)",
        f'.model rom_cal_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        ".model rom_cal_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)",
        "",
        "* Every logic output reaches the analog blocks through a kit buffer, so each sees a transistor edge.",
    ]
    for name in outputs:
        lines.append(f"XB{name} {name} {analog[name]} {supply} VSS sg13g2_buf_1")
    return lines


def clock_gate(supply="VDD"):
    """The logic's clock, stopped once READY is out so that its clock tree is quiet in normal reads."""
    return ["* logic clock gate",
            "* The gate's latch is open while CLK is low. READY rises on a fall, so the gate shuts before",
            "* the next rise, and a reset clears READY at once and opens it in the next low phase.",
            f"XCALGN READY_N READY {supply} VSS sg13g2_inv_1",
            f"XCALG CAL_CLK CLK READY_N {supply} VSS sg13g2_lgcp_1",
            ""]


def cell_logic(subckt, supply="VDD"):
    """rom_cal as its routed kit cells, from rom256.cells."""
    ports = ["CAL_CLK"] + LOGIC_PORTS[1:]
    return ["* calibration logic, routed cells", f"XCAL {' '.join(ports)} {supply} VSS {subckt}"]


def held_logic(code):
    """The trim held at one code by kit tie cells, for reads after calibration in a process of its
    own. RANGE follows the code as rom_cal would set it, and READY follows RST_N through a kit buffer,
    so the replica path runs until the bench releases RST_N and stops from then on."""
    if not 0 <= code < 32:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    level = {name: (code >> bit) & 1 for bit, name in enumerate(TRIM)}
    level["RANGE"] = int(code in (0, 31))
    lines = [f"* trim held at code {code}, no calibration logic"]
    for name, high in level.items():
        lines.append(f"XHOLD{name} {name} VDD VSS {'sg13g2_tiehi' if high else 'sg13g2_tielo'}")
    lines.append("XHOLDREADY READY RST_N VDD VSS sg13g2_buf_1")
    return lines


def supply_net(block):
    return f"VDD_{block.upper()}"


def top_netlist(source, vvp, held=None, split=False, cells=None):
    """The macro. With split, each block draws from its own supply port, VDD_ARRAY and so on after
    VSS, and rom_core is rom256.power's copy with its devices on the supplies of their blocks. With
    cells, rom_cal is that routed subcircuit in place of d_cosim."""
    supply = supply_net if split else (lambda block: "VDD")
    ports = TOP_PORTS + ([supply_net(block) for block in BLOCKS] if split else [])
    core = "rom_core_by_block" if split else "rom_core"
    core_supplies = " ".join([supply_net(block) for block in CORE_BLOCKS] if split else [])
    lines = [f"* rom256 for {source}, written by rom256.generate",
             ".subckt rom256 " + " ".join(ports),
             "",
             "* control, decode and timing",
             "XCTRL CLK A0 A1 A2 A3 A4 A5 WLEN SAEP READY SAE READ_EN CLKI RA2 RA3 RA4 RA5 " + " ".join(CONTROLS)
             + f" {supply('control')} VSS rom_ctrl",
             "XDEC RA2 RA3 RA4 RA5 WLEN " + " ".join(WORDLINES) + f" {supply('decoder')} VSS rom_rowdec",
             "XPULSE CLKI " + " ".join(TRIM) + f" WLEN SAEP {supply('pulse')} VSS rom_pulsegen",
             "",
             "* array, its 128-row load and wires",
             "XARRAY " + " ".join(BITLINES + ["BLR"] + WORDLINES) + " VSS rom_array",
             "XWIRES " + " ".join(BITLINES + ["BLR"] + WORDLINES) + f" {supply('array')} VSS rom_wires",
             "",
             "* periphery",
             "XCORE " + " ".join(BITLINES + ["BLR"] + CONTROLS) + " SAE READ_EN VREF VCAL DOUT0 DOUT1 DOUT2 DOUT3 CAL_CMP "
             + " ".join(SENSE_LINES) + f" VDD VSS {core_supplies}".rstrip() + f" {core}",
             ""]
    if held is not None:
        lines += held_logic(held)
    else:
        lines += clock_gate(supply("logic"))
        lines += cell_logic(cells, supply("logic")) if cells else calibration_logic(vvp, supply("logic"))
    lines.append(".ends rom256")
    return "\n".join(lines) + "\n"


def generate(image, folder, vvp="$ROOT/build/rom_cal.vvp", split=False, cells=None):
    words = read_image(image)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rom_array.sp").write_text(array_netlist(words, image))
    (folder / "rom256.sp").write_text(top_netlist(image, vvp, split=split, cells=cells))
    return words


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rom256.generate", description=__doc__)
    parser.add_argument("image", help="code image, tests/cases/NAME.hex")
    parser.add_argument("folder", help="output folder, build/NAME")
    arguments = parser.parse_args(argv)
    try:
        generate(arguments.image, arguments.folder)
    except ImageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
