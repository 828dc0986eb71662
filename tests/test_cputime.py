"""Tests of the CPU-time report"""

import pytest

from jabifa import cputime


def write_log(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"Total analysis time (seconds) = {seconds}\n")


def test_deck_and_command_benches(tmp_path):
    write_log(tmp_path / "jabifa/spec/acceptance/tt_range_1.0/run.log", 40.0)
    point = tmp_path / "jabifa/spec/model/tt_range_1.0"
    (point / "command.log").parent.mkdir(parents=True)
    (point / "command.log").write_text("pout_error_db = 0.04\n")
    write_log(point / "driver/driver.log", 5.0)
    write_log(point / "model/model.log", 2.0)
    write_log(point / "transistors/transistors.log", 40.0)
    times = cputime.bench_times(tmp_path)
    assert times == {"acceptance": [40.0], "model": [47.0], "model.va": [2.0]}


def test_a_run_without_its_time_fails(tmp_path):
    point = tmp_path / "jabifa/spec/model/tt_range_1.0"
    point.mkdir(parents=True)
    (point / "command.log").write_text("")
    (point / "driver").mkdir()
    (point / "driver/driver.log").write_text("no time here\n")
    with pytest.raises(ValueError, match="no analysis time"):
        cputime.bench_times(tmp_path)
