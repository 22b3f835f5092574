import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cpu_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOG = """\
420.5 610.2 0 /ci/main/build/signoff/mustra/spec/conv/tt -b /ci/main/build/signoff/mustra/spec/conv/tt/run.sp
380.0 600.0 0 /ci/main/build/signoff/mustra/spec/conv/ss -b /ci/main/build/signoff/mustra/spec/conv/ss/run.sp
12.25 20.0 0 /ci/main/build/signoff/mustra_core/spec/stretch/ff -b /ci/main/build/signoff/mustra_core/spec/stretch/ff/run.sp
3.0 4.0 1 /tmp/scratch -b t.sp
"""


def write(tmp_path, text, name="cpu.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_sums_by_configuration_and_bench(tmp_path):
    table = cpu_table.by_bench(cpu_table.read_log(write(tmp_path, LOG)))
    assert table[("mustra", "conv")] == [2, pytest.approx(800.5)]
    assert table[("mustra_core", "stretch")] == [1, pytest.approx(12.25)]
    assert table[("other", "other")] == [1, pytest.approx(3.0)]
    text = cpu_table.report(table)
    assert "ngspice_cpu_s = 815.8" in text
    assert "ngspice_runs = 4" in text


def test_case_is_the_corner_or_sample():
    run = cpu_table.Run(1.0, 1.0, 0, "/x/build/signoff/mustra/spec/conv/tt_sample_3")
    assert run.key == ("mustra", "conv", "tt_sample_3")


def test_ratio_against_reference_in_both_orders(tmp_path):
    table = cpu_table.by_bench(cpu_table.read_log(write(tmp_path, LOG)))
    reference = tmp_path / "reference.csv"
    with reference.open("w") as handle:
        cpu_table.write_csv({("mustra", "conv"): [2, 1601.0]}, handle, "parent.log")
    text = cpu_table.report(table, cpu_table.read_reference(reference))
    assert "reference_cpu_s = 1601.0" in text
    assert "cpu_ratio = 0.510" in text
    with reference.open("w") as handle:
        cpu_table.write_csv({("mustra", "conv"): [2, 400.0]}, handle, "parent.log")
    assert "cpu_ratio = 2.039" in cpu_table.report(table, cpu_table.read_reference(reference))


@pytest.mark.parametrize("text", [
    "",
    "420.5 610.2\n",
    "fast 610.2 0 /ci/main/build/signoff/mustra/spec/conv/tt -b run.sp\n",
    "-1.0 610.2 0 /ci/main/build/signoff/mustra/spec/conv/tt -b run.sp\n",
])
def test_empty_or_garbled_log_fails(tmp_path, text):
    with pytest.raises(cpu_table.LogError):
        cpu_table.read_log(write(tmp_path, text))


def test_missing_log_fails_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "cpu_table.py"), str(tmp_path / "none.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such CPU log" in result.stderr


def test_garbled_reference_fails(tmp_path):
    with pytest.raises(cpu_table.LogError):
        cpu_table.read_reference(write(tmp_path, "bench,cpu\nconv,3\n", "reference.csv"))


def test_counting_ngspice_runs_the_next_one_and_logs_it(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\ni=0; while [ $i -lt 20000 ]; do i=$((i+1)); done\necho \"$@\"; exit 3\n")
    (fake / "ngspice").chmod(0o755)
    log = tmp_path / "cpu.log"
    environment = {"PATH": f"{ROOT / 'scripts' / 'cpu'}:{fake}:/usr/bin:/bin", "NGSPICE_CPU_LOG": str(log)}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], env=environment, cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 3
    assert result.stdout.strip() == "-b deck.sp"
    runs = cpu_table.read_log(log)
    assert len(runs) == 1
    assert runs[0].status == 3 and runs[0].cpu > 0
    assert runs[0].folder == str(tmp_path)


def test_fault_rerun_is_a_bench_of_its_own():
    run = cpu_table.Run(1.0, 1.0, 0, "/x/build/signoff/mustra/faults/miller_cap_quarter/run/spec/stability/ss")
    assert run.key == ("mustra", "stability, fault miller_cap_quarter", "ss")
    run = cpu_table.Run(1.0, 1.0, 0, "/x/build/signoff/mustra/spec/density/tt/blocks")
    assert run.key == ("mustra", "density", "tt")
