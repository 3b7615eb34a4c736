import pathlib

import pytest

from nona import trim

CASES = pathlib.Path(__file__).parent / "cases"
CHARGE_FC = 2000 * trim.ELECTRON_CHARGE_FC


def half_gain_step(code):
    """Half the relative gain step next to a gain code, 1.2% at the centre and 1.3% at code 2."""
    return 0.5 * (trim.gain_scale(code + 1) - trim.gain_scale(code)) / trim.gain_scale(code)


class Die:
    """Synthetic die: gain and time constants off by these factors, and a pt code that moves the
    gain smoothly and by a step at its carry from 7 to 8, as the transistors do."""

    def __init__(self, gain_factor, peaking_factor, carry_step=0.018, slope=0.004):
        self.gain_factor = gain_factor
        self.peaking_factor = peaking_factor
        self.carry_step = carry_step
        self.slope = slope

    def gain(self, pt, gain):
        pt_effect = (1 + self.slope * (pt - 8)) * (1 - self.carry_step if pt < 8 else 1)
        return (trim.TARGET_GAIN_V_PER_FC * self.gain_factor * pt_effect
                * trim.gain_scale(gain) / trim.gain_scale(8))

    def peaking(self, pt):
        return trim.TARGET_PEAKING_US * self.peaking_factor * trim.peaking_scale(pt) / trim.peaking_scale(8)

    def read(self, pt=8, gain=8):
        return trim.Reading(amplitude_mv=self.gain(pt, gain) * CHARGE_FC * 1e3, peaking_us=self.peaking(pt),
                            charge_e=2000, pt=pt, gain=gain)

    def trim(self):
        """The tester's two steps."""
        centre = self.read()
        pt = trim.solve_peaking(centre).pt
        return trim.solve(centre, self.read(pt))


def test_nominal_die_keeps_centre_codes():
    result = Die(1.0, 1.0).trim()
    assert (result.pt, result.gain) == (8, 8)


@pytest.mark.parametrize("pt", range(16))
def test_known_time_constant_gives_its_code(pt):
    # a die that needs code pt reads scale(8)/scale(pt) at the centre
    die = Die(1.0, trim.peaking_scale(8) / trim.peaking_scale(pt))
    assert trim.solve_peaking(die.read()).pt == pt
    assert die.trim().pt == pt


@pytest.mark.parametrize("gain", range(16))
def test_known_gain_gives_its_code(gain):
    die = Die(trim.gain_scale(8) / trim.gain_scale(gain), 1.0)
    assert die.trim().gain == gain


def test_slow_and_fast_dies_move_codes_opposite_ways():
    slow = Die(0.9, 1.15).trim()
    fast = Die(1.1, 0.87).trim()
    assert slow.pt < 8 < fast.pt
    assert slow.gain > 8 > fast.gain


def test_carry_of_the_pt_code_is_read_not_predicted():
    # pt 7 costs 1.8% of gain that no table holds; the second reading sees it
    die = Die(1.0, trim.peaking_scale(8) / trim.peaking_scale(7))
    result = die.trim()
    assert result.pt == 7
    assert result.gain == 9
    assert abs(die.gain(result.pt, result.gain) - 0.1) <= half_gain_step(8) * 0.1


def test_trimmed_die_lands_within_half_a_gain_step():
    for gain_factor in (0.88, 0.93, 1.0, 1.07, 1.14):
        for peaking_factor in (0.8, 0.9, 0.97, 1.0, 1.03, 1.1, 1.2):
            for carry_step in (0.0, 0.018, 0.04):
                die = Die(gain_factor, peaking_factor, carry_step)
                pt = trim.solve_peaking(die.read()).pt
                reach = [die.gain(pt, code) for code in (0, 15)]
                if not (0.097 <= reach[1] and reach[0] <= 0.103):
                    with pytest.raises(trim.TrimError, match="gain"):
                        die.trim()
                    continue
                result = die.trim()
                assert abs(die.peaking(result.pt) - 1.0) <= 0.025

                # within half a gain step, or within the 3% at the end of the range
                within = 0.1 * (half_gain_step(result.gain) * 1.01 if reach[0] < 0.1 < reach[1] else 0.03)
                assert abs(die.gain(result.pt, result.gain) - 0.1) <= within
                assert result.predicted_gain_v_per_fc == pytest.approx(die.gain(result.pt, result.gain), rel=1e-9)


def test_unequal_readings_of_two_dies_in_both_orders():
    low, high = Die(0.92, 1.12), Die(1.08, 0.9)
    low_codes, high_codes = low.trim(), high.trim()
    rows = [("low", low.read()), ("low", low.read(low_codes.pt)),
            ("high", high.read()), ("high", high.read(high_codes.pt))]
    for order in (rows, rows[::-1]):
        results = trim.trim_file(file_text(order))
        assert (results["low"].pt, results["low"].gain) == (low_codes.pt, low_codes.gain)
        assert (results["high"].pt, results["high"].gain) == (high_codes.pt, high_codes.gain)
        assert results["low"].gain > 8 > results["high"].gain
        assert results["low"].pt < 8 < results["high"].pt


def file_text(rows):
    lines = ["die,pt,gain,amplitude_mv,peaking_us,charge_e"]
    for die, reading in rows:
        lines.append(f"{die},{reading.pt},{reading.gain},{reading.amplitude_mv!r},{reading.peaking_us!r},{reading.charge_e!r}")
    return "\n".join(lines) + "\n"


def test_second_reading_must_follow_the_first():
    die = Die(1.0, 1.15)
    centre = die.read()
    pt = trim.solve_peaking(centre).pt

    # wrong codes, readings of the two steps swapped, another die's second reading
    with pytest.raises(trim.TrimError, match="second reading must be taken"):
        trim.solve(centre, die.read(pt + 1))
    with pytest.raises(trim.TrimError, match="second reading must be taken"):
        trim.solve(centre, die.read(pt, gain=9))
    with pytest.raises(trim.TrimError):
        trim.solve(die.read(pt), centre)
    with pytest.raises(trim.TrimError, match="another die"):
        trim.solve(centre, Die(1.0, 1.0).read(pt))
    with pytest.raises(trim.TrimError, match="another die"):
        trim.solve(centre, Die(1.15, 1.15).read(pt))


@pytest.mark.parametrize("missing", ["first", "second"])
def test_missing_reading_fails(missing):
    die = Die(1.0, 1.15)
    centre, second = die.read(), die.read(trim.solve_peaking(die.read()).pt)
    with pytest.raises(trim.TrimError, match=missing):
        if missing == "first":
            trim.solve(None, second)
        else:
            trim.solve(centre, None)


def test_die_outside_the_range_is_refused():
    with pytest.raises(trim.TrimError, match="gain"):
        Die(0.7, 1.0).trim()
    with pytest.raises(trim.TrimError, match="peaking"):
        Die(1.0, 1.6).trim()


def test_good_file():
    results = trim.trim_file((CASES / "readings_good.csv").read_text())
    assert (results["nominal"].pt, results["nominal"].gain) == (8, 8)
    assert results["fast"].pt > 8 and results["fast"].gain > 8
    assert results["slow"].pt < 8 and results["slow"].gain < 8


def test_first_step_gives_pt_alone():
    results = trim.trim_file((CASES / "readings_first_step.csv").read_text())
    assert isinstance(results["nominal"], trim.Trim)
    assert isinstance(results["fast"], trim.PeakingTrim) and results["fast"].pt == 11


def test_reordered_columns_read_by_name():
    readings = trim.parse_readings((CASES / "readings_columns_reordered.csv").read_text())
    reading = readings["nominal"][8, 8]
    assert reading.amplitude_mv == pytest.approx(32.04)
    assert reading.peaking_us == pytest.approx(1.01)


@pytest.mark.parametrize("case", ["values_swapped", "missing", "garbled", "short_row", "no_header",
                                  "repeated", "no_centre", "steps_swapped", "dies_swapped"])
def test_bad_file_fails(case):
    with pytest.raises(trim.TrimError):
        trim.trim_file((CASES / f"readings_{case}.csv").read_text())


@pytest.mark.parametrize("field,value", [("amplitude_mv", float("nan")), ("peaking_us", None),
                                          ("charge_e", -2000), ("peaking_us", "1.0"),
                                          ("pt", 16), ("gain", -1), ("pt", 7.0)])
def test_bad_values_fail(field, value):
    values = {"amplitude_mv": 32.0, "peaking_us": 1.0, "charge_e": 2000}
    values[field] = value
    with pytest.raises(trim.TrimError):
        trim.Reading(**values)


def test_command_line(capsys):
    assert trim.main([str(CASES / "readings_good.csv")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("die,pt,gain")
    assert lines[1].startswith("nominal,8,8,")
    assert trim.main([str(CASES / "readings_garbled.csv")]) == 1
    assert trim.main([str(CASES / "readings_absent.csv")]) == 1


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
