"""The code images of the benches and the crosstalk patterns CP0 to CP9 scaled to 16 rows.

A pattern names the 0-cell count of its victim (a line reading 1) and of its aggressors (the lines
of the same parity two pitches away, and the clamped neighbours): victim 0, 8 or 15 zeros, aggressors
16, 8 or 1 zeros, and CP0 with no zero on any aggressor. Patterns that share aggressor lines must
share their count, so they are spread over two images.
"""

import random

from .image import COLUMNS, ROWS, words_from_bits

PATTERNS = {  # name: (aggressor zeros, victim zeros)
    "CP0": (0, 0), "CP1": (16, 0), "CP2": (16, 8), "CP3": (16, 15), "CP4": (8, 0),
    "CP5": (8, 8), "CP6": (8, 15), "CP7": (1, 0), "CP8": (1, 8), "CP9": (1, 15),
}


def column(zeros, one_at, rows=ROWS):
    """A column of the given 0-cell count that reads 1 (or, with zeros = 16, 0) on row one_at."""
    if zeros == rows:
        return [0] * rows
    if zeros == 0:
        return [1] * rows
    candidates = [row for row in range(rows) if row != one_at]
    if zeros == 1:
        chosen = {candidates[0]}
    elif zeros == rows - 1:
        chosen = set(candidates)
    else:
        chosen = {row for row in candidates if (row - one_at) % 2}
        chosen = set(sorted(chosen)[:zeros]) if len(chosen) >= zeros else chosen
    return [0 if row in chosen else 1 for row in range(rows)]


def aggressor(zeros, zero_at, rows=ROWS):
    """An aggressor column that holds a 0-cell on row zero_at."""
    if zeros == 0:
        return [1] * rows
    bits = [0 if (row - zero_at) % 2 == 0 else 1 for row in range(rows)] if zeros == 8 else [1] * rows
    if zeros == 16:
        bits = [0] * rows
    bits[zero_at] = 0
    return bits


def from_columns(columns):
    bits = [[1] * COLUMNS for _ in range(ROWS)]
    for index, values in columns.items():
        for row in range(ROWS):
            bits[row][index] = values[row]
    return words_from_bits(bits)


def crosstalk_images():
    """Two images and, for each, the pattern reads: (row, select, pattern names on that read)."""
    # image A: CP1 to CP3 on even victims (aggressors with 16 zeros), CP0 on bitline 15
    row = 5
    a = {index: [0] * ROWS for index in range(COLUMNS)}
    a[2] = column(0, row)
    a[6] = column(8, row)
    a[10] = column(15, row)
    a[13] = a[14] = a[15] = [1] * ROWS
    reads_a = [(row, 2, ["CP1", "CP2", "CP3"]), (row, 3, ["CP0"])]

    # image B: CP4 to CP6 on even victims (8 zeros), CP7 to CP9 on odd victims (1 zero)
    even, odd = 6, 9
    b = {}
    for index in (0, 4, 8, 12):
        b[index] = aggressor(8, even)
    for index in (1, 5, 9, 13):
        b[index] = aggressor(1, odd)
    b[2], b[6], b[10], b[14] = column(0, even), column(8, even), column(15, even), [1] * ROWS
    b[3], b[7], b[11], b[15] = column(0, odd), column(8, odd), column(15, odd), [1] * ROWS
    reads_b = [(even, 2, ["CP4", "CP5", "CP6"]), (odd, 3, ["CP7", "CP8", "CP9"])]
    return {"xt_a": (from_columns(a), reads_a), "xt_b": (from_columns(b), reads_b)}


def droop_image():
    """Bitline 6 reads 1 with no 0-cell of its own, its same-parity lines 4 and 8 each discharge
    through one light 0-cell on the read row, and its clamped neighbours 5 and 7 conduct."""
    row = 3
    columns = {index: [0] * ROWS for index in range(COLUMNS)}
    columns[6] = [1] * ROWS
    columns[4] = columns[8] = aggressor(1, row)
    columns[2] = columns[10] = columns[14] = [1] * ROWS
    return from_columns(columns), (row, 2)


def margin_image():
    """One read holds the worst read-1 for crosstalk (bitline 6, as in the droop image), the worst
    read-1 for leakage (bitline 2, 15 zeros, reading its only 1) and the worst read-0 (bitline 10,
    all 16 rows 0, the heaviest line, as heavy as the replica)."""
    row = 3
    columns = {index: [0] * ROWS for index in range(COLUMNS)}
    columns[6] = [1] * ROWS
    columns[4] = columns[8] = aggressor(1, row)
    columns[2] = column(15, row)
    columns[12] = [1] * ROWS
    columns[14] = [0 if r == row else 1 for r in range(ROWS)]
    return from_columns(columns), (row, 2)


def function_image(seed=256):
    generator = random.Random(seed)
    return [generator.randrange(16) for _ in range(64)]


def all_zero_image():
    return [0] * 64
