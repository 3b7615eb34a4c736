import pathlib
import subprocess
import sys

import pytest

from nona import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHARGE_FC = 2000 * trim.ELECTRON_CHARGE_FC
TABLE = trim.code_table()

sys.path.insert(0, str(ROOT / "records"))
import code_table as generator  # noqa: E402


def half_gain_step(code):
    """Half the relative gain step above a gain code."""
    scales = TABLE.gain["gain"]
    return 0.5 * (scales[code + 1] - scales[code]) / scales[code]


class Die:
    """Synthetic die that follows the code table, off by these factors. `pt_gain_error` moves the
    gain of every pt code below 8 by a step that the table does not hold, as another corner's
    carry would."""

    def __init__(self, gain_factor, peaking_factor, pt_gain_error=0.0):
        self.gain_factor = gain_factor
        self.peaking_factor = peaking_factor
        self.pt_gain_error = pt_gain_error

    def gain(self, pt, gain):
        error = 1 + self.pt_gain_error if pt < 8 else 1
        return (trim.TARGET_GAIN_V_PER_FC * self.gain_factor * error
                * TABLE.gain_scale("pt", pt) * TABLE.gain_scale("gain", gain))

    def peaking(self, pt, gain=8):
        return (trim.TARGET_PEAKING_US * self.peaking_factor
                * TABLE.peaking_scale("pt", pt) * TABLE.peaking_scale("gain", gain))

    def read(self, pt=8, gain=8, charge_e=2000):
        return trim.Reading(amplitude_mv=self.gain(pt, gain) * charge_e * trim.ELECTRON_CHARGE_FC * 1e3,
                            peaking_us=self.peaking(pt, gain), charge_e=charge_e, pt=pt, gain=gain)

    def trim(self):
        """The tester's two steps."""
        centre = self.read()
        pt = trim.solve_peaking(centre).pt
        return trim.solve(centre, self.read(pt))


def file_text(rows, fields=trim.FIELDS):
    lines = [",".join(fields)]
    for die, reading in rows:
        values = {"die": die, "pt": reading.pt, "gain": reading.gain, "amplitude_mv": repr(reading.amplitude_mv),
                  "peaking_us": repr(reading.peaking_us), "charge_e": repr(reading.charge_e)}
        lines.append(",".join(str(values[field]) for field in fields))
    return "\n".join(lines) + "\n"


def gain_step(text):
    return trim.second_step(trim.parse_readings(text))


# known synthetic responses
def test_nominal_die_keeps_centre_codes():
    result = Die(1.0, 1.0).trim()
    assert (result.pt, result.gain) == (8, 8)


@pytest.mark.parametrize("pt", trim.CODES)
def test_known_time_constant_gives_its_code(pt):
    # a die that needs code pt reads 1/scale(pt) at the centre
    die = Die(1.0, 1 / TABLE.peaking_scale("pt", pt))
    first = trim.solve_peaking(die.read())
    assert first.pt == pt
    assert first.predicted_peaking_us == pytest.approx(1.0, rel=1e-9)
    assert first.predicted_gain_v_per_fc == pytest.approx(die.gain(pt, 8), rel=1e-9)
    assert die.trim().pt == pt


@pytest.mark.parametrize("gain", trim.CODES)
def test_known_gain_gives_its_code(gain):
    die = Die(1 / TABLE.gain_scale("gain", gain), 1.0)
    result = die.trim()
    assert (result.pt, result.gain) == (8, gain)
    assert result.predicted_gain_v_per_fc == pytest.approx(0.1, rel=1e-9)


def test_code_half_a_step_off_rounds_to_the_nearer_code():
    # 40% and 60% of the way from gain code 5 to 6
    for share, expected in ((0.4, 5), (0.6, 6)):
        scale = TABLE.gain_scale("gain", 5) + share * (TABLE.gain_scale("gain", 6) - TABLE.gain_scale("gain", 5))
        assert Die(1 / scale, 1.0).trim().gain == expected


def test_slow_and_fast_dies_move_codes_opposite_ways():
    slow = Die(0.9, 1.15).trim()
    fast = Die(1.1, 0.87).trim()
    assert slow.pt < 8 < fast.pt
    assert slow.gain > 8 > fast.gain


def test_gain_that_pt_leaves_is_read_not_predicted():
    # pt 7 costs 1.5% more gain here than the table says; the second reading sees it
    die = Die(1.0, 1 / TABLE.peaking_scale("pt", 7), pt_gain_error=-0.015)
    result = die.trim()
    assert result.pt == 7
    assert abs(die.gain(result.pt, result.gain) - 0.1) <= half_gain_step(result.gain) * 0.1 * 1.01
    assert result.predicted_gain_v_per_fc == pytest.approx(die.gain(result.pt, result.gain), rel=1e-9)


def test_trimmed_die_lands_within_half_a_step():
    for gain_factor in (0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15):
        for peaking_factor in (0.8, 0.9, 0.97, 1.0, 1.03, 1.1, 1.2):
            for pt_gain_error in (-0.03, 0.0, 0.03):
                die = Die(gain_factor, peaking_factor, pt_gain_error)
                pt = trim.solve_peaking(die.read()).pt
                reach = [die.gain(pt, code) for code in (0, 15)]
                if not (0.097 <= reach[1] and reach[0] <= 0.103):
                    with pytest.raises(trim.TrimError, match="gain .* outside the trim range"):
                        die.trim()
                    continue
                result = die.trim()
                assert abs(die.peaking(result.pt) - 1.0) <= 0.02

                # within half a gain step, or within the 3% at the end of the range
                within = 0.1 * (half_gain_step(min(result.gain, 14)) * 1.01 if reach[0] < 0.1 < reach[1] else 0.03)
                assert abs(die.gain(result.pt, result.gain) - 0.1) <= within
                assert result.predicted_gain_v_per_fc == pytest.approx(die.gain(result.pt, result.gain), rel=1e-9)
                assert result.predicted_peaking_us == pytest.approx(die.peaking(result.pt, result.gain), rel=1e-9)


def test_charge_other_than_2000_electrons():
    die = Die(1.06, 1.1)
    centre = die.read(charge_e=4000)
    result = trim.solve(centre, die.read(trim.solve_peaking(centre).pt, charge_e=4000))
    assert (result.pt, result.gain) == (die.trim().pt, die.trim().gain)


# readings that must fail
def test_second_reading_must_follow_the_first():
    die = Die(1.0, 1.15)
    centre = die.read()
    pt = trim.solve_peaking(centre).pt
    assert pt < 8

    # wrong codes, the two steps swapped, another die's second reading, another charge
    with pytest.raises(trim.TrimError, match="second reading must be taken at pt"):
        trim.solve(centre, die.read(pt + 1))
    with pytest.raises(trim.TrimError, match="second reading must be taken at pt"):
        trim.solve(centre, die.read(pt, gain=9))
    with pytest.raises(trim.TrimError, match="first reading must be taken"):
        trim.solve(die.read(pt), centre)
    with pytest.raises(trim.TrimError, match="peaks at .* another die"):
        trim.solve(centre, Die(1.0, 1.0).read(pt))
    with pytest.raises(trim.TrimError, match="height .* another die"):
        trim.solve(centre, Die(1.06, 1.15).read(pt))
    with pytest.raises(trim.TrimError, match="height .* another die"):
        trim.solve(centre, Die(0.94, 1.15).read(pt))
    with pytest.raises(trim.TrimError, match="different charges"):
        trim.solve(centre, die.read(pt, charge_e=2100))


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
    with pytest.raises(trim.TrimError, match="gain .* outside the trim range"):
        Die(0.75, 1.0).trim()
    with pytest.raises(trim.TrimError, match="gain .* outside the trim range"):
        Die(1.3, 1.0).trim()
    with pytest.raises(trim.TrimError, match="peaking .* outside the trim range"):
        Die(1.0, 1.6).trim()
    with pytest.raises(trim.TrimError, match="peaking .* outside the trim range"):
        Die(1.0, 0.65).trim()


@pytest.mark.parametrize("field,value", [("amplitude_mv", float("nan")), ("peaking_us", None),
                                          ("charge_e", -2000), ("peaking_us", "1.0"),
                                          ("pt", 16), ("gain", -1), ("pt", 7.0), ("gain", True)])
def test_bad_values_fail(field, value):
    values = {"amplitude_mv": 32.0, "peaking_us": 1.0, "charge_e": 2000}
    values[field] = value
    with pytest.raises(trim.TrimError):
        trim.Reading(**values)


# files
def test_unequal_dies_in_both_orders():
    low, high = Die(0.92, 1.12), Die(1.08, 0.9)
    low_codes, high_codes = low.trim(), high.trim()
    rows = [("low", low.read()), ("low", low.read(low_codes.pt)),
            ("high", high.read()), ("high", high.read(high_codes.pt))]
    for order in (rows, rows[::-1], rows[1::2] + rows[::2]):
        results = gain_step(file_text(order))
        assert (results["low"].pt, results["low"].gain) == (low_codes.pt, low_codes.gain)
        assert (results["high"].pt, results["high"].gain) == (high_codes.pt, high_codes.gain)
        assert results["low"].gain > 8 > results["high"].gain
        assert results["low"].pt < 8 < results["high"].pt


def test_readings_of_the_two_steps_swapped_fail():
    # each reading keeps its codes, but the heights and peaking times trade places
    die = Die(0.94, 1.12)
    centre = die.read()
    second = die.read(trim.solve_peaking(centre).pt)
    swapped = [("die", trim.Reading(second.amplitude_mv, second.peaking_us, 2000, 8, 8)),
               ("die", trim.Reading(centre.amplitude_mv, centre.peaking_us, 2000, second.pt, 8))]
    for rows in (swapped, swapped[::-1]):
        with pytest.raises(trim.TrimError, match="die die"):
            gain_step(file_text(rows))


@pytest.mark.parametrize("order", [trim.FIELDS, trim.FIELDS[::-1],
                                   ("peaking_us", "die", "charge_e", "gain", "amplitude_mv", "pt")])
def test_columns_in_any_order(order):
    die = Die(0.95, 1.08)
    codes = die.trim()
    results = gain_step(file_text([("a", die.read()), ("a", die.read(codes.pt))], order))
    assert (results["a"].pt, results["a"].gain) == (codes.pt, codes.gain)


def test_good_file():
    results = gain_step((CASES / "readings_good.csv").read_text())
    assert list(results) == ["nominal", "fast", "slow"]
    assert (results["nominal"].pt, results["nominal"].gain) == (8, 8)
    assert results["fast"].pt > 8 and results["fast"].gain > 8
    assert results["slow"].pt < 8 and results["slow"].gain < 8


def test_first_step_gives_pt_alone():
    results = trim.first_step(trim.parse_readings((CASES / "readings_first_step.csv").read_text()))
    assert {die: result.pt for die, result in results.items()} == {"nominal": 8, "fast": 11}


def test_first_step_refuses_second_readings():
    with pytest.raises(trim.TrimError, match="pt step takes one reading"):
        trim.first_step(trim.parse_readings((CASES / "readings_good.csv").read_text()))


def test_second_step_needs_the_second_reading():
    with pytest.raises(trim.TrimError, match="die fast: no second reading; take it at pt 11"):
        gain_step((CASES / "readings_first_step.csv").read_text())


def test_reordered_columns_read_by_name():
    readings = trim.parse_readings((CASES / "readings_columns_reordered.csv").read_text())
    reading = readings["nominal"][8, 8]
    assert reading.amplitude_mv == pytest.approx(32.04)
    assert reading.peaking_us == pytest.approx(1.01)


@pytest.mark.parametrize("case", ["values_swapped", "missing", "garbled", "short_row", "no_header",
                                  "repeated", "no_centre", "steps_swapped", "dies_swapped",
                                  "header_only", "out_of_range"])
def test_bad_file_fails(case):
    with pytest.raises(trim.TrimError):
        gain_step((CASES / f"readings_{case}.csv").read_text())


# the command
def run(capsys, *arguments):
    code = trim.main(list(arguments))
    output = capsys.readouterr()
    return code, output.out, output.err


def test_command_pt_step(capsys):
    code, out, err = run(capsys, "pt", str(CASES / "readings_first_step.csv"))
    assert code == 0 and err == ""
    lines = out.splitlines()
    assert lines[0] == "die,pt,predicted_peaking_us"
    assert [line.split(",")[:2] for line in lines[1:]] == [["nominal", "8"], ["fast", "11"]]


def test_command_gain_step(capsys):
    code, out, err = run(capsys, "gain", str(CASES / "readings_good.csv"))
    assert code == 0 and err == ""
    lines = out.splitlines()
    assert lines[0] == "die,pt,gain,predicted_peaking_us,predicted_gain_v_per_fc"
    assert lines[1].startswith("nominal,8,8,")
    assert len(lines) == 4


def test_command_gain_step_from_two_files(capsys, tmp_path):
    # the first step's file and the second step's, in either order
    _, together, _ = run(capsys, "gain", str(CASES / "readings_good.csv"))
    rows = (CASES / "readings_good.csv").read_text().splitlines()
    (tmp_path / "first.csv").write_text("\n".join(rows[:1] + [row for row in rows[1:] if ",8,8," in row]) + "\n")
    (tmp_path / "second.csv").write_text("\n".join(rows[:1] + [row for row in rows[1:] if ",8,8," not in row]) + "\n")
    for files in (("first.csv", "second.csv"), ("second.csv", "first.csv")):
        code, out, _ = run(capsys, "gain", *(str(tmp_path / name) for name in files))
        assert code == 0
        assert sorted(out.splitlines()) == sorted(together.splitlines())

    # the same reading twice
    code, out, err = run(capsys, "gain", str(tmp_path / "first.csv"), str(tmp_path / "first.csv"))
    assert (code, out) == (1, "") and "second reading at pt 8 and gain 8" in err


@pytest.mark.parametrize("step,case,message", [
    ("gain", "readings_garbled.csv", "line 3: amplitude_mv is not a number: '34.1O'"),
    ("gain", "readings_missing.csv", "line 3: peaking_us is not a number: ''"),
    ("gain", "readings_absent.csv", "can't be read"),
    ("gain", "readings_out_of_range.csv", "die wide: peaking time 1.45 us"),
    ("gain", "readings_one_bad_die.csv", "die other: the second reading peaks"),
    ("pt", "readings_good.csv", "die fast: the pt step takes one reading"),
    ("pt", "readings_no_header.csv", "header must name"),
])
def test_command_refuses_and_prints_no_code(capsys, step, case, message):
    code, out, err = run(capsys, step, str(CASES / case))
    assert code == 1
    assert out == ""
    assert err.startswith(f"trim {step}: ") and message in err


def test_command_as_a_module():
    good = subprocess.run([sys.executable, "-m", "nona.trim", "gain", str(CASES / "readings_good.csv")],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and good.stdout.startswith("die,pt,gain,")
    bad = subprocess.run([sys.executable, "-m", "nona.trim", "pt", str(CASES / "readings_garbled.csv")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and bad.stdout == "" and "trim pt:" in bad.stderr
    usage = subprocess.run([sys.executable, "-m", "nona.trim"], cwd=ROOT, capture_output=True, text=True)
    assert usage.returncode == 2 and usage.stdout == ""


def test_command_reads_stdin(capsys, monkeypatch):
    import io
    monkeypatch.setattr(sys, "stdin", io.StringIO((CASES / "readings_first_step.csv").read_text()))
    code, out, _ = run(capsys, "pt", "-")
    assert code == 0 and out.splitlines()[2].startswith("fast,11,")


# code table
def test_committed_table_is_what_its_generator_writes():
    committed = trim.TABLE_PATH.read_text()
    source = committed.splitlines()[0].split("(", 1)[1].split(");", 1)[0]
    assert generator.table_text((CASES / "code_table_tt.log").read_text(), source) == committed


def test_table_centre_and_shape():
    for kind in trim.KINDS:
        assert TABLE.gain_scale(kind, 8) == 1.0 and TABLE.peaking_scale(kind, 8) == 1.0
    # ranges of the architecture's trim table, with the peak's share that pt does not scale
    assert 0.72 < TABLE.peaking_scale("pt", 0) < 0.80 and 1.20 < TABLE.peaking_scale("pt", 15) < 1.30
    assert 0.79 < TABLE.gain_scale("gain", 0) < 0.85 and 1.13 < TABLE.gain_scale("gain", 15) < 1.20


def table_lines():
    return trim.TABLE_PATH.read_text().splitlines()


@pytest.mark.parametrize("damage", ["drop_row", "repeat_row", "edit_scale", "swap_codes", "bad_header",
                                    "not_a_number", "negative"])
def test_damaged_table_fails(damage):
    lines = table_lines()
    rows = [index for index, line in enumerate(lines) if line.startswith(("pt,", "gain,"))]
    if damage == "drop_row":
        del lines[rows[5]]
    elif damage == "repeat_row":
        lines[rows[5]] = lines[rows[6]]
    elif damage == "edit_scale":
        fields = lines[rows[20]].split(",")
        fields[4] = f"{float(fields[4]) * 1.01:.6f}"
        lines[rows[20]] = ",".join(fields)
    elif damage == "swap_codes":
        first, second = lines[rows[3]].split(","), lines[rows[4]].split(",")
        first[1], second[1] = second[1], first[1]
        lines[rows[3]], lines[rows[4]] = ",".join(first), ",".join(second)
    elif damage == "bad_header":
        lines[rows[0] - 1] = lines[rows[0] - 1].replace("peaking_us", "peak_us")
    elif damage == "not_a_number":
        lines[rows[2]] = lines[rows[2]].replace(".", ",", 1)
    elif damage == "negative":
        fields = lines[rows[2]].split(",")
        fields[2] = "-" + fields[2]
        lines[rows[2]] = ",".join(fields)
    with pytest.raises(trim.TrimError, match="code table"):
        trim.parse_table("\n".join(lines))


def test_generator_refuses_an_incomplete_run():
    text = (CASES / "code_table_tt.log").read_text()
    with pytest.raises(generator.TableError, match="printed no gain_v_per_fc_gain15"):
        generator.table_text(text.replace("gain_v_per_fc_gain15", "gain_v_per_fc_gain16"), "test")
    with pytest.raises(generator.TableError, match="twice"):
        generator.table_text(text + text.splitlines()[-1] + "\n", "test")
    with pytest.raises(generator.TableError, match="centre"):
        generator.table_text(text.replace("peaking_us_pt8 = ", "peaking_us_pt8 = 1"), "test")
