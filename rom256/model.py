"""Read model of ROM256: bitline swing, crosstalk, release step, leakage and sense offset, from block
parameters measured at one corner. Every voltage is in volts, every capacitance in farads."""

import math
from dataclasses import dataclass, field

from .image import COLUMNS, ROWS, cell_bits

CODES = 32
REPLICA = COLUMNS         # the replica line's index, next to bitline 15
LINES = COLUMNS + 1
DRAINS_PER_ZERO = 8       # rom_blload repeats each 0-cell of the 16-row array seven times
OFFSET_SIGMAS = 3         # the read decision takes the sense offset at its mean plus 3 sigma
SCHEME_TERMS = ("release_step_v", "replica_step_v", "data_shift_v", "falling_shift_v", "reference_shift_v",
                "calibration_shift_v")
PATTERNS = {  # name: (aggressor zeros, victim zeros), scaled from the DVG paper's Table II
    "CP0": (0, 0), "CP1": (16, 0), "CP2": (16, 8), "CP3": (16, 15), "CP4": (8, 0),
    "CP5": (8, 8), "CP6": (8, 15), "CP7": (1, 0), "CP8": (1, 8), "CP9": (1, 15),
}


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    vdd: float
    cell_on_a: float                 # cell current with its bitline at VDD
    cell_on_low_a: float             # and 0.3 V below
    cell_off_a: float                # one off cell at VDD
    clamp_ohm: float                 # rom_prechg holding a line against its own cell
    release_step_v: dict             # even line: level above VDD at the wordline's rise, load image, select 0
    replica_step_v: float            # the replica line's own level above VDD at the wordline's rise
    data_shift_v: float              # quiet data line at sense enable less its bitline at the wordline's rise
    falling_shift_v: float           # the same for a data line that fell falling_data_v with its cell (DLR)
    falling_data_v: float
    reference_shift_v: float         # reference line at sense enable less VREF
    calibration_shift_v: float       # VCAL reference line at sense enable less VCAL
    line_f: list                     # each bitline to ground in a read of select 0, load image (column c holds c zeros)
    replica_f: float                 # replica line with its pass gate on and data line DLR, to ground
    replica_alone_f: float           # and with the pass gate off
    read_load_f: float               # a data line's load in a read after a decision, beyond its load-run value
    mux_ohm: float                   # rom_colmux path, bitline to data line
    pass_ohm: float                  # replica pass gate (a rom_refline), BLR to DLR
    coupling_f: dict                 # "a,b": bitline-to-bitline capacitance of rom_wires
    wordline_s: list                 # wordline width at half VDD for each trim code
    pulse_charge_c: list             # charge a cell draws in one pulse, drain 0.15 V below VDD
    sense_after_s: list              # wordline fall to sense enable
    trip_mean_v: float               # rom_sa input difference (data minus reference) where OUT turns to 1,
                                     # the one of trip_after0_v and trip_after1_v farther from zero
    trip_sigma_v: float
    trip_after0_v: float             # trip point of a read that follows a read of 0
    trip_after1_v: float             # and of one that follows a read of 1
    reference_v: float = 0.1         # VREF below VDD
    calibration_v: float = 0.245     # VCAL below VDD
    trip_samples_mv: list = field(default_factory=list)
    conventional: dict = None        # SCHEME_TERMS of the run with both parities released

    def __post_init__(self):
        positive = {"vdd": self.vdd, "cell_on_a": self.cell_on_a, "cell_on_low_a": self.cell_on_low_a,
                    "clamp_ohm": self.clamp_ohm, "replica_f": self.replica_f, "replica_alone_f": self.replica_alone_f,
                    "mux_ohm": self.mux_ohm, "pass_ohm": self.pass_ohm,
                    "reference_v": self.reference_v, "calibration_v": self.calibration_v}
        positive.update({f"line_f[{n}]": value for n, value in enumerate(self.line_f)})
        positive.update({f"wordline_s[{n}]": value for n, value in enumerate(self.wordline_s)})
        positive.update({f"sense_after_s[{n}]": value for n, value in enumerate(self.sense_after_s)})
        positive.update({f"pulse_charge_c[{n}]": value for n, value in enumerate(self.pulse_charge_c)})
        self.release_step_v = {int(line): value for line, value in self.release_step_v.items()}
        for name, value in positive.items():
            check(name, value, above=0.0)
        check("cell_off_a", self.cell_off_a, above=0.0, equal=True)
        check("trip_sigma_v", self.trip_sigma_v, above=0.0, equal=True)
        check("trip_mean_v", self.trip_mean_v)
        check("trip_after0_v", self.trip_after0_v)
        check("trip_after1_v", self.trip_after1_v)
        if not math.isclose(abs(self.trip_mean_v), max(abs(self.trip_after0_v), abs(self.trip_after1_v)), abs_tol=1e-9):
            raise ModelError(f"trip_mean_v {self.trip_mean_v:g} V is not the worse of trip_after0_v "
                             f"{self.trip_after0_v:g} V and trip_after1_v {self.trip_after1_v:g} V")
        for name in ("data_shift_v", "reference_shift_v", "calibration_shift_v", "replica_step_v", "read_load_f",
                     "falling_shift_v"):
            check(name, getattr(self, name))
        check("falling_data_v", self.falling_data_v, above=0.0)
        if self.replica_f - self.replica_alone_f + self.read_load_f <= 0:
            raise ModelError(f"read_load_f {self.read_load_f:g} F leaves the replica data line no load")
        if self.conventional is not None:
            if sorted(self.conventional) != sorted(SCHEME_TERMS):
                raise ModelError(f"the conventional terms are {sorted(self.conventional)}, not {sorted(SCHEME_TERMS)}")
            self.conventional = dict(self.conventional)
            steps = {int(line): value for line, value in self.conventional["release_step_v"].items()}
            self.conventional["release_step_v"] = steps
            for line, value in steps.items():
                check(f"conventional release_step_v[{line}]", value)
            for name in SCHEME_TERMS[1:]:
                check(f"conventional {name}", self.conventional[name])

        for pair, value in self.coupling_f.items():
            check(f"coupling_f[{pair}]", value, above=0.0, equal=True)
        for line, value in self.release_step_v.items():
            check(f"release_step_v[{line}]", value)
        if len(self.line_f) != COLUMNS:
            raise ModelError(f"line_f holds {len(self.line_f)} lines, {COLUMNS} expected")
        for name in ("wordline_s", "sense_after_s", "pulse_charge_c"):
            if len(getattr(self, name)) != CODES:
                raise ModelError(f"{name} holds {len(getattr(self, name))} codes, {CODES} expected")
        if self.replica_alone_f >= self.replica_f:
            raise ModelError(f"replica_alone_f {self.replica_alone_f:g} F is not below replica_f {self.replica_f:g} F")
        if self.cell_off_a >= self.cell_on_a:
            raise ModelError(f"cell_off_a {self.cell_off_a:g} A is not below cell_on_a {self.cell_on_a:g} A")


def check(name, value, above=None, equal=False):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {name} is {value!r}, not a finite number")
    if above is not None and (value < above or (value == above and not equal)):
        raise ModelError(f"parameter {name} = {value:g} is outside its physical range (must be {'at least' if equal else 'above'} {above:g})")


# capacitance

def line_fit(p):
    """Bitline capacitance against 0-cells, from the unselected even lines of the load run (c = c0 + z cz),
    and the data line that a selected line adds."""
    points = [(column, p.line_f[column]) for column in (2, 6, 10, 14)]
    mean_z = sum(z for z, _ in points) / len(points)
    mean_c = sum(c for _, c in points) / len(points)
    slope = sum((z - mean_z) * (c - mean_c) for z, c in points) / sum((z - mean_z) ** 2 for z, _ in points)
    base = mean_c - slope * mean_z
    data = sum(p.line_f[column] - (base + slope * column) for column in (4, 8, 12)) / 3
    if slope <= 0 or base <= 0 or data <= 0:
        raise ModelError(f"the load run gives no physical fit (c0 {base:g} F, per zero {slope:g} F, data line {data:g} F)")
    return base, slope, data


def coupling(p, a, b):
    a, b = sorted((a, b))
    return p.coupling_f.get(f"{a},{b}", 0.0)


def coupled_sum(p, line):
    return sum(coupling(p, line, other) for other in range(LINES) if other != line)


def replica_capacitance(p):
    """The replica line as its cell sees it, with its data line as a read loads it: to ground and to
    its neighbours, and the data line's share."""
    data = p.replica_f - p.replica_alone_f + p.read_load_f
    return p.replica_alone_f + data + coupled_sum(p, REPLICA), data


# bitline terms

def swing(p, capacitance, code):
    """Own discharge of a floating line through its conducting cell, I_cell T_WL / C_BL (DVG paper,
    eq. 1), with I_cell T_WL taken as the charge that a cell draws in one pulse of that code."""
    return p.pulse_charge_c[code] / capacitance


def clamp_drop(p):
    """A clamped line whose own cell conducts sits I_cell R_clamp below VDD."""
    return p.cell_on_a * p.clamp_ohm


def leakage_drop(p, off_cells, capacitance, code):
    """Off cells on the line discharge it from the wordline's rise to sense enable."""
    return off_cells * p.cell_off_a * (p.wordline_s[code] + p.sense_after_s[code]) / capacitance


def switch_lag(p, drop, total, data, ohm, code):
    """The data line trails its bitline through the select switch while the cell pulls both: at the
    slope S = drop / T_WL the gap settles to R C_DL S, with tau = R C_BL C_DL / (C_BL + C_DL). The
    select opens as the cell current dies in the wordline's falling edge, so the gap is kept."""
    width = p.wordline_s[code]
    tau = ohm * (total - data) * data / total
    return ohm * data * drop / width * (1 - math.exp(-width / tau))


def data_fall(p, drop, total, data, ohm, code):
    """Fall of the data line when the pair falls by drop in all: the charge is shared, so the data
    line keeps C_BL / C_total of the gap behind the common fall and the bitline runs C_DL / C_total ahead."""
    return drop - (total - data) / total * switch_lag(p, drop, total, data, ohm, code)


def data_shift(p, fall, scheme="dvg2"):
    """A data line's shift from its bitline's level at the wordline's rise to sense enable, less its
    own fall. The release run gives it for a quiet line and for DLR, which fell falling_data_v, and
    the two differ by 6 to 17 mV over the corners, because the amplifier's input pair is on while its line stays
    near VDD and off once it has fallen. A line's shift is taken on the straight line between the
    two, and held beyond them."""
    scheme_terms = terms(p, scheme)
    share = min(max(fall / p.falling_data_v, 0.0), 1.0)
    return scheme_terms["data_shift_v"] + share * (scheme_terms["falling_shift_v"] - scheme_terms["data_shift_v"])


def bitline_fall(p, drop, total, data, ohm, code):
    return drop + data / total * switch_lag(p, drop, total, data, ohm, code)


def terms(p, scheme):
    """The release run's terms of a scheme: DVG2 releases the selected parity, a conventional ROM both."""
    if scheme == "dvg2":
        return {name: getattr(p, name) for name in SCHEME_TERMS}
    if scheme == "conventional":
        if p.conventional is None:
            raise ModelError("the parameters hold no conventional release run")
        return p.conventional
    raise ModelError(f"no scheme {scheme}")


def release_step(p, selected, scheme="dvg2"):
    """Level above VDD when the clamp has released: the mean of the matching lines of the release run
    (selected lines carry their data line and its precharge, unselected ones float alone)."""
    steps = terms(p, scheme)["release_step_v"]
    lines = [line for line in steps if (line % 4 == 0) == selected]
    if not lines:
        raise ModelError(f"the release run has no {'selected' if selected else 'unselected'} line")
    return sum(steps[line] for line in lines) / len(lines)


def coupled_drops(own, clamped, capacitance, couplings):
    """Drop of every line below its released level. Floating lines follow their own discharge plus
    each neighbour's drop through Cc / C_BL (DVG paper, eq. 2, with the chain effect of eq. 1);
    clamped lines are held at their own drop. Solved by Gauss-Seidel sweeps over the row."""
    drops = list(own)
    for _ in range(200):
        change = 0.0
        for line in range(len(own)):
            if clamped[line]:
                continue
            value = own[line] + sum(couplings[line, other] / capacitance[line] * drops[other]
                                    for other in range(len(own)) if (line, other) in couplings)
            change = max(change, abs(value - drops[line]))
            drops[line] = value
        if change < 1e-9:
            return drops
    raise ModelError("the crosstalk sweep did not settle in 200 passes")


# reads

def read(p, bits, row, select, code, scheme="dvg2"):
    """Sense-amplifier input difference (data line minus reference line) of each selected line of a
    read. DVG2 releases only the selected parity and clamps the other; a conventional ROM releases
    every line."""
    base, per_zero, data = line_fit(p)
    data += p.read_load_f
    scheme_terms = terms(p, scheme)
    zeros = [sum(1 - bits[r][column] for r in range(ROWS)) for column in range(COLUMNS)]
    selected = [column % 4 == select for column in range(COLUMNS)]
    if scheme == "dvg2":
        clamped = [column % 2 != select % 2 for column in range(COLUMNS)]
    else:
        clamped = [False] * COLUMNS
    # the replica line floats in every read and its own cell always conducts
    capacitance = [base + zeros[column] * per_zero + (data if selected[column] else 0.0) + coupled_sum(p, column)
                   for column in range(COLUMNS)] + [replica_capacitance(p)[0]]
    clamped = clamped + [False]
    conducting = [bits[row][column] == 0 for column in range(COLUMNS)] + [True]
    own = [(clamp_drop(p) if clamped[c] else swing(p, capacitance[c], code)) if conducting[c] else 0.0
           for c in range(LINES)]
    couplings = {(a, b): coupling(p, a, b) for a in range(LINES) for b in range(LINES)
                 if a != b and coupling(p, a, b) > 0}
    drops = coupled_drops(own, clamped, capacitance, couplings)
    result = {}
    for bit in range(4):
        column = 4 * bit + select
        off = DRAINS_PER_ZERO * zeros[column] - (1 if conducting[column] else 0)
        fall = drops[column] + leakage_drop(p, off, capacitance[column], code)
        fallen = data_fall(p, fall, capacitance[column], data, p.mux_ohm, code)
        data_line = release_step(p, True, scheme) + data_shift(p, fallen, scheme) - fallen
        reference_line = -p.reference_v + scheme_terms["reference_shift_v"]
        result[bit] = {"column": column, "stored": bits[row][column], "difference": data_line - reference_line}
    return result


def decided_wrong(p, difference, stored):
    """The read decision with the sense offset at its mean and OFFSET_SIGMAS sigma against the stored value."""
    if stored:
        return difference <= p.trip_mean_v + OFFSET_SIGMAS * p.trip_sigma_v
    return difference >= p.trip_mean_v - OFFSET_SIGMAS * p.trip_sigma_v


def margins(p, bits, row, select, code, scheme="dvg2"):
    """Worst read-1 and read-0 margins of one read, sense offset excluded, and its wrong bits."""
    ones, zeros, wrong = [], [], 0
    for found in read(p, bits, row, select, code, scheme).values():
        (ones if found["stored"] else zeros).append(found["difference"] if found["stored"] else -found["difference"])
        wrong += decided_wrong(p, found["difference"], found["stored"])
    return (min(ones) if ones else None), (min(zeros) if zeros else None), wrong


# calibration

def replica_drop(p, code):
    """Common fall of the replica line and DLR: its own discharge and the leakage of its 127 off cells."""
    total, _ = replica_capacitance(p)
    return swing(p, total, code) + leakage_drop(p, DRAINS_PER_ZERO * ROWS - 1, total, code)


def replica_swing(p, code):
    """Replica bitline fall from its released level to sense enable, as the calibration bench measures it."""
    total, data = replica_capacitance(p)
    return bitline_fall(p, replica_drop(p, code), total, data, p.pass_ohm, code)


def comparator(p, code, scheme="dvg2"):
    """CAL_CMP of a calibration read at code: 1 when the replica data line ends below the VCAL line by
    more than the amplifier's mean trip point."""
    total, data = replica_capacitance(p)
    scheme_terms = terms(p, scheme)
    fallen = data_fall(p, replica_drop(p, code), total, data, p.pass_ohm, code)
    data_line = scheme_terms["replica_step_v"] + data_shift(p, fallen, scheme) - fallen
    reference_line = -p.calibration_v + scheme_terms["calibration_shift_v"]
    return int(data_line - reference_line < p.trip_mean_v)


def search(p, scheme="dvg2"):
    """rom_cal's search: MSB first, one trial read a cycle, each trial bit cleared when its read gives CAL_CMP 1."""
    code = 0
    for bit in reversed(range(5)):
        trial = code | 1 << bit
        code = trial if not comparator(p, trial, scheme) else code
    return code


def swing_table(p, scheme="dvg2"):
    return [(code, replica_swing(p, code), comparator(p, code, scheme)) for code in range(CODES)]


# crosstalk patterns over the whole array

def victim_column(zeros, rows=ROWS):
    """Victim 0-cells on the first rows, so it reads 1 on the rest."""
    return [0 if row < zeros else 1 for row in range(rows)]


def aggressor_column(zeros, victim, rows=ROWS):
    """Aggressor 0-cells first on the rows where the victim reads 1, then on the others."""
    order = [row for row in range(rows) if victim[row]] + [row for row in range(rows) if not victim[row]]
    chosen = set(order[:zeros])
    return [0 if row in chosen else 1 for row in range(rows)]


def pattern_bits(name, parity):
    """One CP pattern over the whole array: victims on every fourth column (2, 6, 10, 14 for the even
    parity, 3, 7, 11, 15 for the odd), aggressors on all the others."""
    aggressors, victims = PATTERNS[name]
    first = 2 if parity == "even" else 3
    victim = victim_column(victims)
    aggressor = aggressor_column(aggressors, victim)
    columns = [victim if column % 4 == first else aggressor for column in range(COLUMNS)]
    return [[columns[column][row] for column in range(COLUMNS)] for row in range(ROWS)]


def judge_patterns(p, code, scheme="dvg2"):
    """Every read (16 rows, 4 selects) of every pattern in both parities: wrong words and the worst
    read-1 margin of each pattern."""
    found = {}
    for name in PATTERNS:
        wrong_words, worst = 0, math.inf
        for parity in ("even", "odd"):
            bits = pattern_bits(name, parity)
            for row in range(ROWS):
                for select in range(4):
                    one, _, wrong = margins(p, bits, row, select, code, scheme)
                    wrong_words += wrong > 0
                    if one is not None:
                        worst = min(worst, one)
        found[name] = {"wrong_words": wrong_words, "read1_v": worst}
    return found


def image_margins(p, words, row, select, code):
    one, zero, wrong = margins(p, cell_bits(words), row, select, code)
    if one is None or zero is None:
        raise ModelError(f"the read of row {row}, select {select} does not hold both a 1 and a 0")
    return one, zero, wrong
