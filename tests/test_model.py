import dataclasses
import math
import re

import numpy
import pytest

from testbench import model, spice

CSA = {"capacitance": 54e-15, "rise_time": 60e-9, "reset_time": 13e-6, "reset_sink_share": 0.5,
       "reset_tail_time": 1.8e-6, "reset_tail_lead": 0.11, "reset_lag_time": 2.4e-6,
       "compensation_time": 0.5e-3, "compensation_prompt_share": 0.25, "compensation_lag_time": 18e-6,
       "reset_range": 0.06}
SHAPER = (15.4, 0.7e-6, 0.87e-6, 12.0, 0.32)
FREQUENCY = numpy.logspace(1, 8, 141)
CSA_NAMES = ("capacitance", "rise_time", "reset_time", "reset_sink_share", "reset_tail_time", "reset_tail_lead",
             "reset_lag_time", "compensation_time", "compensation_prompt_share", "compensation_lag_time")


def csa_run(frequency, csa, mirror_sign=1.0):
    """The csa output, tail, mirror gate and hold node for 1 A into in, as the csa's AC run gives them."""
    s = 2j * math.pi * frequency
    conductance = csa["capacitance"] / csa["reset_time"]
    sink = csa["reset_sink_share"]
    tail = 0.4 * (1 + s * csa["reset_tail_lead"] * csa["reset_tail_time"]) / (1 + s * csa["reset_tail_time"])
    mirror = -0.6 / (1 + s * csa["reset_lag_time"])
    prompt = csa["compensation_prompt_share"]
    hold = -800 / s * (prompt + (1 - prompt) / (1 + s * csa["compensation_lag_time"]))
    admittance = (s * csa["capacitance"] * (1 + s * csa["rise_time"])
                  + conductance * (sink * tail / 0.4 - mirror_sign * (1 - sink) * mirror / 0.6)
                  - conductance / csa["compensation_time"] * hold / 800)
    amp = -1 / admittance
    return amp, tail * amp, mirror * amp, hold * amp


# csa

def test_csa_fit_recovers_known_parameters():
    found = model.fit_csa(FREQUENCY, *csa_run(FREQUENCY, CSA))
    for name in CSA_NAMES:
        assert found[name] == pytest.approx(CSA[name], rel=1e-3), name


def test_csa_fit_splits_sides_that_lag_alike():
    # the sides differ only by the tail's lead, which a fit on lags alone could not tell apart
    csa = dict(CSA, reset_sink_share=0.3, reset_tail_time=2e-6, reset_lag_time=2e-6)
    found = model.fit_csa(FREQUENCY, *csa_run(FREQUENCY, csa))
    assert found["reset_sink_share"] == pytest.approx(0.3, rel=1e-3)
    assert found["reset_time"] == pytest.approx(csa["reset_time"], rel=1e-3)


def test_csa_fit_model_matches_its_own_admittance():
    found = model.fit_csa(FREQUENCY, *csa_run(FREQUENCY, CSA))
    amp, *_ = csa_run(FREQUENCY, CSA)
    assert numpy.max(numpy.abs(model.csa_admittance(FREQUENCY, found) * -amp - 1)) < 1e-3


def test_csa_fit_refuses_an_inverted_output():
    amp, tail, mirror, hold = csa_run(FREQUENCY, CSA)
    with pytest.raises(spice.SimulationError):
        model.fit_csa(FREQUENCY, -amp, tail, mirror, hold)


def test_csa_fit_refuses_a_mirror_that_pushes_back():
    with pytest.raises(spice.SimulationError):
        model.fit_csa(FREQUENCY, *csa_run(FREQUENCY, CSA, mirror_sign=-1.0))


def test_csa_fit_refuses_a_garbled_response():
    amp, tail, mirror, hold = csa_run(FREQUENCY, CSA)
    garbled = amp * (1 + 0.2 * numpy.sin(numpy.arange(FREQUENCY.size)))
    with pytest.raises(spice.SimulationError):
        model.fit_csa(FREQUENCY, garbled, tail, mirror, hold)


def test_tail_fit_refuses_a_tail_that_falls():
    amp, tail, _, _ = csa_run(FREQUENCY, CSA)
    with pytest.raises(spice.SimulationError):
        model.fit_tail(FREQUENCY, amp, -tail)


def test_hold_fit_refuses_a_hold_node_that_rises():
    amp, _, _, hold = csa_run(FREQUENCY, CSA)
    with pytest.raises(spice.SimulationError):
        model.fit_hold(FREQUENCY, amp, -hold)


def test_csa_response_without_reset_holds_the_charge():
    csa = dict(CSA, reset_time=1.0, compensation_time=1e3)
    time = model.time_grid(0, 2e-6, [0.5e-6])
    output = model.csa_response(csa, time, [(0.0, 0.0)] + model.pulse_current(0.5e-6, 2000))
    charge = 2000 * spice.ELECTRON_CHARGE
    assert output[-1] == pytest.approx(-charge / csa["capacitance"], rel=1e-3)


def test_csa_response_decays_with_the_reset_time():
    # one time constant behind the rise, no lag, no limit in reach
    csa = dict(CSA, reset_sink_share=1.0, reset_tail_lead=1.0, reset_range=10.0, compensation_time=1e3)
    time = model.time_grid(0, 20e-6, [0.0])
    output = model.csa_response(csa, time, model.pulse_current(0.0, 2000))
    start = -2000 * spice.ELECTRON_CHARGE / csa["capacitance"]
    decay, rise = csa["reset_time"], csa["rise_time"]
    late = 13e-6 - model.PULSE_WIDTH / 2
    expected = start * decay / (decay - rise) * (math.exp(-late / decay) - math.exp(-late / rise))
    assert numpy.interp(13e-6, time, output) == pytest.approx(expected, rel=2e-3)


def test_range_from_the_large_pulse():
    time = model.time_grid(0, model.STEP_STOP, [spice.EVENT_TIME, model.LARGE_TIME])
    points = ([(0.0, 0.0)] + model.pulse_current(spice.EVENT_TIME, model.SMALL_CHARGE_E)
              + model.pulse_current(model.LARGE_TIME, model.LARGE_CHARGE_E))
    amp = 1.2 + model.csa_response(CSA, time, points)
    start = dict(CSA, capacitance=50e-15, reset_sink_share=0.4, reset_lag_time=2e-6)
    found = model.fit_steps(time, amp, start)
    assert found["capacitance"] == pytest.approx(CSA["capacitance"], rel=2e-3)
    assert found["reset_range"] == pytest.approx(CSA["reset_range"], rel=2e-2)


# shaper, buffer and follower

def test_shaper_fit_recovers_known_parameters():
    shaped, summing = model.shaper_response(FREQUENCY, *SHAPER)
    found = model.fit_shaper(FREQUENCY, shaped, summing)
    names = ("shaper_gain", "input_time", "feedback_time", "loop_gain", "substrate_share")
    for name, value in zip(names, SHAPER):
        assert found[name] == pytest.approx(value, rel=1e-3), name


def test_shaper_fit_refuses_swapped_nodes():
    shaped, summing = model.shaper_response(FREQUENCY, *SHAPER)
    with pytest.raises(spice.SimulationError):
        model.fit_shaper(FREQUENCY, summing, shaped)


def test_shaper_peak_is_gain_over_e():
    # ideal CR-RC of equal time constants, nearly infinite loop gain, no substrate
    s = 2j * math.pi * FREQUENCY
    shaped, _ = model.shaper_response(FREQUENCY, 15.4, 1e-6, 1e-6, 1e6, 1e-9)
    ideal = -15.4 * s * 1e-6 / (1 + s * 1e-6) ** 2
    assert numpy.max(numpy.abs(shaped / ideal - 1)) < 1e-4


def test_buffer_fit_recovers_gain_and_time():
    load = model.shaper_admittance(FREQUENCY, *SHAPER[:2], SHAPER[3], SHAPER[4])
    amp = numpy.ones_like(load)
    buf = 0.995 / (1 + 60e-9 * load)
    gain, time = model.fit_buffer(FREQUENCY, amp, buf, dict(zip(
        ("shaper_gain", "input_time", "feedback_time", "loop_gain", "substrate_share"), SHAPER)))
    assert gain == pytest.approx(0.995, rel=1e-6)
    assert time == pytest.approx(60e-9, rel=1e-6)


def test_follower_fit_recovers_gain_and_time():
    shaped = numpy.ones(FREQUENCY.size, dtype=complex)
    out = 0.99 / (1 + 2j * math.pi * FREQUENCY * 20e-9)
    gain, time = model.fit_follower(FREQUENCY, shaped, out)
    assert gain == pytest.approx(0.99, rel=1e-6)
    assert time == pytest.approx(20e-9, rel=1e-6)


def test_follower_fit_refuses_an_inverted_follower():
    shaped = numpy.ones(FREQUENCY.size, dtype=complex)
    with pytest.raises(spice.SimulationError):
        model.fit_follower(FREQUENCY, shaped, -0.99 / (1 + 2j * math.pi * FREQUENCY * 20e-9))


# block decks

def test_block_decks_leave_far_low_to_the_circuit():
    # held at 0 V, far_low pulled the far-low detector's follower down with it
    for deck in (model.csa_deck("* header", "netlist", 6, 10), model.step_deck("* header", "netlist", 6)):
        aid = [line for line in deck.splitlines() if "power_up_aid" in line or line.startswith("+ ")]
        assert aid and not any("far_low" in line for line in aid)


def test_fixture_aid_leaves_far_low_to_the_circuit():
    fixture = (spice.ROOT / "benches" / "fixture.spice").read_text()
    start = fixture.index(".subckt power_up_aid")
    aid = fixture[start:fixture.index(".ends power_up_aid")]
    assert "far_low" not in aid
    assert "far_low" not in spice.POWER_UP_AID


def test_csa_deck_records_the_nodes_the_fit_reads():
    deck = model.csa_deck("* header", "netlist", 6, 10)
    for node in ("xcsa.rtail", "xcsa.rmirror", "xcsa.vcomp"):
        assert f"v(xdut.xchannel.{node})" in deck


# readings

def test_result_lines():
    log = "result offset 1.5e-3\nresult out_level_0 0.75\n"
    assert model.result(log, "offset") == 1.5e-3
    assert model.result(log, "out_level_0") == 0.75
    with pytest.raises(spice.SimulationError):
        model.result(log, "in_level")
    with pytest.raises(spice.SimulationError):
        model.result("result offset nan\n", "offset")


def test_table_missing_or_garbled(tmp_path):
    with pytest.raises(spice.SimulationError):
        model.read_columns(tmp_path / "none.data", 2)
    path = tmp_path / "short.data"
    path.write_text("\n".join(f"{i} {i} {i}" for i in range(20)))
    with pytest.raises(spice.SimulationError):
        model.read_columns(path, 2)
    path.write_text("\n".join(f"{i} 1 {i} nan" for i in range(20)))
    with pytest.raises(spice.SimulationError):
        model.read_columns(path, 2)


def test_every_parameter_is_one_of_the_model():
    source = (model.ROOT / "model" / "nona.va").read_text()
    declared = re.findall(r"^\s*parameter real (\w+)", source, re.M)
    fields = [field.name for field in dataclasses.fields(model.Parameters)][2:]
    assert fields == declared
    text = model.Parameters(8, 8, *range(1, len(fields) + 1)).instance()
    assert text.split()[0] == f"{fields[0]}=1" and text.split()[-1] == f"{fields[-1]}={len(fields)}"
