import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from dattap import blocks, model

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from synthetic import Transient  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"


def synthetic(currents):
    p = model.load(CASES / "params.json")
    p.neuron = model.Neuron(leak_a=50e-12, charge_c=1e-12, charge_power=0.3, refractory_s=2e-4)
    return p, model.rate(p, np.asarray(currents))


def test_fit_recovers_the_neuron():
    currents = [40e-12, 55e-12, 80e-12, 150e-12, 400e-12, 1e-9, 5e-9, 30e-9]
    p, rates = synthetic(currents)
    rates = list(rates)
    rates[0], rates[1] = math.nan, math.nan
    counts = [0, 3, 10, 10, 10, 10, 20, 60]
    neuron, error = blocks.fit_neuron(currents, rates, counts)
    assert 40e-12 <= neuron.leak_a < 55e-12
    assert error < 0.01
    assert neuron.charge_power == pytest.approx(0.3, abs=0.02)


def test_one_spike_counts_as_silent_and_two_as_firing():
    currents = [45e-12, 55e-12, 80e-12, 150e-12, 400e-12, 1e-9, 5e-9]
    _, rates = synthetic(currents)
    rates = [math.nan, math.nan] + list(rates[2:])
    neuron, error = blocks.fit_neuron(currents, rates, [1, 2] + [10] * 5)
    assert 45e-12 <= neuron.leak_a < 55e-12
    assert error < 0.01


def test_fit_finds_the_deeper_minimum_at_ss_cold():
    # The neuron's runs at ss_cold from the model bench on the extraction. A
    # fit of all four parameters from 24 starts stopped at 7.1 % on these and
    # at 3.0 % on runs that differed in the fifth digit.
    data = json.loads((CASES / "neuron_ss_cold.json").read_text())
    rates = [math.nan if r is None else r for r in data["rates_hz"]]
    neuron, error = blocks.fit_neuron(data["currents_a"], rates, data["counts"])
    assert error < 0.035
    assert neuron.refractory_s == pytest.approx(1.8e-4, rel=0.1)


def test_silent_current_above_a_firing_one_fails():
    currents = [100e-12, 80e-12, 150e-12, 400e-12, 1e-9, 5e-9]
    _, rates = synthetic(currents)
    rates = [math.nan] + list(rates[1:])
    with pytest.raises(blocks.BlockError, match="silent"):
        blocks.fit_neuron(currents, rates, [0, 10, 10, 10, 10, 10])


def test_smooth_drops_an_isolated_false_point():
    values = np.log(1e-11 * np.exp(np.arange(50) * 0.02))
    values[20] = np.log(1.6e-4)
    kept = blocks.smooth(values)
    assert not kept[20]
    assert kept.sum() == 49


def test_exc_table_is_exact_on_an_exponential():
    diff = np.arange(0.8, 1.3, 1e-3)
    current = 2e-11 * np.exp((diff - 0.9) / 0.05)
    shifts, logs, error = blocks.exc_table(diff, current, 0.9, 0.2)
    assert error < 1e-9
    assert shifts[0] == pytest.approx(-0.02, abs=1e-9)
    assert np.interp(0.1, shifts, logs) == pytest.approx(math.log(2e-11) + 2.0)


# CHANNEL RUNS

def channel_run(folder, hz_early, hz_late):
    """A channel run at 20 N in wide whose rate changes 16 ms into its 40 ms window."""
    bench = Transient(step=2e-4)
    spikes, t = [], 0.002
    while t < 0.001 + 0.016:
        spikes.append(t)
        t += 1 / hz_early
    while t < 0.0405:
        spikes.append(t)
        t += 1 / hz_late
    bench.segment("wide", [(20.0, 0.04)], spikes=spikes, close=False)
    bench.write(Path(folder) / "channel_wide_20n.raw")


def test_channel_rate_settled_reads_the_last_two_fifths(tmp_path):
    channel_run(tmp_path, 1000.0, 2000.0)
    late = blocks.channel_rate(tmp_path, 20.0, "wide", settled=True)
    whole = blocks.channel_rate(tmp_path, 20.0, "wide")
    assert late == pytest.approx(2000.0, rel=1e-6)
    assert 1000.0 < whole < 2000.0


def test_channel_rate_needs_its_run_and_window(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.channel_rate(tmp_path, 20.0, "wide")
    channel_run(tmp_path, 1000.0, 2000.0)
    (tmp_path / "channel_wide_20n.raw").rename(tmp_path / "channel_fine_5n.raw")
    with pytest.raises(LookupError):
        blocks.channel_rate(tmp_path, 5.0, "fine")
