import pathlib

import pytest

from nona import trim

CASES = pathlib.Path(__file__).parent / "cases"
CHARGE_FC = 2000 * trim.ELECTRON_CHARGE_FC


def synthetic_reading(gain_factor, peaking_factor):
    """Centre-code reading of a die whose gain and time constants are off by these factors."""
    gain = trim.TARGET_GAIN_V_PER_FC * gain_factor
    peaking = trim.TARGET_PEAKING_US * peaking_factor
    return trim.Reading(amplitude_mv=gain * CHARGE_FC * 1e3, peaking_us=peaking, charge_e=2000)


def test_nominal_die_keeps_centre_codes():
    result = trim.solve(synthetic_reading(1.0, 1.0))
    assert (result.pt, result.gain) == (8, 8)


@pytest.mark.parametrize("pt", range(16))
def test_known_time_constant_gives_its_code(pt):
    # a die that needs code pt reads scale(8)/scale(pt) at the centre
    factor = trim.peaking_scale(8) / trim.peaking_scale(pt)
    assert trim.solve(synthetic_reading(1.0, factor)).pt == pt


@pytest.mark.parametrize("gain", range(16))
def test_known_gain_gives_its_code(gain):
    factor = trim.gain_scale(8) / trim.gain_scale(gain)
    assert trim.solve(synthetic_reading(factor, 1.0)).gain == gain


def test_slow_and_fast_dies_move_codes_opposite_ways():
    slow = trim.solve(synthetic_reading(0.9, 1.15))
    fast = trim.solve(synthetic_reading(1.1, 0.87))
    assert slow.pt < 8 < fast.pt
    assert slow.gain > 8 > fast.gain


def test_shorter_shaping_takes_more_gain_code():
    # a slow die trims to a low pt code, which loses gain to the reset decay
    gain_only = trim.solve(synthetic_reading(0.9, 1.0))
    both = trim.solve(synthetic_reading(0.9, 1.15))
    assert both.pt < gain_only.pt == 8
    assert both.gain > gain_only.gain
    for result in (gain_only, both):
        assert abs(result.predicted_gain_v_per_fc - 0.1) <= 0.0013


def test_trimmed_die_lands_within_the_limits():
    for gain_factor in (0.88, 0.93, 1.0, 1.07, 1.14):
        for peaking_factor in (0.8, 0.9, 1.0, 1.1, 1.2):
            result = trim.solve(synthetic_reading(gain_factor, peaking_factor))
            assert abs(result.predicted_peaking_us - 1.0) <= 0.025
            assert abs(result.predicted_gain_v_per_fc - 0.1) <= 0.0013


def test_die_outside_the_range_is_refused():
    with pytest.raises(trim.TrimError, match="gain"):
        trim.solve(synthetic_reading(0.7, 1.0))
    with pytest.raises(trim.TrimError, match="peaking"):
        trim.solve(synthetic_reading(1.0, 1.6))


def test_good_file():
    readings = trim.parse_readings((CASES / "readings_good.csv").read_text())
    codes = [(r.pt, r.gain) for r in map(trim.solve, readings)]
    assert codes[0] == (8, 8)
    assert codes[1][0] > 8 and codes[1][1] > 8
    assert codes[2][0] < 8 and codes[2][1] < 8


def test_reordered_columns_read_by_name():
    reading, = trim.parse_readings((CASES / "readings_columns_reordered.csv").read_text())
    assert reading.amplitude_mv == pytest.approx(32.04)
    assert reading.peaking_us == pytest.approx(1.01)


@pytest.mark.parametrize("case", ["values_swapped", "missing", "garbled", "short_row", "no_header"])
def test_bad_file_fails(case):
    with pytest.raises(trim.TrimError):
        trim.parse_readings((CASES / f"readings_{case}.csv").read_text())


@pytest.mark.parametrize("field,value", [("amplitude_mv", float("nan")), ("peaking_us", None),
                                          ("charge_e", -2000), ("peaking_us", "1.0")])
def test_bad_values_fail(field, value):
    values = {"amplitude_mv": 32.0, "peaking_us": 1.0, "charge_e": 2000}
    values[field] = value
    with pytest.raises(trim.TrimError):
        trim.Reading(**values)


def test_command_line(capsys):
    assert trim.main([str(CASES / "readings_good.csv")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("pt,gain")
    assert lines[1].startswith("8,8,")
    assert trim.main([str(CASES / "readings_garbled.csv")]) == 1


def test_tables_follow_the_simulated_code_table():
    # codes 0, 8 and 15 as the trim bench printed them at tt, 27 C
    rows = (CASES / "code_table_tt.csv").read_text().split()[1:]
    table = {}
    for row in rows:
        kind, code, peaking, gain = row.split(",")
        table[kind, int(code)] = float(peaking), float(gain)
    for code in (0, 15):
        peaking_ratio = table["pt", code][0] / table["pt", 8][0]
        gain_ratio = table["gain", code][1] / table["gain", 8][1]
        assert trim.peaking_scale(code) / trim.peaking_scale(8) == pytest.approx(peaking_ratio, rel=0.005)
        assert trim.gain_scale(code) / trim.gain_scale(8) == pytest.approx(gain_ratio, rel=0.005)
        pt_gain_ratio = table["pt", code][1] / table["pt", 8][1]
        assert trim.peaking_code_gain(code) / trim.peaking_code_gain(8) == pytest.approx(pt_gain_ratio, rel=0.005)
