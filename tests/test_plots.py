import importlib.util
import struct
from pathlib import Path

import pytest

from rom256.schedule import FIRST_READ, Schedule, calibration_addresses

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "fs_hot"]

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_values(run, rows):
    folder = run / "spec"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},mV,schematic" for row, where, value in rows]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def write_bench(run, bench, corner, post, signals=None, vdd=1.2):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in post.items()))
    (folder / "run.sp").write_text(f"* run at {corner}\n.param vdd={vdd}\n")
    (folder / "cells.spice").write_text("* The cells\n* rom_core, extracted by Magic\n")
    if signals is not None:
        lines = [" ".join(["time"] + [f"v({name})" for name in signals])]
        lines += [" ".join([f"{step * 1e-9:g}"] + ["0"] * len(signals)) for step in range(3)]
        (folder / "waves.txt").write_text("\n".join(lines) + "\n")


def margin_run(tmp_path, signals):
    run, schedules = tmp_path / "run", tmp_path / "build"
    rows = [("read1_margin", corner, 100 + n) for n, corner in enumerate(CORNERS)]
    rows += [("read0_margin", corner, 150 - n) for n, corner in enumerate(CORNERS)]
    write_values(run, rows)
    for corner in CORNERS:
        write_bench(run, "margin", corner, {"read1_bit": 0}, signals)
    (schedules / "margin").mkdir(parents=True)
    words = [3] * 64
    Schedule("margin", "margin", words, calibration_addresses() + [12, 13], timed=[FIRST_READ + 1],
             notes={"row": 3, "select": 1}).save(schedules / "margin" / "schedule.json")
    return run, schedules


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_missing_values_fails(tmp_path, capsys):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    assert plots.main([str(tmp_path / "run"), str(tmp_path), str(tmp_path / "out")]) == 1
    assert "values.csv: no such file" in capsys.readouterr().err
    assert not list(tmp_path.glob("out/*.png"))


def test_missing_signal_fails(tmp_path, capsys):
    signals = ["clk", "xrom.sae", "xrom.xcore.saed"] + [f"xrom.{line}{bit}" for line in ("dl", "ref") for bit in range(4)]
    run, schedules = margin_run(tmp_path, signals)
    assert plots.main([str(run), str(schedules), str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert "margin/tt/waves.txt: no signal xrom.wl3" in error
    assert not list(tmp_path.glob("out/*.png"))


def test_missing_corner_fails(tmp_path):
    write_values(tmp_path, [("read1_margin", corner, 100) for corner in CORNERS if corner != "ss_hot"])
    with pytest.raises(plots.PlotError, match="no row read1_margin at ss_hot"):
        plots.Run(tmp_path).row("read1_margin", CORNERS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_the_lowest(tmp_path, order):
    values = [("read0_margin", corner, value) for corner, value in zip(CORNERS, [144.8, 144.7, 147.2, 152.6, 138.4])]
    write_values(tmp_path, values[::order])
    assert plots.worst_corner(plots.Run(tmp_path).row("read0_margin", CORNERS[::order])) == "fs_hot"
    assert plots.worst_corner({"tt": 111.7, "ff_hot": 92.1}) == "ff_hot"
    assert plots.worst_corner({"ff_hot": 92.1, "tt": 111.7}) == "ff_hot"


def landing_run(tmp_path):
    run, tables = tmp_path / "run", tmp_path / "tables"
    write_values(run, [("replica_swing", corner, 300 + 5 * n) for n, corner in enumerate(CORNERS)])
    for n, corner in enumerate(CORNERS):
        write_bench(run, "calibration", corner, {"land_code": 10 + n})
    tables.mkdir()
    for n, corner in enumerate(CORNERS):
        lines = ["code,swing_mv,cal_cmp"] + [f"{code},{200 + 7 * code + n},{int(code > 15)}" for code in range(32)]
        (tables / f"{corner}.csv").write_text("\n".join(lines) + "\n")
    return run, tables


def test_landing_with_swing_tables(tmp_path):
    run, tables = landing_run(tmp_path)
    corners, limits = plots.read_limits()
    data = plots.gather_landing(plots.Run(run), tmp_path, corners, limits, tables=tables)
    assert data["tables"]["ff_hot"][31] == 200 + 7 * 31 + 2
    plots.draw_landing(data, tmp_path / "landing.png")
    assert png_size(tmp_path / "landing.png") == (800, 500)


def test_short_swing_table_fails(tmp_path):
    run, tables = landing_run(tmp_path)
    lines = (tables / "ss_hot.csv").read_text().splitlines()
    (tables / "ss_hot.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(plots.PlotError, match="ss_hot.csv: 31 codes, 32 expected"):
        plots.read_tables(tables, CORNERS)
