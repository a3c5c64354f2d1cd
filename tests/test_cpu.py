import os
import subprocess
import sys
import time

import pytest

from rom256 import cpu, simulate
from rom256.cpu import CpuError

NGSPICE_TAIL = "No. of Data Rows : 2828\nTotal analysis time (seconds) = 251.3\n{line}\nNote: Simulation executed from .control section\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def run_folder(root):
    write(root / "spec" / "margin" / "tt" / "run.log", NGSPICE_TAIL.format(line="CPU time of ngspice: 212.40 s"))
    write(root / "spec" / "margin" / "tt_sample_2" / "run.log", NGSPICE_TAIL.format(line="CPU time of ngspice: 200.00 s"))
    write(root / "spec" / "margin" / "tt_sample_10" / "run.log", NGSPICE_TAIL.format(line="CPU time of ngspice: 201.00 s"))
    write(root / "spec" / "model" / "tt" / "command.log", "agreement_mv = 3.006\nCPU time of this bench and its children: 480.25 s\n")
    write(root / "faults" / "swapped_clamp_parity" / "run" / "spec" / "margin" / "ss_hot" / "run.log",
          NGSPICE_TAIL.format(line="CPU time of ngspice: 600.00 s"))
    return root


def burn(seconds):
    start = time.process_time()
    while time.process_time() - start < seconds:
        pass


def test_known_folder(tmp_path):
    rows = cpu.collect(run_folder(tmp_path))
    assert [(group, bench, run) for group, bench, run, _ in rows] == [
        ("spec", "margin", "tt"), ("spec", "margin", "tt_sample_2"), ("spec", "margin", "tt_sample_10"),
        ("spec", "model", "tt"), ("fault swapped_clamp_parity", "margin", "ss_hot")]
    assert sum(row[3] for row in rows) == pytest.approx(1693.65)
    text = cpu.table(rows)
    assert "total" in text and "1694" in text and "28.2 CPU minutes" in text
    assert "fault swapped_clamp_parity" in text


def test_missing_report_fails(tmp_path):
    root = run_folder(tmp_path)
    write(root / "spec" / "droop" / "ff_hot" / "run.log", NGSPICE_TAIL.format(line=""))
    (root / "spec" / "droop" / "tt").mkdir()
    with pytest.raises(CpuError) as error:
        cpu.collect(root)
    assert "droop/ff_hot/run.log: no CPU report line" in str(error.value)
    assert "droop/tt: no run.log or command.log" in str(error.value)


def test_garbled_report_fails(tmp_path, capsys):
    root = run_folder(tmp_path)
    write(root / "spec" / "flow" / "tt" / "command.log", "CPU time of this bench and its children: 1.2.3 s\n")
    assert cpu.main(["table", str(root)]) == 1
    assert "flow/tt/command.log: garbled CPU report '1.2.3'" in capsys.readouterr().err
    write(root / "spec" / "flow" / "tt" / "command.log", "CPU time of this bench and its children: 4.0 s\n" * 2)
    with pytest.raises(CpuError, match="2 CPU report lines"):
        cpu.collect(root)


def test_missing_folder_fails(tmp_path, capsys):
    assert cpu.main(["table", str(tmp_path / "absent")]) == 1
    assert "no such folder" in capsys.readouterr().err


def test_process_seconds_counts_this_process():
    before = cpu.process_seconds(os.getpid())
    burn(0.5)
    assert cpu.process_seconds(os.getpid()) - before == pytest.approx(0.5, abs=0.1)


def test_stamp_needs_an_ngspice_above(capsys):
    assert cpu.stamp() == 1
    assert "no ngspice process" in capsys.readouterr().err


def test_stamp_under_a_process_named_ngspice(tmp_path):
    # The kernel names a process after the script it runs, so this stands in for ngspice and its shell.
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!{sys.executable}\nimport subprocess, time\nstart = time.process_time()\n"
                    "while time.process_time() - start < 0.5:\n    pass\n"
                    "subprocess.run('python3 -m rom256.cpu stamp', shell=True, check=True)\n")
    fake.chmod(0o755)
    output = subprocess.run([str(fake)], capture_output=True, text=True, check=True,
                            env={**os.environ, "PYTHONPATH": str(simulate.ROOT)}).stdout
    write(tmp_path / "run.log", output)
    assert cpu.log_seconds(tmp_path / "run.log") == pytest.approx(0.5, abs=0.15)


def test_command_bench_runs_append_their_cpu(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    write(fake, f"#!{sys.executable}\nimport time\nstart = time.process_time()\n"
                "while time.process_time() - start < 0.5:\n    pass\nprint('Note: done')\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.end\n")
    _, seconds = simulate.run_ngspice(deck, 1)
    assert seconds == pytest.approx(0.5, abs=0.15)
    assert cpu.log_seconds(tmp_path / "run.log") == pytest.approx(seconds, abs=0.01)


def test_report_counts_waited_children(capsys):
    before = cpu.bench_seconds()
    subprocess.run([sys.executable, "-c", "import time\nstart = time.process_time()\n"
                    "while time.process_time() - start < 0.5:\n    pass\n"], check=True)
    assert cpu.bench_seconds() - before == pytest.approx(0.5, abs=0.15)
    cpu.report()
    assert capsys.readouterr().out.startswith(cpu.BENCH + ": ")


def test_folders_add_up_and_one_bad_folder_fails(tmp_path, capsys):
    first, second = run_folder(tmp_path / "a"), run_folder(tmp_path / "b")
    assert cpu.main(["table", str(first), str(second)]) == 0
    assert "all folders: 3387 CPU s, 56.5 CPU minutes" in capsys.readouterr().out
    write(second / "spec" / "droop" / "tt" / "run.log", "no report\n")
    assert cpu.main(["table", str(first), str(second)]) == 1
    assert "droop/tt/run.log: no CPU report line" in capsys.readouterr().err


def test_a_layout_fault_has_no_bench_runs(tmp_path):
    root = run_folder(tmp_path)
    fault = root / "faults" / "open_precharge_drain"
    write(fault / "run.log.cmd", "signoff run signoff/rom_core.toml --only =lvs --out x\n")
    (fault / "run").mkdir()
    assert len(cpu.collect(root)) == 5
    write(fault / "run.log.cmd", "signoff run signoff/rom256.toml --only =spec --out x --items=read0_margin\n")
    with pytest.raises(CpuError, match="open_precharge_drain/run/spec: no such folder"):
        cpu.collect(root)
