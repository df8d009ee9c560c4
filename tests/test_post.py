import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dattap import post, taxel

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from synthetic import RAMP, RISE, WIDTH, Transient, operating_point, train  # noqa: E402

ROOT = Path(__file__).parent.parent


def run(bench, path, capsys, *options):
    code = post.main([bench, "--raw", str(path), *options])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line}"
        figures[name] = float(value)
    return code, figures, err


# FINE

def fine_run(path, spikes_5n):
    bench = Transient(step=1e-3)
    bench.segment("fine", [(0.5, 0.4)], spikes=[0.1, 0.3])
    bench.segment("fine", [(5.0, 0.2)], spikes=spikes_5n)
    bench.write(path)


def test_fine(tmp_path, capsys):
    # the spike during the ramp would pull the rate to 91 Hz if it counted
    fine_run(tmp_path / "fine.raw", [0.0005, 0.02, 0.035, 0.045, 0.055, 0.065, 0.075])
    code, figures, err = run("fine", tmp_path / "fine.raw", capsys)
    assert code == 0, err

    window_0p5 = 0.4 + 1e-3 - 0.99e-3
    assert figures["rate_0p5n_hz"] == pytest.approx(3 / window_0p5, rel=1e-6)
    assert figures["since_release_0p5n_ms"] == pytest.approx(401.0, rel=1e-6)
    assert figures["rate_5n_hz"] == pytest.approx(100.0, rel=1e-6)
    assert figures["since_release_5n_ms"] == pytest.approx(75.0, rel=1e-6)
    assert figures["slope_hz_per_n"] == pytest.approx((100 - 3 / window_0p5) / 4.5, rel=1e-6)


def test_fine_from_ngspice(tmp_path, capsys):
    deck = Path(__file__).parent / "cases" / "fine_pwl.sp"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    code, figures, err = run("fine", tmp_path / "fine.raw", capsys)
    assert code == 0, err
    assert figures["rate_0p5n_hz"] == pytest.approx(3 / 0.40001, rel=1e-6)
    assert figures["rate_5n_hz"] == pytest.approx(100.0, rel=1e-6)
    assert figures["since_release_5n_ms"] == pytest.approx(70.0, rel=1e-6)
    assert figures["slope_hz_per_n"] == pytest.approx((100 - 3 / 0.40001) / 4.5, rel=1e-6)


def test_fine_too_few_spikes(tmp_path, capsys):
    fine_run(tmp_path / "fine.raw", [0.02, 0.035, 0.045, 0.055])
    code, figures, err = run("fine", tmp_path / "fine.raw", capsys)
    assert code == 1
    assert set(figures) == {"rate_0p5n_hz", "since_release_0p5n_ms"}
    assert "rate_5n_hz: no figure: 5 N window: 4 spikes" in err
    assert "slope_hz_per_n: no figure" in err
    assert len(err.splitlines()) == 3


# WIDE

WIDE_RATES = {2: 20, 4: 30, 6: 40, 8: 48, 10: 56, 12: 64, 14: 67, 16: 75, 18: 82, 20: 90}


def steady(hz, first=0.01, last=0.295):
    """A train with an irregular first interval that runs on to the window's end."""
    return train(first, hz, count=int((last - first) * hz - 1.5) + 2)


def test_wide(tmp_path, capsys):
    bench = Transient(step=1e-3)
    bench.segment("wide", [(0.0, 0.3)], spikes=[0.2])
    for level, hz in WIDE_RATES.items():
        bench.segment("wide", [(float(level), 0.3)], spikes=steady(hz))
    # 10 nA more for every newton, so another level's window would read 0.504 uW
    bench.write(tmp_path / "wide.raw", {"ivdd": lambda t: 1e-7 + 1e-8 * bench.logic("force", t)})

    code, figures, err = run("wide", tmp_path / "wide.raw", capsys)
    assert code == 0, err
    assert figures["power_20n_uw"] == pytest.approx(1.8 * 300e-9 * 1e6, rel=1e-6)
    assert figures["rate_0n_hz"] == pytest.approx(2 / 0.301, rel=1e-6)
    assert figures["since_release_0n_ms"] == pytest.approx(301.0, rel=1e-6)
    for level, hz in WIDE_RATES.items():
        assert figures[f"rate_{level}n_hz"] == pytest.approx(hz, rel=1e-6)
        assert figures[f"since_release_{level}n_ms"] == pytest.approx(1e3 * steady(hz)[-1])
        assert figures[f"settle_{level}n_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["settle_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["step_min_hz"] == pytest.approx(3.0, rel=1e-6)
    assert figures["step_min_at_n"] == 12
    assert figures["settled_step_min_hz"] == pytest.approx(3.0, rel=1e-6)
    assert figures["settled_step_min_at_n"] == 12
    assert figures["top_step_pct"] == pytest.approx(100 * 8 / 82, rel=1e-6)


def drifting(hz, late_hz):
    """Steady at hz up to 181 ms after release, then at late_hz: the last two
    fifths of a window from 1 ms to 301 ms against the two fifths before."""
    spikes = [t for t in steady(hz) if t < 0.181]
    while spikes[-1] + 1 / late_hz < 0.299:
        spikes.append(spikes[-1] + 1 / late_hz)
    return spikes


def wide_drift_run(path, drifts):
    bench = Transient(step=1e-3)
    bench.segment("wide", [(0.0, 0.3)])
    for level, hz in WIDE_RATES.items():
        late = drifts.get(level, hz)
        bench.segment("wide", [(float(level), 0.3)], spikes=drifting(hz, late))
    bench.write(path, {"ivdd": lambda t: np.full_like(t, 1e-7)})


def test_wide_settle_worst_at_10n_and_above(tmp_path, capsys):
    # 8 N drifts most but is printed only; the worst held level is 10 or 16 N
    for drifts, worst in (({8: 50.0, 10: 57.0, 16: 75.75}, 10), ({8: 50.0, 10: 56.56, 16: 78.0}, 16)):
        wide_drift_run(tmp_path / "wide.raw", drifts)
        code, figures, err = run("wide", tmp_path / "wide.raw", capsys)
        assert code == 0, err
        late = drifts[worst]
        expected = 100 * (late - WIDE_RATES[worst]) / late
        assert figures[f"settle_{worst}n_pct"] == pytest.approx(expected, rel=1e-3)
        assert figures["settle_8n_pct"] == pytest.approx(100 * 2 / 50, rel=1e-3)
        assert figures["settle_error_pct"] == pytest.approx(expected, rel=1e-3)


def test_wide_settled_steps_read_the_late_rates(tmp_path, capsys):
    # 18 N still climbs to 88 Hz late in its window: 2 Hz below 20 N's 90 Hz
    # there, while over the whole windows the least step stays elsewhere
    wide_drift_run(tmp_path / "wide.raw", {18: 88.0})
    code, figures, err = run("wide", tmp_path / "wide.raw", capsys)
    assert code == 0, err
    assert figures["settled_step_min_hz"] == pytest.approx(2.0, rel=1e-3)
    assert figures["settled_step_min_at_n"] == 18
    assert figures["step_min_at_n"] != 18


def test_wide_top_step_over_the_rate_at_18n(tmp_path, capsys):
    # a late 18 N of 88 Hz under 20 N's 90 Hz is a 2.27 % step; read against
    # 20 N instead it would be 2.22 %, and whole windows would give 9.8 %
    wide_drift_run(tmp_path / "wide.raw", {18: 88.0})
    code, figures, err = run("wide", tmp_path / "wide.raw", capsys)
    assert code == 0, err
    assert figures["top_step_pct"] == pytest.approx(100 * 2 / 88, rel=1e-3)

    # the top level falling below 18 N gives a negative step, not its size
    wide_drift_run(tmp_path / "wide.raw", {20: 80.0})
    code, figures, err = run("wide", tmp_path / "wide.raw", capsys)
    assert code == 0, err
    assert figures["top_step_pct"] == pytest.approx(-100 * 2 / 82, rel=1e-3)


def test_wide_settle_too_few_spikes(tmp_path, capsys):
    bench = Transient(step=1e-3)
    bench.segment("wide", [(0.0, 0.3)])
    for level, hz in WIDE_RATES.items():
        spikes = steady(hz) if level != 12 else train(0.01, hz)
        bench.segment("wide", [(float(level), 0.3)], spikes=spikes)
    bench.write(tmp_path / "wide.raw", {"ivdd": lambda t: np.full_like(t, 1e-7)})
    code, figures, err = run("wide", tmp_path / "wide.raw", capsys)
    assert code == 1
    assert "settle_12n_pct" not in figures and "settle_error_pct" not in figures
    assert "settle_12n_pct: no figure: 12 N window: 0 spikes" in err
    assert "settle_error_pct: no figure" in err
    assert "settled_step_min_hz: no figure" in err
    assert "top_step_pct: no figure" in err


def test_wide_level_missing(tmp_path, capsys):
    bench = Transient(step=1e-3)
    bench.segment("wide", [(0.0, 0.3)])
    bench.segment("wide", [(2.0, 0.3)], spikes=train(0.01, 20))
    bench.write(tmp_path / "wide.raw")

    code, figures, err = run("wide", tmp_path / "wide.raw", capsys)
    assert code == 1
    assert figures["rate_2n_hz"] == pytest.approx(20.0)
    assert "rate_4n_hz: no figure: 0 windows at 4 N in wide range" in err
    assert "step_min_hz: no figure: rates missing at 4 N" in err
    assert "power_20n_uw: no figure: no 20 N window" in err


# IDLE AND QUIET

def idle_run(path, hold, fine_spikes):
    bench = Transient(step=1e-3)
    bench.segment("fine", [(0.0, hold)], spikes=fine_spikes)
    bench.segment("wide", [(0.0, hold)])
    bench.write(path)


def test_idle(tmp_path, capsys):
    idle_run(tmp_path / "idle.raw", 1.1, [0.5, 1.05])
    code, figures, err = run("idle", tmp_path / "idle.raw", capsys)
    assert code == 0, err
    assert figures == {"fine_spikes": 1, "wide_spikes": 0}


def test_idle_segment_too_short(tmp_path, capsys):
    idle_run(tmp_path / "idle.raw", 0.8, [0.5])
    code, figures, err = run("idle", tmp_path / "idle.raw", capsys)
    assert code == 1
    assert figures == {}
    assert "fine_spikes: no figure: 0 N segment holds 0.801 s after release, 1 s needed" in err


def test_quiet(tmp_path, capsys):
    idle_run(tmp_path / "quiet.raw", 2.1, [0.2, 1.5, 2.05])
    code, figures, err = run("quiet", tmp_path / "quiet.raw", capsys)
    assert code == 0, err
    assert figures == {"fine_spikes": 2, "wide_spikes": 0}


# ONSET

def press_run(path, spikes, span="fine", presses=1):
    """A 5 N/s press from 1 ms after each release; spikes are times after the last release."""
    bench = Transient(step=1e-3)
    for press in range(presses):
        release = bench.segment(span, [(0.0, 0.0)], spikes=spikes if press == presses - 1 else (),
                                close=press < presses - 1)
    bench.force += [(release + 1e-3, 0.0), (release + 0.801, 4.0)]
    bench.now = release + 0.801
    bench.write(path)
    return release


def test_onset(tmp_path, capsys):
    # 0.3 N/ms: a spike 301 ms after release comes at 1.5 N, the second at 2 N
    press_run(tmp_path / "onset.raw", [0.301, 0.401])
    code, figures, err = run("onset", tmp_path / "onset.raw", capsys)
    assert code == 0, err
    assert figures["onset_force_n"] == pytest.approx(1.5, rel=1e-3)
    assert figures["onset_since_release_ms"] == pytest.approx(301.0, rel=1e-4)


def test_onset_ignores_the_park(tmp_path, capsys):
    # a spike under the park, 5 ms before release, is not the onset
    press_run(tmp_path / "onset.raw", [-0.005, 0.101])
    code, figures, err = run("onset", tmp_path / "onset.raw", capsys)
    assert code == 0, err
    assert figures["onset_force_n"] == pytest.approx(0.5, rel=1e-3)


def test_onset_failures(tmp_path, capsys):
    press_run(tmp_path / "onset.raw", [])
    code, figures, err = run("onset", tmp_path / "onset.raw", capsys)
    assert code == 1 and figures == {}
    assert "onset_force_n: no figure: no spike by" in err

    press_run(tmp_path / "onset.raw", [0.301], span="wide")
    code, figures, err = run("onset", tmp_path / "onset.raw", capsys)
    assert code == 1 and "onset_force_n" not in figures
    assert "wide range" in err

    # a spike at 0 N between the release and the press would read as 0 N
    press_run(tmp_path / "onset.raw", [0.0005, 0.301])
    code, figures, err = run("onset", tmp_path / "onset.raw", capsys)
    assert code == 1 and "onset_force_n" not in figures
    assert "1 spikes at 0 N after the release, before the press" in err

    press_run(tmp_path / "onset.raw", [0.301], presses=2)
    code, figures, err = run("onset", tmp_path / "onset.raw", capsys)
    assert code == 1 and "onset_force_n" not in figures
    assert "2 releases" in err


# POWER

def test_power(tmp_path, capsys):
    bench = Transient(step=1e-3)
    release = bench.segment("fine", [(5.0, 0.1)], spikes=[0.02, 0.035, 0.045, 0.055, 0.065, 0.075])
    spikes = release + np.array([0.02, 0.035, 0.045, 0.055, 0.065, 0.075])

    # 10 uA in the first interval must not count, 1 uA x 20 us in each later one
    corners = [(0.0, 200e-9)]
    for k, (left, right) in enumerate(zip(spikes[:-1], spikes[1:])):
        middle, height = 0.5 * (left + right), 200e-9 + (10e-6 if k == 0 else 1e-6)
        corners += [(middle - 10.5e-6, 200e-9), (middle - 9.5e-6, height),
                    (middle + 9.5e-6, height), (middle + 10.5e-6, 200e-9)]
    bench.extra_times = [t for t, _ in corners]
    times, currents = zip(*corners + [(10.0, 200e-9)])
    bench.write(tmp_path / "power.raw", {"ivdd": lambda t: np.interp(t, times, currents)})

    code, figures, err = run("power", tmp_path / "power.raw", capsys)
    assert code == 0, err
    assert figures["rate_5n_hz"] == pytest.approx(100.0, rel=1e-6)
    assert figures["total_uw"] == pytest.approx(1.8 * 202e-9 * 1e6, rel=1e-6)


# PARK UNDER LOAD

GAINS = {"fine": 0.032, "wide": 0.004}  # V/N of diff
DRIFT = -0.01  # V/s of diff after release
IDLE = 10e-6  # A outside the unloaded windows


def loaded_run(path, amps, loads=None, quiet=0.105):
    """Fine park under load, a refresh at 0 N with 5 N after it, then wide park under load."""
    loads = {"fine": 5.0, "wide": 20.0} if loads is None else loads
    bench = Transient(step=1e-3)
    releases = {}
    for span, load in loads.items():
        bench.load(load)
        # the second spike falls after the 100 ms window
        releases[span] = bench.segment(span, [(0.0, quiet)],
                                       spikes=[0.05, 0.1035] if span == "fine" else [])
        if span == "fine":
            bench.segment("fine", [(5.0, 0.05)], spikes=train(0.01, 200))

    corners = [(0.0, IDLE)]
    for span, release in releases.items():
        corners += [(release + 0.4e-3, IDLE), (release + 0.5e-3, amps[span]),
                    (release + 0.1011, amps[span]), (release + 0.1012, IDLE)]
    bench.extra_times = [t for t, _ in corners]
    times, currents = zip(*corners + [(10.0, IDLE)])

    def diff(t):
        value = np.full_like(t, 0.9)
        for span, release in releases.items():
            after = (t >= release) & (t <= release + RAMP + quiet)
            moved = GAINS[span] * (bench.logic("force", t) - loads[span]) + DRIFT * (t - release)
            value = np.where(after, 0.9 + moved, value)
        return value

    bench.write(path, {"ivdd": lambda t: np.interp(t, times, currents), "diff": diff})
    return loads


@pytest.mark.parametrize("amps", [{"fine": 500e-9, "wide": 300e-9},
                                  {"fine": 300e-9, "wide": 500e-9}])
def test_park_loaded(tmp_path, capsys, amps):
    loads = loaded_run(tmp_path / "park_loaded.raw", amps)
    code, figures, err = run("park_loaded", tmp_path / "park_loaded.raw", capsys)
    assert code == 0, err
    assert figures["fine_power_uw"] == pytest.approx(1.8e6 * amps["fine"], rel=1e-6)
    assert figures["wide_power_uw"] == pytest.approx(1.8e6 * amps["wide"], rel=1e-6)
    assert figures["unloaded_power_uw"] == pytest.approx(1.8e6 * 500e-9, rel=1e-6)
    assert figures["fine_spikes"] == 1
    assert figures["wide_spikes"] == 0
    for span, load in loads.items():
        # the window opens once the force is within 5 mN of 0 and lasts 100 ms
        end = RAMP * (1 - 0.005 / load) + 0.1
        shift = 1e3 * (-GAINS[span] * load + DRIFT * end)
        assert figures[f"{span}_shift_mv"] == pytest.approx(shift, rel=1e-6)
    assert figures["recovered_rate_5n_hz"] == pytest.approx(200.0, rel=1e-6)


def test_park_loaded_without_wide(tmp_path, capsys):
    loaded_run(tmp_path / "park_loaded.raw", {"fine": 500e-9}, loads={"fine": 5.0})
    code, figures, err = run("park_loaded", tmp_path / "park_loaded.raw", capsys)
    assert code == 1
    assert set(figures) == {"fine_power_uw", "fine_spikes", "fine_shift_mv", "recovered_rate_5n_hz"}
    assert "wide_power_uw: no figure: 0 windows at 0 N in wide range" in err
    assert "unloaded_power_uw: no figure: no wide power" in err


def test_park_loaded_unloaded_park(tmp_path, capsys):
    amps = {"fine": 500e-9, "wide": 300e-9}
    loaded_run(tmp_path / "park_loaded.raw", amps, loads={"fine": 0.0, "wide": 20.0})
    code, figures, err = run("park_loaded", tmp_path / "park_loaded.raw", capsys)
    assert code == 1
    assert "fine_power_uw" not in figures and "unloaded_power_uw" not in figures
    assert "fine_power_uw: no figure: the fine park held 0 N, 5 N expected" in err


def test_park_loaded_short_window(tmp_path, capsys):
    loaded_run(tmp_path / "park_loaded.raw", {"fine": 500e-9, "wide": 300e-9}, quiet=0.08)
    code, figures, err = run("park_loaded", tmp_path / "park_loaded.raw", capsys)
    assert code == 1
    assert set(figures) == {"recovered_rate_5n_hz"}
    assert "fine_power_uw: no figure: 0 N segment in fine range holds 0.08" in err


def test_park_loaded_truncated(tmp_path, capsys):
    loaded_run(tmp_path / "park_loaded.raw", {"fine": 500e-9, "wide": 300e-9})
    data = (tmp_path / "park_loaded.raw").read_bytes()
    (tmp_path / "park_loaded.raw").write_bytes(data[: len(data) // 2])
    code, figures, err = run("park_loaded", tmp_path / "park_loaded.raw", capsys)
    assert code == 1
    assert figures == {}
    assert "unloaded_power_uw: no figure:" in err and "binary data truncated" in err


# WAKE

LEAK = -0.01  # V/s
KICK, TAU = 0.01, 0.5e-3


def test_wake(tmp_path, capsys):
    steady = list(0.053 + 0.01 * np.arange(25))
    bench = Transient(step=1e-3)
    release = bench.segment("fine", [(5.0, 0.3)], spikes=[-0.005, 0.020, 0.032, 0.043] + steady,
                            pause=0.5e-3, close=False)
    ramp, plateau = release + 0.5e-3, release + 1.5e-3
    bench.extra_times = list(np.arange(release, release + 10e-3, 1e-6))

    def diff(t):
        after = t - release
        value = 0.9 + 0.05 * np.clip((t - ramp) / 1e-3, 0, 1) + LEAK * np.maximum(after, 0)
        return value + np.where(t > plateau, KICK * np.exp(-(t - plateau) / TAU), 0.0)

    def thr(t):
        return 0.5 + 0.01 * np.exp(-np.maximum(t - release, 0) / 0.5e-3)

    constant = {name: (lambda t, v=v: np.full_like(t, v))
                for name, v in (("nbias", 0.3), ("offset", 0.8), ("leak", 0.2), ("refr", 0.25),
                                ("plate", 0.38))}
    bench.write(tmp_path / "wake.raw", {"diff": diff, "thr": thr, **constant})

    code, figures, err = run("wake", tmp_path / "wake.raw", capsys)
    assert code == 0, err
    assert figures["isi2_error_pct"] == pytest.approx(10.0, rel=1e-6)
    assert figures["isi2_end_ms"] == pytest.approx(43.0, rel=1e-6)

    scale = (0.05 + LEAK * (0.150 - 0.5e-3)) * taxel.slope(5) / taxel.step(0, 5)
    assert figures["volts_per_newton"] == pytest.approx(scale, rel=1e-6)
    node = 1.5e-3 + TAU * np.log(KICK / (0.1 * scale))
    assert figures["node_settle_ms"] == pytest.approx(1e3 * node, rel=1e-4)
    assert figures["bias_settle_ms"] == pytest.approx(0.5 * np.log(10), rel=1e-4)
    assert figures["settle_ms"] == figures["node_settle_ms"]


@pytest.mark.parametrize("leak_kick, thr_kick", [(0.01, 0.004), (0.004, 0.01)])
def test_wake_bias_kicked_by_spikes(tmp_path, capsys, leak_kick, thr_kick):
    steady = list(0.053 + 0.01 * np.arange(25))
    spikes = [0.020, 0.032, 0.043] + steady
    bench = Transient(step=1e-3)
    release = bench.segment("fine", [(5.0, 0.3)], spikes=[-0.005] + spikes, pause=0.5e-3, close=False)
    kicks = [release + spike for spike in spikes]
    bench.extra_times = sorted({t for kick in kicks
                                for t in np.arange(kick - 50e-6, kick + 300e-6, 2e-6)}
                               | set(np.arange(release, release + 10e-3, 1e-6)))

    def kicked(level, size, tail):
        # a kick at every spike, gone within 0.2 ms, and a slow tail of 2 ms
        def line(t):
            value = level + tail * np.exp(-np.maximum(t - release, 0) / 2e-3)
            for kick in kicks:
                value = value - np.where(t >= kick, size * np.exp(-np.maximum(t - kick, 0) / 30e-6), 0.0)
            return value
        return line

    constant = {name: (lambda t, v=v: np.full_like(t, v))
                for name, v in (("nbias", 0.3), ("offset", 0.8), ("refr", 0.25))}
    diff = lambda t: 0.9 + 0.05 * np.clip((t - release - 0.5e-3) / 1e-3, 0, 1)
    bench.write(tmp_path / "wake.raw", {"diff": diff, "leak": kicked(0.2, leak_kick, 0.005),
                                        "thr": kicked(0.5, thr_kick, 0.0),
                                        "plate": kicked(0.38, 0.5 * thr_kick, 0.0), **constant})

    code, figures, err = run("wake", tmp_path / "wake.raw", capsys)
    assert code == 0, err
    assert figures["bias_settle_ms"] == pytest.approx(2 * np.log(5), rel=1e-3)
    assert figures["kick_leak_mv"] == pytest.approx(1e3 * leak_kick, rel=1e-3)
    assert figures["kick_thr_mv"] == pytest.approx(1e3 * thr_kick, rel=1e-3)
    assert figures["kick_nbias_mv"] == 0
    assert figures["kick_plate_mv"] == pytest.approx(0.5e3 * thr_kick, rel=1e-3)
    assert figures["bias_kick_mv"] == pytest.approx(10.0, rel=1e-3)


# FUNCTION

def function_run(folder, worst_park):
    bench = Transient(step=1e-3)
    parks = []
    for span, holds, spikes, park, gain in (
            ("fine", [(0.0, 0.02), (5.0, 0.2), (0.0, 0.05)], train(0.03, 100), 0.9002, 0.01),
            ("wide", [(0.0, 0.02), (5.0, 0.1), (0.0, 0.02)], [], 0.9001, 0.004),
            ("fine", [(0.0, 0.05)], [], 0.9 - worst_park, 0.01)):
        start = bench.now
        release = bench.segment(span, holds, spikes)
        parks.append((start, release, park, gain))

    def diff(t):
        force = bench.logic("force", t)
        value = np.full_like(t, 0.9)
        for start, release, park, gain in parks:
            value = np.where((t >= start) & (t < release), park, value)
            value = np.where(t >= release, 0.92 + gain * force, value)
        return value

    bench.write(folder / "function.raw", {"diff": diff})
    operating_point(folder / "function_park.raw", diff=0.9)


def test_function(tmp_path, capsys):
    function_run(tmp_path, 0.0004)
    code, figures, err = run("function", tmp_path / "function.raw", capsys)
    assert code == 0, err
    assert figures["rate_5n_hz"] == pytest.approx(100.0, rel=1e-6)
    volts = taxel.slope(0) / taxel.step(0, 5)
    assert figures["park_error_fine_n"] == pytest.approx(0.0004 / (0.05 * volts), rel=1e-6)
    assert figures["park_error_wide_n"] == pytest.approx(0.0001 / (0.02 * volts), rel=1e-6)
    # mid-rise to mid-fall
    assert figures["spike_width_us"] == pytest.approx(1e6 * (WIDTH + RISE / 2), rel=1e-6)


def test_function_park_error_holds_back_rate(tmp_path, capsys):
    function_run(tmp_path, 0.002)
    code, figures, err = run("function", tmp_path / "function.raw", capsys)
    assert code == 1
    assert "rate_5n_hz" not in figures
    assert figures["park_error_fine_n"] > 0.1
    assert "park_error_fine_n: 0.19" in err
    assert "rate_5n_hz: no figure: the park check failed" in err


def test_function_without_wide_plateau(tmp_path, capsys):
    bench = Transient(step=1e-3)
    bench.segment("fine", [(5.0, 0.2)], spikes=train(0.03, 100))
    bench.write(tmp_path / "function.raw", {"diff": lambda t: 0.9 + 0.01 * bench.logic("force", t)})
    operating_point(tmp_path / "function_park.raw", diff=0.9)
    code, figures, err = run("function", tmp_path / "function.raw", capsys)
    assert code == 1
    assert "park_error_wide_n: no figure: 0 windows at 5 N in wide range" in err
    assert "rate_5n_hz" not in figures


def test_function_fine(tmp_path, capsys):
    # the spike during the ramp would pull the rate to 91 Hz if it counted
    fine_run(tmp_path / "function_fine.raw", [0.0005, 0.02, 0.035, 0.045, 0.055, 0.065, 0.075])
    code, figures, err = run("function_fine", tmp_path / "function_fine.raw", capsys)
    assert code == 0, err
    assert figures == pytest.approx({"rate_5n_hz": 100.0, "since_release_5n_ms": 75.0}, rel=1e-6)


def test_function_fine_without_5n(tmp_path, capsys):
    bench = Transient(step=1e-3)
    bench.segment("fine", [(0.5, 0.2)], spikes=train(0.03, 100))
    bench.write(tmp_path / "function_fine.raw")
    code, figures, err = run("function_fine", tmp_path / "function_fine.raw", capsys)
    assert code == 1 and figures == {}
    assert "rate_5n_hz: no figure: 0 windows at 5 N in fine range" in err


# COMMAND LINE

def test_command_under_signoff(tmp_path):
    fine_run(tmp_path / "fine.raw", [0.02, 0.035, 0.045, 0.055, 0.065, 0.075])
    done = subprocess.run([sys.executable, "-m", "dattap.post", "fine"], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "rate_5n_hz = 100" in done.stdout.splitlines()


def test_missing_raw(tmp_path, capsys):
    code, figures, err = run("fine", tmp_path / "absent.raw", capsys)
    assert code == 1
    assert figures == {}
    assert "slope_hz_per_n: no figure:" in err and "absent.raw: cannot read" in err


def test_garbled_raw(tmp_path, capsys):
    fine_run(tmp_path / "fine.raw", [0.02, 0.035, 0.045, 0.055, 0.065, 0.075])
    data = (tmp_path / "fine.raw").read_bytes()
    (tmp_path / "fine.raw").write_bytes(data[: len(data) // 2])
    code, figures, err = run("fine", tmp_path / "fine.raw", capsys)
    assert code == 1
    assert figures == {}
    assert "binary data truncated" in err


def test_missing_vector(tmp_path, capsys):
    fine_run(tmp_path / "power.raw", [0.02, 0.035, 0.045, 0.055, 0.065, 0.075])
    code, figures, err = run("power", tmp_path / "power.raw", capsys)
    assert code == 1
    assert "total_uw: no figure:" in err and "no vector 'ivdd'" in err
