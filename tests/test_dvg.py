import re

import pytest

from rom256 import dvg
from rom256.build import schedule_for
from rom256.image import read_image
from rom256.measure import MeasureError
from rom256.waves import Waves

VDD = 1.2
CONTROL = open("sp/rom_ctrl.sp").read()


def test_both_parities_release_on_every_read():
    text = dvg.conventional_control(CONTROL)
    assert re.search(r"(?m)^xpre_e pre_e_int CLK high VDD VSS sg13g2_nand2_2", text)
    assert re.search(r"(?m)^xpre_o pre_o_int CLK high VDD VSS sg13g2_nand2_2", text)
    assert re.search(r"(?m)^\.subckt rom_ctrl_conventional CLK ", text) and text.rstrip().endswith(".ends rom_ctrl_conventional")
    assert "col0_b VDD VSS sg13g2_nand2" not in text
    # the column latches and selects are untouched
    assert text.count("col0") == CONTROL.count("col0") - 2


@pytest.mark.parametrize("line", ["xpre_e pre_e_int CLK col0_b", "xpre_o pre_o_int CLK col0 ", ".ends rom_ctrl"])
def test_a_changed_control_fails(line):
    with pytest.raises(dvg.SchemeError):
        dvg.conventional_control(CONTROL.replace(line, line.replace("CLK", "CLKX").replace(".ends", "* .ends")))


def test_top_takes_the_copy():
    from rom256.generate import top_netlist
    top = dvg.conventional_top(top_netlist("x.hex", "./rom_cal.vvp"))
    assert re.search(r"(?m)^XCTRL .* VDD VSS rom_ctrl_conventional$", top)
    with pytest.raises(dvg.SchemeError):
        dvg.conventional_top(top)


def synthetic(image, differences, wrong=None):
    """Waveforms of one image's schedule: sense enable 4 ns after every rise, the data lines at VDD less
    a fixed drop, the reference at VDD - 0.1, and DOUT the stored word (one word flipped where asked)."""
    words = read_image(f"tests/cases/{image}.hex")
    schedule = schedule_for(image, "x", words)
    time = [n * 0.5e-9 for n in range(int((schedule.cycles + 1) * 20) + 1)]
    saed, dl = [], {bit: [] for bit in range(4)}
    dout = {bit: [] for bit in range(4)}
    for t in time:
        cycle = min(int(t / 10e-9 - 0.5) if t >= 5e-9 else 0, schedule.cycles - 1)
        phase = t - (cycle + 0.5) * 10e-9
        saed.append(VDD if 4e-9 <= phase < 5e-9 else 0.0)
        word = schedule.expected(cycle) ^ (1 if cycle == wrong else 0)
        for bit in range(4):
            dl[bit].append(VDD - 0.1 + differences(cycle, bit, word) / 1e3)
            dout[bit].append(VDD * (word >> bit & 1))
    signals = {"ready": [VDD if t > 90.2e-9 else 0.0 for t in time], "xrom.xcore.saed": saed}
    for bit in range(4):
        signals[f"xrom.dl{bit}"] = dl[bit]
        signals[f"xrom.ref{bit}"] = [VDD - 0.1] * len(time)
        signals[f"dout{bit}"] = dout[bit]
    return schedule, Waves(time, signals)


def test_margins_known_answer():
    # read-1 bits 80 mV above the reference, read-0 bits 150 mV below, CP5's victim at 40 mV
    def differences(cycle, bit, word):
        if cycle == 10 and bit == 1:
            return 40.0
        return 80.0 if word >> bit & 1 else -150.0
    schedule, waves = synthetic("xt_b", differences)
    found = dvg.read_figures(waves, schedule, VDD)
    assert found["errors"] == 0 and found["reads"] == 32
    assert found["read1_mv"] == pytest.approx(40.0, abs=0.5)
    assert found["read0_mv"] == pytest.approx(150.0, abs=0.5)
    assert found["cp5_read1_mv"] == pytest.approx(40.0, abs=0.5)
    assert found["cp4_read1_mv"] == pytest.approx(80.0, abs=0.5)
    assert found["cp9_read1_mv"] == pytest.approx(80.0, abs=0.5)


def test_wrong_word_is_counted_on_its_pattern():
    schedule, waves = synthetic("xt_a", lambda cycle, bit, word: 80.0 if word >> bit & 1 else -150.0, wrong=12)
    found = dvg.read_figures(waves, schedule, VDD)
    assert found["errors"] == 1 and found["cp0_wrong"] == 1 and found["cp1_wrong"] == 0


def test_read0_is_none_without_a_timed_zero():
    schedule, waves = synthetic("margin", lambda cycle, bit, word: 80.0 if word >> bit & 1 else -150.0)
    assert dvg.read_figures(waves, schedule, VDD)["read0_mv"] == pytest.approx(150.0, abs=0.5)
    schedule.words = list(schedule.words)
    schedule.words[schedule.addresses[schedule.timed[0]]] = 15
    assert dvg.read_figures(waves, schedule, VDD)["read0_mv"] is None


def test_missing_signal_fails():
    schedule, waves = synthetic("margin", lambda cycle, bit, word: 80.0)
    del waves.signals["xrom.ref2"]
    with pytest.raises(Exception, match="ref2"):
        dvg.read_figures(waves, schedule, VDD)


def test_victims_are_the_pattern_reads():
    from rom256.patterns import crosstalk_images
    for words, reads in crosstalk_images().values():
        for row, select, names in reads:
            for name in names:
                bitline = dvg.VICTIMS[name]
                assert bitline % 4 == select and words[row * 4 + select] >> (bitline // 4) & 1, name


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dvg.main(["conventional", "droop"]) == 1
    assert dvg.main(["sideways", "droop"]) == 2
