import pytest

from rom256 import measure
from rom256.measure import MeasureError
from rom256.schedule import FIRST_READ, Schedule, calibration_addresses
from rom256.waves import Waves

VDD = 1.2
STEP = 0.05e-9


def grid(stop_ns):
    return [n * STEP for n in range(int(stop_ns * 1e-9 / STEP) + 1)]


def steps(time, edges, start=0.0):
    """A 0 or VDD signal with 50 ps ramps at the given (time, level) edges."""
    values, level, pending = [], start, sorted(edges)
    for t in time:
        while pending and t >= pending[0][0] + 50e-12:
            level = pending.pop(0)[1]
        if pending and t > pending[0][0]:
            fraction = (t - pending[0][0]) / 50e-12
            values.append(level + (pending[0][1] - level) * fraction)
        else:
            values.append(level)
    return values


def bench(words, addresses, timed, ready_ns=150.0, dout_delay_ns=3.0, wrong=None):
    schedule = Schedule("test", "none", words, addresses, timed=timed)
    time = grid(schedule.cycles * 10 + 5)
    signals = {"ready": steps(time, [(ready_ns * 1e-9, VDD)]),
               "clk": steps(time, [e for n in range(schedule.cycles) for e in (((n + 0.5) * 10e-9, VDD), ((n + 1) * 10e-9, 0))])}
    outputs = {bit: [] for bit in range(4)}
    for cycle in range(FIRST_READ, schedule.cycles):
        word = schedule.expected(cycle)
        if wrong is not None and cycle == wrong:
            word ^= 1
        for bit in range(4):
            outputs[bit].append(((schedule.rise_ns(cycle) + dout_delay_ns) * 1e-9, VDD * (word >> bit & 1)))
    for bit in range(4):
        signals[f"dout{bit}"] = steps(time, outputs[bit])
    return schedule, Waves(time, signals)


def simple(wrong=None, delay=3.0):
    words = [address % 16 for address in range(64)]
    addresses = calibration_addresses() + [5, 10, 3, 12]
    return bench(words, addresses, [FIRST_READ + 1, FIRST_READ + 3], wrong=wrong, dout_delay_ns=delay)


def test_reads_and_errors():
    schedule, waves = simple()
    assert measure.read_errors(waves, schedule, VDD) == (0, 2)
    schedule, waves = simple(wrong=FIRST_READ + 3)
    assert measure.read_errors(waves, schedule, VDD) == (1, 2)


def test_calibration_cycles_count_rising_edges():
    schedule, waves = simple()
    # release at 20 ns; READY at 150 ns; rises at 25, 35, ... 145 ns: 13 edges
    assert measure.calibration_cycles(waves, schedule, VDD) == 13


def test_clock_to_data_known_and_doubled():
    schedule, waves = simple(delay=2.0)
    assert measure.clock_to_data(waves, schedule, VDD) == pytest.approx(2.0 + 0.025 - 0.025, abs=0.03)
    schedule, waves = simple(delay=4.0)
    assert measure.clock_to_data(waves, schedule, VDD) == pytest.approx(4.0, abs=0.03)


def test_timed_read_must_toggle():
    words = [7] * 64
    schedule, waves = bench(words, calibration_addresses() + [1, 2], [FIRST_READ + 1])
    with pytest.raises(MeasureError, match="toggles no output bit"):
        measure.clock_to_data(waves, schedule, VDD)


def test_ready_missing_fails():
    schedule, waves = simple()
    waves.signals["ready"] = [0.0] * len(waves.time)
    with pytest.raises(MeasureError, match="READY never rose"):
        measure.read_errors(waves, schedule, VDD)


def margin_waves(dl, ref, word):
    schedule = Schedule("margin", "none", [word] * 64, calibration_addresses() + [0, 0], timed=[FIRST_READ + 1])
    time = grid(schedule.cycles * 10 + 5)
    sense = (schedule.rise_ns(FIRST_READ + 1) + 2) * 1e-9
    signals = {"xrom.xcore.saed": steps(time, [(sense, VDD), (sense + 3e-9, 0)])}
    for bit in range(4):
        signals[f"xrom.dl{bit}"] = [dl[bit]] * len(time)
        signals[f"xrom.ref{bit}"] = [ref[bit]] * len(time)
    return schedule, Waves(time, signals)


@pytest.mark.parametrize("dl", [(1.19, 1.15, 0.85, 0.95), (1.15, 1.19, 0.95, 0.85)])
def test_margins_pick_the_worst_in_either_order(dl):
    schedule, waves = margin_waves(dl, [1.1] * 4, 0b0011)
    read1, read0 = measure.margins(waves, schedule, VDD)
    assert read1 == pytest.approx(50.0)
    assert read0 == pytest.approx(150.0)


def test_margin_sign_and_missing_class():
    schedule, waves = margin_waves([1.0] * 4, [1.1] * 4, 0b0001)
    read1, read0 = measure.margins(waves, schedule, VDD)
    assert read1 == pytest.approx(-100.0) and read0 == pytest.approx(100.0)
    schedule, waves = margin_waves([1.0] * 4, [1.1] * 4, 0b1111)
    with pytest.raises(MeasureError, match="both a 1 and a 0"):
        measure.margins(waves, schedule, VDD)


def gap_waves(open_ns, clamp_ns):
    schedule = Schedule("gap", "none", [0] * 64, calibration_addresses() + [0], timed=[FIRST_READ])
    time = grid(schedule.cycles * 10 + 5)
    rise = schedule.rise_ns(FIRST_READ)
    high_until = lambda ns: steps(time, [(rise * 1e-9, VDD), ((rise + ns) * 1e-9, 0)])
    flat = [0.0] * len(time)
    signals = {"xrom.y0": high_until(open_ns), "xrom.y1": flat, "xrom.y2": flat, "xrom.y3": flat,
               "xrom.ys": high_until(open_ns - 0.2), "xrom.pre_e_n": high_until(clamp_ns),
               "xrom.pre_o_n": flat, "xrom.pre_r_n": high_until(clamp_ns + 0.1)}
    return schedule, Waves(time, signals)


def test_mux_to_clamp_gap_and_its_sign():
    schedule, waves = gap_waves(2.0, 5.0)
    assert measure.mux_to_clamp(waves, schedule, VDD) == pytest.approx(3.0, abs=0.03)
    schedule, waves = gap_waves(5.0, 4.0)
    assert measure.mux_to_clamp(waves, schedule, VDD) == pytest.approx(-1.0, abs=0.03)


def test_supply_current_average():
    schedule = Schedule("power", "none", [0] * 64, calibration_addresses() + [0, 1], timed=[FIRST_READ, FIRST_READ + 1])
    time = grid(schedule.cycles * 10 + 5)
    waves = Waves(time, {"i(vddm)": [-100e-6 if t < 190e-9 else -300e-6 for t in time]})
    # reads from 185 ns to 205 ns: 5 ns at 100 uA and 15 ns at 300 uA
    assert measure.supply_current(waves, schedule) == pytest.approx(250.0, rel=0.01)
