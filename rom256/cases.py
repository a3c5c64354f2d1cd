"""Writes the code images in tests/cases from rom256.patterns: python3 -m rom256.cases FOLDER."""

import sys
from pathlib import Path

from .image import write_image
from .patterns import all_zero_image, crosstalk_images, droop_image, function_image, margin_image

HEADER = "written by python3 -m rom256.cases; one word a line, address 0 first\n"


def images():
    found = {"function": (function_image(), "pseudo-random words, seed 256"),
             "allzero": (all_zero_image(), "every cell a 0-cell")}
    for name, (words, reads) in crosstalk_images().items():
        places = "; ".join(f"{','.join(names)} on row {row} select {select}" for row, select, names in reads)
        found[name] = (words, f"crosstalk patterns {places}")
    words, (row, select) = droop_image()
    found["droop"] = (words, f"victim bitline 6 reads 1 on row {row} select {select}")
    words, (row, select) = margin_image()
    found["margin"] = (words, f"worst read-1 and read-0 on row {row} select {select}")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "tests/cases")
    for name, (words, note) in images().items():
        write_image(folder / f"{name}.hex", words, HEADER + note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
