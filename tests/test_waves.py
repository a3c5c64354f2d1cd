import pytest

from rom256.waves import WaveError, Waves, read_wrdata


def ramp_file(path, rows, header="time v(a) v(b)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")
    return path


def test_crossing_and_value_of_a_ramp(tmp_path):
    # a rises 0 to 1 V over 1 ns; b falls 1 to 0 V over the same time
    rows = [(t * 1e-10, t / 10, 1 - t / 10) for t in range(11)]
    waves = read_wrdata(ramp_file(tmp_path / "w.txt", rows))
    assert waves.cross("a", 0.5, True, 0) == pytest.approx(0.5e-9)
    assert waves.cross("a", 0.5, False, 0) is None
    assert waves.cross("b", 0.25, False, 0) == pytest.approx(0.75e-9)
    assert waves.cross("b", 0.25, True, 0) is None
    assert waves.at("a", 0.25e-9) == pytest.approx(0.25)
    assert waves.mean("a", 0, 1e-9) == pytest.approx(0.5)
    assert waves.mean("a", 0.5e-9, 1e-9) == pytest.approx(0.75)
    assert waves.lowest("b", 0.2e-9, 0.6e-9) == pytest.approx(0.4)


def test_crossing_respects_window(tmp_path):
    rows = [(0, 0, 0), (1e-9, 1, 0), (2e-9, 0, 0), (3e-9, 1, 0)]
    waves = read_wrdata(ramp_file(tmp_path / "w.txt", rows))
    assert waves.cross("a", 0.5, True, 1.2e-9) == pytest.approx(2.5e-9)
    assert waves.cross("a", 0.5, True, 1.2e-9, 2.2e-9) is None


def test_current_name_and_missing_signal(tmp_path):
    rows = [(0, 1e-4), (1e-9, 3e-4)]
    waves = read_wrdata(ramp_file(tmp_path / "w.txt", rows, "time i(vddm)"))
    assert waves.mean("i(vddm)", 0, 1e-9) == pytest.approx(2e-4)
    with pytest.raises(WaveError, match="no signal"):
        waves["dout0"]
    with pytest.raises(WaveError, match="outside the run"):
        waves.at("i(vddm)", 2e-9)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("0 1 2\n1 2 3\n", "no header"),
    ("time v(a)\n0 1\n1e-9 x\n", "not a line of numbers"),
    ("time v(a)\n0 1\n1e-9\n", "1 values"),
    ("time v(a)\n0 1\n", "fewer than two"),
])
def test_garbled_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveError, match=message):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_window_ending_with_the_run_survives_rounding():
    waves = Waves([0.0, 100e-9, 225e-9], {"v(a)": [0.0, 1.0, 2.0]})
    stop = 145.0 * 1e-9 + 8 * 10.0 * 1e-9  # as supply_current adds it up
    assert stop > 225e-9
    assert waves.at("v(a)", stop) == 2.0
    # the line runs from 1.36 at 145 ns to 2.0 at 225 ns
    assert waves.mean("v(a)", 145e-9, stop) == pytest.approx(1.68, rel=1e-9)
    with pytest.raises(WaveError, match="outside the run"):
        waves.at("v(a)", 225.001e-9)
