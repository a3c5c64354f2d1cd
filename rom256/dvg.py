"""Command bench of DVG2 against a conventional ROM on transistors, one image and one scheme a run:
python3 -m rom256.dvg dvg2|conventional IMAGE."""

import os
import re
import sys
from pathlib import Path

from . import cpu
from .build import CASES, schedule_for
from .generate import array_netlist, top_netlist
from .image import read_image
from .measure import MeasureError, line_droop, read_errors, sense_time, word_read
from .schedule import stimulus
from .simulate import ROOT, SimulationError, run_ngspice
from .waves import WaveError, read_wrdata

IMAGES = ["xt_a", "xt_b", "droop", "margin"]
SCHEMES = ["dvg2", "conventional"]
CONVENTIONAL = "rom_ctrl_conventional"

# victim bitline of each crosstalk pattern, on the pattern's read in patterns.crosstalk_images
VICTIMS = {"CP0": 15, "CP1": 2, "CP2": 6, "CP3": 10, "CP4": 2, "CP5": 6, "CP6": 10, "CP7": 3, "CP8": 7, "CP9": 11}

SAVED = ["v(clk)", "v(rst_n)", "v(ready)", "v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)", "v(xrom.sae)",
         "v(xrom.xcore.saed)", "v(xrom.dl0)", "v(xrom.dl1)", "v(xrom.dl2)", "v(xrom.dl3)", "v(xrom.ref0)",
         "v(xrom.ref1)", "v(xrom.ref2)", "v(xrom.ref3)"]
MINUTES = 40


class SchemeError(ValueError):
    pass


def conventional_control(text):
    """rom_ctrl with the column inputs of its two parity clamp NANDs tied high, so every read releases
    both parities, under its own cell name."""
    text, found = re.subn(r"(?m)^(xpre_e\s+\S+\s+CLK\s+)col0_b(\s)", r"\1high\2", text)
    text, also = re.subn(r"(?m)^(xpre_o\s+\S+\s+CLK\s+)col0(\s)", r"\1high\2", text)
    text, named = re.subn(r"(?m)^(\.subckt\s+)rom_ctrl(\s)", rf"\g<1>{CONVENTIONAL}\2", text)
    text, ended = re.subn(r"(?m)^(\.ends\s+)rom_ctrl\s*$", rf"\g<1>{CONVENTIONAL}", text)
    if (found, also, named, ended) != (1, 1, 1, 1):
        raise SchemeError("rom_ctrl no longer holds exactly one xpre_e NAND on CLK and col0_b, one xpre_o NAND on "
                          "CLK and col0, one .subckt rom_ctrl and one .ends rom_ctrl")
    if not re.search(r"(?m)^x\S+\s+high\s+VDD\s+VSS\s+sg13g2_tiehi", text):
        raise SchemeError("rom_ctrl has no tie-high net called high")
    return f"* {CONVENTIONAL}: sp/rom_ctrl.sp with both parity clamps released on every read, written by rom256.dvg\n" + text


def conventional_top(text):
    text, found = re.subn(r"(?m)^(XCTRL\s.*\s)rom_ctrl$", rf"\g<1>{CONVENTIONAL}", text)
    if found != 1:
        raise SchemeError("the top netlist has no single XCTRL instance of rom_ctrl")
    return text


def macro_deck(folder, title, header, words, source, schedule, saved, top=None, extra=()):
    """The deck of one macro run in its own folder: array, top (the product's unless given), stimulus,
    and extra files to include ahead of them."""
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "rom_cal.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "rom_cal.vvp")
    (folder / "rom_array.sp").write_text(array_netlist(words, source))
    (folder / "rom256.sp").write_text(top or top_netlist(source, "./rom_cal.vvp"))
    (folder / "stimulus.sp").write_text(stimulus(schedule, folder))
    includes = [f".include {name}" for name in [*extra, "rom_array.sp", "rom256.sp", "stimulus.sp"]]
    stop = (schedule.cycles + 0.5) * schedule.period_ns
    lines = [title, *header, *includes,
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(saved),
             f"tran 0.1n {stop:g}n",
             "wrdata waves.txt " + " ".join(saved),
             ".endc", ".end"]
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def write_run(folder, image, scheme, header):
    words = read_image(CASES / f"{image}.hex")
    schedule = schedule_for(image, str(CASES / f"{image}.hex"), words)
    top, extra = None, []
    if scheme == "conventional":
        folder.mkdir(parents=True, exist_ok=True)
        top = conventional_top(top_netlist(f"{image}.hex", "./rom_cal.vvp"))
        (folder / f"{CONVENTIONAL}.sp").write_text(conventional_control((ROOT / "sp" / "rom_ctrl.sp").read_text()))
        extra = [f"{CONVENTIONAL}.sp"]
    saved = list(SAVED)
    if "victim" in schedule.notes:
        saved += [f"v(xrom.bl{schedule.notes['victim']})", f"v(xrom.wl{schedule.notes['row']})"]
    deck = macro_deck(folder, f"ROM256 {image} read as {scheme}", header, words, f"{image}.hex", schedule, saved, top, extra)
    return deck, schedule


def differences(waves, schedule, cycle, vdd):
    """Data line less reference line of every bit at sense enable, in mV."""
    when = sense_time(waves, schedule, cycle, vdd)
    return [(waves.at(f"xrom.dl{bit}", when) - waves.at(f"xrom.ref{bit}", when)) * 1e3 for bit in range(4)]


def read_figures(waves, schedule, vdd):
    """Wrong words over the compared reads, the worst read-1 and read-0 over the timed reads (None
    where no timed word holds that value), the victim read-1 of each crosstalk pattern with its
    read's word right or wrong, and the droop victim's figures where the image has one."""
    found = {}
    found["errors"], found["reads"] = read_errors(waves, schedule, vdd)
    ones, zeros, by_cycle = [], [], {}
    for cycle in schedule.timed:
        word, seen = schedule.expected(cycle), differences(waves, schedule, cycle, vdd)
        by_cycle[cycle] = seen
        ones += [seen[bit] for bit in range(4) if word >> bit & 1]
        zeros += [-seen[bit] for bit in range(4) if not word >> bit & 1]
    found["read1_mv"] = min(ones) if ones else None
    found["read0_mv"] = min(zeros) if zeros else None

    for names, cycle in schedule.notes.get("patterns", {}).items():
        for name in names.split(","):
            bitline = VICTIMS[name]
            bit, select = bitline // 4, bitline % 4
            if schedule.addresses[cycle] % 4 != select or not schedule.expected(cycle) >> bit & 1:
                raise MeasureError(f"cycle {cycle}: {name}'s victim bitline {bitline} is not a read 1 there")
            seen = by_cycle.get(cycle) or differences(waves, schedule, cycle, vdd)
            found[f"{name.lower()}_read1_mv"] = seen[bit]
            found[f"{name.lower()}_wrong"] = int(word_read(waves, schedule, cycle, vdd) != schedule.expected(cycle))

    if "victim" in schedule.notes:
        found["victim_droop_mv"], _, found["release_step_mv"] = line_droop(
            waves, schedule, vdd, f"xrom.bl{schedule.notes['victim']}", schedule.notes["row"])
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in SCHEMES or argv[1] not in IMAGES:
        print(f"usage: python3 -m rom256.dvg {'|'.join(SCHEMES)} {'|'.join(IMAGES)}", file=sys.stderr)
        return 2
    scheme, image = argv
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) / f"{image}_{scheme}"
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
        deck, schedule = write_run(folder, image, scheme, header)
        _, seconds = run_ngspice(deck, MINUTES)
        found = read_figures(read_wrdata(folder / "waves.txt"), schedule, vdd)
    except (KeyError, SchemeError, SimulationError, MeasureError, WaveError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{image} as {scheme} at {os.environ.get('SIGNOFF_CORNER', 'its corner')}, {seconds:.1f} s of CPU")
    for name, value in found.items():
        if value is None:
            print(f"{name}: none, no timed word holds that value")
        else:
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu.report()
    sys.exit(status)
