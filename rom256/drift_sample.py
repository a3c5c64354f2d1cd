"""Command bench of the drift cases on chosen mismatch samples of the landing bench, run outside CI:
python3 -m rom256.drift_sample, run with --samples 2, --at landing_first=N and --at landing_second=M.

signoff numbers the mismatch samples of a run 1, 2, 3 and so on, puts the number in the header's
seed, and runs at least two, so a chosen sample cannot be run alone. This bench takes the header
signoff wrote for its sample 1 or 2 and puts the seed of landing sample N or M in its place. ngspice draws the mismatch of each
device in netlist order, so the drift decks must hold the landing bench's devices in the landing
bench's order. The margin image has two columns without a 0-cell, whose load the array leaves out,
so a load on VSS stands in for each: it draws its mismatch and loads nothing.
"""

import os
import re
import sys
from pathlib import Path

from . import cpu, drift
from .generate import array_netlist
from .image import COLUMNS, read_image


class SampleError(ValueError):
    pass


def landing_sample(text):
    """A landing sample number as signoff passes a parameter (6.0 for 6)."""
    value = float(text)
    if not value.is_integer() or value < 1:
        raise SampleError(f"landing sample {text} is not a sample number")
    return int(value)


def seeded_header(text, seed, sample):
    """signoff's header of a mismatch sample with its seed replaced by the chosen sample's."""
    if not re.search(r"(?m)^\.lib \S+ mos_\w+_mismatch\s*$", text):
        raise SampleError("the header loads no mismatch models; run with --samples 1")
    found = re.findall(r"(?m)^\.option seed=(\d+)\b", text)
    if found != [str(seed)]:
        raise SampleError(f"the header holds seeds {found}, not one seed {seed}")
    return re.sub(r"(?m)^\.option seed=\d+\b", f".option seed={sample}", text)


def padded_array(words, source):
    """The array with a load on VSS for every column that has none, each where its load would stand."""
    lines = array_netlist(words, source).split("\n")
    loads = {int(match[1]): line for line in lines if (match := re.match(r"XLOAD(\d+) ", line))}
    first = next(index for index, line in enumerate(lines) if line.startswith("XLOAD"))
    last = max(index for index, line in enumerate(lines) if line.startswith("XLOAD"))
    if not lines[last].startswith("XLOADR "):
        raise SampleError("the array's loads no longer end with the replica's")
    padded = [loads.get(column, f"XLOAD{column} VSS VSS rom_blload zeros=1") for column in range(COLUMNS)]
    return "\n".join(lines[:first] + padded + lines[last:]).replace(
        "written by rom256.generate", "written by rom256.generate, loads padded by rom256.drift_sample", 1)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        seed = int(os.environ["SIGNOFF_SEED"])
        if seed not in (1, 2):
            raise ValueError(f"signoff's sample {seed}: run with --samples 2 and no --seed")
        sample = landing_sample(os.environ["SIGNOFF_LANDING_FIRST" if seed == 1 else "SIGNOFF_LANDING_SECOND"])
        text = seeded_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(), seed, sample)
        header = folder / "header_sample.spice"
        header.write_text(f"* signoff's header of sample {seed} with the seed of sample {sample}, written by rom256.drift_sample\n" + text)
        array = padded_array(read_image(drift.IMAGE), drift.IMAGE.name)
    except (KeyError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"drift cases on the mismatch of landing sample {sample}")
    return drift.main(header, array)


if __name__ == "__main__":
    status = main()
    cpu.report()
    sys.exit(status)
