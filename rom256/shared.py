"""ngspice runs that two benches of one signoff run make alike, made once."""

import contextlib
import fcntl
import hashlib
import os
import re
from pathlib import Path

from .cpu import LINE, STAMP
from .simulate import run_ngspice

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
INCLUDE = re.compile(r"^(\s*\.(?:include|lib)\s+)(\S+)(.*)$", re.I)


class IncludeError(ValueError):
    pass


def spec_folder():
    """The folder that holds a signoff run's bench folders, two above the run folder, or None."""
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        return None
    path = Path(where).resolve()
    return path.parents[1] if len(path.parents) > 1 and path.parents[1].name == "spec" else None


def digest(path, seen=()):
    """sha256 of a project file without its comment lines, each included project file digested the same way."""
    path = Path(path).resolve()
    if path in seen:
        raise IncludeError(f"{path} includes itself")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.lstrip().startswith("*"):
            continue
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(2).strip("'\""))
            target = (target if target.is_absolute() else path.parent / target).resolve()
            if not target.is_relative_to(KIT):
                line = f"{match.group(1)}sha256:{digest(target, (*seen, path))}{match.group(3)}"
        lines.append(line)
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def deck_key(deck):
    try:
        return digest(deck)[:20]
    except (OSError, IncludeError):
        return None


@contextlib.contextmanager
def locked(path):
    with open(path, "w") as stream:
        fcntl.flock(stream, fcntl.LOCK_EX)
        yield


def run(deck, minutes):
    """The log text of a deck, from its own ngspice run or from an equal one of this signoff run.
    The key is the deck's text and the text of every project file it includes, comment lines left
    out, with the kit's files named by path. The first bench to take a key's lock runs the deck and
    leaves its log beside the bench folders, and a later one reads that log. Outside a signoff run
    folder every deck runs on its own."""
    place = spec_folder()
    key = deck_key(deck) if place else None
    if key is None:
        return run_ngspice(deck, minutes)[0]
    record = place / f"shared-{key}.log"
    with locked(place / f"shared-{key}.lock"):
        if record.is_file():
            source, _, text = record.read_text(errors="replace").partition("\n")
            kept = LINE.sub("", text)
            deck.with_suffix(".log").write_text(
                f"shared: the inputs of this deck equal those of {source}, whose log follows; its CPU is counted there\n"
                f"{kept}\n{STAMP}: 0.00 s\n")
            return text
        text, _ = run_ngspice(deck, minutes)
        record.write_text(f"{deck.parent}\n{text}")
        return text
