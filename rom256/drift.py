"""Command bench drift: the trim landed at one supply and temperature extreme, read at the opposite one."""

import hashlib
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cpu, shared
from .generate import array_netlist, top_netlist
from .image import read_image
from .measure import MeasureError, calibrated_read, drift_calibration, drift_read, drift_worst
from .patterns import margin_image
from .schedule import drift_calibration_schedule, drift_read_schedule, single_read_schedule, stimulus
from .simulate import ROOT, SimulationError, run_ngspice
from .waves import WaveError, read_wrdata

IMAGE = ROOT / "tests" / "cases" / "margin.hex"
CONDITIONS = {"low_cold": (1.08, -40), "high_hot": (1.32, 125), "low_hot": (1.08, 125), "high_cold": (1.32, -40)}
CASES = [("low_cold", "high_hot"), ("high_hot", "low_cold"), ("low_hot", "high_cold"), ("high_cold", "low_hot")]
CALIBRATION_SAVED = ["v(clk)", "v(rst_n)", "v(ready)", "v(xrom.trim0)", "v(xrom.trim1)", "v(xrom.trim2)",
                     "v(xrom.trim3)", "v(xrom.trim4)"]
READ_SAVED = ["v(clk)", "v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)", "v(xrom.sae)", "v(xrom.xcore.saed)",
              "v(xrom.dl0)", "v(xrom.dl1)", "v(xrom.dl2)", "v(xrom.dl3)", "v(xrom.ref0)", "v(xrom.ref1)",
              "v(xrom.ref2)", "v(xrom.ref3)", "v(xrom.blr)", "v(xrom.pre_r_n)"]
MINUTES = 60


def label(condition):
    if condition is None:
        return "the corner's own supply and temperature"
    vdd, temp = CONDITIONS[condition]
    return f"{vdd:g} V, {temp:g} C"


def write_deck(folder, title, header, condition, saved, stop_ns):
    """The deck of one run. The supply and temperature follow the header, so they replace the corner's own;
    the models and options stay the corner's. With no condition the header's own hold."""
    levels = []
    if condition is not None:
        vdd, temp = CONDITIONS[condition]
        levels = [f".param vdd={vdd:g}", f".temp {temp:g}"]
    lines = [f"ROM256 drift, {title} at {label(condition)}", *header, *levels,
             ".include rom_array.sp", ".include rom256.sp", ".include stimulus.sp",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(saved),
             f"tran 0.1n {stop_ns:g}n",
             "wrdata waves.txt " + " ".join(saved),
             ".endc", ".end"]
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def calibrate(folder, header, condition, words, array=None):
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "rom_cal.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "rom_cal.vvp")
    schedule = drift_calibration_schedule(str(IMAGE), words)
    (folder / "rom_array.sp").write_text(array or array_netlist(words, IMAGE.name))
    (folder / "rom256.sp").write_text(top_netlist(IMAGE.name, "./rom_cal.vvp"))
    (folder / "stimulus.sp").write_text(stimulus(schedule, folder))
    stop = (schedule.cycles + 0.25) * schedule.period_ns
    _, cpu = run_ngspice(write_deck(folder, "calibration", header, condition, CALIBRATION_SAVED, stop), MINUTES)
    cycles, code = drift_calibration(read_wrdata(folder / "waves.txt"), schedule, CONDITIONS[condition][0])
    return code, cycles, cpu


def read(folder, header, condition, words, code, vdd=None, array=None):
    folder.mkdir(parents=True, exist_ok=True)
    _, (row, select) = margin_image()
    schedule = drift_read_schedule(str(IMAGE), words, row, select)
    (folder / "rom_array.sp").write_text(array or array_netlist(words, IMAGE.name))
    (folder / "rom256.sp").write_text(top_netlist(IMAGE.name, None, held=code))
    (folder / "stimulus.sp").write_text(stimulus(schedule, folder))
    stop = (schedule.cycles + 0.5) * schedule.period_ns
    saved = READ_SAVED + [f"v(xrom.wl{row})"]
    _, cpu = run_ngspice(write_deck(folder, f"read at code {code}", header, condition, saved, stop), MINUTES)
    supply = vdd if condition is None else CONDITIONS[condition][0]
    return drift_read(read_wrdata(folder / "waves.txt"), schedule, supply), cpu


def calibrate_and_read(folder, header, words, vdd):
    """Reset, rom_cal's search through d_cosim and a read of the margin image in one run, at the
    corner's own supply and temperature."""
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "rom_cal.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "rom_cal.vvp")
    _, (row, select) = margin_image()
    schedule = single_read_schedule("calibrated_read", str(IMAGE), words, row, select)
    (folder / "rom_array.sp").write_text(array_netlist(words, IMAGE.name))
    (folder / "rom256.sp").write_text(top_netlist(IMAGE.name, "./rom_cal.vvp"))
    (folder / "stimulus.sp").write_text(stimulus(schedule, folder))
    stop = (schedule.cycles + 0.5) * schedule.period_ns
    saved = list(dict.fromkeys(CALIBRATION_SAVED + READ_SAVED + ["v(xrom.wl0)", f"v(xrom.wl{row})"]))
    _, cpu = run_ngspice(write_deck(folder, "calibration and read", header, None, saved, stop), MINUTES)
    found, trials = calibrated_read(read_wrdata(folder / "waves.txt"), schedule, vdd)
    return found, trials, cpu


# Sources whose text shapes the eight runs, for the key of a shared run.
SOURCES = ["drift.py", "generate.py", "schedule.py", "measure.py", "waves.py"]


def shared_key(header_file, netlist, array):
    """A key for the inputs of the eight runs, or None if one can't be read. The header's comment
    lines, supply and temperature are left out, because every run sets its own supply and
    temperature. ss_cold and ss_hot give the same key when their models, options and netlists are
    equal, as they are with the same process and wcs parasitics."""
    digest = hashlib.sha256()
    try:
        header = Path(header_file).read_text()
        kept = [line for line in header.splitlines() if not re.match(r"\s*(\*|\.temp\b|\.param\s+vdd\s*=)", line, re.I)]
        digest.update("\n".join(kept).encode())
        for path in [Path(netlist), ROOT / "build" / "rom_cal.vvp", IMAGE, *(Path(__file__).parent / name for name in SOURCES)]:
            digest.update(path.read_bytes())
    except OSError:
        return None
    digest.update((array or "").encode())
    digest.update(repr((CONDITIONS, CASES, CALIBRATION_SAVED, READ_SAVED)).encode())
    return digest.hexdigest()[:20]


def run_cases(folder, header, words, array):
    """The four calibrations, then the four reads, two processes at a time as in xt64."""
    with ThreadPoolExecutor(2) as pool:
        landed = {name: pool.submit(calibrate, folder / f"calibrate_{name}", header, name, words, array)
                  for name in dict.fromkeys(start for start, _ in CASES)}
        landed = {name: run.result() for name, run in landed.items()}
        reads = [pool.submit(read, folder / f"read_{end}_from_{start}", header, end, words, landed[start][0], None, array)
                 for start, end in CASES]
        reads = [run.result() for run in reads]
    return landed, reads


def shared_cases(folder, header, words, array, key):
    """The eight runs, shared between the corners of one signoff run whose key is equal. The first
    corner to take the lock beside the run folders runs them and leaves their results there; a later
    one reads them, so its own log holds no ngspice CPU. Without a key each corner runs its own."""
    if key is None:
        return run_cases(folder, header, words, array), None
    place = folder.parent
    with shared.locked(place / f"shared-{key}.lock"):
        record = place / f"shared-{key}.json"
        if record.is_file():
            stored = json.loads(record.read_text())
            landed = {name: tuple(found) for name, found in stored["landed"].items()}
            return (landed, [tuple(found) for found in stored["reads"]]), stored["folder"]
        landed, reads = run_cases(folder, header, words, array)
        record.write_text(json.dumps({"folder": str(folder), "landed": landed, "reads": reads}, indent=1) + "\n")
        return (landed, reads), None


def main(header_file=None, array=None):
    """The four cases, on signoff's header and the image's own array unless given others."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_file = header_file or os.environ["SIGNOFF_HEADER"]
        header = [f".include {header_file}", f".include {os.environ['SIGNOFF_NETLIST']}"]
        words = read_image(IMAGE)
        key = shared_key(header_file, os.environ["SIGNOFF_NETLIST"], array)
        (landed, reads), source = shared_cases(folder, header, words, array, key)
        if source:
            print(f"the eight runs are those of {source}, whose inputs are this corner's (key {key}); "
                  f"their CPU is counted in that run's log")

        cases = []
        for (start, end), (found, cpu) in zip(CASES, reads):
            code, cycles, calibration_cpu = landed[start]
            print(f"{label(start)} to {label(end)}: code {code} after {cycles} cycles, replica swing "
                  f"{found['replica_swing_mv']:.1f} mV ({found['replica_at_sense_mv']:.1f} at sense), read-1 "
                  f"{found['read1_mv']:.1f} mV, read-0 {found['read0_mv']:.1f} mV, errors {found['errors']}; "
                  f"CPU {calibration_cpu:.1f} s calibrating, {cpu:.1f} s reading")
            cases.append(found)
        worst = drift_worst(cases)
    except (KeyError, SimulationError, MeasureError, WaveError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in landed:
        print(f"land_code_{name} = {landed[name][0]}")
    for swing in worst["replica_swing_mv"]:
        print(f"replica_swing_mv = {swing:.6g}")
    for name in ("read1_mv", "read0_mv", "errors"):
        print(f"{name} = {worst[name]:.6g}" if isinstance(worst[name], float) else f"{name} = {worst[name]}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu.report()
    sys.exit(status)
