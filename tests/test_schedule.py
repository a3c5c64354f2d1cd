import re
from pathlib import Path

import pytest

from rom256.build import BENCHES, IMAGES, schedule_for
from rom256.cases import images
from rom256.image import cell_bits, read_image, zeros_per_column
from rom256.patterns import PATTERNS, crosstalk_images
from rom256.schedule import FIRST_READ, RELEASE, SEARCH, clock_wave, complement_before, level_wave, timed_sequence


def test_committed_images_are_the_generated_ones():
    for name, (words, _) in images().items():
        assert read_image(f"tests/cases/{name}.hex") == words, name


@pytest.mark.parametrize("bench", BENCHES)
def test_every_timed_read_toggles_a_bit(bench):
    words = read_image(f"tests/cases/{IMAGES[bench]}.hex")
    schedule = schedule_for(bench, "x", words)
    for cycle in schedule.timed:
        assert cycle >= FIRST_READ
        if bench.startswith("xt"):
            assert schedule.expected(cycle) != schedule.expected(cycle - 1), cycle


def test_complement_read_is_the_nearest_complement():
    words = [0] * 64
    words[9], words[40], words[41] = 0b1010, 0b0101, 0b0111
    assert complement_before(words, 9) == 40
    assert timed_sequence(words, [9]) == [40, 9]


def test_crosstalk_images_hold_every_pattern_worst_read():
    found = set()
    for words, reads in crosstalk_images().values():
        bits = cell_bits(words)
        zeros = zeros_per_column(bits)
        for row, select, names in reads:
            victims = [4 * k + select for k in range(4)]
            for name in names:
                aggressors, victim = PATTERNS[name]
                match = [v for v in victims if zeros[v] == victim and bits[row][v] == 1
                         and all(zeros[a] == aggressors and (aggressors == 0 or bits[row][a] == 0)
                                 for a in (v - 2, v + 2) if 0 <= a < 16)]
                assert match, (name, row, select)
                found.add(name)
    assert found == set(PATTERNS)


def test_waves_have_real_edges():
    clock = clock_wave(2, 10.0, 0.1)
    assert "5n 0 5.1n {vdd} 10n {vdd} 10.1n 0" in clock
    assert level_wave([0, 0, 1], 10.0, 0.1) == "pwl(0n 0 20n 0 20.1n {vdd})"


def test_reset_release_and_first_read():
    words = read_image("tests/cases/function.hex")
    schedule = schedule_for("function", "x", words)
    assert schedule.timed[0] == FIRST_READ == RELEASE + SEARCH
    assert sorted(schedule.addresses[cycle] for cycle in schedule.timed) == list(range(64))


def test_crosstalk_sequence_compares_64_words():
    reads = 0
    for bench in ("xt_a", "xt_b"):
        schedule = schedule_for(bench, "x", read_image(f"tests/cases/{bench}.hex"))
        assert len(schedule.timed) == 16
        assert all(cycle - 1 in schedule.reads for cycle in schedule.timed)
        reads += len(schedule.reads)
    assert reads == 64


def test_drift_schedules():
    from rom256.patterns import margin_image
    from rom256.schedule import SEARCH, drift_calibration_schedule, drift_read_schedule
    words, (row, select) = margin_image()
    calibration = drift_calibration_schedule("x", words)
    assert calibration.cycles == RELEASE + SEARCH and calibration.resets == [(0, RELEASE)]
    read = drift_read_schedule("x", words, row, select)
    assert read.addresses[read.timed[0]] == row * 4 + select
    assert read.reads == [RELEASE, RELEASE + 1] and read.expected(RELEASE) != read.expected(RELEASE + 1)
    # the replica read comes while RST_N, and with it the held READY, is still low
    from rom256.schedule import reset_levels
    assert read.addresses[read.notes["replica"]] == row * 4 + select
    assert reset_levels(read)[read.notes["replica"]] == 0 and reset_levels(read)[RELEASE] == 1


def test_calibration_read_follows_the_search():
    from rom256.schedule import SEARCH
    schedule = schedule_for("calibration", "x", read_image("tests/cases/function.hex"))
    assert schedule.timed == [schedule.notes["release"] + SEARCH] and schedule.cycles == schedule.timed[0] + 1


def test_landing_read_is_the_calibration_read():
    from rom256.schedule import SEARCH
    words = read_image("tests/cases/function.hex")
    landing, calibration = schedule_for("landing", "x", words), schedule_for("calibration", "x", words)
    read, reference = landing.timed[0], calibration.timed[0]
    assert read == landing.notes["release"] + SEARCH and landing.cycles == read + 1
    assert read % 2 == reference % 2
    assert landing.addresses[read - 1:] == calibration.addresses[reference - 1:]
    assert landing.resets == [(0, landing.notes["release"])] and landing.cycles < calibration.cycles


def test_reset_falls_inside_the_timed_read():
    from rom256.schedule import EDGE_NS, SEARCH, reset_wave
    schedule = schedule_for("reset_read", "x", read_image("tests/cases/margin.hex"))
    cycle, final = schedule.reads
    assert cycle == schedule.timed[0] and final == schedule.notes["restart"] + SEARCH == schedule.cycles - 1
    assert schedule.expected(cycle) != schedule.expected(cycle - 1) and schedule.expected(final) != schedule.expected(cycle)
    fall = schedule.rise_ns(cycle) + schedule.notes["reset_ns"]
    release = schedule.notes["restart"] * schedule.period_ns
    wave = reset_wave(schedule, schedule.period_ns, EDGE_NS)
    assert f"{fall:.4g}n {{vdd}} {fall + EDGE_NS:.4g}n 0 {release:.4g}n 0 {release + EDGE_NS:.4g}n {{vdd}})" in wave


DECKS = {"function": "function", "droop": "droop", "margin": "margin", "calibration": "calibration",
         "landing": "landing", "reset_read": "reset_read", "core_droop": "droop"}


@pytest.mark.parametrize("deck, bench", DECKS.items())
def test_deck_stops_half_a_cycle_after_its_schedule(deck, bench):
    """The plain decks type their stop time, so it must follow the schedule: a shorter run would cut the
    last read and a longer one would only cost CPU."""
    words = read_image(f"tests/cases/{IMAGES[bench]}.hex")
    schedule = schedule_for(bench, "x", words)
    found = re.search(r"^tran 0\.1n ([0-9.]+)n( 0 \$&max_step)?$", Path(f"benches/{deck}.sp").read_text(), re.M)
    assert found, deck
    assert float(found.group(1)) == pytest.approx((schedule.cycles + 0.5) * schedule.period_ns), deck



def test_search_is_one_trial_read_a_cycle():
    from rom256.schedule import trial_cycles
    # released at 20 ns: synchroniser rises at 25 and 35 ns, first code out at 40 ns, trial reads
    # rise at 45 to 85 ns and READY on the fall at 90 ns
    assert SEARCH == 7
    assert trial_cycles(RELEASE) == [4, 5, 6, 7, 8]
    assert FIRST_READ == trial_cycles(RELEASE)[-1] + 1


def test_clock_high_time_moves_only_the_fall():
    clock = clock_wave(2, 10.0, 0.1, high=3.0)
    assert "5n 0 5.1n {vdd} 8n {vdd} 8.1n 0 15n 0 15.1n {vdd} 18n {vdd}" in clock
    assert clock_wave(2, 10.0, 0.1, high=5.0) == clock_wave(2, 10.0, 0.1)


def test_address_times_move_each_change():
    assert level_wave([0, 1, 0], 10.0, 0.1, [0.0, 14.5, 25.2]) == "pwl(0n 0 14.5n 0 14.6n {vdd} 25.2n {vdd} 25.3n 0)"


def test_stimulus_takes_the_schedule_timing():
    from rom256.schedule import Schedule, stimulus
    schedule = Schedule("x", "x", [0] * 64, [0, 63], high_ns=2.5, address_ns=[0.0, 13.0])
    lines = {line.split()[0]: line for line in stimulus(schedule, ".").splitlines() if line[:1] == "V"}
    assert "5.1n {vdd} 7.5n {vdd} 7.6n 0" in lines["VCLK"]
    assert all("13n 0 13.1n {vdd}" in lines[f"VA{bit}"] for bit in range(6))


def test_edges_keep_10_ps_past_100_ns():
    assert level_wave([0, 1], 10.0, 0.1, [0.0, 164.55]) == "pwl(0n 0 164.55n 0 164.65n {vdd})"
