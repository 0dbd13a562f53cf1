"""Run-time profile of a sign-off run's folder."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import run_times  # noqa: E402


def logged(root, path, seconds, start=1_000_000):
    log = root / path
    log.parent.mkdir(parents=True, exist_ok=True)
    command = log.with_name(log.name + ".cmd")
    command.write_text("cd . && ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_known_answer(tmp_path):
    logged(tmp_path, "lonchop/spec/iq/tt/run.log", 660)
    logged(tmp_path, "lonchop/spec/ripple/tt_1/run.log", 120)
    logged(tmp_path, "lonchop/spec/ripple/tt_2/run.log", 180)
    logged(tmp_path, "lonchop/faults/key_bit_ignored/spec/controller_sim/tt/command.log", 30)
    lines = run_times.table(run_times.runs(tmp_path))

    # Check the costliest first, the sums, the longest run and the flag
    assert lines[1].split()[:6] == ["lonchop", "spec", "iq", "1", "11.0", "11.0"]
    assert lines[1].endswith("over 10 min")
    assert lines[2].split() == ["lonchop", "spec", "ripple", "2", "5.0", "3.0"]
    assert lines[3].split() == ["lonchop", "faults", "key_bit_ignored", "1", "0.5", "0.5"]
    assert lines[-1].startswith("total: 4 runs, 16.5 cpu min; longest run 11.0 min")


def test_longest_in_either_order(tmp_path):
    logged(tmp_path, "lonchop/spec/ripple/a/run.log", 60)
    logged(tmp_path, "lonchop/spec/ripple/b/run.log", 240)
    logged(tmp_path, "lonchop/spec/dropout/a/run.log", 240)
    logged(tmp_path, "lonchop/spec/dropout/b/run.log", 60)
    lines = run_times.table(run_times.runs(tmp_path))
    assert sorted(line.split()[5] for line in lines[1:3]) == ["4.0", "4.0"]


def test_unfinished_run_fails(tmp_path):
    logged(tmp_path, "lonchop/spec/iq/tt/run.log", 60)
    (tmp_path / "lonchop/spec/iq/tt/run.log").unlink()
    with pytest.raises(run_times.ProfileError, match="missing"):
        run_times.runs(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    logged(tmp_path, "lonchop/spec/iq/tt/run.log", -5)
    with pytest.raises(run_times.ProfileError, match="older"):
        run_times.runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    assert run_times.main([str(tmp_path)]) == 1
