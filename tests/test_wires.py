import re

import pytest

from rom256.wires import BITLINES, ROWS, WireError, main, netlist, row_capacitances, summary


def edge_row(tmp_path, extra=(), ground="0.2f", coupling="0.04f", drop=None):
    lines = ["* rom_edge, extracted", ".subckt rom_edge " + " ".join(BITLINES) + " VDD VSS"]
    for line in BITLINES:
        if line != drop:
            lines.append(f"Cg{line} {line} VSS {ground}")
    for left, right in zip(BITLINES[:15], BITLINES[1:16]):
        lines.append(f"Cc{left} {right} {left} {coupling}")
    lines += ["Cs0 BL0 VDD 0.03f", "Cs1 BLR VDD 3e-17", "Cr VDD VSS 1f", *extra, ".ends rom_edge"]
    path = tmp_path / "rom_edge.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def capacitor(text, name):
    return float(re.search(rf"^{name} .* c=([0-9.]+)f$", text, re.M).group(1))


def test_rows_scale_each_capacitance(tmp_path):
    text = netlist(row_capacitances(edge_row(tmp_path)), "a test row")
    assert capacitor(text, "XGBL0") == pytest.approx(0.2 * ROWS)
    assert capacitor(text, "XCBL0_BL1") == pytest.approx(0.04 * ROWS)
    assert capacitor(text, "XCBLR_VDD") == pytest.approx(0.03 * ROWS)
    assert "XCVDD" not in text


def test_parallel_pieces_add_and_order_does_not_matter(tmp_path):
    pairs = row_capacitances(edge_row(tmp_path, extra=["Cextra BL1 BL0 10a"]))
    assert pairs[("BL0", "BL1")] == pytest.approx(0.05e-15)
    assert pairs[("BL1", "BL2")] == pytest.approx(0.04e-15)


def test_summary_separates_second_neighbours(tmp_path):
    ground, first, second = summary(row_capacitances(edge_row(tmp_path, extra=["Cfar BL2 BL4 0.028f"])))
    assert ground == pytest.approx(0.2e-15)
    assert first == pytest.approx(0.04e-15)
    assert second == pytest.approx(0.028e-15 / 14)


@pytest.mark.parametrize("case, message", [
    ({"drop": "BL7"}, "BL7 has no capacitance to VSS"),
    ({"ground": "0.2x"}, "is not a capacitance"),
    ({"extra": ["Cbad BL3 net17 1f"]}, "net17"),
    ({"extra": ["Cneg BL3 BL5 -1f"]}, "not positive"),
    ({"extra": ["Cshort BL3 BL4"]}, "not a capacitor line"),
])
def test_bad_extraction_stops(tmp_path, case, message):
    with pytest.raises(WireError, match=message):
        row_capacitances(edge_row(tmp_path, **case))


def test_missing_file_and_cell_fail(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.sp")]) == 1
    other = tmp_path / "other.spice"
    other.write_text(".subckt rom_core BL0 VSS\nC1 BL0 VSS 1f\n.ends\n")
    with pytest.raises(WireError, match="no subcircuit rom_edge"):
        row_capacitances(other)
    assert not (tmp_path / "out.sp").exists()


class Solved:
    """A field solve's answer for a row: neighbours 25 aF, second neighbours 3 aF, third 1 aF."""
    bands, solved = 11, 8
    names = BITLINES

    def coupling(self, first, second):
        return {2: 3e-18, 3: 1e-18}.get(abs(BITLINES.index(first) - BITLINES.index(second)), 25e-18)

    def ground(self, name):
        return 83e-18


def test_second_neighbours_come_from_the_field_solve(tmp_path):
    pairs = row_capacitances(edge_row(tmp_path))
    text = netlist(pairs, "a test row", (Solved(), 0.05, "test.itf"), "python3 -m rom256.fieldsolve row.gds")
    # Magic has 40 aF to a neighbour where the solve has 25, so 3 aF becomes 4.8
    assert capacitor(text, "XCBL0_BL2") == pytest.approx(0.0048 * ROWS)
    assert capacitor(text, "XCBL13_BL15") == pytest.approx(0.0048 * ROWS)
    assert "XCBL15_BLR" not in text
    assert capacitor(text, "XCBL0_BL1") == pytest.approx(0.04 * ROWS)
    assert capacitor(text, "XGBL0") == pytest.approx(0.2 * ROWS)
    assert len(re.findall(r"^XCBL\d+_BL\d+ ", text, re.M)) == 15 + 14
    assert "0.0048 fF to each second neighbour" in text
    assert "second neighbours: 2-D field solve of rom_edge (python3 -m rom256.fieldsolve row.gds)" in text
    assert "grid step 0.05 um, stack test.itf, times 1.600" in text
    assert "field solve: Cg 0.0830 fF, Cc 0.0250 fF, Cc2 0.0030 fF, Cc3 0.0010 fF" in text
    assert "Magic: Cg 0.2000 fF, Cc 0.0400 fF, Cc2 0.0000 fF" in text


def test_extracted_second_neighbour_is_replaced_not_doubled(tmp_path):
    pairs = row_capacitances(edge_row(tmp_path, extra=["Cfar BL2 BL4 0.028f"]))
    text = netlist(pairs, "a test row", (Solved(), 0.05, "test.itf"), "solve")
    assert len(re.findall(r"^XCBL2_BL4 ", text, re.M)) == 1
    assert capacitor(text, "XCBL2_BL4") == pytest.approx(0.0048 * ROWS)


def test_wires_without_the_row_gds_fail(tmp_path, capsys):
    assert main([str(edge_row(tmp_path)), str(tmp_path / "out.sp")]) == 1
    assert "no GDS" in capsys.readouterr().err
    assert main([str(edge_row(tmp_path)), str(tmp_path / "out.sp"), "--gds", str(tmp_path / "none.gds")]) == 1
    assert not (tmp_path / "out.sp").exists()
