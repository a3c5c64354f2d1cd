import math

import pytest

from rom256.fieldsolve import (EPSILON_0, SolveError, gap_strips, read_row, read_stack, sections, solve,
                               solve_row)

LIGHT = 299792458.0
FREE_SPACE = 376.730313


def stack_file(tmp_path, text, name="test.itf"):
    path = tmp_path / name
    path.write_text(text)
    return read_stack(path)


def plate(tmp_path, below):
    text = "TECHNOLOGY = test\nDIELECTRIC air {THICKNESS=1.0 ER=1.0}\nCONDUCTOR plate {THICKNESS=0.1}\n" + below
    return stack_file(tmp_path, text)


def test_parallel_plates(tmp_path):
    stack = plate(tmp_path, "DIELECTRIC ox {THICKNESS=0.5 ER=4.0}\n")
    result, _ = solve(stack, [("top", 0.0, 10.0, 0.5, 0.6)], ["top"], (0.0, 10.0), step=0.1)
    assert result.ground("top") == pytest.approx(4.0 * EPSILON_0 * 10.0 / 0.5, rel=1e-6)


def test_two_dielectrics_in_series(tmp_path):
    stack = plate(tmp_path, "DIELECTRIC upper {THICKNESS=0.3 ER=2.0}\nDIELECTRIC lower {THICKNESS=0.2 ER=8.0}\n")
    result, _ = solve(stack, [("top", 0.0, 10.0, 0.5, 0.6)], ["top"], (0.0, 10.0), step=0.1)
    assert result.ground("top") == pytest.approx(EPSILON_0 * 10.0 / (0.3 / 2.0 + 0.2 / 8.0), rel=1e-6)


def hammerstad_jensen(ratio, relative):
    """Capacitance per metre of a thin microstrip, from its impedance and effective permittivity."""
    a = 1 + math.log((ratio ** 4 + (ratio / 52) ** 2) / (ratio ** 4 + 0.432)) / 49 + math.log(1 + (ratio / 18.1) ** 3) / 18.7
    b = 0.564 * ((relative - 0.9) / (relative + 3)) ** 0.053
    effective = (relative + 1) / 2 + (relative - 1) / 2 * (1 + 10 / ratio) ** (-a * b)
    f = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / ratio) ** 0.7528))
    impedance_in_air = FREE_SPACE / (2 * math.pi) * math.log(f / ratio + math.sqrt(1 + 4 / ratio ** 2))
    return effective / (LIGHT * impedance_in_air)


def test_microstrip_against_hammerstad_jensen(tmp_path):
    stack = stack_file(tmp_path, "DIELECTRIC air {THICKNESS=12.0 ER=1.0}\nCONDUCTOR strip {THICKNESS=0.01}\n"
                                 "DIELECTRIC board {THICKNESS=1.0 ER=4.0}\n")
    result, _ = solve(stack, [("strip", -0.5, 0.5, 1.0, 1.01)], ["strip"], (-12.0, 12.0), step=0.05)
    assert result.ground("strip") == pytest.approx(hammerstad_jensen(1.0, 4.0), rel=0.03)


def test_symmetric_pair_couples_equally(tmp_path):
    stack = stack_file(tmp_path, "DIELECTRIC ox2 {THICKNESS=2.0 ER=4.0}\nCONDUCTOR line {THICKNESS=0.5}\n"
                                 "DIELECTRIC ox1 {THICKNESS=1.0 ER=4.0}\n")
    shapes = [("left", -1.5, -0.5, 1.0, 1.5), ("right", 0.5, 1.5, 1.0, 1.5), ("", -3.0, 3.0, 2.5, 2.6)]
    for order in (["left", "right"], ["right", "left"]):
        result, _ = solve(stack, shapes, order, (-5.0, 5.0), step=0.05)
        assert result.coupling("left", "right") > 0
        assert result.coupling("left", "right") == pytest.approx(result.coupling("right", "left"), rel=1e-6)
        assert result.ground("left") == pytest.approx(result.ground("right"), rel=1e-6)
        assert result.matrix[0, 1] < 0


def test_grounded_line_between_shields_the_far_one(tmp_path):
    stack = stack_file(tmp_path, "DIELECTRIC ox2 {THICKNESS=2.0 ER=4.0}\nCONDUCTOR line {THICKNESS=0.5}\n"
                                 "DIELECTRIC ox1 {THICKNESS=1.0 ER=4.0}\n")
    lines = [("a", 0.0, 0.2, 1.0, 1.5), ("c", 2.6, 2.8, 1.0, 1.5)]
    open_pair, _ = solve(stack, lines, ["a", "c"], (-3.0, 6.0), step=0.05)
    shielded, _ = solve(stack, lines + [("", 1.3, 1.5, 1.0, 1.5)], ["a", "c"], (-3.0, 6.0), step=0.05)
    assert 0 < shielded.coupling("a", "c") < 0.8 * open_pair.coupling("a", "c")


def test_missing_itf_fails(tmp_path):
    with pytest.raises(SolveError, match="no such file"):
        read_stack(tmp_path / "nokit.itf")


@pytest.mark.parametrize("line, message", [
    ("DIELECTRIC ox {THICKNESS=abc ER=4.0}", "not a number"),
    ("DIELECTRIC ox {THICKNESS=0.5}", "no ER"),
    ("CONDUCTOR Metal2 THICKNESS=0.49", "cannot read"),
    ("DIELECTRIC ox {THICKNESS=-0.5 ER=4.0}", "not positive"),
])
def test_garbled_itf_line_fails(tmp_path, line, message):
    text = f"DIELECTRIC air {{THICKNESS=1.0 ER=1.0}}\n{line}\nDIELECTRIC sub {{THICKNESS=1.0 ER=4.0}}\n"
    with pytest.raises(SolveError, match=rf"test.itf:2: .*{message}"):
        stack_file(tmp_path, text)


def test_itf_heights(tmp_path):
    stack = stack_file(tmp_path, "DIELECTRIC ox2 {THICKNESS=1.0 ER=4.1}\nCONDUCTOR Metal2 {THICKNESS=0.5}\n"
                                 "DIELECTRIC ox1 {THICKNESS=0.9 ER=4.1}\nCONDUCTOR Metal1 {THICKNESS=0.4}\n"
                                 "DIELECTRIC base {THICKNESS=1.5 ER=3.9}\n"
                                 "VIA Via1 { FROM=Metal1 TO=Metal2 AREA=0.04 RPV=9 }\n")
    assert stack.conductor("Metal1") == pytest.approx((1.5, 1.9))
    assert stack.conductor("Metal2") == pytest.approx((2.4, 2.9))
    assert stack.via("Via1") == pytest.approx((1.9, 2.4))
    assert stack.permittivity(1.0) == 3.9
    assert stack.height == pytest.approx(3.4)


# A made-up row: three bitlines in Metal2, a Metal1 rail under them and a pad joined to the middle
# line by a via.
ROW_STACK = ("DIELECTRIC ox3 {THICKNESS=1.0 ER=4.1}\nCONDUCTOR Metal3 {THICKNESS=0.49}\n"
             "DIELECTRIC ox2 {THICKNESS=1.03 ER=4.1}\nCONDUCTOR Metal2 {THICKNESS=0.49}\n"
             "DIELECTRIC ox1 {THICKNESS=0.92 ER=4.1}\nCONDUCTOR Metal1 {THICKNESS=0.42}\n"
             "DIELECTRIC ox0 {THICKNESS=1.0 ER=4.1}\nCONDUCTOR GatPoly {THICKNESS=0.16}\n"
             "DIELECTRIC fox {THICKNESS=0.5 ER=3.95}\n"
             "VIA Via1 { FROM=Metal1 TO=Metal2 }\nVIA Cont { FROM=GatPoly TO=Metal1 }\n")


def row_gds(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rom_edge")
    metal1, via1, metal2 = (layout.layer(number, 0) for number in (8, 19, 10))
    labels = layout.layer(10, 25)
    for number, x in enumerate((650, 1950, 3250)):
        cell.shapes(metal2).insert(db.Box(x - 100, 0, x + 100, 900))
        cell.shapes(labels).insert(db.Text(f"BL{number}", db.Trans(x, 800)))
    cell.shapes(metal1).insert(db.Box(0, 20, 3900, 260))
    cell.shapes(metal1).insert(db.Box(1800, 450, 2100, 750))
    cell.shapes(via1).insert(db.Box(1855, 505, 2045, 695))
    path = tmp_path / "rom_edge.gds"
    layout.write(str(path))
    return path


def test_row_nets_and_bands(tmp_path):
    boxes, extent = read_row(row_gds(tmp_path))
    assert extent == pytest.approx((0.0, 3.9, 0.0, 0.9))
    nets = {(layer, round(x1, 3)): net for net, layer, x1, x2, y1, y2 in boxes}
    assert nets[("Metal1", 1.8)] == "BL1"
    assert nets[("Via1", 1.855)] == "BL1"
    assert nets[("Metal1", 0.0)] == ""
    bands = sections(boxes, extent)
    assert sum(length for length, _ in bands) == pytest.approx(0.9)
    assert [round(length, 3) for length, _ in bands] == [0.02, 0.24, 0.19, 0.055, 0.19, 0.055, 0.15]


def test_row_sums_its_bands(tmp_path):
    stack = stack_file(tmp_path, ROW_STACK)
    row = solve_row(row_gds(tmp_path), stack, ["BL0", "BL1", "BL2"], step=0.1, margin=1.0)
    assert row.solved == 4
    assert row.coupling("BL0", "BL2") > 0
    assert row.coupling("BL0", "BL1") > 3 * row.coupling("BL0", "BL2")
    assert row.coupling("BL0", "BL1") == pytest.approx(row.coupling("BL1", "BL2"), rel=1e-6)
    shielded = solve_row(row_gds(tmp_path), stack, ["BL0", "BL1", "BL2"], step=0.1, margin=1.0,
                         shields=[("Metal3", 1.0, 1.6), ("Metal3", 2.3, 2.9)])
    assert shielded.coupling("BL0", "BL1") < row.coupling("BL0", "BL1")
    assert shielded.ground("BL1") > row.ground("BL1")


def test_missing_gds_layer_and_strip_fail(tmp_path):
    stack = stack_file(tmp_path, ROW_STACK)
    with pytest.raises(SolveError, match="no such file"):
        solve_row(tmp_path / "none.gds", stack, ["BL0"])
    no_metal2 = stack_file(tmp_path, ROW_STACK.replace("CONDUCTOR Metal2 {THICKNESS=0.49}\n", ""), "short.itf")
    with pytest.raises(SolveError, match="no conductor Metal2"):
        solve_row(row_gds(tmp_path), no_metal2, ["BL0", "BL1", "BL2"], step=0.1)
    with pytest.raises(SolveError, match="no shape of conductor BL9"):
        solve_row(row_gds(tmp_path), stack, ["BL9"], step=0.1)
    with pytest.raises(SolveError, match="does not fit"):
        gap_strips(1.2)


def test_halving_the_step_moves_the_row_little(tmp_path):
    stack = stack_file(tmp_path, ROW_STACK)
    coarse, fine = (solve_row(row_gds(tmp_path), stack, ["BL0", "BL1", "BL2"], step=step, margin=1.0)
                    for step in (0.1, 0.05))
    assert fine.coupling("BL0", "BL2") == pytest.approx(coarse.coupling("BL0", "BL2"), rel=0.02)
    assert fine.coupling("BL0", "BL1") == pytest.approx(coarse.coupling("BL0", "BL1"), rel=0.02)
