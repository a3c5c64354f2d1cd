"""Netlists, stimulus and read schedule of every macro bench: python3 -m rom256.build [BENCH ...]."""

import sys
from pathlib import Path

from .cells import SUBCKT as CELLS
from .generate import generate
from .image import ImageError
from .patterns import crosstalk_images, droop_image, margin_image
from .schedule import (calibration_schedule, crosstalk_schedule, function_schedule, landing_schedule, power_schedule,
                       reset_read_schedule, single_read_schedule, stimulus)

CASES = Path("tests/cases")
BENCHES = ["function", "droop", "margin", "calibration", "landing", "power", "reset_read", "xt_a", "xt_b"]
IMAGES = {"function": "function", "droop": "droop", "margin": "margin", "calibration": "function",
          "landing": "function", "power": "allzero", "reset_read": "margin", "xt_a": "xt_a", "xt_b": "xt_b"}


def schedule_for(bench, image, words):
    if bench == "function":
        return function_schedule(image, words)
    if bench == "droop":
        _, (row, select) = droop_image()
        schedule = single_read_schedule("droop", image, words, row, select)
        schedule.notes["victim"] = 6
        return schedule
    if bench == "margin":
        _, (row, select) = margin_image()
        return single_read_schedule("margin", image, words, row, select)
    if bench == "reset_read":
        _, (row, select) = margin_image()
        return reset_read_schedule(image, words, row, select)
    if bench == "calibration":
        return calibration_schedule(image, words)
    if bench == "landing":
        return landing_schedule(image, words)
    if bench == "power":
        return power_schedule(image, words)
    _, reads = crosstalk_images()[bench]
    return crosstalk_schedule(bench, image, words, reads)


def build(bench, root=Path("build")):
    """The power bench gets each block on its own supply and rom_cal as its routed cells."""
    image = CASES / f"{IMAGES[bench]}.hex"
    folder = root / bench
    split = bench == "power"
    words = generate(image, folder, split=split, cells=CELLS if split else None)
    schedule = schedule_for(bench, str(image), words)
    schedule.save(folder / "schedule.json")
    (folder / "stimulus.sp").write_text(stimulus(schedule, folder, split=split))
    return schedule


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        for bench in argv or BENCHES:
            if bench not in BENCHES:
                print(f"error: no bench {bench} (benches: {' '.join(BENCHES)})", file=sys.stderr)
                return 2
            schedule = build(bench)
            print(f"build/{bench}: {schedule.cycles} cycles, {schedule.cycles * schedule.period_ns:g} ns")
    except ImageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
