import re

import pytest

from rom256.generate import array_netlist, generate, main
from rom256.image import ImageError, cell_bits, read_image, words_from_bits, write_image
from rom256.patterns import function_image


def netlist_words(text):
    """Read the stored words back from the cells of a rom_array netlist."""
    bits = [[None] * 16 for _ in range(16)]
    for row, column, cell in re.findall(r"(?m)^XR(\d+)C(\d+) BL\d+ WL\d+ VSS (rom_cell[01])$", text):
        bits[int(row)][int(column)] = 1 if cell == "rom_cell1" else 0
    assert all(bit is not None for line in bits for bit in line)
    return words_from_bits(bits)


def test_known_image_reads_back(tmp_path):
    words = function_image()
    write_image(tmp_path / "known.hex", words)
    generate(tmp_path / "known.hex", tmp_path / "out")
    text = (tmp_path / "out" / "rom_array.sp").read_text()
    assert netlist_words(text) == words


def test_bit_layout_by_hand():
    # address 6 is row 1, select 2: bit 0 on bitline 2, bit 3 on bitline 14
    words = [0xF] * 64
    words[6] = 0b0110
    bits = cell_bits(words)
    assert [bits[1][c] for c in (2, 6, 10, 14)] == [0, 1, 1, 0]
    assert sum(1 - b for line in bits for b in line) == 2


@pytest.mark.parametrize("old, new", [(0, 1), (1, 0)])
def test_one_bit_change_moves_one_cell(tmp_path, old, new):
    words = [0x5] * 64
    words[37] = (words[37] & ~0b100) | (old << 2)
    changed = list(words)
    changed[37] = (words[37] & ~0b100) | (new << 2)
    first = array_netlist(words, "a").splitlines()
    second = array_netlist(changed, "b").splitlines()
    cells = [(a, b) for a, b in zip(first, second) if a != b and a.startswith("XR")]
    # bit 2 of address 37: row 9, bitline 4 * 2 + 1 = 9
    assert cells == [(f"XR9C9 BL9 WL9 VSS rom_cell{old}", f"XR9C9 BL9 WL9 VSS rom_cell{new}")]


def test_column_load_follows_zeros():
    words = [0xF] * 64
    words[0] = 0xE          # one 0-cell on bitline 0
    text = array_netlist(words, "x")
    assert "XLOAD0 BL0 VSS rom_blload zeros=1" in text
    assert "XLOAD1 " not in text
    assert "XLOADR BLR VSS rom_blload zeros=16" in text


@pytest.mark.parametrize("content, where, what", [
    ("F\n" * 63, ":63:", "63 words"),
    ("F\n" * 65, ":65:", "more than 64"),
    ("F\n" * 10 + "G\n" + "F\n" * 53, ":11:", "not one hexadecimal digit"),
    ("F\n" * 10 + "FF\n" + "F\n" * 53, ":11:", "not one hexadecimal digit"),
])
def test_malformed_image_fails(tmp_path, content, where, what):
    path = tmp_path / "bad.hex"
    path.write_text(content)
    with pytest.raises(ImageError) as error:
        read_image(path)
    assert str(path) + where in str(error.value) and what in str(error.value)
    assert main([str(path), str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out" / "rom_array.sp").exists()


def test_missing_image_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.hex"), str(tmp_path / "out")]) == 1
    assert "absent.hex: no such file" in capsys.readouterr().err


def test_comments_and_blank_lines(tmp_path):
    path = tmp_path / "c.hex"
    path.write_text("# title\n\n" + "a # one\n" * 64)
    assert read_image(path) == [10] * 64


def test_held_top_ties_the_code():
    from rom256.generate import top_netlist
    text = top_netlist("x", "vvp", held=0b10110)
    assert "d_cosim" not in text and "ACAL" not in text
    ties = dict(re.findall(r"(?m)^XHOLD(\w+) \w+ VDD VSS sg13g2_tie(hi|lo)$", text))
    assert ties == {"TRIM0": "lo", "TRIM1": "hi", "TRIM2": "hi", "TRIM3": "lo", "TRIM4": "hi", "RANGE": "lo"}
    assert "XHOLDREADY READY RST_N VDD VSS sg13g2_buf_1" in text
    assert "sg13g2_tiehi" in top_netlist("x", "vvp", held=31).split("XHOLDRANGE")[1].splitlines()[0]


@pytest.mark.parametrize("code", [-1, 32])
def test_held_top_refuses_a_code_out_of_range(code):
    from rom256.generate import top_netlist
    with pytest.raises(ValueError, match="outside 0 to 31"):
        top_netlist("x", "vvp", held=code)


def test_logic_clock_stops_on_ready():
    from rom256.generate import top_netlist
    for text in (top_netlist("x", "vvp"), top_netlist("x", "vvp", cells="rom_cal_cells")):
        assert "XCALGN READY_N READY VDD VSS sg13g2_inv_1" in text
        assert "XCALG CAL_CLK CLK READY_N VDD VSS sg13g2_lgcp_1" in text
    assert "ACALIN [CAL_CLK RST_N" in top_netlist("x", "vvp")
    assert "XCAL CAL_CLK RST_N" in top_netlist("x", "vvp", cells="rom_cal_cells")
    assert "lgcp" not in top_netlist("x", "vvp", held=16)
