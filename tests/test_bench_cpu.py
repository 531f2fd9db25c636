import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from bench_cpu import bench_of, environment_value, sample, stat_times, totals  # noqa: E402

# Fields 14 and 15 (utime 250, stime 50) and 22 (start 9001), with a space and a bracket in the name.
STAT = "4242 (ngspice -b (x)) S 1 4242 4242 0 -1 4194304 100 0 0 0 250 50 0 0 20 0 1 0 9001 1000 10 0"


def test_stat_times_read_start_and_user_plus_system():
    assert stat_times(STAT) == (9001, 300)


def test_stat_times_fail_on_a_garbled_line():
    with pytest.raises(ValueError):
        stat_times("4242 ngspice S 1")
    with pytest.raises(ValueError):
        stat_times("4242 (ngspice) S 1 2 3")


def test_environment_value_finds_the_exact_name():
    blob = b"HOME=/root\0SIGNOFF_DIRX=/no\0SIGNOFF_DIR=/w/build/signoff/arbeon/spec/vb/tt\0"
    assert environment_value(blob, "SIGNOFF_DIR") == "/w/build/signoff/arbeon/spec/vb/tt"
    assert environment_value(blob, "PATH") is None


def test_bench_of_names_config_and_bench(tmp_path):
    runs = tmp_path / "build" / "signoff"
    assert bench_of(runs / "arbeon" / "spec" / "vb" / "tt_temp_27_sample_3", runs) == "arbeon vb"
    assert bench_of(runs / "core" / "cells" / "core", runs) == "core cells"
    assert bench_of(tmp_path / "elsewhere", runs) is None


def test_totals_add_processes_of_one_item_in_seconds():
    latest = {(1, 5): ("arbeon vb", 300), (2, 7): ("arbeon vb", 100), (3, 9): ("core cells", 50)}
    assert totals(latest, 100) == {"arbeon vb": 4.0, "core cells": 0.5}


def test_sample_attributes_by_signoff_dir_first_then_folder(tmp_path):
    runs = tmp_path / "runs"
    run = runs / "arbeon" / "spec" / "settle" / "tt"
    run.mkdir(parents=True)
    proc = tmp_path / "proc"
    for pid, environ, cwd in ((11, b"SIGNOFF_DIR=" + str(runs / "arbeon/spec/vb/tt").encode() + b"\0", tmp_path),
                              (12, b"A=1\0", run), (13, b"A=1\0", tmp_path)):
        folder = proc / str(pid)
        folder.mkdir(parents=True)
        (folder / "stat").write_text(STAT)
        (folder / "environ").write_bytes(environ)
        os.symlink(cwd, folder / "cwd")
    (proc / "self").mkdir()
    found = sample(runs, proc)
    assert found == {(11, 9001): ("arbeon vb", 300), (12, 9001): ("arbeon settle", 300)}


def test_sample_reads_each_process_item_once(tmp_path):
    runs = tmp_path / "runs"
    proc = tmp_path / "proc" / "21"
    proc.mkdir(parents=True)
    (proc / "stat").write_text(STAT)
    (proc / "environ").write_bytes(b"SIGNOFF_DIR=" + str(runs / "arbeon/spec/sweep/slow").encode())
    os.symlink(tmp_path, proc / "cwd")
    known = {}
    assert sample(runs, tmp_path / "proc", known) == {(21, 9001): ("arbeon sweep", 300)}
    (proc / "environ").write_bytes(b"")
    assert sample(runs, tmp_path / "proc", known) == {(21, 9001): ("arbeon sweep", 300)}
