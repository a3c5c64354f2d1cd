import re
import subprocess
import sys
import types

import pytest

from rom256 import logic
from rom256.logic import LogicError


def write_table(path, cmps, header="code,swing_mv,cal_cmp"):
    rows = [header] + [f"{code},{180 + 9.5 * code:.2f},{cmp}" for code, cmp in enumerate(cmps)]
    path.write_text("\n".join(rows) + "\n")
    return path


def fake_model(monkeypatch, tables):
    """Stand in for rom256.model_bench with a table writer; tables maps a corner to its cal_cmp list or file text."""
    def write_swing_tables(folder):
        written = {}
        for corner, content in tables.items():
            path = folder / f"{corner}.csv"
            if isinstance(content, str):
                path.write_text(content)
            else:
                write_table(path, content)
            written[corner] = path
        return written

    model = types.ModuleType("rom256.model_bench")
    model.write_swing_tables = write_swing_tables
    monkeypatch.setitem(sys.modules, "rom256.model_bench", model)


@pytest.fixture
def run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    return logic.compile_bench(logic.BENCH, folder), folder


# Clock-gate and reset slips, each one edit of rom_cal.sv
SLIPS = {
    "S1_latch_open_high": ("        if (!CLK)\n            gate_open = !done;",
                           "        if (CLK)\n            gate_open = !done;"),
    "S3_no_latch": ("    assign gated_clock = CLK & gate_open;",
                    "    assign gated_clock = CLK & !done;"),
    "S4_gate_held_in_reset": ("        if (!CLK)\n            gate_open = !done;",
                              "        if (!CLK && run_n)\n            gate_open = !done;"),
    "outputs_without_clear": ("    always_ff @(negedge gated_clock or negedge run_n)",
                              "    always_ff @(negedge gated_clock)"),
}


def slipped_source(folder, slip):
    old, new = SLIPS[slip]
    text = logic.SOURCE.read_text()
    assert text.count(old) == 1, f"{slip} no longer matches rom_cal.sv"
    source = folder / "rom_cal.sv"
    source.write_text(text.replace(old, new))
    return source


def reset_run(folder, source=None):
    compiled = logic.compile_bench(logic.RESET_BENCH, folder, source)
    return logic.run_reset(compiled, folder)


def start_lines(notes):
    starts = {}
    for line in notes:
        found = re.match(r"(.+?): (\d+) unknown output bits, (\d+) failed checks", line)
        if found:
            starts[found.group(1)] = (int(found.group(2)), int(found.group(3)))
    return starts


def test_monotonic_table_lands_below_first_compare(bench):
    compiled, folder = bench
    table = write_table(folder / "target_17.csv", [0] * 18 + [1] * 14)
    failures, notes = logic.run_table(compiled, "target_17", table, folder)
    assert failures == 0
    assert any("first search: code 17, RANGE 0" in line for line in notes)
    assert any("mid-search reset: code 17, RANGE 0" in line for line in notes)


def test_saturating_tables_give_range(run_folder, monkeypatch, capsys):
    fake_model(monkeypatch, {"tt": [0] * 18 + [1] * 14})
    assert logic.main() == 0
    out = capsys.readouterr().out
    assert "tt_every_cmp_1: first search: code 0, RANGE 1" in out
    assert "tt_every_cmp_0: first search: code 31, RANGE 1" in out
    assert out.rstrip().splitlines()[-2:] == ["failures = 0", "reset_unknowns = 0"]


@pytest.mark.parametrize("text, reason", [
    ("code,swing,cal_cmp\n" + "".join(f"{code},300,0\n" for code in range(32)), "first line"),
    ("code,swing_mv,cal_cmp\n" + "".join(f"{code},300,0\n" for code in range(31)), "31 rows"),
    ("code,swing_mv,cal_cmp\n" + "".join(f"{code},{'high' if code == 9 else 300},0\n" for code in range(32)),
     "9,high,0"),
], ids=["header", "31_rows", "not_a_number"])
def test_garbled_table_fails(run_folder, monkeypatch, capsys, text, reason):
    fake_model(monkeypatch, {"tt": [0] * 18 + [1] * 14, "garbled": text})
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "vvp failed" in captured.err and reason in captured.err
    assert "failures =" not in captured.out


def test_compile_error_fails(run_folder, monkeypatch, capsys):
    broken = run_folder / "rom_cal.sv"
    broken.write_text("module rom_cal (input logic CLK;\nendmodule\n")
    monkeypatch.setattr(logic, "SOURCE", broken)
    fake_model(monkeypatch, {"tt": [0] * 18 + [1] * 14})
    assert logic.main() == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_missing_model_fails(run_folder, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "rom256.model_bench", None)
    assert logic.main() == 1
    assert "no swing tables" in capsys.readouterr().err


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_figure_parse():
    assert logic.figure("first search: code 3\nfailures = 2\n", "failures") == 2
    with pytest.raises(LogicError, match="found 0"):
        logic.figure("first search: code 3\n", "failures")
    with pytest.raises(LogicError, match="found 2"):
        logic.figure("failures = 0\nfailures = 0\n", "failures")
    with pytest.raises(LogicError, match="cannot read"):
        logic.figure("failures = x\n", "failures")


def test_time_limit_gives_no_figure(tmp_path):
    compiled = tmp_path / "short_limit.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(logic.BENCH.parent), "-s", "rom_cal_tb", "-P", "rom_cal_tb.LIMIT_NS=300", "-o", str(compiled),
                    str(logic.SOURCE), str(logic.BENCH)], check=True)
    table = write_table(tmp_path / "target_17.csv", [0] * 18 + [1] * 14)
    with pytest.raises(LogicError, match="time limit"):
        logic.run_table(compiled, "short_limit", table, tmp_path)


def test_decision_after_the_sampling_fall_fails(tmp_path):
    """rom_cal takes CAL_CMP on the fall of the read that tests it, so a comparator that decides
    6 ns after the rise, past that fall, must give the wrong code."""
    compiled = tmp_path / "late_decision.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(logic.BENCH.parent), "-s", "rom_cal_tb", "-P", "rom_cal_tb.DECIDE_NS=6.0", "-o", str(compiled),
                    str(logic.SOURCE), str(logic.BENCH)], check=True)
    table = write_table(tmp_path / "target_17.csv", [0] * 18 + [1] * 14)
    failures, notes = logic.run_table(compiled, "late_decision", table, tmp_path)
    assert failures > 0
    assert any("first search landed on code" in line for line in notes)


def test_reset_test_clean_from_both_starts(tmp_path):
    failures, unknowns, notes = reset_run(tmp_path)
    assert (failures, unknowns) == (0, 0)
    assert start_lines(notes) == {"start without an edge": (0, 0), "start with a falling edge": (0, 0)}
    assert sum("READY rises after each release: 1 1 0 1" in line for line in notes) == 2


@pytest.mark.parametrize("slip", ["S1_latch_open_high", "S3_no_latch"])
def test_short_gated_clock_pulses_fail(tmp_path, slip):
    source = slipped_source(tmp_path, slip)
    compiled = logic.compile_bench(logic.BENCH, tmp_path, source)
    table = write_table(tmp_path / "target_17.csv", [0] * 18 + [1] * 14)
    failures, notes = logic.run_table(compiled, "target_17", table, tmp_path)
    assert failures > 0
    assert any("gated clock pulse of" in line for line in notes)

    failures, unknowns, notes = reset_run(tmp_path, source)
    assert failures > 0 and unknowns == 0
    assert [checks > 0 for _, checks in start_lines(notes).values()] == [True, True]


def test_gate_held_shut_in_reset_fails(tmp_path):
    failures, _, notes = reset_run(tmp_path, slipped_source(tmp_path, "S4_gate_held_in_reset"))
    assert failures > 0
    assert any("READY rose 0 times after the first release after READY" in line for line in notes)


def test_reset_failures_reach_the_total(run_folder, monkeypatch, capsys):
    monkeypatch.setattr(logic, "SOURCE", slipped_source(run_folder, "S4_gate_held_in_reset"))
    fake_model(monkeypatch, {"tt": [0] * 18 + [1] * 14})
    assert logic.main() == 0
    lines = capsys.readouterr().out.rstrip().splitlines()
    reset_checks = int(re.fullmatch(r"reset test: (\d+) failed checks", lines[-3]).group(1))
    assert reset_checks > 0
    assert logic.figure("\n".join(lines), "failures") >= reset_checks


def test_unknowns_counted_after_first_clock_edge(tmp_path):
    _, unknowns, notes = reset_run(tmp_path, slipped_source(tmp_path, "outputs_without_clear"))
    starts = start_lines(notes)
    assert set(starts) == {"start without an edge", "start with a falling edge"}
    assert all(count > 0 for count, _ in starts.values())
    assert unknowns == sum(count for count, _ in starts.values())


@pytest.mark.parametrize("target, flag", [(0, 1), (1, 0), (30, 0), (31, 1)])
def test_range_only_on_the_rails(bench, target, flag):
    compiled, folder = bench
    table = write_table(folder / f"target_{target}.csv", [0] * (target + 1) + [1] * (31 - target))
    failures, notes = logic.run_table(compiled, f"target_{target}", table, folder)
    assert failures == 0
    assert any(f"first search: code {target}, RANGE {flag}" in line for line in notes)
