from rom256 import shared


def write_deck(folder, header_text, body="r1 a 0 1k"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    deck = folder / "run.sp"
    deck.write_text(f"ROM256 test\n.include {folder / 'header.spice'}\n{body}\n.end\n")
    return deck


def test_key_skips_comments_and_follows_includes(tmp_path):
    one = write_deck(tmp_path / "a", "* tt, for bench model\n.param vdd=1.2\n")
    other = write_deck(tmp_path / "b", "* tt, for bench logic\n.param vdd=1.2\n")
    changed = write_deck(tmp_path / "c", "* tt\n.param vdd=1.08\n")
    assert shared.deck_key(one) == shared.deck_key(other)
    assert shared.deck_key(one) != shared.deck_key(changed)
    assert shared.deck_key(write_deck(tmp_path / "d", "* tt\n.param vdd=1.2\n", "r1 a 0 2k")) != shared.deck_key(one)


def test_kit_files_are_keyed_by_path(tmp_path, monkeypatch):
    monkeypatch.setattr(shared, "KIT", tmp_path / "kit")
    (tmp_path / "kit").mkdir()
    deck = tmp_path / "run.sp"
    deck.write_text(f"ROM256 test\n.lib {tmp_path / 'kit' / 'absent.lib'} mos_tt\n.end\n")
    assert shared.deck_key(deck) is not None


def test_missing_include_gives_no_key(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(f"ROM256 test\n.include {tmp_path / 'absent.spice'}\n.end\n")
    assert shared.deck_key(deck) is None


def test_self_include_gives_no_key(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(f"ROM256 test\n.include {deck}\n.end\n")
    assert shared.deck_key(deck) is None


def signoff_folders(tmp_path, monkeypatch, bench, corner):
    folder = tmp_path / "spec" / bench / corner
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def test_second_equal_deck_reads_the_first_log(tmp_path, monkeypatch):
    calls = []

    def ngspice(deck, minutes):
        calls.append(deck)
        text = "figure = 1.5\nCPU time of ngspice: 12.50 s\n"
        deck.with_suffix(".log").write_text(text)
        return text, 12.5

    monkeypatch.setattr(shared, "run_ngspice", ngspice)
    first = write_deck(signoff_folders(tmp_path, monkeypatch, "model", "tt") / "blocks" / "pulse", "* tt\n.temp 27\n")
    assert "figure = 1.5" in shared.run(first, 1)
    second = write_deck(signoff_folders(tmp_path, monkeypatch, "logic", "tt") / "tables" / "tt" / "pulse", "* tt\n.temp 27\n")
    assert "figure = 1.5" in shared.run(second, 1)
    assert calls == [first]
    log = second.with_suffix(".log").read_text()
    assert str(first.parent) in log and "CPU time of ngspice: 0.00 s" in log and "12.50" not in log
    other = write_deck(signoff_folders(tmp_path, monkeypatch, "model", "ss_hot") / "blocks" / "pulse", "* ss_hot\n.temp 125\n")
    shared.run(other, 1)
    assert calls == [first, other]


def test_outside_a_signoff_run_each_deck_runs(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(shared, "run_ngspice", lambda deck, minutes: (calls.append(deck), ("x = 1\n", 1.0))[1])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    deck = write_deck(tmp_path / "a", "* tt\n")
    shared.run(deck, 1)
    shared.run(deck, 1)
    assert calls == [deck, deck]
    assert not list(tmp_path.glob("**/shared-*"))
