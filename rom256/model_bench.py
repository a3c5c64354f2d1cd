"""Command bench model: block runs at the corner, the model's calibration and whole-array crosstalk
judgement, and one macro run that calibrates and reads the margin image for comparison."""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cpu
from . import drift
from .characterise import CharacterisationError, characterise, corner_header, corners
from .image import read_image
from .measure import MeasureError
from .model import (PATTERNS, ModelError, Parameters, image_margins, judge_patterns, replica_capacitance,
                    replica_swing, search, swing_table)
from .patterns import margin_image
from .simulate import ROOT, SimulationError
from .waves import WaveError

FAILURES = (KeyError, OSError, ValueError, CharacterisationError, SimulationError, MeasureError, ModelError, WaveError)


# Block runs of one model run side by side, three at a time, with the macro read beside them: four
# ngspice processes, one more than when the macro read followed the block runs. More would crowd
# the other benches' runs in CI, which run side by side with it under their own time limits.
BLOCK_JOBS = 3


def parameters(folder, header_file, netlist, vdd, copies, conventional=True, jobs=3):
    found = characterise(folder, header_file, netlist, vdd, copies=copies, jobs=jobs, conventional=conventional)
    (folder / "parameters.json").write_text(json.dumps(found, indent=1) + "\n")
    return Parameters(**found)


def write_table(path, p):
    lines = ["code,swing_mv,cal_cmp"] + [f"{code},{swing * 1e3:.3f},{compare}" for code, swing, compare in swing_table(p)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_swing_tables(folder):
    """The replica swing against trim code that the model gives at each corner of the limits file, one
    CSV a corner (code, swing_mv, cal_cmp), for the logic bench. The block runs take the nominal sense
    amplifier (one copy), since the table needs only its mean trip point, and leave out the
    conventional release run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = os.environ["SIGNOFF_NETLIST"]

    def one(corner):
        place = folder / corner["name"]
        place.mkdir(parents=True, exist_ok=True)
        header = place / "header.spice"
        header.write_text(corner_header(corner))
        p = parameters(place, header, netlist, corner["vdd"], copies=1, conventional=False)
        return corner["name"], write_table(folder / f"{corner['name']}.csv", p)

    with ThreadPoolExecutor(3) as pool:
        return dict(pool.map(one, corners()))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header_file, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        words = read_image(drift.IMAGE)
        header = [f".include {header_file}", f".include {netlist}"]
        # The macro read needs nothing from the block runs, so it runs beside them. A model run's wall
        # time is then the longer of the two, not their sum; it sets the length of the planted faults'
        # stage in CI, where signoff shares the cores among the three faults, two each of eight.
        with ThreadPoolExecutor(1) as pool:
            macro = pool.submit(drift.calibrate_and_read, folder / "macro_read", header, words, vdd)
            p = parameters(folder / "blocks", header_file, netlist, vdd, copies=10, jobs=BLOCK_JOBS)
            found, trials, macro_cpu = macro.result()

        # calibration the model predicts, each scheme with its own release run
        code = search(p)
        conventional_code = search(p, "conventional")
        write_table(folder / "swing.csv", p)

        # whole array, DVG2 and conventional
        dvg2 = judge_patterns(p, code, "dvg2")
        conventional = judge_patterns(p, conventional_code, "conventional")

        # margin image: model at its code, transistors after their own search
        _, (row, select) = margin_image()
        model_one, model_zero, model_wrong = image_margins(p, words, row, select, code)
        block_cpu = ", ".join(f"{path.parent.name} {cpu.log_seconds(path):.1f} s" for path in sorted((folder / "blocks").glob("*/run.log")))
    except FAILURES as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    swing, transistor_swing = replica_swing(p, code) * 1e3, found["replica_swing_mv"]
    print(f"model at {os.environ.get('SIGNOFF_CORNER', 'this corner')}: cell {p.cell_on_a * 1e6:.2f} uA on, "
          f"{p.cell_off_a * 1e12:.3g} pA off, clamp {p.clamp_ohm:.0f} ohm, replica line {replica_capacitance(p)[0] * 1e15:.1f} fF "
          f"({p.read_load_f * 1e15:.1f} fF of it the read's load on DLR), sense trip {p.trip_mean_v * 1e3:.2f} mV mean "
          f"({p.trip_after0_v * 1e3:.2f} mV after a 0, {p.trip_after1_v * 1e3:.2f} mV after a 1), {p.trip_sigma_v * 1e3:.2f} mV sigma")
    print(f"model calibration: DVG2 code {code}, replica swing {swing:.1f} mV, replica step {p.replica_step_v * 1e3:.1f} mV; "
          f"conventional code {conventional_code}, replica step {p.conventional['replica_step_v'] * 1e3:.1f} mV; data line shift "
          f"{p.data_shift_v * 1e3:.1f} mV, reference shift {p.reference_shift_v * 1e3:.1f} mV, VCAL line shift "
          f"{p.calibration_shift_v * 1e3:.1f} mV")
    print(f"transistor calibration: code {found['land_code']} after {found['cycles']} cycles, replica swing {transistor_swing:.1f} mV")
    print("search trial  code  transistor swing mV  model swing mV")
    for trial, (trial_code, trial_swing) in enumerate(trials, 1):
        print(f"{trial:12d}  {trial_code:4d}  {trial_swing:19.1f}  {replica_swing(p, trial_code) * 1e3:14.1f}")
    print(f"pattern  aggressor zeros  victim zeros  DVG2 wrong words  DVG2 worst read-1 mV  "
          f"conventional wrong words  conventional worst read-1 mV  (DVG2 at code {code}, conventional at code {conventional_code})")
    for name, (aggressors, victims) in PATTERNS.items():
        print(f"{name:7s}  {aggressors:15d}  {victims:12d}  {dvg2[name]['wrong_words']:16d}  "
              f"{dvg2[name]['read1_v'] * 1e3:20.1f}  {conventional[name]['wrong_words']:24d}  "
              f"{conventional[name]['read1_v'] * 1e3:28.1f}")
    print(f"margin image, model at code {code}: read-1 {model_one * 1e3:.1f} mV, read-0 {model_zero * 1e3:.1f} mV, wrong bits {model_wrong}")
    print(f"margin image, transistors at code {found['land_code']}: read-1 {found['read1_mv']:.1f} mV, read-0 {found['read0_mv']:.1f} mV, "
          f"wrong words {found['errors']}, CPU {macro_cpu:.0f} s for the search and the read")
    print(f"CPU of the block runs: {block_cpu}")
    print(f"xt_errors = {sum(found['wrong_words'] for found in dvg2.values())}")
    print(f"patterns = {sum(math.isfinite(found['read1_v']) for found in dvg2.values())}")
    print(f"conventional_patterns_failed = {sum(found['wrong_words'] > 0 for found in conventional.values())}")
    print(f"land_code = {code}")
    print(f"conventional_land_code = {conventional_code}")
    print(f"transistor_land_code = {found['land_code']}")
    print(f"landing_gap_codes = {abs(code - found['land_code'])}")
    print(f"model_swing_mv = {swing:.6g}")
    print(f"transistor_swing_mv = {transistor_swing:.6g}")
    print(f"model_read1_mv = {model_one * 1e3:.6g}")
    print(f"transistor_read1_mv = {found['read1_mv']:.6g}")
    print(f"model_read0_mv = {model_zero * 1e3:.6g}")
    print(f"transistor_read0_mv = {found['read0_mv']:.6g}")
    print(f"agreement_mv = {abs(model_one * 1e3 - found['read1_mv']):.6g}")
    print(f"read0_agreement_mv = {abs(model_zero * 1e3 - found['read0_mv']):.6g}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu.report()
    sys.exit(status)
