import re

import pytest

from rom256 import drift, drift_sample
from rom256.generate import array_netlist
from rom256.image import read_image

HEADER = """* tt sample 1
.lib /kit/cornerMOSlv.lib mos_fs_mismatch
.lib /kit/cornerCAP.lib cap_typ_mismatch
.option seed=1 method=gear reltol=1e-3
.temp 125
"""


def test_seed_of_the_chosen_sample():
    text = drift_sample.seeded_header(HEADER, 1, 17)
    assert ".option seed=17 method=gear reltol=1e-3" in text and "seed=1 " not in text
    assert text.replace("seed=17", "seed=1") == HEADER


@pytest.mark.parametrize("header, seed", [(HEADER.replace("_mismatch", ""), 1), (HEADER, 2),
                                          (HEADER + ".option seed=1\n", 1), (HEADER.replace(".option seed=1 ", ".option "), 1)])
def test_a_header_without_one_mismatch_seed_fails(header, seed):
    with pytest.raises(drift_sample.SampleError):
        drift_sample.seeded_header(header, seed, 5)


def test_padded_array_holds_the_landing_devices_in_order():
    words = read_image(drift.IMAGE)
    landing = array_netlist(read_image("tests/cases/function.hex"), "function.hex")
    padded = drift_sample.padded_array(words, drift.IMAGE.name)
    instances = lambda text: [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert instances(padded) == instances(landing)
    # the image's own loads are kept, and each stand-in sits on VSS
    plain = array_netlist(words, drift.IMAGE.name)
    for line in plain.splitlines():
        if line.startswith("X"):
            assert line in padded.splitlines()
    added = [line for line in padded.splitlines() if line.startswith("XLOAD") and line not in plain.splitlines()]
    assert len(added) == 2 and all(re.fullmatch(r"XLOAD\d+ VSS VSS rom_blload zeros=1", line) for line in added)


def test_missing_sample_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    monkeypatch.setenv("SIGNOFF_LANDING_FIRST", "6")
    monkeypatch.delenv("SIGNOFF_LANDING_SECOND", raising=False)
    assert drift_sample.main() == 1
    assert "SIGNOFF_LANDING_SECOND" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert drift_sample.main() == 1
    assert "--samples 2" in capsys.readouterr().err


def test_sample_numbers_as_signoff_passes_them():
    assert drift_sample.landing_sample("6.0") == 6 and drift_sample.landing_sample("17") == 17
    for text in ("2.5", "0", "-3.0"):
        with pytest.raises(drift_sample.SampleError):
            drift_sample.landing_sample(text)
