"""The datasheet generator's readers and summaries, on small inputs with known answers."""

import numpy
import pytest

from datasheet import generate
from datasheet.generate import DatasheetError

CORNERS = {"tt": {"temp": 27}, "slow_cold": {"temp": -40}, "fast_hot": {"temp": 85}}
HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_significant_figures():
    assert generate.significant(0.0985164) == "0.09852"
    assert generate.significant(241.53) == "241.5"
    assert generate.significant(332884.5, 2) == "330000"
    assert generate.significant(-6.338) == "-6.338"
    assert generate.significant(None) == ""


def test_place_of_a_value():
    assert generate.where_parts("slow_cold temp=-40 sample 2") == ("slow_cold", {"temp": "-40"}, 2)
    assert generate.where_parts("tt cdet=20p") == ("tt", {"cdet": "20p"}, None)
    with pytest.raises(DatasheetError):
        generate.where_parts("tt hot")


@pytest.mark.parametrize("order", [1, -1])
def test_summary_in_both_orders(tmp_path, order):
    lines = ["enc,tt temp=-40,148.78,e- rms,schematic", "enc,tt temp=27,181.62,e- rms,schematic",
             "enc,slow_cold temp=85,241.53,e- rms,schematic", "enc,fast_hot temp=-40,146.82,e- rms,schematic"]
    run = tmp_path / "run"
    write(run, "spec/values.csv", HEADER + "\n".join(lines[::order]) + "\n")
    values = generate.read_values(run)
    assert generate.summary(values["enc"], CORNERS) == (146.82, 181.62, 241.53)


def test_typical_is_tt_at_its_own_temperature(tmp_path):
    run = tmp_path / "run"
    write(run, "spec/values.csv", HEADER + "gain_step,slow_cold,2.28,%,schematic\ngain_step,tt,2.26,%,schematic\n"
          "gain_step,fast_hot,2.23,%,schematic\n")
    assert generate.summary(generate.read_values(run)["gain_step"], CORNERS) == (2.23, 2.26, 2.28)


def test_samples_have_no_typical(tmp_path):
    run = tmp_path / "run"
    write(run, "spec/values.csv", HEADER + "gain_mismatch,tt sample 1,0.0995,V/fC,schematic\n"
          "gain_mismatch,tt sample 2,0.0989,V/fC,schematic\n")
    assert generate.summary(generate.read_values(run)["gain_mismatch"], CORNERS) == (0.0989, None, 0.0995)


@pytest.mark.parametrize("text", [
    HEADER + "enc,tt,lots,e- rms,schematic\n",
    HEADER + "enc,tt,nan,e- rms,schematic\n",
    HEADER + "enc,tt,181.6\n",
    "row,value\nenc,181.6\n",
    HEADER,
])
def test_garbled_values_fail(tmp_path, text):
    run = tmp_path / "run"
    write(run, "spec/values.csv", text)
    with pytest.raises(DatasheetError):
        generate.read_values(run)


def test_missing_run_fails(tmp_path):
    with pytest.raises(DatasheetError):
        generate.read_values(tmp_path / "nothing")


def code_table(kinds=("pt", "gain"), codes=range(16)):
    lines = ["kind,code,gain_v_per_fc,peaking_us"]
    for kind in kinds:
        lines += [f"{kind},{code},{0.08 + 0.002 * code},{0.8 + 0.03 * code}" for code in codes]
    return "\n".join(lines) + "\n"


def test_code_table(tmp_path):
    table = generate.read_code_table(write(tmp_path, "table.csv", code_table(("gain", "pt"))))
    assert table["pt"][15] == pytest.approx((0.11, 1.25))
    assert table["gain"][0] == pytest.approx((0.08, 0.8))


@pytest.mark.parametrize("text", [
    code_table(codes=range(15)),
    code_table(kinds=("pt",)),
    code_table(kinds=("pt", "gain", "pt")),
    code_table().replace("gain,3,", "gian,3,"),
    code_table().replace("kind,code,gain_v_per_fc,peaking_us", "kind,code,gain,peak"),
])
def test_bad_code_table_fails(tmp_path, text):
    with pytest.raises(DatasheetError):
        generate.read_code_table(write(tmp_path, "table.csv", text))


def test_device_area_of_a_nested_netlist():
    netlist = """* two levels
.subckt unit a b r=10k
Xr a b b rppd w=0.5u l={r*1u/1k}
Xm a b b b sg13_hv_nmos w=2u l=1u ng=1 as=0.5p ad=0.5p ps=1u pd=1u
.ends unit
.subckt block a b
Xc a b cap_cmim w=10u l=10u
Xone a b unit r=20k
Xtwo a b
+ unit
.ends block
"""
    subcircuits = generate.read_subcircuits(netlist)
    # 100 of cap_cmim, then 10 of rppd and 3 of MOS with r=20k, and 5 and 3 with r=10k
    assert generate.device_area(subcircuits, "block") == pytest.approx(121)


def test_unknown_device_fails():
    subcircuits = generate.read_subcircuits(".subckt block a b\nXd a b diode_model area=1p\n.ends block\n")
    with pytest.raises(DatasheetError):
        generate.device_area(subcircuits, "block")


def test_garbled_waveform_fails(tmp_path):
    path = write(tmp_path, "pulse.data", "".join(f"{i * 1e-7} 1.95\n" for i in range(20)).replace("1.95\n", "x\n", 1))
    with pytest.raises(DatasheetError):
        generate.waveform(path)
    reversed_time = "".join(f"{(20 - i) * 1e-7} 1.95\n" for i in range(20))
    with pytest.raises(DatasheetError):
        generate.waveform(write(tmp_path, "reversed.data", reversed_time))


def overload_data(folder):
    return write(folder, "overload.data", "".join(f"{i * 1e-6} {-0.5 * 0.9 ** i}\n" for i in range(20)))


def test_overload_curves_of_both_runs(tmp_path):
    for corner in CORNERS:
        overload_data(tmp_path / "run" / "spec" / "overload" / corner)
        overload_data(tmp_path / "held" / "spec" / "overload_comparison" / corner)
    curves, missing = generate.overload_curves(tmp_path / "run", tmp_path / "held")
    assert sorted(curves) == sorted((corner, armed) for corner in CORNERS for armed in (True, False))
    assert missing == []
    assert curves["tt", False][1][0] == pytest.approx(-0.5)
    curves, missing = generate.overload_curves(tmp_path / "run")
    assert sorted(curves) == sorted((corner, True) for corner in CORNERS) and missing == []


def test_stopped_comparison_run_is_named(tmp_path):
    for corner in CORNERS:
        overload_data(tmp_path / "run" / "spec" / "overload" / corner)
    overload_data(tmp_path / "held" / "spec" / "overload_comparison" / "tt")
    curves, missing = generate.overload_curves(tmp_path / "run", tmp_path / "held")
    assert ("tt", False) in curves and missing == ["slow_cold", "fast_hot"]


def test_missing_overload_curve_fails(tmp_path):
    overload_data(tmp_path / "run" / "spec" / "overload" / "tt")
    with pytest.raises(DatasheetError):
        generate.overload_curves(tmp_path / "run")


def test_garbled_comparison_curve_fails(tmp_path):
    for corner in CORNERS:
        overload_data(tmp_path / "run" / "spec" / "overload" / corner)
        write(tmp_path / "held" / "spec" / "overload_comparison" / corner, "overload.data", "0 x\n")
    with pytest.raises(DatasheetError):
        generate.overload_curves(tmp_path / "run", tmp_path / "held")


def startup_deck(folder, ramp="10u", length="50u"):
    write(folder, "run.sp", f"NONA channel start-up\n.param ramp={ramp} run={length}\n.end\n")


def test_supply_ramp_of_a_bench(tmp_path):
    for corner in CORNERS:
        startup_deck(tmp_path / "spec" / "startup" / f"{corner}_temp_-40")
    startup_deck(tmp_path / "spec" / "startup_slow_ramp" / "slow_cold_temp_-40", ramp="1m")
    assert generate.supply_ramp(tmp_path, "startup") == "10 us"
    assert generate.supply_ramp(tmp_path, "startup_slow_ramp") == "1 ms"


@pytest.mark.parametrize("decks", [{}, {"tt": "10u", "fast_hot": "20u"}])
def test_missing_or_mixed_ramps_fail(tmp_path, decks):
    for corner, ramp in decks.items():
        startup_deck(tmp_path / "spec" / "startup" / f"{corner}_temp_-40", ramp=ramp)
    with pytest.raises(DatasheetError):
        generate.supply_ramp(tmp_path, "startup")


def test_last_settled_item(tmp_path):
    log = write(tmp_path, "run.log", "settle_idd_us = 7.5\nsettle_reset_us = 30.9\nsettle_amp_us = 12\n"
                "settle_us = 30.9\n")
    assert generate.last_settled(log) == "the reset tail"
    assert generate.last_settled(write(tmp_path, "empty.log", "no figure\n")) is None


def test_bgo_pulse_against_a_fast_charge():
    values = {"gain": [(corner, {"temp": str(settings["temp"])}, None, 0.1, "V/fC", "schematic")
                       for corner, settings in CORNERS.items()],
              "peaking": [(corner, {"temp": str(settings["temp"])}, None, 1.0, "us", "schematic")
                          for corner, settings in CORNERS.items()]}
    # 2000 e- at 0.1 V/fC is 32.04 mV, so 29.48 mV is 8% lower
    found = {corner: {2000: (None, None, 0.032044 * 0.92, 1.36e-6)} for corner in CORNERS}
    compared = generate.bgo_against_fast(values, found, CORNERS)
    less, later = generate.bgo_shortfall(compared)
    assert less["tt"] == pytest.approx(8, abs=0.01)
    assert later["fast_hot"] == pytest.approx(0.36)
    assert "8.0% lower and peaks 0.36 us later" in generate.bgo_text(compared)


def test_bgo_comparison_needs_the_trimmed_rows():
    with pytest.raises(DatasheetError):
        generate.bgo_against_fast({}, {}, CORNERS)


def test_window_end_from_the_long_run(tmp_path):
    folder = tmp_path / "spec" / "startup_hot" / "fast_hot_temp_85"
    startup_deck(folder, length="3m")
    write(folder, "run.log", "handover_us = 7.5\n")
    # a step of 8 mV at 71 us after the ramp, which falls under 3 mV/us and into 5 mV by 72 us
    lines = []
    for index in range(400):
        time = 10e-6 + index * 0.5e-6
        output = 1.2 + (0.008 * numpy.exp(-(time - 81e-6) / 2e-6) if time >= 81e-6 else -0.05 * (time < 30e-6))
        lines.append(f"{time:.6e} 3.6 {output:.6f} 1.0\n")
    write(folder, "startup.data", "".join(lines))
    for corner in CORNERS:
        short = tmp_path / "spec" / "startup" / f"{corner}_temp_-40"
        startup_deck(short)
        write(short, "run.log", "handover_us = 9\n")
    text = generate.after_window_text(tmp_path)
    assert "the window 72 us after it" in text and "runs on for 64 us" in text
    assert "From 72 us on" in text and "before their windows end" in text


def test_startup_in_words(tmp_path):
    rows = [{"name": "startup", "max": 20, "at": {"temp": [-40]}},
            {"name": "startup_mismatch", "max": 20, "samples": 2, "corners": ["slow_cold"]}]
    figures = {"tt": 11.6, "slow_cold": 30.9, "fast_hot": 15.8}
    for corner, figure in figures.items():
        folder = tmp_path / "spec" / "startup" / f"{corner}_temp_-40"
        startup_deck(folder)
        write(folder, "run.log", f"settle_idd_us = 5\nsettle_reset_us = {figure}\n")
    for sample in (1, 2):
        write(tmp_path / "spec" / "startup" / f"slow_cold_temp_-40_sample_{sample}", "run.log",
              "settle_amp_us = 46.6\nsettle_reset_us = 20\n")
    slow = tmp_path / "spec" / "startup_slow_ramp" / "slow_cold_temp_-40"
    startup_deck(slow, ramp="1m")
    write(slow, "run.log", "doAnalyses: TRAN:  Timestep too small; time = 0.000592338, timestep = 3e-18\n")
    values = {"startup": [(corner, {"temp": "-40"}, None, figure, "us", "schematic")
                          for corner, figure in figures.items()],
              "startup_mismatch": [("slow_cold", {"temp": "-40"}, 1, 20.3, "us", "schematic"),
                                   ("slow_cold", {"temp": "-40"}, 2, 46.6, "us", "schematic")]}
    text = generate.startup_text(tmp_path, rows, values)
    assert "11.6 us at tt and 15.8 us at fast_hot, but 30.9 us at slow_cold, where the reset tail" in text
    assert "misses its limit of 20 us at slow_cold." in text
    assert "20.3 to 46.6 us, with the csa output last, so it misses" in text
    assert "A 1 ms ramp gives no figure yet, because ngspice stops 592 us into it" in text
