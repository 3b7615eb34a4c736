import importlib.util
import os
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / ".ci" / "run_times.py"
spec = importlib.util.spec_from_file_location("run_times", SCRIPT)
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)


def run_folder(root, parts, start, spans):
    """A run folder whose cells.spice is written at start and its other files spans later."""
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    cells = folder / "cells.spice"
    cells.write_text("*")
    os.utime(cells, (start, start))
    for number, span in enumerate(spans):
        path = folder / f"file{number}.log"
        path.write_text("x")
        os.utime(path, (start + span, start + span))
    return folder


def test_spans_add_up_by_bench(tmp_path):
    run_folder(tmp_path, ["nona", "spec", "loop", "tt"], 1000, [5, 80])
    run_folder(tmp_path, ["nona", "spec", "loop", "slow_cold_cdet_2p"], 2000, [120, 30])
    run_folder(tmp_path, ["csa", "spec", "csa", "tt"], 500, [300])
    runs = run_times.tally(tmp_path)
    assert sorted(runs[("nona", "loop")]) == [80, 120]
    assert runs[("csa", "csa")] == [300]


def test_the_newest_file_ends_a_run_in_either_order(tmp_path):
    first = run_folder(tmp_path, ["nona", "spec", "trim", "tt"], 1000, [40, 10])
    second = run_folder(tmp_path, ["nona", "spec", "trim", "fast_hot"], 1000, [10, 40])
    assert run_times.span(first) == 40
    assert run_times.span(second) == 40


def test_printed_sum(tmp_path, capsys):
    run_folder(tmp_path, ["nona", "spec", "pulse", "tt"], 1000, [60])
    run_folder(tmp_path, ["nona", "spec", "pulse", "fast_hot"], 1000, [90])
    assert run_times.main([str(tmp_path)]) == 0
    assert "sum of run times: 150 s over 2 runs" in capsys.readouterr().out


def test_no_runs_fail(tmp_path):
    assert run_times.main([str(tmp_path)]) == 1
