import re

import pytest

from rom256 import drift, model, model_bench
from rom256.simulate import SimulationError
from test_model import CONVENTIONAL, parameters


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """model_bench.main with the block runs and the macro run replaced: the model's parameters from
    the unit tests, and a transistor search that lands on code 13 with 110 mV read-1 and 170 mV read-0."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    p = parameters(conventional=CONVENTIONAL)
    monkeypatch.setattr(model_bench, "parameters", lambda *args, **kwargs: p)
    found = {"cycles": 7, "errors": 0, "land_code": 13, "replica_swing_mv": 330.0, "replica_at_sense_mv": 325.0,
             "read1_mv": 110.0, "read0_mv": 170.0}
    trials = [(16, 350.0), (8, 300.0), (12, 320.0), (14, 335.0), (13, 330.0)]
    monkeypatch.setattr(drift, "calibrate_and_read", lambda *args: (found, trials, 90.0))
    return p


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_figures_compare_each_side_at_its_own_code(bench, capsys):
    assert model_bench.main() == 0
    found = figures(capsys.readouterr().out)
    code = model.search(bench)
    assert found["land_code"] == code and found["transistor_land_code"] == 13
    assert found["landing_gap_codes"] == abs(code - 13)
    assert found["conventional_land_code"] == model.search(bench, "conventional")
    assert found["transistor_swing_mv"] == 330.0
    assert found["model_swing_mv"] == pytest.approx(model.replica_swing(bench, code) * 1e3, abs=1e-3)
    assert found["agreement_mv"] == pytest.approx(abs(found["model_read1_mv"] - 110.0), abs=1e-3)
    assert found["read0_agreement_mv"] == pytest.approx(abs(found["model_read0_mv"] - 170.0), abs=1e-3)


def test_landing_gap_has_no_sign(bench, monkeypatch, capsys):
    code = model.search(bench)
    found = {"cycles": 7, "errors": 0, "land_code": code + 3, "replica_swing_mv": 330.0, "replica_at_sense_mv": 325.0,
             "read1_mv": 110.0, "read0_mv": 170.0}
    monkeypatch.setattr(drift, "calibrate_and_read", lambda *args: (found, [(16, 350.0)], 90.0))
    assert model_bench.main() == 0
    assert figures(capsys.readouterr().out)["landing_gap_codes"] == 3


def test_failed_macro_run_fails_the_bench(bench, monkeypatch, capsys):
    def failed(*args):
        raise SimulationError("run.sp: ngspice failed (exit code 1)")
    monkeypatch.setattr(drift, "calibrate_and_read", failed)
    assert model_bench.main() == 1
    captured = capsys.readouterr()
    assert "ngspice failed" in captured.err and "agreement_mv" not in captured.out


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
