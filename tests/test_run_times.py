import importlib.util
import os
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("run_times", Path(__file__).parents[1] / ".ci" / "run_times.py")
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)


def make_run(top, config, bench, condition, seconds, log=True, name="run.log"):
    folder = top / config / "spec" / bench / condition
    folder.mkdir(parents=True)
    command = folder / f"{name}.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (1000.0, 1000.0))
    if log:
        (folder / name).write_text("done\n")
        os.utime(folder / name, (1000.0 + seconds, 1000.0 + seconds))


def test_times_by_bench(tmp_path):
    make_run(tmp_path, "howler_rx", "trim", "tt_s1", 400, name="command.log")
    make_run(tmp_path, "howler_rx", "trim", "tt_s2", 350, name="command.log")
    make_run(tmp_path, "howler_rx", "if_path", "tt_temp_27", 30)
    make_run(tmp_path, "howler_core", "core_noise", "tt_temp_27", 45)
    times = run_times.run_times(tmp_path)
    assert sorted(times[("howler_rx", "spec/trim")]) == [350, 400]
    assert times[("howler_rx", "spec/if_path")] == [30]
    assert times[("howler_core", "spec/core_noise")] == [45]
    text = run_times.report(times)
    # largest first, and the total
    assert text.splitlines()[1].split()[:2] == ["howler_rx", "spec/trim"]
    assert "825 CPU s" in text


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path, "howler_rx", "trim", "tt_s1", 400, log=False, name="command.log")
    with pytest.raises(RuntimeError):
        run_times.run_times(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path, "howler_rx", "trim", "tt_s1", -5)
    with pytest.raises(RuntimeError):
        run_times.run_times(tmp_path)


def test_no_runs_is_an_error(tmp_path):
    assert run_times.main(["run_times", str(tmp_path)]) == 1


def test_fault_run_is_not_counted_twice(tmp_path):
    make_run(tmp_path, "howler_rx", "if_path", "tt_temp_27", 30)
    # the fault's own log spans its inner run
    outer = tmp_path / "howler_rx" / "faults" / "narrow"
    inner = outer / "run" / "spec" / "if_path" / "tt_temp_27"
    inner.mkdir(parents=True)
    for folder, seconds in [(outer, 200), (inner, 40)]:
        (folder / "run.log.cmd").write_text("run\n")
        os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
        (folder / "run.log").write_text("done\n")
        os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))
    times = run_times.run_times(tmp_path)
    assert times[("howler_rx", "faults/narrow/run/spec/if_path")] == [40]
    assert ("howler_rx", "faults") not in times
