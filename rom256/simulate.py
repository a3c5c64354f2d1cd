"""ngspice runs of the macro outside a plain deck: the crosstalk command bench (one ngspice process
for each image, since one process can hold only one Icarus engine) and the read demonstration."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cpu
from .measure import MeasureError, calibration_cycles, figures, read_errors, word_read
from .schedule import load
from .waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SAVED = ["v(clk)", "v(rst_n)", "v(ready)", "v(range)", "v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)",
         "v(xrom.sae)", "v(xrom.xcore.saed)"]
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                     r"could not find|unable to open|too (few|many) parameters", re.I | re.M)


# Each crosstalk image's ngspice process may take as long as signoff gives the whole xt64 bench
# (minutes = 80 in signoff/rom256.toml), so a crowded CI machine meets signoff's own limit first.
MINUTES = 80


class SimulationError(RuntimeError):
    pass


def macro_deck(bench, folder, header, stop_ns):
    """The deck of one macro bench, with the logic's compiled model linked into the run folder,
    because ngspice lowers the case of sim_args paths."""
    link = folder / "rom_cal.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "rom_cal.vvp")
    top = (ROOT / "build" / bench / "rom256.sp").read_text().replace("$ROOT/build/rom_cal.vvp", "./rom_cal.vvp")
    (folder / "rom256.sp").write_text(top)
    lines = [f"ROM256 {bench}", *header,
             f".include {ROOT}/build/{bench}/rom_array.sp",
             ".include rom256.sp",
             f".include {ROOT}/build/{bench}/stimulus.sp",
             ".options method=gear reltol=1e-3 xtrtol=7 klu",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(SAVED),
             f"tran 0.1n {stop_ns:g}n",
             "wrdata waves.txt " + " ".join(SAVED),
             ".endc", ".end"]
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(deck, minutes):
    """Run one deck in its folder; its log text and the CPU seconds of the ngspice process."""
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT)
        deadline = time.monotonic() + minutes * 60
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                process.wait()
                raise SimulationError(f"{deck}: ngspice ran past {minutes} minutes")
            time.sleep(0.2)
    code = process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    with open(log, "a") as stream:
        print(f"{cpu.STAMP}: {seconds:.2f} s", file=stream)
    text = log.read_text(errors="replace")
    if code or (found := FAILURE.search(text)):
        reason = f"exit code {code}" if code else found.group(0).strip()
        raise SimulationError(f"{deck}: ngspice failed ({reason}); see {log}")
    return text, seconds


def run_bench(bench, folder, header, minutes):
    schedule = load(ROOT / "build" / bench / "schedule.json")
    folder.mkdir(parents=True, exist_ok=True)
    deck = macro_deck(bench, folder, header, (schedule.cycles + 0.5) * schedule.period_ns)
    run_ngspice(deck, minutes)
    return schedule, read_wrdata(folder / "waves.txt")


def crosstalk(argv=None):
    """Command bench xt64: the two crosstalk images, each calibrated and read in its own process.
    The two processes run side by side, because the slowest corner's pair sets the CI time."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
        with ThreadPoolExecutor(2) as pool:
            runs = {bench: pool.submit(run_bench, bench, folder / bench, header, MINUTES) for bench in ("xt_a", "xt_b")}
        errors = reads = 0
        worst = 0.0
        for bench, run in runs.items():
            schedule, waves = run.result()
            found = figures(bench, waves, schedule, vdd)
            print(f"{bench}: " + ", ".join(f"{name} {value:.4g}" for name, value in found.items()))
            errors += found["errors"]
            reads += found["reads"]
            worst = max(worst, found["clock_to_data_ns"])
    except (KeyError, SimulationError, MeasureError, WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"reads = {reads}")
    print(f"clock_to_data_ns = {worst:.4g}")
    return 0


def typical_header():
    models = KIT / "libs.tech" / "ngspice" / "models"
    cells = sorted(str(path) for path in (ROOT / "sp").glob("rom_*.sp"))
    return [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerCAP.lib cap_typ",
            f".lib {models}/cornerRES.lib res_typ", ".param vdd=1.2", ".temp 27",
            f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
            *(f".include {path}" for path in cells)]


def read_demo(argv=None):
    """The main job: calibrate and read the function image on transistors at tt, word by word."""
    folder = ROOT / "build" / "read"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    try:
        if "--again" not in sys.argv:
            schedule, waves = run_bench("function", folder, typical_header(), minutes=60)
        else:
            schedule, waves = load(ROOT / "build" / "function" / "schedule.json"), read_wrdata(folder / "waves.txt")
        cycles = calibration_cycles(waves, schedule, 1.2)
        errors, reads = read_errors(waves, schedule, 1.2)
        print(f"{schedule.image} on transistors at tt (1.2 V, 27 C), schematic netlist")
        print("address  stored  read")
        for cycle in schedule.reads:
            stored, read = schedule.expected(cycle), word_read(waves, schedule, cycle, 1.2)
            print(f"{schedule.addresses[cycle]:7d}  {stored:6X}  {read:4X}" + ("" if stored == read else "  wrong"))
    except (SimulationError, MeasureError, WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"calibration cycles = {cycles}")
    print(f"errors = {errors}")
    print(f"reads = {reads}")
    return 0 if errors == 0 else 1


if __name__ == "__main__":
    status = {"xt64": crosstalk, "read": read_demo}[sys.argv[1]]()
    cpu.report()
    sys.exit(status)
