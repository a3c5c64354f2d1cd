import pytest

from rom256 import measure
from rom256.measure import MeasureError
from rom256.schedule import FIRST_READ, SEARCH, Schedule, calibration_addresses
from rom256.waves import WaveError, Waves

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


# READY rises just after the fall that ends the search, as rom_cal puts it out
READY_NS = FIRST_READ * 10 + 0.3


def bench(words, addresses, timed, ready_ns=READY_NS, dout_delay_ns=3.0, wrong=None):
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
    # release at 20 ns; READY at 90.3 ns; rises at 25, 35, ... 85 ns: 7 edges
    assert measure.calibration_cycles(waves, schedule, VDD) == SEARCH == 7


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


def terms_waves():
    """Bit 0 reads 1 from bitline 2 and bit 1 from bitline 6: each line steps 10 mV above VDD at
    release, then falls steadily from just after the wordline rises (20 and 60 mV by the select's
    closing), and the data lines sit 5 mV below their bitlines at sense enable. The references are 100 mV down."""
    schedule, waves = margin_waves([0] * 4, [VDD - 0.1] * 4, 0b0011)
    schedule.notes = {"row": 3, "select": 2}
    rise = schedule.rise_ns(FIRST_READ + 1)
    time = waves.time
    waves.signals["xrom.wl3"] = steps(time, [((rise + 0.5) * 1e-9, VDD), ((rise + 1.5) * 1e-9, 0)])
    waves.signals["xrom.y2"] = steps(time, [(rise * 1e-9, VDD), ((rise + 1.7) * 1e-9, 0)])
    sense = (rise + 2) * 1e-9
    for bit, line, fall in ((0, 2, 0.02), (1, 6, 0.06)):
        start, closing = (rise + 0.6) * 1e-9, (rise + 1.745) * 1e-9
        level = lambda t: VDD + 0.01 - fall * min(max(t - start, 0), closing - start) / (closing - start)
        waves.signals[f"xrom.bl{line}"] = [level(t) for t in time]
        waves.signals[f"xrom.dl{bit}"] = [level(t) - 0.005 for t in time]
    return schedule, waves


def test_read1_terms_add_up_to_the_margin():
    schedule, waves = terms_waves()
    bit, terms = measure.read1_terms(waves, schedule, VDD)
    assert bit == 1
    assert terms["step"] == pytest.approx(10, abs=0.5)
    assert terms["fall"] == pytest.approx(-60, abs=1)
    assert terms["share"] == pytest.approx(-5, abs=0.5)
    assert terms["reference"] == pytest.approx(100, abs=0.5)
    read1, _ = measure.margins(waves, schedule, VDD)
    assert sum(terms.values()) == pytest.approx(read1, abs=0.01)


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


def sense_gap_waves(off_ns, fire_ns, fire_at=(True,) * 5, blink_ns=None):
    """Selected Y0 and YS fall (their complements rise) at off_ns after the clock edge, and the
    five tails fire at fire_ns; the other selects stay off. Y0 may blink off for 0.2 ns first."""
    schedule = Schedule("sense", "none", [0] * 64, calibration_addresses() + [0], timed=[FIRST_READ])
    time = grid(schedule.cycles * 10 + 5)
    rise = schedule.rise_ns(FIRST_READ)
    on_until = lambda ns: steps(time, [(rise * 1e-9, VDD), ((rise + ns) * 1e-9, 0)])
    off_until = lambda ns: steps(time, [(rise * 1e-9, 0), ((rise + ns) * 1e-9, VDD)], start=VDD)
    low, high = [0.0] * len(time), [VDD] * len(time)
    y0 = on_until(off_ns)
    if blink_ns is not None:
        y0 = steps(time, [(rise * 1e-9, VDD), ((rise + blink_ns) * 1e-9, 0), ((rise + blink_ns + 0.2) * 1e-9, VDD),
                          ((rise + off_ns) * 1e-9, 0)])
    signals = {"xrom.y0": y0, "xrom.y1": low, "xrom.y2": low, "xrom.y3": low,
               "xrom.ys": on_until(off_ns - 0.1), "xrom.yb0": off_until(off_ns - 0.05),
               "xrom.yb1": high, "xrom.yb2": high, "xrom.yb3": high, "xrom.ysb": off_until(off_ns - 0.1)}
    for name, fires in zip(measure.FIRES + [measure.REPLICA_FIRE], fire_at):
        signals[name] = steps(time, [((rise + fire_ns) * 1e-9, VDD)]) if fires else low
    signals["ready"] = steps(time, [(READY_NS * 1e-9, VDD)])
    return schedule, Waves(time, signals)


def test_sense_gap_from_the_last_gate_off_to_the_first_tail():
    # Y0 falls from 2.0 ns and is below 10% 45 ps later; the tails start at 2.5 ns and pass 25% 12.5 ps on.
    schedule, waves = sense_gap_waves(2.0, 2.5)
    assert measure.sense_gap(waves, schedule, VDD) == pytest.approx(467.5, abs=2)
    schedule, waves = sense_gap_waves(2.5, 2.0)
    assert measure.sense_gap(waves, schedule, VDD) < 0


def test_sense_gap_takes_the_closing_after_a_blink():
    schedule, waves = sense_gap_waves(2.0, 2.5, blink_ns=0.8)
    assert measure.sense_gap(waves, schedule, VDD) == pytest.approx(467.5, abs=2)
    schedule, waves = sense_gap_waves(2.6, 2.5, blink_ns=0.8)
    assert measure.sense_gap(waves, schedule, VDD) < 0


def test_sense_gap_needs_every_data_tail():
    schedule, waves = sense_gap_waves(2.0, 2.5, fire_at=(True, True, False, True, True))
    with pytest.raises(MeasureError, match="never fired"):
        measure.sense_gap(waves, schedule, VDD)


def test_sense_gap_without_the_replica_after_ready():
    schedule, waves = sense_gap_waves(2.0, 2.5, fire_at=(True, True, True, True, False))
    assert measure.sense_gap(waves, schedule, VDD) == pytest.approx(467.5, abs=2)
    assert measure.replica_fires(waves, schedule, VDD) == 0
    schedule, waves = sense_gap_waves(2.0, 2.5)
    assert measure.replica_fires(waves, schedule, VDD) == 1


def test_replica_fires_needs_ready():
    schedule, waves = sense_gap_waves(2.0, 2.5)
    waves.signals["ready"] = [0.0] * len(waves.time)
    with pytest.raises(MeasureError, match="READY never rose"):
        measure.replica_fires(waves, schedule, VDD)


def test_supply_current_average():
    schedule = Schedule("power", "none", [0] * 64, calibration_addresses() + [0, 1], timed=[FIRST_READ, FIRST_READ + 1])
    time = grid(schedule.cycles * 10 + 5)
    step = (schedule.rise_ns(FIRST_READ) + 5) * 1e-9
    waves = Waves(time, {"i(vddm)": [-100e-6 if t < step else -300e-6 for t in time]})
    # two reads, 20 ns from the first rise: 5 ns at 100 uA and 15 ns at 300 uA
    assert measure.supply_current(waves, schedule) == pytest.approx(250.0, rel=0.01)


def ramp(time, points):
    """Piecewise-linear signal through (time, level) points, flat outside them."""
    values = []
    for t in time:
        if t <= points[0][0]:
            values.append(points[0][1])
        elif t >= points[-1][0]:
            values.append(points[-1][1])
        else:
            for (t0, v0), (t1, v1) in zip(points, points[1:]):
                if t0 <= t <= t1:
                    values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                    break
    return values


def replica_waves(top=1.22, bottom=0.87, at_sense=0.88, later=0.6):
    """One read on row 0 at cycle 1 (rise 15 ns): the replica line starts at top, falls to bottom while
    the wordline is up, shares charge back to at_sense by SAE and is clamped at CLK fall. The next
    read falls further, to later, and must not count."""
    schedule = Schedule("calibration", "none", [0] * 64, [0, 0, 0], timed=[1], notes={"row": 0})
    time = grid(35)
    ns = 1e-9
    signals = {
        "xrom.wl0": ramp(time, [(0, 0), (15.8 * ns, 0), (15.9 * ns, VDD), (17.0 * ns, VDD), (17.1 * ns, 0),
                                (25.8 * ns, 0), (25.9 * ns, VDD), (27.0 * ns, VDD), (27.1 * ns, 0)]),
        "xrom.sae": steps(time, [(17.4 * ns, VDD), (20.0 * ns, 0), (27.4 * ns, VDD), (30.0 * ns, 0)]),
        "xrom.pre_r_n": steps(time, [(15.2 * ns, VDD), (20.2 * ns, 0), (25.2 * ns, VDD), (30.2 * ns, 0)]),
        "xrom.blr": ramp(time, [(0, VDD), (15.2 * ns, VDD), (15.4 * ns, top), (15.9 * ns, top), (17.1 * ns, bottom),
                                (17.35 * ns, at_sense), (20.2 * ns, at_sense), (20.5 * ns, VDD), (25.2 * ns, VDD),
                                (25.4 * ns, top), (25.9 * ns, top), (27.1 * ns, later), (30.5 * ns, VDD)]),
    }
    return schedule, Waves(time, signals)


def test_replica_fall_known_answer():
    schedule, waves = replica_waves()
    whole, at_sense, to_clamp = measure.replica_fall(waves, schedule, VDD, 1, 0)
    # from 1.22 V at the wordline's rise to 0.87 V, and 0.88 V at SAE
    assert whole == pytest.approx(350.0, abs=0.5)
    assert at_sense == pytest.approx(340.0, abs=1.0)
    assert to_clamp == pytest.approx(350.0, abs=0.5)


def test_replica_fall_is_the_lowest_point_not_the_level_at_sense():
    schedule, waves = replica_waves(bottom=0.80, at_sense=0.90)
    whole, at_sense, _ = measure.replica_fall(waves, schedule, VDD, 1, 0)
    assert whole == pytest.approx(420.0, abs=0.5)
    assert at_sense == pytest.approx(320.0, abs=1.0)


def test_replica_fall_leaves_out_the_leakage_after_sense():
    # the line leaks from 0.88 V at SAE to 0.80 V before the clamp returns
    schedule, waves = replica_waves()
    time = waves.time
    blr = waves.signals["xrom.blr"]
    for index, t in enumerate(time):
        if 17.35e-9 <= t <= 20.2e-9:
            blr[index] = 0.88 - 0.08 * min(1.0, (t - 17.35e-9) / 2.5e-9)
    whole, at_sense, to_clamp = measure.replica_fall(waves, schedule, VDD, 1, 0)
    assert whole == pytest.approx(350.0, abs=0.5)
    assert to_clamp == pytest.approx(420.0, abs=1.0)


def test_replica_fall_needs_its_edges():
    schedule, waves = replica_waves()
    waves.signals["xrom.pre_r_n"] = [VDD] * len(waves.time)
    with pytest.raises(MeasureError, match="clamp never returned"):
        measure.replica_fall(waves, schedule, VDD, 1, 0)
    schedule, waves = replica_waves()
    waves.signals["xrom.wl0"] = [0.0] * len(waves.time)
    with pytest.raises(MeasureError, match="WL0 never rose"):
        measure.replica_fall(waves, schedule, VDD, 1, 0)


def test_landed_replica_known_answer():
    schedule, waves = replica_waves()
    for bit in range(5):
        waves.signals[f"xrom.trim{bit}"] = [VDD * (21 >> bit & 1)] * len(waves.time)
    found = measure.landed_replica(waves, schedule, VDD, 1)
    assert found["replica_swing_mv"] == pytest.approx(350.0, abs=0.5)
    assert found["replica_at_sense_mv"] == pytest.approx(340.0, abs=1.0)
    assert found["land_code"] == 21


def drift_case(swing, read1, read0, errors=0):
    return {"replica_swing_mv": swing, "replica_at_sense_mv": swing - 10, "read1_mv": read1, "read0_mv": read0,
            "errors": errors}


@pytest.mark.parametrize("order", [1, -1])
def test_drift_worst_in_either_order(order):
    cases = [drift_case(310.0, 95.0, 180.0), drift_case(372.0, 81.0, 230.0, errors=1), drift_case(295.0, 120.0, 150.0)]
    worst = measure.drift_worst(cases[::order])
    assert worst["replica_swing_mv"] == [295.0, 372.0]
    assert worst["read1_mv"] == 81.0 and worst["read0_mv"] == 150.0
    assert worst["errors"] == 1


def test_drift_worst_needs_cases():
    with pytest.raises(MeasureError, match="no drift case"):
        measure.drift_worst([])


def test_held_read_errors_count_wrong_words():
    words = [address % 16 for address in range(64)]
    schedule, waves = bench(words, [5, 10], [1], wrong=None)
    schedule.compared = [0, 1]
    # bench() drives DOUT from FIRST_READ on, so give the two cycles their words here
    time = waves.time
    for bit in range(4):
        edges = [((schedule.rise_ns(cycle) + 3.0) * 1e-9, VDD * (schedule.expected(cycle) >> bit & 1)) for cycle in (0, 1)]
        waves.signals[f"dout{bit}"] = steps(time, edges)
    assert measure.held_read_errors(waves, schedule, VDD) == 0
    schedule.words = [word ^ 2 for word in words]
    assert measure.held_read_errors(waves, schedule, VDD) == 2


def calibration_run(code, ready_ns=90.3, stop_ns=92.5):
    from rom256.schedule import drift_calibration_schedule
    schedule = drift_calibration_schedule("none", [0] * 64)
    time = grid(stop_ns)
    signals = {"ready": steps(time, [(ready_ns * 1e-9, VDD)])}
    for bit in range(5):
        # the trial code ends one below the landed code, which is set at READY
        trial = code - 1 if code else 0
        signals[f"xrom.trim{bit}"] = steps(time, [(70e-9, VDD * (trial >> bit & 1)), (ready_ns * 1e-9, VDD * (code >> bit & 1))])
    return schedule, Waves(time, signals)


def test_drift_calibration_reads_the_code_after_ready():
    schedule, waves = calibration_run(22)
    assert measure.drift_calibration(waves, schedule, VDD) == (7, 22)


def test_drift_calibration_fails_without_ready_or_time():
    schedule, waves = calibration_run(22, ready_ns=300.0)
    with pytest.raises(MeasureError, match="READY never rose"):
        measure.drift_calibration(waves, schedule, VDD)
    schedule, waves = calibration_run(22, ready_ns=92.0)
    with pytest.raises(MeasureError, match="too soon"):
        measure.drift_calibration(waves, schedule, VDD)


def access_waves(reach_bit1=True):
    """Word 0 then word 3: bits 0 and 1 rise. Wordline 0.8 to 2.0 ns after the clock, sense enable
    at 2.9 ns, Q at 3.5 ns and DOUT at 3.7 ns."""
    words = [address % 16 for address in range(64)]
    schedule = Schedule("access", "none", words, calibration_addresses() + [0, 3], timed=[FIRST_READ + 1])
    schedule.notes = {"row": 3, "select": 2}
    time = grid(schedule.cycles * 10 + 5)
    rise = schedule.rise_ns(FIRST_READ + 1)
    at = lambda ns: (rise + ns) * 1e-9
    signals = {"clk": steps(time, [(at(-0.025), VDD), (at(5), 0)]),
               "xrom.wl3": steps(time, [(at(0.775), VDD), (at(1.975), 0)]),
               "xrom.xcore.saed": steps(time, [(at(2.875), VDD), (at(5), 0)])}
    for bit in range(4):
        rises = bit == 0 or (bit == 1 and reach_bit1)
        signals[f"xrom.xcore.q{bit}"] = steps(time, [(at(3.475), VDD)] if rises else [])
        signals[f"dout{bit}"] = steps(time, [(at(3.675), VDD)] if rises else [])
    return schedule, Waves(time, signals)


def test_access_terms_add_up():
    schedule, waves = access_waves()
    terms = measure.access_terms(waves, schedule, VDD)
    assert terms["missed_bits"] == 0
    for name, value in (("address", 0.8), ("pulse", 1.2), ("to_sense", 0.9), ("latch", 0.6), ("output", 0.2)):
        assert terms[name] == pytest.approx(value, abs=0.03)


def test_access_terms_count_a_bit_that_never_arrives():
    schedule, waves = access_waves(reach_bit1=False)
    terms = measure.access_terms(waves, schedule, VDD)
    assert terms["missed_bits"] == 1
    assert "latch" not in terms and "output" not in terms
    assert terms["to_sense"] == pytest.approx(0.9, abs=0.03)


def search_waves(decisions, resolve_ns=None, cmp_ns=3.2, codes=(16, 24, 20, 18, 17, 17), trim_ns=None):
    """One search released at cycle 2: trial reads in cycles 4 to 8, the replica latch resolving 3 ns after
    each rise (its loser falling with a 50 ps ramp), CAL_CMP turning cmp_ns after the rise where the decision
    changes, and each trim code put out 0.1 ns after its fall, the trim latch gate rising 0.2 ns after each rise."""
    from rom256.schedule import RELEASE, trial_cycles
    schedule = Schedule("calibration", "none", [0] * 64, calibration_addresses() + [0], resets=[(0, RELEASE)])
    time = grid(schedule.cycles * 10 + 5)
    resolve_ns = resolve_ns or {}
    trim_ns = trim_ns or {}
    clock = [e for n in range(schedule.cycles) for e in (((n + 0.5) * 10e-9, VDD), ((n + 1) * 10e-9, 0))]
    latchp, latchn, compare, enable, gate = [], [], [], [], []
    last = 0
    for cycle, decision in zip(trial_cycles(RELEASE), decisions):
        rise = schedule.rise_ns(cycle)
        resolved = (rise + resolve_ns.get(cycle, 3.0)) * 1e-9
        (latchn if decision else latchp).extend([(resolved, 0), ((rise + 5.2) * 1e-9, VDD)])
        enable.extend([((rise + 2) * 1e-9, VDD), ((rise + 5.2) * 1e-9, 0)])
        if decision != last:
            compare.append(((rise + cmp_ns) * 1e-9, VDD * decision))
        last = decision
    for cycle in range(schedule.cycles):
        gate.extend([((schedule.rise_ns(cycle) + 0.2) * 1e-9, VDD), (((cycle + 1) * 10 + 0.2) * 1e-9, 0)])
    signals = {"clk": steps(time, clock), "xrom.cal_clk": steps(time, [(when + 0.1e-9, level) for when, level in clock]),
               "xrom.xcore.xsar_latchp": steps(time, latchp, VDD),
               "xrom.xcore.xsar_latchn": steps(time, latchn, VDD), "xrom.cal_cmp": steps(time, compare),
               "xrom.xcore.saer": steps(time, enable), "xrom.xpulse.clkt": steps(time, gate)}
    trims = [((cycle * 10 + trim_ns.get(cycle, 0.1)) * 1e-9, code) for cycle, code in zip(range(4, 10), codes)]
    for bit in range(5):
        signals[f"xrom.trim{bit}"] = steps(time, [(when, VDD * (code >> bit & 1)) for when, code in trims])
    return schedule, Waves(time, signals)


def test_sample_margin_known_answer():
    # CAL_CMP reaches 90% 3.245 ns after the rise, 0.22 ns after the latch nodes come 600 mV apart at
    # 3.025 ns, and the logic's gated clock falls through VDD/2 0.1 ns after CLK, at 5.125 ns: 1.88 ns
    # on every read
    schedule, waves = search_waves([1, 1, 0, 0, 1])
    margin, enable = measure.cal_sample_margin(waves, schedule, VDD)
    assert margin == pytest.approx(1880, abs=5)
    assert enable == pytest.approx(2.0, abs=0.005)


def test_sample_margin_times_a_repeated_decision_from_its_latch():
    # the second read repeats the first decision and resolves 1 ns late, so CAL_CMP has no edge there:
    # 5.125 - (4.025 + 0.22) ns
    schedule, waves = search_waves([1, 1, 0, 0, 1], resolve_ns={5: 4.0})
    assert measure.cal_sample_margin(waves, schedule, VDD)[0] == pytest.approx(880, abs=5)


def test_sample_margin_goes_negative_past_the_fall():
    schedule, waves = search_waves([1, 1, 0, 0, 1], cmp_ns=5.5)
    assert measure.cal_sample_margin(waves, schedule, VDD)[0] == pytest.approx(5125 - 5545, abs=5)


def test_sample_margin_needs_its_nodes_and_an_edge():
    schedule, waves = search_waves([1, 1, 0, 0, 1])
    del waves.signals["xrom.xcore.xsar_latchn"]
    with pytest.raises(WaveError, match="xsar_latchn"):
        measure.cal_sample_margin(waves, schedule, VDD)
    schedule, waves = search_waves([1, 1, 0, 0, 1])
    del waves.signals["xrom.cal_clk"]
    with pytest.raises(WaveError, match="cal_clk"):
        measure.cal_sample_margin(waves, schedule, VDD)
    schedule, waves = search_waves([0, 0, 0, 0, 0])
    waves.signals["xrom.xcore.xsar_latchn"] = [0.0] * len(waves.time)
    with pytest.raises(MeasureError, match="turned on no trial read"):
        measure.cal_sample_margin(waves, schedule, VDD)


def test_trim_setup_known_answer():
    # the latch gate crosses VDD/2 0.225 ns after the rise and TRIM is settled 0.145 ns after its fall
    schedule, waves = search_waves([1, 1, 0, 0, 1])
    assert measure.trim_setup(waves, schedule, VDD) == pytest.approx(5080, abs=5)
    schedule, waves = search_waves([1, 1, 0, 0, 1], trim_ns={6: 3.0})
    assert measure.trim_setup(waves, schedule, VDD) == pytest.approx(5225 - 3045, abs=5)


def test_trim_setup_needs_an_edge_on_every_trial():
    schedule, waves = search_waves([1, 1, 0, 0, 1], codes=(16, 24, 24, 18, 17, 17))
    with pytest.raises(MeasureError, match="cycle 6: no TRIM edge"):
        measure.trim_setup(waves, schedule, VDD)
    schedule, waves = search_waves([1, 1, 0, 0, 1])
    del waves.signals["xrom.xpulse.clkt"]
    with pytest.raises(WaveError, match="clkt"):
        measure.trim_setup(waves, schedule, VDD)


def test_drift_read_takes_the_replica_from_its_own_read(monkeypatch):
    from rom256.patterns import margin_image
    from rom256.schedule import drift_read_schedule
    words, (row, select) = margin_image()
    schedule = drift_read_schedule("x", words, row, select)
    seen = {}

    def replica_fall(waves, schedule, vdd, cycle, line_row):
        seen["replica"] = (cycle, line_row)
        return 320.0, 315.0, 330.0

    monkeypatch.setattr(measure, "replica_fall", replica_fall)
    monkeypatch.setattr(measure, "margins", lambda waves, schedule, vdd: seen.setdefault("margins", schedule.timed[0]) and (90.0, 140.0))
    monkeypatch.setattr(measure, "held_read_errors", lambda waves, schedule, vdd: 0)
    found = measure.drift_read(None, schedule, VDD)
    assert seen == {"replica": (schedule.notes["replica"], row), "margins": schedule.timed[0]}
    assert seen["replica"][0] < schedule.reads[0] and found["replica_swing_mv"] == 320.0


def calibrated_waves(trials=(16, 8, 12, 10, 11), landed=11):
    """Reset, a search with trial codes in cycles 4 to 8 and two reads of row 0: the replica line falls
    200 mV plus 10 mV a code in every read, and the timed read (select 2, word 3) has data lines 50 mV
    above and 150 mV below their references."""
    words = [3] * 64
    addresses = calibration_addresses() + [1, 2]
    schedule, waves = bench(words, addresses, [FIRST_READ + 1])
    schedule.notes = {"row": 0, "select": 2}
    time, ns = waves.time, 1e-9
    codes = [0] * 4 + list(trials) + [landed, landed]
    for bit in range(5):
        waves.signals[f"xrom.trim{bit}"] = steps(time, [(cycle * 10 * ns, VDD * (code >> bit & 1)) for cycle, code in enumerate(codes)])
    sae, wordline, clamp, replica = [], [(0, 0)], [], [(0, VDD)]
    for cycle in range(schedule.cycles):
        rise = schedule.rise_ns(cycle) * ns
        sae += [(rise + 2 * ns, VDD), (rise + 5 * ns, 0)]
        clamp += [(rise + 0.2 * ns, VDD), (rise + 5.2 * ns, 0)]
        wordline += [(rise + 0.8 * ns, 0), (rise + 0.9 * ns, VDD), (rise + 1.6 * ns, VDD), (rise + 1.7 * ns, 0)]
        bottom = VDD - 0.2 - 0.01 * codes[cycle]
        # the replica clamp holds the line from the second read after the search
        if cycle < FIRST_READ + 1:
            replica += [(rise + 0.9 * ns, VDD), (rise + 1.7 * ns, bottom), (rise + 5.2 * ns, bottom), (rise + 5.5 * ns, VDD)]
    waves.signals.update({"xrom.sae": steps(time, sae), "xrom.pre_r_n": steps(time, clamp), "xrom.wl0": ramp(time, wordline),
                          "xrom.blr": ramp(time, replica)})
    sense = (schedule.rise_ns(FIRST_READ + 1) + 2) * ns
    waves.signals["xrom.xcore.saed"] = steps(time, [(sense, VDD), (sense + 3 * ns, 0)])
    for bit, level in enumerate([1.15, 1.15, 0.95, 0.98]):
        waves.signals[f"xrom.dl{bit}"] = [level] * len(time)
        waves.signals[f"xrom.ref{bit}"] = [1.1] * len(time)
    return schedule, waves


def test_calibrated_read_known_answer():
    schedule, waves = calibrated_waves()
    found, trials = measure.calibrated_read(waves, schedule, VDD)
    assert found["land_code"] == 11 and found["errors"] == 0 and found["cycles"] == SEARCH
    assert found["replica_swing_mv"] == pytest.approx(310.0, abs=0.5)
    assert found["read1_mv"] == pytest.approx(50.0) and found["read0_mv"] == pytest.approx(120.0)
    assert [code for code, _ in trials] == [16, 8, 12, 10, 11]
    assert [swing for _, swing in trials] == pytest.approx([360.0, 280.0, 320.0, 300.0, 310.0], abs=0.5)


def test_calibrated_read_needs_ready_and_its_edges():
    schedule, waves = calibrated_waves()
    waves.signals["ready"] = [0.0] * len(waves.time)
    with pytest.raises(MeasureError, match="READY"):
        measure.calibrated_read(waves, schedule, VDD)
    schedule, waves = calibrated_waves()
    del waves.signals["xrom.trim3"]
    with pytest.raises(WaveError, match="trim3"):
        measure.calibrated_read(waves, schedule, VDD)


def test_word_is_taken_just_before_the_scheduled_fall():
    # DOUT turns to 1010 4.9 ns after the rise of read cycle 2, which is still in time
    schedule = Schedule("x", "none", [0] * 64, [0] * 4)
    time = grid(40)
    rise = schedule.rise_ns(2)
    waves = Waves(time, {name: steps(time, [((rise + 4.9) * 1e-9, VDD * (0b1010 >> bit & 1))]) for bit, name in enumerate(measure.DOUT)})
    assert measure.sample_time(schedule, 2) == pytest.approx((rise + 4.95) * 1e-9)
    assert measure.word_read(waves, schedule, 2, VDD) == 0b1010
    assert measure.word_read(waves, schedule, 1, VDD) == 0
