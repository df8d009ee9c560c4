import json
import math
from pathlib import Path

import numpy as np
import pytest

from dattap import model

CASES = Path(__file__).parent / "cases" / "model"


@pytest.fixture
def p():
    return model.load(CASES / "params.json")


def shifted(p, **volts):
    errors = {d: np.zeros(1) for d in model.DEVICES + ["XCa1", "XCa2", "XCb"]}
    for device, value in volts.items():
        errors[device] = np.full(1, value)
    return model.ratio_errors(p, errors)


# EQUATIONS

def test_diff_shift_is_taxel_charge_over_feedback(p):
    # 440 fF tanh(1) at 1 V over 0.5 pF
    assert model.diff_shift(p, 20.0, "fine") == pytest.approx(0.670203, rel=1e-5)
    assert model.diff_shift(p, 20.0, "wide") == pytest.approx(0.670203 / 1.5, rel=1e-5)


def test_excitation_grows_one_e_fold_per_50_mv(p):
    # 0.1 V of diff at 0.5 pF is 50 fC, a taxel step of 50 fF at 1 V
    force = 20 * math.atanh(50e-15 / 440e-15)
    assert model.excitation(p, 0.0, "fine") == pytest.approx(1e-11, rel=1e-9)
    assert model.excitation(p, force, "fine") == pytest.approx(1e-11 * math.e ** 2, rel=1e-6)


def test_excitation_below_the_sweep_fails(p):
    with pytest.raises(model.ParameterError):
        model.excitation(p, -20.0, "fine")


def test_excitation_held_above_the_sweep(p):
    assert model.excitation(p, 20.0, "fine", feedback_scale=0.1) == pytest.approx(1e-11 * math.e ** 16)


def test_rate_is_charge_over_excess_plus_refractory(p):
    # 1 pC on 1 nA above the leak is 1 ms, plus 1 ms refractory
    assert model.rate(p, 1.05e-9) == pytest.approx(500.0)
    assert model.rate(p, 4e-11) == 0.0
    p.neuron.charge_power = 0.5
    assert model.rate(p, 4.05e-9) == pytest.approx(1 / (1e-3 + 1e-12 * math.sqrt(4.05) / 4e-9))


def test_onset_where_exc_meets_the_leak(p):
    # 5e-11 A of leak is ln 5 e-folds above rest: 80.5 mV of diff, 40.2 fC at 1 V
    charge = 0.05 * math.log(5) * 0.5e-12
    expected = 20 * math.atanh(charge / 440e-15)
    assert model.onset(p, "fine", 5.0) == pytest.approx(expected, abs=1e-4)
    # wide rests at 2e-11 A, ln 2.5 e-folds below the leak, on 1.5 times the feedback
    expected_wide = 20 * math.atanh(0.05 * math.log(2.5) * 0.75e-12 / 440e-15)
    assert model.onset(p, "wide", 20.0) == pytest.approx(expected_wide, abs=1e-4)


def test_onset_beyond_the_range_fails(p):
    with pytest.raises(model.ParameterError, match="below the leak up to 1 N"):
        model.onset(p, "fine", 1.0)


def test_leak_scale_moves_the_threshold(p):
    assert model.rate(p, 9e-11, leak_scale=2.0) == 0.0
    assert model.rate(p, 9e-11) > 0


# MISMATCH SIGNS AND FACTORS

def test_weaker_transconductor_lowers_exc(p):
    e = shifted(p, XMp3=0.04)
    assert e["exc_fine"][0] == pytest.approx(-1.0)
    assert e["leak"][0] == pytest.approx(0.0)


def test_stack_raises_exc_and_sink_enters_squared(p):
    assert shifted(p, XMstu=0.04)["exc_fine"][0] == pytest.approx(1.0)
    assert shifted(p, XMoff=0.035)["exc_fine"][0] == pytest.approx(-2.0)


def test_wide_sink_shares_the_chain(p):
    e = shifted(p, XMoff=0.035)
    assert e["exc_wide"][0] == pytest.approx(2 * math.log(6 / 7 * math.exp(-1) + 1 / 7))


def test_leak_device_against_its_diode(p):
    assert shifted(p, XMleak=0.035)["leak"][0] == pytest.approx(-1.0)
    all_units = {f"XMlkn{k}": 0.035 for k in range(1, 9)}
    assert shifted(p, **all_units)["leak"][0] == pytest.approx(1.0)


def test_park_offset_from_twins(p):
    assert shifted(p, XMppark=1e-3)["park_offset_v"][0] == pytest.approx(1e-3)
    assert shifted(p, XMpdiff=1e-3)["park_offset_v"][0] == pytest.approx(-1e-3)
    # a weaker input sink lowers I_d, so diff parks higher against park
    assert shifted(p, XMndiff=0.035)["park_offset_v"][0] == pytest.approx(0.04)


def test_hold_drift(p):
    # 1 pS at 1 mV for 0.1 s is 0.1 fC; 1 N at 0 N moves 22 fF at 1 V
    assert model.hold_drift(p, 1e-3) == pytest.approx(1e-16 / 22e-15)


# WORST CASES

def test_wide_steps_picks_the_least_step_in_either_order():
    assert model.wide_steps(np.array([0.0, 3.0, 10.0])) == 3.0
    assert model.wide_steps(np.array([0.0, 7.0, 10.0])) == 3.0
    both = np.array([[0.0, 3.0, 10.0], [0.0, 8.0, 10.0]])
    assert list(model.wide_steps(both)) == [3.0, 2.0]


def test_monte_carlo_is_fixed_by_its_seed(p):
    first = model.monte_carlo(p, 200, 7)
    again = model.monte_carlo(p, 200, 7)
    assert np.array_equal(first["fine_slope_hz_per_n"], again["fine_slope_hz_per_n"])
    assert 0 < model.sigma_over_mean(first["fine_slope_hz_per_n"]) < 0.2


# ZERO OVER SUPPLY AND TEMPERATURE
# 1 N at 0 N moves 22 fF at the fixture's 1 V drive, 22 fC.

def moved(p, vdd, temp, **changes):
    q = model.point(p, vdd, temp)
    for name, value in changes.items():
        setattr(q, name, getattr(q, name) + value)


def test_zero_supply_reads_the_drive_across_the_taxel(p):
    # gate up 10 mV, plate up 9 mV: 1 mV more on 2 pF
    moved(p, 1.81, 27.0, gate_v=0.010, park_v=0.010, plate_v=0.009)
    assert model.zero_supply(p) == pytest.approx(2e-15 / 22e-15, rel=1e-9)
    moved(p, 1.81, 27.0, plate_v=0.002)
    assert model.zero_supply(p) == pytest.approx(-2e-15 / 22e-15, rel=1e-9)


def test_zero_supply_counts_section_b_and_the_device(p):
    # park 2 mV under the gate on 0.25 pF, and 1 fC more on the device
    moved(p, 1.81, 27.0, gate_v=0.010, plate_v=0.010, park_v=0.008, device_c=1e-15)
    assert model.zero_supply(p) == pytest.approx(1.5e-15 / 22e-15, rel=1e-9)


def test_zero_temperature_per_kelvin_in_either_direction(p):
    # the drive falls 0.1 mV/K and the device gains 0.5 fC/K: -0.2 + 0.5 fC/K
    moved(p, 1.8, 22.0, plate_v=-0.0005, device_c=-2.5e-15)
    moved(p, 1.8, 32.0, plate_v=0.0005, device_c=2.5e-15)
    assert model.zero_temperature(p) == pytest.approx(0.3e-15 / 22e-15, rel=1e-9)
    moved(p, 1.8, 22.0, plate_v=0.001, device_c=5e-15)
    moved(p, 1.8, 32.0, plate_v=-0.001, device_c=-5e-15)
    assert model.zero_temperature(p) == pytest.approx(-0.3e-15 / 22e-15, rel=1e-9)


def test_a_missing_point_fails(p):
    p.points = [q for q in p.points if q.vdd_v != 1.81 and q.temp_c != 32.0]
    with pytest.raises(model.ParameterError, match="0 at 1.81 V and 27 C"):
        model.zero_supply(p)
    with pytest.raises(model.ParameterError, match="0 at 1.8 V and 32 C"):
        model.zero_temperature(p)


# CURVE OVER SUPPLY AND TEMPERATURE
# At 5 N the fine diff shift is 440 fF tanh(1/4) at 1 V over 0.5 pF, one
# e-fold per 50 mV above 10 pA at 27 C.

SHIFT_5N = 440e-15 * math.tanh(0.25) / 0.5e-12


def test_excitation_at_the_corner_is_the_model_current(p):
    current = model.excitation_at(p, model.point(p, 1.8, 27.0))
    assert current == pytest.approx(float(model.excitation(p, 5.0, "fine")), rel=1e-12)
    assert current == pytest.approx(1e-11 * math.exp(SHIFT_5N / 0.05), rel=1e-9)


def test_excitation_at_follows_drive_temperature_and_rest(p):
    # drive 1.2 V, 77 C, three times the rest current
    q = model.Point(1.8, 77.0, 1.1, 1.1, 1.1, -0.1, -4.8e-13, 3e-11, 0.2, 0.39, 0.35)
    efolds = SHIFT_5N * 1.2 / 0.05 * (27.0 + 273.15) / (77.0 + 273.15)
    assert model.excitation_at(p, q) == pytest.approx(3e-11 * math.exp(efolds), rel=1e-9)


def test_excitation_at_below_the_sweep_fails(p):
    q = model.Point(1.8, 27.0, 0.0, 0.0, 0.0, 1.0, -4.8e-13, 1e-11, 0.2, 0.39, 0.35)
    with pytest.raises(model.ParameterError, match="below the level stage's sweep"):
        model.excitation_at(p, q)


def test_curve_spread_is_highest_over_lowest_in_either_order():
    rates = [400.0] * 9
    rates[0], rates[8] = 250.0, 500.0
    assert model.curve_spread(rates) == pytest.approx(2.0)
    assert model.curve_spread(rates[::-1]) == pytest.approx(2.0)


@pytest.mark.parametrize("rates", [[400.0] * 8, [400.0] * 8 + [math.nan], [400.0] * 8 + [0.0]])
def test_curve_spread_needs_a_rate_at_every_point(rates):
    with pytest.raises(model.ParameterError):
        model.curve_spread(rates)


# PARAMETER FILE

def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="No such file"):
        model.load(tmp_path / "params.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text((CASES / "params.json").read_text()[:200])
    with pytest.raises(model.ParameterError, match="not JSON"):
        model.load(path)


@pytest.mark.parametrize("edit, message", [
    (lambda d: d["neuron"].pop("leak_a"), "missing"),
    (lambda d: d["fine"].__setitem__("feedback_f", "0.5p"), "not a finite number"),
    (lambda d: d["fine"].__setitem__("feedback_f", -5e-13), "must be positive"),
    (lambda d: d["wide"].__setitem__("exc_shift_v", [0.8, -0.1]), "must rise"),
    (lambda d: d["wide"].update(exc_shift_v=[0.0], exc_log_a=[1.0]), "at least two"),
    (lambda d: d["wide"].__setitem__("exc_log_a", [1.0, 2.0, 3.0]), "differ in length"),
    (lambda d: d["mismatch"]["areas_um2"].__setitem__("XMp3", 0), "positive area"),
    (lambda d: d.__setitem__("spare", 1), "unknown"),
    (lambda d: d.pop("section_b_f"), "missing"),
    (lambda d: d.pop("points"), "missing 'points'"),
    (lambda d: d.__setitem__("points", []), "list of operating points"),
    (lambda d: d["points"][3].pop("device_c"), r"points\[3\]: missing"),
    (lambda d: d["points"][0].__setitem__("rest_a", -1e-11), "must be positive"),
    (lambda d: d["points"][0].__setitem__("gate_v", None), "not a finite number"),
])
def test_bad_parameter_fails(tmp_path, edit, message):
    data = json.loads((CASES / "params.json").read_text())
    edit(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError, match=message):
        model.load(path)
