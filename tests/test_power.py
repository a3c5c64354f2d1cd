import pytest

from rom256.generate import top_netlist
from rom256.measure import MeasureError
from rom256.power import PowerError, block_currents, difference_pct, net_block, split_core
from rom256.schedule import FIRST_READ, Schedule, calibration_addresses, stimulus
from rom256.waves import Waves

CORE = """\
* rom_core, extracted
.subckt rom_core BL0 PRE_E_N PCD_N DL0 DOUT0 VDD VSS
X4 BL0 PRE_E BL0 VDD sg13_lv_pmos w=2.1u l=0.13u
X22 BL0 PRE_E_N VDD VDD sg13_lv_pmos w=2.5u l=0.13u
X12 VDD PCD_N DL0 VDD sg13_lv_pmos w=0.3u
+ l=0.13u
X9 qb0 q0 xsa0_xl1_net1 VDD sg13_lv_pmos w=1.12u l=0.13u
X6 VDD xout0_net1 DOUT0 VDD sg13_lv_pmos w=1.12u l=0.13u
X7 xout0_net1 q0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
X8 xsa0_tail DL0 xsa0_drainp VSS sg13_lv_nmos w=2u l=0.8u
Cw1 VDD BL0 1e-15
Cw2 DOUT0 VDD 2e-15
Cw3 VDD VSS 7e-14
.ends rom_core
"""


@pytest.mark.parametrize("net, block", [
    ("BL3", "array"), ("BLR", "array"), ("PRE_R_N", "array"), ("PRE_O", "array"),
    ("xsa0_latchp", "sense"), ("xsaer_net1", "sense"), ("xpassr_n1", "sense"), ("q2", "sense"), ("qbr", "sense"),
    ("DL2", "sense"), ("REFC", "sense"), ("YSB", "sense"), ("PCD_N", "sense"), ("saed", "sense"),
    ("DOUT1", "output"), ("CAL_CMP", "output"), ("xout3_net1", "output"), ("xcmp_net1", "output"),
    ("VDD", None), ("WL0", None), ("unknown", None)])
def test_net_blocks(net, block):
    assert net_block(net) == block


def test_split_moves_each_vdd_terminal_to_its_block():
    text, counts = split_core(CORE)
    lines = text.splitlines()
    assert lines[0] == ".subckt rom_core_by_block BL0 PRE_E_N PCD_N DL0 DOUT0 VDD VSS VDD_ARRAY VDD_SENSE VDD_OUTPUT"
    assert "X4 BL0 PRE_E BL0 VDD_ARRAY sg13_lv_pmos w=2.1u l=0.13u" in lines
    assert "X22 BL0 PRE_E_N VDD_ARRAY VDD_ARRAY sg13_lv_pmos w=2.5u l=0.13u" in lines
    # the gate decides for a device between an array and a sense net, and continuation lines are joined
    assert "X12 VDD_SENSE PCD_N DL0 VDD_SENSE sg13_lv_pmos w=0.3u l=0.13u" in lines
    assert "X9 qb0 q0 xsa0_xl1_net1 VDD_SENSE sg13_lv_pmos w=1.12u l=0.13u" in lines
    # an inner net of an output buffer outranks its sense-amplifier input
    assert "X7 xout0_net1 q0 VDD_OUTPUT VDD_OUTPUT sg13_lv_pmos w=0.84u l=0.13u" in lines
    assert "X6 VDD_OUTPUT xout0_net1 DOUT0 VDD_OUTPUT sg13_lv_pmos w=1.12u l=0.13u" in lines
    assert "X8 xsa0_tail DL0 xsa0_drainp VSS sg13_lv_nmos w=2u l=0.8u" in lines
    assert "Cw1 VDD_ARRAY BL0 1e-15" in lines and "Cw2 DOUT0 VDD_OUTPUT 2e-15" in lines
    assert "Cw3 VDD VSS 7e-14" in lines and lines[-1] == ".ends rom_core_by_block"
    assert counts == {"array": 3, "sense": 2, "output": 3, None: 1}


def test_split_needs_the_core():
    with pytest.raises(PowerError, match="no subcircuit rom_core"):
        split_core(CORE.replace("rom_core", "rom_other"))
    with pytest.raises(PowerError, match="has no .ends"):
        split_core(CORE.replace(".ends rom_core\n", ""))
    with pytest.raises(PowerError, match="cannot read"):
        split_core(CORE.replace("Cw1", "Q1"))


def test_block_currents_and_difference():
    schedule = Schedule("power", "none", [0] * 64, calibration_addresses() + [0, 1], timed=[FIRST_READ, FIRST_READ + 1])
    time = [n * 0.1e-9 for n in range(int((schedule.cycles * 10 + 5) / 0.1) + 1)]
    signals = {f"i(vblock_{block})": [0.0] * len(time) for block in ("sense", "output", "decoder", "pulse", "control", "logic")}
    # the array draws 100 uA in the first timed read and 300 uA in the second
    step = schedule.rise_ns(FIRST_READ + 1) * 1e-9
    signals["i(vblock_array)"] = [-100e-6 if t < step else -300e-6 for t in time]
    signals["i(vblock_logic)"] = [-20e-6] * len(time)
    found = block_currents(Waves(time, signals), schedule)
    assert found["array"] == pytest.approx(200.0, rel=0.01)
    assert found["logic"] == pytest.approx(20.0, rel=1e-6)
    total = sum(found.values())
    assert total == pytest.approx(220.0, rel=0.01)
    assert difference_pct(total / 0.99, found) == pytest.approx(1.0)
    assert difference_pct(total / 1.01, found) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        difference_pct(0.0, found)


def test_split_top_feeds_each_block_alone():
    text = top_netlist("x", "vvp", split=True, cells="rom_cal_cells")
    assert "VDD VSS VDD_ARRAY VDD_SENSE VDD_OUTPUT VDD_DECODER VDD_PULSE VDD_CONTROL VDD_LOGIC" in text.splitlines()[1]
    assert " VDD_CONTROL VSS rom_ctrl" in text and " VDD_DECODER VSS rom_rowdec" in text and " VDD_PULSE VSS rom_pulsegen" in text
    assert " VDD_ARRAY VSS rom_wires" in text and "VDD VSS VDD_ARRAY VDD_SENSE VDD_OUTPUT rom_core_by_block" in text
    assert "XCAL CAL_CLK RST_N CAL_CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 READY RANGE VDD_LOGIC VSS rom_cal_cells" in text
    assert "d_cosim" not in text and "sg13g2_buf_1" not in text
    plain = top_netlist("x", "vvp")
    assert "VDD_" not in plain and "d_cosim" in plain and " VDD VSS rom_core" in plain


def test_split_stimulus_feeds_each_block_at_vdd():
    schedule = Schedule("power", "none", [0] * 64, calibration_addresses() + [0], timed=[FIRST_READ])
    text = stimulus(schedule, "x", split=True)
    assert "VDDM VDD 0 {vdd}" in text and "VBLOCK_LOGIC VDD_LOGIC 0 {vdd}" in text
    assert "READY RANGE VDD 0 VDD_ARRAY VDD_SENSE VDD_OUTPUT VDD_DECODER VDD_PULSE VDD_CONTROL VDD_LOGIC rom256" in text
    assert "VBLOCK" not in stimulus(schedule, "x")


def test_missing_environment_fails(monkeypatch, capsys):
    from rom256 import power
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert power.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_cell_list_must_hold_the_logic_cells(monkeypatch, tmp_path, capsys):
    from rom256 import power
    cells = tmp_path / "rom_cal_cells.sp"
    cells.write_text(".subckt rom_cal_cells A VDD VSS\nX1 A B VDD VSS sg13g2_nokit_1\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    monkeypatch.setattr(power, "CELLS", cells)
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_HEADER", tmp_path / "header.spice")):
        monkeypatch.setenv(name, str(value))
    assert power.main() == 1
    assert "lacks sg13g2_nokit_1" in capsys.readouterr().err
