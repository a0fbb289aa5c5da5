# ------------------------------------------------------------------------------
# test_runtimes.py : CPU minutes of the bench runs
# ------------------------------------------------------------------------------
import os

import pytest

from wetpulse import runtimes


def stat_line(pid, name, user, system):
    # fields after the name: state, ppid, ... utime is the 14th field of the line
    rest = ["S", "1", "1", "1", "0", "-1", "0", "0", "0", "0", "0", str(user), str(system), "0", "0"]
    return f"{pid} ({name}) " + " ".join(rest)


def fake_proc(root, processes):
    for pid, name, user, system, folder in processes:
        entry = root / str(pid)
        entry.mkdir()
        (entry / "comm").write_text(name + "\n")
        (entry / "stat").write_text(stat_line(pid, name, user, system))
        os.symlink(folder, entry / "cwd")
    (root / "self").mkdir()


def test_process_seconds_adds_user_and_system():
    ticks = runtimes.TICKS
    assert runtimes.process_seconds(stat_line(7, "ngspice", 3 * ticks, ticks)) == pytest.approx(4.0)
    # a name with spaces and brackets still parses
    assert runtimes.process_seconds(stat_line(7, "a (b) c", 2 * ticks, 0)) == pytest.approx(2.0)


def test_process_seconds_rejects_short_line():
    with pytest.raises(ValueError):
        runtimes.process_seconds("7 (ngspice) S 1 2")


def test_sample_keeps_only_ngspice(tmp_path):
    proc = tmp_path / "proc"
    proc.mkdir()
    ticks = runtimes.TICKS
    fake_proc(proc, [(11, "ngspice", 60 * ticks, 0, "/runs/a"), (12, "python3", 99 * ticks, 0, "/runs/b")])
    assert runtimes.sample(proc) == {(11, "/runs/a"): pytest.approx(60.0)}


def test_sample_raises_on_garbled_stat(tmp_path):
    proc = tmp_path / "proc"
    proc.mkdir()
    fake_proc(proc, [(11, "ngspice", 1, 0, "/runs/a")])
    (proc / "11" / "stat").write_text("11 (ngspice) S 1")
    with pytest.raises(ValueError):
        runtimes.sample(proc)


def test_minutes_by_bench_groups_runs(tmp_path):
    root = tmp_path / "signoff"
    rows = [
        (1, 600.0, str(root / "wetpulse" / "spec" / "dll" / "slow_s3")),
        (2, 300.0, str(root / "wetpulse" / "spec" / "dll" / "typical")),
        (3, 120.0, str(root / "wetpulse" / "spec" / "top" / "typical")),
        (4, 60.0, "/tmp/copy/spec/startup/slow"),
    ]
    totals = runtimes.minutes_by_bench(rows, root)
    assert totals["wetpulse/dll"] == (2, pytest.approx(15.0))
    assert totals["wetpulse/top"] == (1, pytest.approx(2.0))
    assert totals["outside the sign-off folder"] == (1, pytest.approx(1.0))


def test_report_flags_budget(tmp_path, capsys):
    root = tmp_path / "signoff"
    log = tmp_path / "cpu.tsv"
    folder = root / "wetpulse" / "spec" / "dll" / "typical"
    log.write_text(f"5\t3000.0\t{folder}\n")
    assert runtimes.report(log, root, 40) == 0
    assert "50.0, over the budget of 40" in capsys.readouterr().out
    assert runtimes.report(log, root, 60) == 0
    assert "within the budget of 60" in capsys.readouterr().out


def test_report_fails_on_garbled_or_empty_log(tmp_path):
    log = tmp_path / "cpu.tsv"
    log.write_text("5\t3000.0\n")
    with pytest.raises(ValueError):
        runtimes.report(log, tmp_path, 400)
    log.write_text("")
    assert runtimes.report(log, tmp_path, 400) == 1
