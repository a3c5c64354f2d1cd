import pytest

from rom256 import timing
from rom256.image import read_image
from rom256.schedule import FIRST_READ
from rom256.waves import Waves

VDD = 1.2
WORDS = read_image("tests/cases/function.hex")


def test_every_test_read_toggles_every_address_line():
    for kind in ("setup", "hold"):
        schedule = timing.address_schedule(kind, WORDS)
        assert len(schedule.timed) == len(timing.OFFSETS[kind])
        for cycle in schedule.timed:
            other = cycle - 1 if kind == "setup" else cycle + 1
            assert schedule.addresses[cycle] ^ schedule.addresses[other] == 63
        assert schedule.address_ns == sorted(schedule.address_ns)


def test_test_addresses_show_any_wrong_line():
    for address in timing.TESTS:
        assert all(WORDS[address ^ mask] != WORDS[address] for mask in [63] + [1 << bit for bit in range(6)]), address


def test_edges_sit_at_the_offsets():
    setup = timing.address_schedule("setup", WORDS)
    hold = timing.address_schedule("hold", WORDS)
    for cycle, offset in zip(setup.timed, timing.OFFSETS["setup"]):
        assert setup.rise_ns(cycle) - setup.address_ns[cycle] == pytest.approx(offset)
    for cycle, offset in zip(hold.timed, timing.OFFSETS["hold"]):
        assert hold.address_ns[cycle + 1] - hold.rise_ns(cycle) == pytest.approx(offset)
        assert hold.address_ns[cycle] == cycle * 10.0


def ramp(time, edges, start=0.0, width=20e-12):
    """A signal stepping between 0 and VDD at the given (time, level) edges with linear ramps."""
    values = []
    for t in time:
        level = start
        for when, to in edges:
            if t >= when + width:
                level = to
            elif t > when:
                level = level + (to - level) * (t - when) / width
        values.append(level)
    return values


def synthetic(schedule, sample_ns=0.1):
    """Pins at the schedule's times; registers that take the address present sample_ns after the CLK
    rise, and DOUT the word of the address taken."""
    stop = (schedule.cycles + 0.5) * 10e-9
    time = sorted({n * 10e-12 for n in range(int(stop / 10e-12) + 1)})
    clock = []
    for cycle in range(schedule.cycles):
        clock += [(schedule.rise_ns(cycle) * 1e-9, VDD), ((schedule.rise_ns(cycle) + 5) * 1e-9, 0.0)]
    applied = list(zip(schedule.address_ns, schedule.addresses))

    def address_at(t_ns):
        return [address for when, address in applied if when <= t_ns][-1]
    taken = [address_at(schedule.rise_ns(cycle) + sample_ns) for cycle in range(schedule.cycles)]
    signals = {"clk": ramp(time, clock), "ready": ramp(time, [(89e-9, VDD)])}
    for bit in range(6):
        signals[f"a{bit}"] = ramp(time, [(when * 1e-9, VDD * (address >> bit & 1)) for when, address in applied],
                                  VDD * (schedule.addresses[0] >> bit & 1))
    nodes = ["xrom.xctrl.col0", "xrom.xctrl.col1", "xrom.ra2", "xrom.ra3", "xrom.ra4", "xrom.ra5"]
    for bit, node in enumerate(nodes):
        signals[node] = ramp(time, [((schedule.rise_ns(c) + 0.3) * 1e-9, VDD * (taken[c] >> bit & 1)) for c in range(schedule.cycles)])
    for bit in range(4):
        signals[f"dout{bit}"] = ramp(time, [((schedule.rise_ns(c) + 3) * 1e-9, VDD * (WORDS[taken[c]] >> bit & 1))
                                            for c in range(FIRST_READ, schedule.cycles)])
    return Waves(time, signals)


def test_setup_known_answer():
    # registers that sample 0.1 ns after the rise pass a setup of -0.05 ns and fail -0.15 ns
    schedule = timing.address_schedule("setup", WORDS)
    found = timing.address_figures(synthetic(schedule), schedule, VDD)
    assert found["pass_ns"] == pytest.approx(-0.05, abs=0.005)
    assert found["fail_ns"] == pytest.approx(-0.15, abs=0.005)
    assert found["errors"] == 1


def test_hold_known_answer():
    schedule = timing.address_schedule("hold", WORDS)
    found = timing.address_figures(synthetic(schedule), schedule, VDD)
    assert found["pass_ns"] == pytest.approx(0.12, abs=0.005)
    assert found["fail_ns"] == pytest.approx(0.06, abs=0.005)


def test_every_read_passing_leaves_no_failure():
    schedule = timing.address_schedule("hold", WORDS, offsets=[1.0, 0.6])
    found = timing.address_figures(synthetic(schedule), schedule, VDD)
    assert found["fail_ns"] is None and found["pass_ns"] == pytest.approx(0.6, abs=0.005)


def test_missing_register_fails():
    schedule = timing.address_schedule("setup", WORDS, offsets=[1.0])
    waves = synthetic(schedule)
    del waves.signals["xrom.ra4"]
    with pytest.raises(Exception, match="ra4"):
        timing.address_figures(waves, schedule, VDD)


def test_clock_high_schedule_keeps_the_function_reads():
    from rom256.schedule import function_schedule
    schedule = timing.clock_high_schedule(WORDS, 3.5)
    plain = function_schedule("x", WORDS)
    assert schedule.high_ns == 3.5 and schedule.addresses == plain.addresses and schedule.timed == plain.timed


def test_fine_steps_fit_the_test_addresses():
    for kind in ("setup", "hold"):
        schedule = timing.address_schedule(kind, WORDS, timing.FINE[kind])
        assert len(schedule.timed) == len(timing.FINE[kind]) and schedule.address_ns == sorted(schedule.address_ns)


def test_bad_arguments_fail(monkeypatch):
    assert timing.main(["sideways"]) == 2
    assert timing.main(["clock_high", "fine"]) == 2
    assert timing.main(["setup", "coarse"]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert timing.main(["setup"]) == 1


def test_pin_high_known_answer():
    schedule = timing.clock_high_schedule(WORDS, 3.0)
    stop = (schedule.cycles + 0.5) * 10e-9
    time = [n * 20e-12 for n in range(int(stop / 20e-12) + 1)]
    edges = []
    for cycle in range(schedule.cycles):
        edges += [((schedule.rise_ns(cycle) + 0.04) * 1e-9, VDD), ((schedule.rise_ns(cycle) + 3.06) * 1e-9, 0.0)]
    waves = Waves(time, {"clk": ramp(time, edges)})
    assert timing.pin_high(waves, schedule, VDD) == pytest.approx(3.02, abs=0.005)
    del waves.signals["clk"]
    with pytest.raises(Exception, match="clk"):
        timing.pin_high(waves, schedule, VDD)
