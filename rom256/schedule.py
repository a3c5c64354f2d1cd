"""Read schedules of the macro benches and the stimulus decks that drive them.

Cycle n has its CLK rise at (n + 0.5) T and its fall at (n + 1) T. Addresses and RST_N change at
falling edges, half a period ahead of the rise that uses them. RST_N is released at the fall that
ends cycle RELEASE - 1. The search always takes SEARCH cycles: SYNC cycles of the reset
synchroniser, whose last fall puts out the first trial code, then one read for each of the TRIALS
trial codes, each decided on its own fall. READY rises on the fall that ends the last of them, and
the first read is the cycle right after, as a user that waits for READY reads. A search that ran
longer would leave that read before READY, which the measurements refuse.
"""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .generate import BLOCKS, supply_net

PERIOD_NS = 10.0
EDGE_NS = 0.1
REFERENCE_DROP = 0.1
CALIBRATION_DROP = 0.25
RELEASE = 2
SYNC = 2
TRIALS = 5
SEARCH = SYNC + TRIALS
FIRST_READ = RELEASE + SEARCH
RESET_IN_READ_NS = 1.5


@dataclass
class Schedule:
    name: str
    image: str
    words: list
    addresses: list                      # one a cycle
    timed: list = field(default_factory=list)   # cycles that a bench times or measures
    compared: list = field(default_factory=list)  # cycles whose words are compared, the timed ones if empty
    notes: dict = field(default_factory=dict)
    resets: list = field(default_factory=list)  # (low from cycle, released at cycle)
    period_ns: float = PERIOD_NS
    high_ns: float = None                # CLK high time, half the period if None
    address_ns: list = field(default_factory=list)  # when each cycle's address is applied, its start if empty

    @property
    def cycles(self):
        return len(self.addresses)

    def rise_ns(self, cycle):
        return (cycle + 0.5) * self.period_ns

    @property
    def reads(self):
        return self.compared or self.timed

    def expected(self, cycle):
        return self.words[self.addresses[cycle]]

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")


def load(path):
    return Schedule(**json.loads(Path(path).read_text()))


def trial_cycles(release):
    """The cycles whose reads test the trial codes of a search released at the start of cycle release."""
    return [release + SYNC + trial for trial in range(TRIALS)]


def calibration_addresses():
    """Calibration reads alternate the parity, so the replica must release on both."""
    return [cycle % 2 for cycle in range(FIRST_READ)]


def complement_before(words, address):
    """The address whose word toggles the most bits of the timed word, and always its bit 0 where it can."""
    target = words[address]
    return max((a for a in range(64) if a != address), key=lambda a: (bin(words[a] ^ target).count("1"), -a))


def timed_sequence(words, timed):
    """Each timed read preceded by the read of the word nearest its complement."""
    addresses, cycles = [], []
    for address in timed:
        addresses.append(complement_before(words, address))
        addresses.append(address)
    return addresses


def function_schedule(image, words):
    addresses = calibration_addresses() + list(range(64))
    return Schedule("function", image, words, addresses, timed=list(range(FIRST_READ, len(addresses))))


def single_read_schedule(name, image, words, row, select, extra=1):
    address = row * 4 + select
    addresses = calibration_addresses() + timed_sequence(words, [address]) + [address] * (extra - 1)
    return Schedule(name, image, words, addresses, timed=[FIRST_READ + 1], notes={"row": row, "select": select})


def calibration_schedule(image, words):
    """A reset in mid-search, then a whole search and one read. Cycles count from the second release.
    The search always takes SEARCH cycles, so the read follows READY at once."""
    restart = RELEASE + 7
    addresses = [cycle % 2 for cycle in range(restart + SEARCH)] + [0]
    schedule = Schedule("calibration", image, words, addresses, timed=[restart + SEARCH],
                        resets=[(0, RELEASE), (RELEASE + 5, restart)])
    schedule.notes = {"row": 0, "select": 0, "release": restart}
    return schedule


def landing_schedule(image, words):
    """One search and the calibration bench's read, without its reset in mid-search. The wordline's
    timing, and with it the replica swing, changes by a few mV with the cycle's parity and the address
    read before, so the release moves by a cycle where needed to give the read both of the calibration
    bench's."""
    restart = calibration_schedule(image, words).notes["release"]
    release = RELEASE + (restart - RELEASE) % 2
    addresses = [cycle % 2 for cycle in range(release + SEARCH)] + [0]
    schedule = Schedule("landing", image, words, addresses, timed=[release + SEARCH], resets=[(0, release)])
    schedule.notes = {"row": 0, "select": 0, "release": release}
    return schedule


def drift_calibration_schedule(image, words):
    """A reset and one whole search, ending once READY has risen."""
    addresses = calibration_addresses()[:RELEASE + SEARCH]
    return Schedule("drift_calibration", image, words, addresses, resets=[(0, RELEASE)], notes={"release": RELEASE})


def drift_read_schedule(image, words, row, select):
    """Four reads with the trim held: two of the timed word while RST_N, and with it READY, is low,
    the second of them for the replica swing, then with READY high the word nearest the complement
    of the timed word and the timed word."""
    address = row * 4 + select
    addresses = [address] * RELEASE + timed_sequence(words, [address])
    return Schedule("drift_read", image, words, addresses, timed=[RELEASE + 1], compared=[RELEASE, RELEASE + 1],
                    notes={"row": row, "select": select, "replica": RELEASE - 1})


def reset_read_schedule(image, words, row, select):
    """Calibration, a read of the word nearest the complement, then the timed read with RST_N falling
    RESET_IN_READ_NS after its CLK rise (mid-pulse at ss_hot, at sense enable at ff_hot). RST_N rises
    again at the end of the next cycle, and after the new search the complement word is read once more."""
    address = row * 4 + select
    first = timed_sequence(words, [address])
    restart = FIRST_READ + 3
    addresses = calibration_addresses() + first + [address] + [cycle % 2 for cycle in range(SEARCH)] + [first[0]]
    return Schedule("reset_read", image, words, addresses, timed=[FIRST_READ + 1], compared=[FIRST_READ + 1, restart + SEARCH],
                    resets=[(0, RELEASE), (FIRST_READ + 2, restart)],
                    notes={"row": row, "select": select, "reset_ns": RESET_IN_READ_NS, "restart": restart})


def power_schedule(image, words, reads=8):
    addresses = calibration_addresses() + [(3 * n) % 64 for n in range(reads)]
    return Schedule("power", image, words, addresses, timed=list(range(FIRST_READ, FIRST_READ + reads)))


def crosstalk_schedule(name, image, words, pattern_reads, reads=32):
    """Each pattern read first, then the further rows of the victims' select, up to reads words in
    all, with a complement read before every timed read."""
    timed = [row * 4 + select for row, select, _ in pattern_reads]
    selects = [select for _, select, _ in pattern_reads]
    for row in range(16):
        for select in selects:
            if len(timed) * 2 < reads and row * 4 + select not in timed:
                timed.append(row * 4 + select)
    addresses = calibration_addresses() + timed_sequence(words, timed)
    cycles = [FIRST_READ + 2 * n + 1 for n in range(len(timed))]
    notes = {"patterns": {",".join(names): FIRST_READ + 2 * n + 1 for n, (_, _, names) in enumerate(pattern_reads)}}
    return Schedule(name, image, words, addresses, timed=cycles, compared=list(range(FIRST_READ, len(addresses))), notes=notes)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {level}" for time, level in points) + ")"


def level_wave(levels, period, edge, times=None):
    """A PWL from one logic level per cycle, each taking effect at that cycle's start (a falling edge),
    or at its entry in times (ns)."""
    points = [(0.0, "{vdd}" if levels[0] else "0")]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = times[cycle] if times else cycle * period
            points.append((start, "{vdd}" if levels[cycle - 1] else "0"))
            points.append((start + edge, "{vdd}" if levels[cycle] else "0"))
    return pwl(points)


def clock_wave(cycles, period, edge, high=None):
    points = [(0.0, "0")]
    for cycle in range(cycles):
        rise = (cycle + 0.5) * period
        fall = rise + (period / 2 if high is None else high)
        points += [(rise, "0"), (rise + edge, "{vdd}"), (fall, "{vdd}"), (fall + edge, "0")]
    return pwl(points)


def reset_wave(schedule, period, edge):
    """RST_N from the resets, each low from the start of its first cycle. With notes["reset_ns"], the
    last reset falls that long after the CLK rise of the cycle before its first one, inside a read."""
    if "reset_ns" not in schedule.notes:
        return level_wave(reset_levels(schedule), period, edge)
    fall = schedule.rise_ns(schedule.resets[-1][0] - 1) + schedule.notes["reset_ns"]
    points = [(0.0, "0")]
    for low, release in schedule.resets:
        start = fall if (low, release) == schedule.resets[-1] else low * period
        if low > 0:
            points += [(start, "{vdd}"), (start + edge, "0")]
        points += [(release * period, "0"), (release * period + edge, "{vdd}")]
    return pwl(points)


def reset_levels(schedule):
    levels = [1] * schedule.cycles
    for low, release in schedule.resets or [(0, RELEASE)]:
        for cycle in range(low, release):
            levels[cycle] = 0
    return levels


def stimulus(schedule, netlist_folder, split=False):
    """Sources, bench buffers and loads around one rom256 instance XROM. The bench drivers have their
    own supply VDDB, so the macro's current is that of its source VDDM alone. With split, each block's
    supply port has an ideal source at VDD of its own, VBLOCK_ARRAY and so on, and VDDM feeds only
    what no block takes."""
    period, edge = schedule.period_ns, EDGE_NS
    supplies = [supply_net(block) for block in BLOCKS] if split else []
    lines = [f"* stimulus of bench {schedule.name}, written by rom256.schedule",
             "VDDM VDD 0 {vdd}",
             "VDDB VDDB 0 {vdd}",
             *(f"VBLOCK_{block.upper()} {supply_net(block)} 0 {{vdd}}" for block in (BLOCKS if split else [])),
             "",
             "* references through 1 kohm",
             f"VREFS VREFS 0 {{vdd-{REFERENCE_DROP:g}}}",
             "RREF VREFS VREF 1k",
             f"VCALS VCALS 0 {{vdd-{CALIBRATION_DROP:g}}}",
             "RCAL VCALS VCAL 1k",
             "",
             "* clock, reset and address, 100 ps edges through kit buffers",
             f"VCLK CLKS 0 {clock_wave(schedule.cycles, period, edge, schedule.high_ns)}",
             f"VRST RSTS 0 {reset_wave(schedule, period, edge)}"]
    for bit in range(6):
        levels = [(address >> bit) & 1 for address in schedule.addresses]
        lines.append(f"VA{bit} AS{bit} 0 {level_wave(levels, period, edge, schedule.address_ns)}")
    lines += ["XDCLK CLK CLKS VDDB 0 sg13g2_buf_4",
              "XDRST RST_N RSTS VDDB 0 sg13g2_buf_2"]
    lines += [f"XDA{bit} A{bit} AS{bit} VDDB 0 sg13g2_buf_2" for bit in range(6)]
    lines += ["",
              "* the macro",
              " ".join(["XROM CLK RST_N A0 A1 A2 A3 A4 A5 VREF VCAL DOUT0 DOUT1 DOUT2 DOUT3 READY RANGE VDD 0", *supplies, "rom256"]),
              "",
              "* output loads, 20 fF of wire and a kit gate each"]
    for name in ["DOUT0", "DOUT1", "DOUT2", "DOUT3", "READY", "RANGE"]:
        lines.append(f"XW{name} {name} 0 cparasitic c=20f")
        lines.append(f"XG{name} N{name} {name} VDDB 0 sg13g2_inv_1")
    return "\n".join(lines) + "\n"


def stop_ns(schedule):
    return schedule.cycles * schedule.period_ns
