import math

import pytest

from rom256 import characterise, model
from rom256.characterise import CharacterisationError
from rom256.model import ModelError, Parameters


def parameters(**changes):
    values = dict(
        vdd=1.2, cell_on_a=50e-6, cell_on_low_a=48e-6, cell_off_a=20e-12, clamp_ohm=200.0,
        release_step_v={0: 0.012, 4: 0.012, 8: 0.012, 12: 0.012, 2: 0.025, 6: 0.025, 10: 0.025, 14: 0.025},
        line_f=[(37 + column + (22 if column % 4 == 0 else 0)) * 1e-15 for column in range(16)],
        replica_f=80e-15, replica_alone_f=58e-15, mux_ohm=5000.0, pass_ohm=5000.0,
        coupling_f={f"{n},{n + 1}": 4.5e-15 for n in range(15)},
        wordline_s=[(0.4 + 0.0125 * code) * 1e-9 for code in range(32)],
        pulse_charge_c=[(18 + 0.5 * code) * 1e-15 for code in range(32)],
        sense_after_s=[0.15e-9] * 32, trip_mean_v=0.002, trip_sigma_v=0.004, trip_after0_v=0.002, trip_after1_v=-0.001,
        data_shift_v=0.010, reference_shift_v=0.012, calibration_shift_v=0.011, replica_step_v=0.012, read_load_f=0.0,
        falling_shift_v=0.010, falling_data_v=0.25, conventional=None)
    values.update(changes)
    return Parameters(**values)


def test_couplings_join_the_line_capacitance():
    p = parameters(cell_off_a=0.0)
    bits = [[1] * 16 for _ in range(16)]
    bits[3][6] = 0
    with_couplings = model.read(p, bits, 3, 2, 10)[1]["difference"]
    without = model.read(parameters(cell_off_a=0.0, coupling_f={}), bits, 3, 2, 10)[1]["difference"]
    assert with_couplings > without + 0.02


def test_swing_is_charge_over_capacitance():
    p = parameters()
    assert model.swing(p, 60e-15, 4) == pytest.approx(20e-15 / 60e-15)
    assert model.swing(p, 30e-15, 4) == pytest.approx(2 * model.swing(p, 60e-15, 4))


def test_line_fit_recovers_the_load_run():
    base, per_zero, data = model.line_fit(parameters())
    assert base == pytest.approx(37e-15)
    assert per_zero == pytest.approx(1e-15)
    assert data == pytest.approx(22e-15)


def test_coupling_follows_equation_two():
    # a floating victim between two clamped neighbours that each sit 10 mV low
    own = [0.010, 0.0, 0.010]
    drops = model.coupled_drops(own, [True, False, True], [50e-15] * 3, {(1, 0): 5e-15, (1, 2): 5e-15})
    assert drops[1] == pytest.approx(2 * 0.010 * 5 / 50)
    assert drops[0] == 0.010


def test_chain_effect_raises_the_victim_drop():
    capacitance = [50e-15] * 3
    couplings = {(0, 1): 5e-15, (1, 0): 5e-15, (1, 2): 5e-15, (2, 1): 5e-15}
    alone = model.coupled_drops([0.3, 0.0, 0.0], [False, False, True], capacitance, couplings)[1]
    chained = model.coupled_drops([0.3, 0.0, 0.0], [False, False, False], capacitance, couplings)[1]
    assert alone == pytest.approx(0.3 * 0.1 / (1 - 0.1 * 0.1))
    assert chained > alone


def test_read1_margin_of_a_quiet_line():
    p = parameters(cell_off_a=0.0)
    bits = [[1] * 16 for _ in range(16)]
    found = model.read(p, bits, 3, 2, 10)
    assert found[1]["difference"] == pytest.approx(0.1 + 0.012 + 0.010 - 0.012)


def test_read0_falls_by_swing_less_lag():
    p = parameters(cell_off_a=0.0, coupling_f={})
    bits = [[1] * 16 for _ in range(16)]
    bits[3][6] = 0
    found = model.read(p, bits, 3, 2, 10)
    capacitance = 37e-15 + 1e-15 + 22e-15
    drop = p.pulse_charge_c[10] / capacitance
    width = p.wordline_s[10]
    tau = 5000 * (capacitance - 22e-15) * 22e-15 / capacitance
    lag = 5000 * 22e-15 * drop / width * (1 - math.exp(-width / tau))
    fall = drop - (capacitance - 22e-15) / capacitance * lag
    assert found[1]["difference"] == pytest.approx(0.1 + 0.012 + 0.010 - 0.012 - fall)
    assert found[1]["difference"] < -0.05


def test_clamps_rescue_a_light_victim():
    p = parameters(conventional=CONVENTIONAL)
    bits = model.pattern_bits("CP7", "even")
    dvg2 = model.margins(p, bits, 0, 2, 20, "dvg2")[0]
    conventional = model.margins(p, bits, 0, 2, 20, "conventional")[0]
    assert conventional < dvg2 - 0.02


def test_patterns_hold_their_zero_counts():
    for name, (aggressors, victims) in model.PATTERNS.items():
        bits = model.pattern_bits(name, "odd")
        zeros = [sum(1 - bits[row][column] for row in range(16)) for column in range(16)]
        assert zeros[7] == victims, name
        assert zeros[5] == aggressors and zeros[8] == aggressors, name


def test_search_lands_on_the_last_code_under_the_reference():
    p = parameters()
    table = model.swing_table(p)
    assert [compare for _, _, compare in table] == sorted(compare for _, _, compare in table)
    code = model.search(p)
    assert table[code][2] == 0
    assert code == 31 or table[code + 1][2] == 1


def test_worst_offset_turns_a_thin_read_wrong():
    p = parameters(trip_mean_v=0.002, trip_sigma_v=0.004)
    assert model.decided_wrong(p, 0.013, 1)
    assert not model.decided_wrong(p, 0.015, 1)
    assert model.decided_wrong(p, -0.009, 0)
    assert not model.decided_wrong(p, -0.011, 0)


@pytest.mark.parametrize("name, value", [("cell_on_a", -1e-6), ("replica_f", 0.0), ("clamp_ohm", float("nan")),
                                         ("cell_off_a", -1e-12), ("trip_sigma_v", -0.001)])
def test_parameter_outside_its_range_stops_the_model(name, value):
    with pytest.raises(ModelError, match=name):
        parameters(**{name: value})


def test_short_code_list_stops_the_model():
    with pytest.raises(ModelError, match="wordline_s"):
        parameters(wordline_s=[1e-9] * 31)


def test_garbled_block_result_stops_the_model():
    with pytest.raises(CharacterisationError, match="i_off_a"):
        characterise.figures("i_on_a = 5e-05\ni_on_low_a = 4.8e-05\n", ["i_on_a", "i_on_low_a", "i_off_a"], "cell")
    with pytest.raises(CharacterisationError, match="not a number"):
        characterise.figures("i_on_a = nonsense\n", ["i_on_a"], "cell")
    with pytest.raises(CharacterisationError, match="31 trim codes"):
        characterise.parse_pulse("".join(f"code {k} wordline_s 4e-10 sense_after_s 1e-10 rise_s 1e-9 charge_c 2e-14\n"
                                         for k in range(31)), "pulse")


def sense_log(up, down, deltas):
    """A sense run's log: the deltas read upwards, then downwards, each level from the last read of 0 or 1."""
    reads = [1.2 if delta >= up else 0.0 for delta in deltas] + [1.2 if delta >= down else 0.0 for delta in deltas[::-1]]
    return "vdd_v = 1.2\n" + "".join(f"copy 0 read {read} level {level}\n" for read, level in enumerate(reads, 1))


def test_sense_trips_after_a_0_and_after_a_1():
    deltas = [-5.0, -2.5, 0.0, 2.5, 5.0]
    assert characterise.parse_sense(sense_log(2.5, -2.5, deltas), deltas, 1, "sense") == [(1.25, -3.75)]
    assert characterise.worse_trip((1.25, -3.75)) == -3.75
    assert characterise.worse_trip((5.0, -1.25)) == 5.0


def test_sense_run_that_never_turns_fails():
    deltas = [-5.0, -2.5, 0.0, 2.5, 5.0]
    with pytest.raises(CharacterisationError, match="copy 0"):
        characterise.parse_sense(sense_log(10.0, -2.5, deltas), deltas, 1, "sense")
    with pytest.raises(CharacterisationError, match="copy 0"):
        characterise.parse_sense(sense_log(2.5, -10.0, deltas), deltas, 1, "sense")
    with pytest.raises(CharacterisationError, match="read 10"):
        characterise.parse_sense(sense_log(2.5, -2.5, deltas).replace("copy 0 read 10 level 0.0\n", ""), deltas, 1, "sense")


def test_trip_mean_must_be_the_worse_side():
    with pytest.raises(ModelError, match="worse"):
        parameters(trip_mean_v=0.002, trip_after0_v=0.001, trip_after1_v=-0.003)


def test_wire_couplings_are_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rom_wires BL0 BL1 BL2 BLR VDD VSS\nXG BL0 VSS cparasitic c=20f\n"
                       "XC1 BL1 BL0 cparasitic c=4.5f\nXC2 BL1 BL2 cparasitic c=0.0045p\n.ends\n"
                       ".subckt rom_core BL0 BL1 BL2 BLR VDD VSS\nCw0 BL0 BL1 7.5e-16\nCw1 BL2 BLR 1e-16\nCw2 BL0 VSS 3f\n.ends\n")
    assert characterise.wire_couplings(netlist) == {(0, 1): pytest.approx(5.25e-15), (1, 2): pytest.approx(4.5e-15),
                                                    (2, 16): pytest.approx(1e-16)}
    netlist.write_text(".subckt rom_wires A B\n.ends\n")
    with pytest.raises(CharacterisationError, match="no rom_core"):
        characterise.wire_couplings(netlist)


CONVENTIONAL = {"release_step_v": {0: 0.012, 4: 0.012, 8: 0.012, 12: 0.012, 2: 0.025, 6: 0.025, 10: 0.025, 14: 0.025},
                "replica_step_v": 0.012, "data_shift_v": 0.010, "falling_shift_v": 0.010, "reference_shift_v": 0.012,
                "calibration_shift_v": 0.011}


def test_read_load_joins_the_data_line():
    p = parameters(cell_off_a=0.0, coupling_f={}, read_load_f=10e-15)
    bits = [[1] * 16 for _ in range(16)]
    bits[3][6] = 0
    found = model.read(p, bits, 3, 2, 10)
    capacitance, data = 37e-15 + 1e-15 + 32e-15, 32e-15
    drop = p.pulse_charge_c[10] / capacitance
    tau = 5000 * (capacitance - data) * data / capacitance
    lag = 5000 * data * drop / p.wordline_s[10] * (1 - math.exp(-p.wordline_s[10] / tau))
    fall = drop - (capacitance - data) / capacitance * lag
    assert found[1]["difference"] == pytest.approx(0.1 + 0.012 + 0.010 - 0.012 - fall)


def test_read_load_slows_the_replica_line():
    light, heavy = parameters(cell_off_a=0.0, coupling_f={}), parameters(cell_off_a=0.0, coupling_f={}, read_load_f=22e-15)
    assert model.replica_capacitance(heavy) == pytest.approx((102e-15, 44e-15))
    # a heavier data line takes more of the charge and trails its bitline further
    assert model.replica_drop(heavy, 16) == pytest.approx(model.replica_drop(light, 16) * 80 / 102)
    assert model.search(heavy) > model.search(light)


def test_read_load_that_empties_the_data_line_stops_the_model():
    with pytest.raises(ModelError, match="read_load_f"):
        parameters(read_load_f=-22e-15)


def test_replica_step_moves_the_comparison():
    low, high = parameters(replica_step_v=0.0), parameters(replica_step_v=0.030)
    assert model.search(high) > model.search(low)
    total, data = model.replica_capacitance(low)
    drop = model.replica_drop(low, 12)
    expected = 0.0 + 0.010 - model.data_fall(low, drop, total, data, 5000.0, 12) - (-0.245 + 0.011) < 0.002
    assert model.comparator(low, 12) == int(expected)


def test_conventional_scheme_takes_its_own_release_run():
    p = parameters(conventional=dict(CONVENTIONAL, replica_step_v=0.040, calibration_shift_v=-0.020))
    assert model.terms(p, "dvg2")["replica_step_v"] == 0.012
    assert model.terms(p, "conventional")["replica_step_v"] == 0.040
    # a higher replica line and a lower VCAL line both need more swing before CAL_CMP turns
    assert model.search(p, "conventional") > model.search(p, "dvg2")
    steps = {**CONVENTIONAL["release_step_v"], 0: 0.030, 4: 0.030, 8: 0.030, 12: 0.030}
    raised = parameters(cell_off_a=0.0, conventional=dict(CONVENTIONAL, release_step_v=steps))
    bits = [[1] * 16 for _ in range(16)]
    dvg2 = model.read(raised, bits, 3, 2, 10, "dvg2")[1]["difference"]
    conventional = model.read(raised, bits, 3, 2, 10, "conventional")[1]["difference"]
    assert conventional - dvg2 > 0.015


def test_conventional_scheme_without_its_run_stops_the_model():
    with pytest.raises(ModelError, match="conventional"):
        model.search(parameters(), "conventional")
    with pytest.raises(ModelError, match="conventional"):
        parameters(conventional={"release_step_v": {0: 0.01}})
    with pytest.raises(ModelError, match="conventional replica_step_v"):
        parameters(conventional=dict(CONVENTIONAL, replica_step_v=float("nan")))
    with pytest.raises(ModelError, match="no scheme"):
        model.terms(parameters(), "dvg3")


def test_read_load_from_the_replica_charge_balance():
    # 30 fC drawn: 70 fF alone falls 0.3 V (21 fC), so the data line took 9 fC over its 0.25 V fall
    replica = {"charge_c": 30e-15, "window_s": 0.5e-9, "bitline_fall_v": 0.3, "data_fall_v": 0.25}
    assert characterise.read_load(replica, 92e-15, 70e-15, 0.0) == pytest.approx(36e-15 - 22e-15)
    # 2 uA of leakage for 0.5 ns adds 1 fC, which the data line took too
    assert characterise.read_load(replica, 92e-15, 70e-15, 2e-6) == pytest.approx(40e-15 - 22e-15)


def test_replica_figures_are_parsed_and_checked():
    log = ("replica step_v 0.0037\nreplica window_s 6.8e-10\nreplica charge_c 3.2e-14\nreplica bitline_fall_v 0.33\n"
           "replica data_fall_v 0.26\nreplica data_offset_v -0.002\nreplica data_shift_v 0.0035\n")
    found = characterise.parse_replica(log, "release")
    assert found == {"step_v": 0.0037, "charge_c": 3.2e-14, "window_s": 6.8e-10, "bitline_fall_v": 0.33,
                     "data_fall_v": 0.26, "data_offset_v": -0.002, "data_shift_v": 0.0035}
    assert characterise.falling_shift(found) == pytest.approx(0.0015)
    with pytest.raises(CharacterisationError, match="data_fall_v"):
        characterise.parse_replica(log.replace("replica data_fall_v 0.26\n", ""), "release")
    with pytest.raises(CharacterisationError, match="not a number"):
        characterise.parse_replica(log.replace("0.26", "nan-ish"), "release")
    with pytest.raises(CharacterisationError, match="did not discharge"):
        characterise.parse_replica(log.replace("charge_c 3.2e-14", "charge_c -3.2e-14"), "release")


def test_release_deck_measures_the_second_read(tmp_path):
    deck = characterise.release_deck(tmp_path / "dvg2")
    assert "from=$&start" in deck and "let start = 10e-9" in deck
    assert "vprobe BLR BLRP 0" in (tmp_path / "dvg2" / "rom_array.sp").read_text()
    assert "xctrl_odd" not in deck
    conventional = characterise.release_deck(tmp_path / "conventional", "conventional")
    odd = next(line for line in conventional.splitlines() if line.startswith("xctrl_odd"))
    even = next(line for line in conventional.splitlines() if line.startswith("xctrl "))
    # the second control has A0 high and drives the odd clamps; the first no longer does
    assert odd.split()[1:4] == ["CLK", "AH", "0"] and " PRE_O_N PRE_O " in odd
    assert " PRE_O_N " not in even and " PRE_E_N PRE_E " in even
    with pytest.raises(CharacterisationError, match="no scheme"):
        characterise.release_deck(tmp_path / "other", "dvg3")


def test_release_runs_split_normal_and_calibration_reads(tmp_path):
    data = characterise.release_deck(tmp_path / "data")
    replica = characterise.release_deck(tmp_path / "replica", part="replica")
    # the data amplifiers fire only with READY high, the replica only with it low
    assert "xready READY vdd 0 sg13g2_tiehi" in data and "xready READY vdd 0 sg13g2_tielo" in replica
    assert "v(xcore.saed)" in data and "v(xcore.saer)" not in data and "replica charge_c" not in data
    assert "v(xcore.saer)" in replica and "v(xcore.saed)" not in replica and "data 0 shift_v" not in replica
    assert "calibration_shift_v" in replica and "line 0 step_v" in data
    with pytest.raises(CharacterisationError, match="no release run part"):
        characterise.release_deck(tmp_path / "other", part="both")


def test_shifts_take_the_vcal_line_from_the_calibration_read():
    data = "".join(f"data {k} shift_v 0.01{k}\nreference {k} shift_v 0.02\n" for k in range(4))
    found = characterise.parse_shifts(data, "calibration_shift_v = 0.005\n", "release")
    assert found == pytest.approx({"data": 0.0115, "reference": 0.02, "calibration": 0.005})
    with pytest.raises(CharacterisationError, match="calibration_shift_v"):
        characterise.parse_shifts(data, data, "release")


def test_data_shift_runs_from_quiet_to_fallen():
    p = parameters(data_shift_v=0.012, falling_shift_v=0.002, falling_data_v=0.25)
    assert model.data_shift(p, 0.0) == pytest.approx(0.012)
    assert model.data_shift(p, 0.125) == pytest.approx(0.007)
    assert model.data_shift(p, 0.25) == pytest.approx(0.002)
    assert model.data_shift(p, 0.4) == pytest.approx(0.002)
    assert model.data_shift(p, -0.01) == pytest.approx(0.012)


def test_fallen_shift_lowers_a_read0_and_the_comparison():
    quiet, fallen = parameters(cell_off_a=0.0), parameters(cell_off_a=0.0, falling_shift_v=-0.010)
    bits = [[1] * 16 for _ in range(16)]
    bits[3][6] = 0
    assert model.read(quiet, bits, 3, 2, 10)[1]["difference"] - model.read(fallen, bits, 3, 2, 10)[1]["difference"] > 0.015
    # a read-1 line barely falls, so it keeps the quiet line's shift
    assert model.read(quiet, bits, 3, 2, 10)[0]["difference"] == pytest.approx(model.read(fallen, bits, 3, 2, 10)[0]["difference"])
    assert model.search(fallen) < model.search(quiet)


def test_falling_data_must_be_a_fall():
    with pytest.raises(ModelError, match="falling_data_v"):
        parameters(falling_data_v=0.0)


def test_probe_sits_on_the_replica_cell_alone():
    words = characterise.load_image()
    text = characterise.probed_array(words, "test", 15)
    assert "XR15CR BLRP WL15 VSS rom_cell0\nvprobe BLR BLRP 0" in text
    assert "XR14CR BLR WL14 VSS rom_cell0" in text and text.count("vprobe") == 1
    with pytest.raises(CharacterisationError, match="row 16"):
        characterise.probed_array(words, "test", 16)
