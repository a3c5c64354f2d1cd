"""Code images: 64 four-bit words, one hexadecimal digit a line, in address order."""

from pathlib import Path

WORDS = 64
ROWS = 16
COLUMNS = 16


class ImageError(ValueError):
    pass


def read_image(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ImageError(f"{path}: no such file") from None
    except OSError as error:
        raise ImageError(f"{path}: {error.strerror}") from None

    words, last = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        data = line.split("#", 1)[0].strip()
        if not data:
            continue
        last = number
        if len(data) != 1 or data.upper() not in "0123456789ABCDEF":
            raise ImageError(f"{path}:{number}: '{data}' is not one hexadecimal digit")
        if len(words) == WORDS:
            raise ImageError(f"{path}:{number}: more than {WORDS} words")
        words.append(int(data, 16))
    if len(words) != WORDS:
        raise ImageError(f"{path}:{last}: {len(words)} words, the image needs {WORDS}")
    return words


def write_image(path, words, header=""):
    lines = [f"# {line}" for line in header.splitlines()]
    lines += [f"{word:X}" for word in words]
    Path(path).write_text("\n".join(lines) + "\n")


def cell_bits(words):
    """bits[row][column]: the stored bit of every cell. Bit k of the word at address a sits on
    row a >> 2 and bitline 4k + (a & 3), so one read selects four lines of one parity."""
    bits = [[1] * COLUMNS for _ in range(ROWS)]
    for address, word in enumerate(words):
        row, select = address >> 2, address & 3
        for k in range(4):
            bits[row][4 * k + select] = (word >> k) & 1
    return bits


def words_from_bits(bits):
    words = []
    for address in range(WORDS):
        row, select = address >> 2, address & 3
        words.append(sum(bits[row][4 * k + select] << k for k in range(4)))
    return words


def zeros_per_column(bits):
    return [sum(1 - bits[row][column] for row in range(ROWS)) for column in range(COLUMNS)]
