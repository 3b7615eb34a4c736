import dataclasses
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "records"))

import lot  # noqa: E402
import overload_comparison  # noqa: E402
import report  # noqa: E402
from testbench import model  # noqa: E402

NAMES = [field.name for field in dataclasses.fields(model.Parameters) if field.name not in ("pt", "gain")]


def separable_tables():
    """Tables where input_time follows pt alone and shaper_gain follows the gain code alone."""
    tables = {}
    for position, scale in ((-1, 1.2), (0, 1.0), (1, 0.8)):
        entries = {}
        for pt in range(16):
            for gain in range(16):
                if pt != 8 and gain != 8:
                    continue
                values = {name: 1.0 for name in NAMES}
                values["input_time"] = scale * (0.5 + 0.05 * pt)
                values["shaper_gain"] = 10 + gain
                values["baseline"] = 0.7
                entries[pt, gain] = {"pt": pt, "gain": gain, **values}
        tables[position] = entries
    return tables


def test_product_rule_rebuilds_a_separable_pair():
    tables = separable_tables()
    parameters = lot.die_parameters(tables, 0.0, 3, 12)
    assert parameters.input_time == pytest.approx(0.65)
    assert parameters.shaper_gain == pytest.approx(22)
    assert parameters.baseline == pytest.approx(0.7)


def test_interpolation_reaches_each_corner():
    tables = separable_tables()
    assert lot.die_parameters(tables, -1.0, 8, 8).input_time == pytest.approx(1.2 * 0.9)
    assert lot.die_parameters(tables, 1.0, 8, 8).input_time == pytest.approx(0.8 * 0.9)
    assert lot.die_parameters(tables, -0.5, 8, 8).input_time == pytest.approx(1.1 * 0.9)


def test_lot_positions_are_fixed_and_inside_the_corners():
    first, second = lot.positions(), lot.positions()
    assert first == second
    assert len(first) == lot.DIES
    assert all(-1 <= position <= 1 for position in first)


def test_missing_parameters_stop_the_lot(tmp_path):
    with pytest.raises(lot.LotError):
        lot.load(tmp_path)


def test_report_lists_a_corner_that_did_not_run(tmp_path):
    record = report.corner_records(tmp_path, "tt")
    assert record == {"failure": "the bench did not run"}


def overload_run(tmp_path, logs):
    for corner, text in logs.items():
        folder = tmp_path / "spec" / "overload_comparison" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path


def test_overload_comparison_names_each_corner(tmp_path):
    run = overload_run(tmp_path, {
        "tt": "Circuit: nona\nrecovery_without_pulldown_us = 2310.5\n",
        "slow_cold": "the transient starts with vcomp at 0.0147 V, -474.9 mV from the checked point\n"
                     "no recovery_without_pulldown_us: the transient does not start from the checked operating point\n",
    })
    log = tmp_path / "sim.log"
    log.write_text("overload_comparison slow_cold: recovery_without_pulldown_us missing\n")
    text = overload_comparison.report(run, "1", "abc1234", log)
    assert "| tt | tt, 3.3 V, 27 C | 2310 us |" in text
    assert "vcomp at 0.0147 V" in text and "| slow_cold | ss, wcs, 2.7 V, -40 C | no figure |" in text
    assert "recovery_without_pulldown_us missing" in text
    assert "| fast_hot | ff, bcs, 3.6 V, 85 C | no figure | the bench did not run |" in text


def test_overload_comparison_silent_run_is_no_figure(tmp_path):
    run = overload_run(tmp_path, {"tt": "Circuit: nona\n"})
    assert overload_comparison.corner_result(run, "tt") == (None, ["the run printed no figure and no message"])
