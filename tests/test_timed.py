"""The CI timer (ringvco/timed.py): the CPU time it records for a part is the part's own (a child
that burns a known CPU time, checked against the child's own clock), the two-core figure is
max(wall, CPU / 2) whichever is larger, the budget verdicts flip just past their limits, and a
garbled record stops the summary."""
import subprocess
import sys

import pytest

from ringvco import timed


def test_cpu_time_of_a_part_is_its_children(tmp_path, monkeypatch):
    monkeypatch.setattr(timed, "TIMES", tmp_path / "t.txt")
    burn = ("import time, sys\nt = time.process_time()\nwhile time.process_time() - t < 0.6: pass\n"
            "print(time.process_time())")
    # two children at once under one part (as a gate's workers run): CPU adds up, wall does not
    code = ("import subprocess, sys\nps = [subprocess.Popen([sys.executable, '-c', %r]) for _ in range(2)]\n"
            "sys.exit(sum(p.wait() for p in ps))" % burn)
    assert timed.run("burn", [sys.executable, "-c", code]) == 0
    (name, wall, cpu, rc), = timed.read_times(tmp_path / "t.txt")
    assert name == "burn" and rc == 0
    assert 1.1 <= cpu <= 1.6, cpu             # 2 x 0.6 s of CPU, plus two interpreters' start
    assert wall < cpu or wall >= 0.6          # on one CPU the wall is the sum; never less than one burn


def test_two_core_wall_is_the_larger_term_both_ways():
    assert timed.two_core_wall(100.0, 50.0) == 100.0      # wall larger than CPU / 2
    assert timed.two_core_wall(50.0, 300.0) == 150.0      # CPU / 2 larger than wall
    assert timed.two_core_wall(60.0, 120.0) == 60.0


@pytest.mark.parametrize("cpu_min,ok", [(90.0, True), (90.05, False)])
def test_cpu_budget_just_inside_and_just_past(cpu_min, ok):
    line = timed.budget_lines(cpu_min * 60, 10 * 60, 10 * 60)[0]
    assert line.endswith("within" if ok else "OVER"), line


@pytest.mark.parametrize("two_min,ok", [(50.0, True), (50.05, False)])
def test_two_core_budget_just_inside_and_just_past(two_min, ok, monkeypatch):
    monkeypatch.setattr(timed.os, "sched_getaffinity", lambda pid: {0, 1, 2, 3})
    line = timed.budget_lines(60 * 60, two_min * 60, 5 * 60)[1]
    assert "estimated" in line and line.endswith("within" if ok else "OVER"), line
    monkeypatch.setattr(timed.os, "sched_getaffinity", lambda pid: {0, 1})
    line = timed.budget_lines(60 * 60, 1.0, two_min * 60)[1]     # two CPUs: the run's own wall
    assert "measured" in line and line.endswith("within" if ok else "OVER"), line


@pytest.mark.parametrize("bad", ["sim 10 0", "sim ten 5 0", "sim 10 5 0 extra", ""])
def test_a_garbled_record_stops_the_summary(tmp_path, monkeypatch, bad):
    f = tmp_path / "t.txt"
    f.write_text("model 5.0 7.0 0\n" + bad + "\n")
    monkeypatch.setattr(timed, "TIMES", f)
    with pytest.raises(ValueError):
        timed.read_times()


def test_summary_prints_wall_cpu_two_core_and_the_count(tmp_path, monkeypatch, capsys):
    f = tmp_path / "t.txt"
    f.write_text("sim 60.0 300.0 0\nlayout 40.0 40.0 0\npytest 100.0 150.0 0\nmux 5.0 5.0 2\n")
    (tmp_path / "c.txt").write_text("7 1\n")
    (tmp_path / "p.txt").write_text("30.0 20.0 tests/test_a.py::t\n90.0 45.0 tests/test_b.py::u\n")
    monkeypatch.setattr(timed, "TIMES", f)
    monkeypatch.setattr(timed, "PYTEST_COUNTS", tmp_path / "c.txt")
    monkeypatch.setattr(timed, "PYTEST_CPU", tmp_path / "p.txt")
    assert timed.summary() == 0
    out = capsys.readouterr().out
    assert "  sim               1:00    5:00    2:30" in out, out
    assert "  layout            0:40    0:40    0:40" in out, out
    assert "  total             3:25    8:15    4:55" in out, out
    assert "FAILED (rc 2)" in out
    assert out.index("test_b.py::u") < out.index("test_a.py::t")      # most CPU first
    assert out.rstrip().splitlines()[-1] == "9 passed, 2 failed"
