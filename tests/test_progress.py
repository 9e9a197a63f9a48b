"""Progress lines of long sign-off simulations, from run folders written here."""

import os

import pytest

from hohgrid import progress


def run_folder(root, name, log="post.log", age=0.0):
    folder = root / name
    folder.mkdir(parents=True)
    path = folder / log
    path.write_text("")
    stamp = path.stat().st_mtime - age
    os.utime(path, (stamp, stamp))
    return folder


def test_counts_runs_with_a_finished_log(tmp_path):
    run_folder(tmp_path, "mc/tt_sample_1")
    run_folder(tmp_path, "headroom/tt_temp_27", log="command.log")
    (tmp_path / "mc" / "tt_sample_2").mkdir()
    (tmp_path / "mc" / "tt_sample_2" / "run.log").write_text("")
    assert progress.finished(tmp_path, 0) == 2


def test_logs_from_before_the_start_do_not_count(tmp_path):
    run_folder(tmp_path, "mc/tt_sample_1", age=3600)
    fresh = run_folder(tmp_path, "mc/tt_sample_2")
    since = (fresh / "post.log").stat().st_mtime - 60
    assert progress.finished(tmp_path, since) == 1


def test_a_run_with_both_logs_counts_once(tmp_path):
    folder = run_folder(tmp_path, "dc/tt")
    (folder / "command.log").write_text("")
    assert progress.finished(tmp_path, 0) == 1


def test_watch_prints_each_change_and_stops_at_the_total(tmp_path):
    lines, clock = [], iter(range(100))

    def sleep(_):
        # another run finishes between two polls
        count = len(lines)
        run_folder(tmp_path, f"mc/tt_sample_{count}")

    done = progress.watch(tmp_path, 3, "mc500", clock=lambda: next(clock) - 1e9,
                          sleep=sleep, out=lines.append)
    assert done == 3
    assert [line.split(",")[0] for line in lines] == [
        "mc500: 0 of 3 runs", "mc500: 1 of 3 runs", "mc500: 2 of 3 runs", "mc500: 3 of 3 runs"]


def test_a_missing_folder_reads_as_none_done(tmp_path):
    lines = []

    def sleep(_):
        run_folder(tmp_path, "later/run")

    progress.watch(tmp_path / "later", 1, "x", clock=lambda: 0.0, sleep=sleep,
                   out=lines.append)
    assert lines[0] == "x: 0 of 1 runs, 0 s"


@pytest.mark.parametrize("total", ["0", "-3"])
def test_a_total_that_is_no_count_fails(tmp_path, total, capsys):
    assert progress.main([str(tmp_path), "--total", total]) == 2
    assert "not a count of runs" in capsys.readouterr().err


def test_a_total_that_is_no_number_fails(tmp_path):
    with pytest.raises(SystemExit):
        progress.main([str(tmp_path), "--total", "many"])


def test_stopped_watcher_prints_its_last_count(tmp_path):
    import signal
    import subprocess
    import sys
    import time

    watcher = subprocess.Popen([sys.executable, "-m", "hohgrid.progress", str(tmp_path),
                                "--total", "5", "--label", "mc500"],
                               stdout=subprocess.PIPE, text=True)
    first = watcher.stdout.readline()
    # file times come from the kernel's coarse clock, which may trail the watcher's start
    # by a tick, so the runs finish a little later
    time.sleep(0.1)
    run_folder(tmp_path, "mc/tt_sample_1")
    run_folder(tmp_path, "mc/tt_sample_2")
    watcher.send_signal(signal.SIGTERM)
    out, _ = watcher.communicate(timeout=30)
    assert first.startswith("mc500: 0 of 5 runs")
    assert out.strip().splitlines()[-1].startswith("mc500: 2 of 5 runs")
    assert watcher.returncode == 0
