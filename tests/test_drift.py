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


def test_shared_key_leaves_out_supply_temperature_and_comments(tmp_path, monkeypatch):
    monkeypatch.setattr(drift, "ROOT", tmp_path)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "rom_cal.vvp").write_text("compiled logic\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt a x\n.ends\n")
    cold, hot, fast = tmp_path / "cold.spice", tmp_path / "hot.spice", tmp_path / "fast.spice"
    cold.write_text("* ss_cold\n.lib m.lib mos_ss\n.temp -40\n.param vdd=1.08\n")
    hot.write_text("* ss_hot\n.lib m.lib mos_ss\n.temp 125\n.param vdd=1.08\n")
    fast.write_text("* ff_hot\n.lib m.lib mos_ff\n.temp 125\n.param vdd=1.32\n")
    key = drift.shared_key(cold, netlist, None)
    assert key is not None and key == drift.shared_key(hot, netlist, None)
    assert key != drift.shared_key(fast, netlist, None)
    assert key != drift.shared_key(cold, netlist, "* another array\n")
    assert drift.shared_key(tmp_path / "absent.spice", netlist, None) is None


def test_shared_cases_run_once_for_an_equal_key(tmp_path, monkeypatch):
    calls = []

    def cases(folder, header, words, array):
        calls.append(folder)
        return {"low_cold": (20, 7, 100.0)}, [({"replica_swing_mv": 300.0}, 50.0)]

    monkeypatch.setattr(drift, "run_cases", cases)
    first, second = tmp_path / "ss_hot", tmp_path / "ss_cold"
    assert drift.shared_cases(first, [], [], None, "key")[1] is None
    (landed, reads), source = drift.shared_cases(second, [], [], None, "key")
    assert source == str(first) and calls == [first]
    assert landed == {"low_cold": (20, 7, 100.0)} and reads == [({"replica_swing_mv": 300.0}, 50.0)]
    drift.shared_cases(second, [], [], None, None)
    assert calls == [first, second]
