from rom256 import drift


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert drift.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_failed_simulation_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_cells.spice"))
    assert drift.main() == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_cases_read_at_the_opposite_extreme():
    for start, end in drift.CASES:
        (vdd_start, temp_start), (vdd_end, temp_end) = drift.CONDITIONS[start], drift.CONDITIONS[end]
        assert vdd_start != vdd_end and temp_start != temp_end
    assert len(set(drift.CASES)) == 4
