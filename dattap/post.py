import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import raw, taxel
from .spikes import TooFewSpikes, largest, least, pulses, rate, spike_times, within
from .windows import TOLERANCE, pick, segments, windows

WIDE_LEVELS = [float(f) for f in range(0, 22, 2)]
SETTLED_FROM = 10.0  # N, wide levels whose windows are held settled
BIASES = ("nbias", "offset", "leak", "thr", "refr", "plate")
PARK_LIMIT = 0.1  # N
STROBE = 100e-6  # s, bias read this long before a spike
QUIET = 0.1  # s, unloaded window after a loaded park
LOADS = {"fine": 5.0, "wide": 20.0}  # N, force held through each loaded park


class Report:
    def __init__(self, bench):
        self.bench = bench
        self.figures = {}
        self.missing = {}
        self.notes = []

    def add(self, name, value):
        if np.isfinite(value):
            self.figures[name] = value
        else:
            self.missing[name] = f"came out as {value}"

    def miss(self, name, reason):
        self.missing[name] = reason

    def lines(self, expected, stop=None):
        """Figure lines for stdout and reason lines for stderr."""
        for name in expected:
            if name not in self.figures and name not in self.missing:
                self.missing[name] = stop or "not made"
        if stop and stop not in self.missing.values():
            self.notes.append(f"stopped: {stop}")
        shown = [f"{name} = {text(value)}" for name, value in self.figures.items()]
        reasons = [f"{self.bench}: {name}: no figure: {reason}"
                   for name, reason in self.missing.items()]
        return shown, reasons + [f"{self.bench}: {note}" for note in self.notes]


def tag(level):
    return f"{level:g}".replace(".", "p")


def text(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.9g}"


# LOADING

def transient(path):
    plots = [p for p in raw.read(path) if p.has("time")]
    if len(plots) != 1:
        raise raw.RawError(f"{path}: {len(plots)} transient plots, expected exactly one")
    plot = plots[0]
    if plot.complex:
        raise raw.RawError(f"{path}: transient plot '{plot.plotname}' holds complex data")
    return plot


def run(plot):
    time = plot["time"]
    found = windows(time, plot["reset"], plot["force"], plot["range"], plot["vdd"])
    return time, spike_times(time, plot["spike"], plot["vdd"]), found


def at(time, vector, moment):
    return float(np.interp(moment, time, vector))


def mean(time, vector, start, end):
    """Time average of vector over [start, end], linear between samples."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([at(time, vector, start)], vector[inside], [at(time, vector, end)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - start))


def settled(time, error, limit, since):
    """Time after which |error| stays within limit, looking from since on."""
    later = np.flatnonzero(time >= since)
    away = later[np.abs(error[later]) > limit]
    if away.size == 0:
        return since
    i = int(away[-1])
    if i == len(time) - 1:
        return float(time[-1])
    edge = np.copysign(limit, error[i])
    share = (error[i] - edge) / (error[i] - error[i + 1])
    return float(time[i] + share * (time[i + 1] - time[i]))


def strobed(time, vector, release, times):
    """Error of a bias from its final value, seen between spikes.

    Each spike kicks the bias lines through the gate-drain overlaps of the
    neuron, and the kick decays within a fraction of an interval. The rise of
    the membrane into a spike pulls on them for some tens of microseconds
    before SPIKE crosses. The trace is taken whole up to the first spike after
    release and then once per interval, just before each later spike, so a
    kick is never read as a bias that has not settled.
    """
    later = times[times > release]
    if later.size == 0:
        return time, vector - vector[-1]
    quiet = time < later[0] - STROBE
    moments = np.concatenate((time[quiet], later[1:] - STROBE))
    values = np.interp(moments, time, vector)
    return moments, values - values[-1]


def level_rate(report, times, window, level, low_end):
    """Rate and time since release of one window, or None with the reason given."""
    name = tag(level)
    try:
        result = rate(times, window.start, window.end, low_end)
    except TooFewSpikes as error:
        for figure in (f"rate_{name}n_hz", f"since_release_{name}n_ms"):
            report.miss(figure, f"{level:g} N window: {error}")
        return None
    report.add(f"rate_{name}n_hz", result.hz)
    report.add(f"since_release_{name}n_ms", 1e3 * (result.until - window.release))
    return result.hz


def part_rate(times, start, end):
    """Inverse mean interval of the spikes within [start, end]; at least two needed."""
    inside = within(times, start, end)
    if len(inside) < 2:
        raise TooFewSpikes(f"{len(inside)} spikes from {start:.6g} s to {end:.6g} s, 2 needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def late_rate(times, window):
    """Rate over the window's last two fifths."""
    return part_rate(times, window.start + 0.6 * (window.end - window.start), window.end)


def settle_error(times, window):
    """Rate over the window's last two fifths against the two fifths before, in per cent."""
    fifth = (window.end - window.start) / 5
    early = part_rate(times, window.start + fifth, window.start + 3 * fifth)
    late = late_rate(times, window)
    return 100 * abs(late - early) / late


def level_windows(report, found, levels, span):
    picked = {}
    for level in levels:
        try:
            picked[level] = pick(found, level, span)
        except LookupError as error:
            for figure in (f"rate_{tag(level)}n_hz", f"since_release_{tag(level)}n_ms"):
                report.miss(figure, str(error))
    return picked


def shared_release(picked):
    seen = {}
    for level, window in picked.items():
        if window.release in seen:
            return (f"{seen[window.release]:g} N and {level:g} N share the release "
                    f"at {window.release:.9g} s")
        seen[window.release] = level
    return None


# BENCHES

def fine(report, path, park=None):
    time, times, found = run(transient(path))
    picked = level_windows(report, found, (0.5, 5.0), "fine")
    rates = {level: level_rate(report, times, window, level, level == 0.5)
             for level, window in picked.items()}

    shared = shared_release(picked)
    if shared:
        report.miss("slope_hz_per_n", shared)
    elif None in rates.values() or len(rates) < 2:
        report.miss("slope_hz_per_n", "a rate at 0.5 N or 5 N is missing")
    else:
        report.add("slope_hz_per_n", (rates[5.0] - rates[0.5]) / 4.5)


def wide(report, path, park=None):
    plot = transient(path)
    time, times, found = run(plot)
    picked = level_windows(report, found, WIDE_LEVELS, "wide")
    rates = {level: level_rate(report, times, window, level, level == 0)
             for level, window in picked.items()}
    if WIDE_LEVELS[-1] in picked:
        interval_power(report, "power_20n_uw", plot, times, picked[WIDE_LEVELS[-1]])
    else:
        report.miss("power_20n_uw", "no 20 N window")

    # settling of each window with spikes
    held = {}
    for level, window in picked.items():
        if level == 0:
            continue
        name = f"settle_{tag(level)}n_pct"
        try:
            error = settle_error(times, window)
        except TooFewSpikes as reason:
            report.miss(name, f"{level:g} N window: {reason}")
            continue
        report.add(name, error)
        if level >= SETTLED_FROM:
            held[level] = error
    needed = [level for level in WIDE_LEVELS if level >= SETTLED_FROM]
    if len(held) == len(needed):
        report.add("settle_error_pct", largest(held.items())[1])
    else:
        report.miss("settle_error_pct", "a window at 10 N or above has no settling figure")

    # The steps from 10 N up once more, from the windows' last two fifths
    # alone: the whole windows hold vin's settling after each release.
    try:
        late = {level: late_rate(times, picked[level]) for level in needed}
    except (KeyError, TooFewSpikes) as reason:
        for name in ("settled_step_min_hz", "settled_step_min_at_n", "top_step_pct"):
            report.miss(name, f"a window at 10 N or above has no late rate: {reason}")
    else:
        low, step = least([(level, late[level + 2] - late[level]) for level in needed[:-1]])
        report.add("settled_step_min_hz", step)
        report.add("settled_step_min_at_n", low)

        # Near the refractory limit the top step is a small part of the rate
        top = needed[-1]
        report.add("top_step_pct", 100 * (late[top] - late[top - 2]) / late[top - 2])

    shared = shared_release(picked)
    lacking = [f"{level:g} N" for level in WIDE_LEVELS if rates.get(level) is None]
    if shared or lacking:
        reason = shared or f"rates missing at {', '.join(lacking)}"
        report.miss("step_min_hz", reason)
        report.miss("step_min_at_n", reason)
        return
    steps = [(low, rates[low + 2] - rates[low]) for low in WIDE_LEVELS[:-1]]
    low, step = least(steps)
    report.add("step_min_hz", step)
    report.add("step_min_at_n", low)


def count_spikes(report, path, duration):
    time, times, found = run(transient(path))
    for span in ("fine", "wide"):
        name = f"{span}_spikes"
        try:
            window = pick(found, 0.0, span)
        except LookupError as error:
            report.miss(name, str(error))
            continue
        if window.end - window.release < duration:
            report.miss(name, f"0 N segment holds {window.end - window.release:.6g} s "
                              f"after release, {duration:g} s needed")
            continue
        report.add(name, len(within(times, window.release, window.release + duration)))


def idle(report, path, park=None):
    count_spikes(report, path, 1.0)


def quiet(report, path, park=None):
    count_spikes(report, path, 2.0)


def onset(report, path, park=None):
    """Force at the first spike after the one release, read on the press."""
    plot = transient(path)
    time = plot["time"]
    found = segments(time, plot["reset"], plot["vdd"])
    if len(found) != 1:
        report.miss("onset_force_n", f"{len(found)} releases, the press needs exactly one")
        return
    release = found[0].release
    if at(time, plot["range"], release) > at(time, plot["vdd"], release) / 2:
        report.miss("onset_force_n", "the press is in the wide range, not in fine")
        return
    times = spike_times(time, plot["spike"], plot["vdd"])
    later = times[times > release]
    # A spike at 0 N before the press is an idle spike, not the onset
    pressed = time[(time > release) & (plot["force"] > 0)]
    early = later[later <= pressed[0]] if pressed.size else later
    if early.size:
        report.miss("onset_force_n", f"{early.size} spikes at 0 N after the release, before the press")
        return
    if later.size == 0:
        report.miss("onset_force_n", f"no spike by {time[-1]:.6g} s, "
                                     f"{at(time, plot['force'], time[-1]):.4g} N")
        return
    report.add("onset_force_n", at(time, plot["force"], later[0]))
    report.add("onset_since_release_ms", 1e3 * (later[0] - release))


def interval_power(report, name, plot, times, window):
    """Mean supply power over the whole interspike intervals of a window."""
    inside = within(times, window.start, window.end)
    if len(inside) < 5:
        report.miss(name, f"{len(inside)} spikes in the {window.level:g} N window, 5 needed")
        return
    # ngspice writes a current-typed vector as i(name)
    try:
        supply = plot["i(ivdd)"] if plot.has("i(ivdd)") else plot["ivdd"]
    except raw.RawError as error:
        report.miss(name, str(error))
        return
    watts = mean(plot["time"], plot["vdd"] * supply, inside[1], inside[-1])
    if watts <= 0:
        report.miss(name, f"mean supply power is {watts:.6g} W, ivdd must be positive")
        return
    report.add(name, 1e6 * watts)


def power(report, path, park=None):
    plot = transient(path)
    time, times, found = run(plot)
    window = pick(found, 5.0, "fine")
    level_rate(report, times, window, 5.0, False)
    interval_power(report, "total_uw", plot, times, window)


def wake(report, path, park=None):
    plot = transient(path)
    time = plot["time"]
    runs = segments(time, plot["reset"], plot["vdd"])
    if len(runs) != 1:
        raise ValueError(f"{len(runs)} releases, the wake bench has one")
    release = runs[0].release
    times = spike_times(time, plot["spike"], plot["vdd"])

    found = windows(time, plot["reset"], plot["force"], plot["range"], plot["vdd"])
    window = pick(found, 5.0)

    # interspike intervals at 5 N
    # At the fast corner spikes already come while the force ramps, and those
    # intervals belong to no force level, so counting starts at the plateau.
    after = times[times > release]
    pressed = times[times > window.start]
    steady_spikes = within(after, release + 0.150, release + 0.250)
    if len(pressed) < 3:
        reason = f"{len(pressed)} spikes at 5 N, 3 needed"
        report.miss("isi2_error_pct", reason)
        report.miss("isi2_end_ms", reason)
    else:
        isi2 = pressed[2] - pressed[1]
        if len(steady_spikes) < 4:
            report.miss("isi2_error_pct", f"{len(steady_spikes)} spikes from 150 to 250 ms, 4 needed")
        else:
            steady = np.diff(steady_spikes).mean()
            report.add("isi2_error_pct", 100 * abs(isi2 - steady) / steady)
        report.add("isi2_end_ms", 1e3 * (pressed[2] - release))

    # biases
    bias_settle = max(settled(*strobed(time, plot[name], release, after), 1e-3, release) - release
                      for name in BIASES)
    report.add("bias_settle_ms", 1e3 * bias_settle)

    # bias kicks
    # Peak to peak over the steady window, spikes included, line by line.
    kicks = {}
    for name in BIASES:
        inside = (time >= release + 0.150) & (time <= release + 0.250)
        if inside.sum() < 2:
            report.miss(f"kick_{name}_mv", "no samples from 150 to 250 ms after release")
            continue
        kicks[name] = 1e3 * float(np.ptp(plot[name][inside]))
        report.add(f"kick_{name}_mv", kicks[name])
    if len(kicks) == len(BIASES):
        report.add("bias_kick_mv", max(kicks.values()))
    else:
        report.miss("bias_kick_mv", "a bias line has no samples in the steady window")

    # input node
    diff = plot["diff"]
    if time[-1] < release + 0.250:
        raise ValueError(f"run ends {1e3 * (time[-1] - release):.6g} ms after release, 250 ms needed")
    grid = np.linspace(release + 0.150, release + 0.250, 2001)
    slope, offset = np.polyfit(grid - release, np.interp(grid, time, diff), 1)
    line = slope * (time - release) + offset
    swing = slope * 0.150 + offset - at(time, diff, window.ramp_start)
    scale = float(taxel.volts_per_newton(swing, 0.0, 5.0, 5.0))
    report.add("volts_per_newton", scale)
    if scale <= 0:
        reason = f"diff moved {swing:.6g} V from 0 to 5 N, it must rise with force"
        report.miss("node_settle_ms", reason)
        report.miss("settle_ms", reason)
        return
    node_settle = settled(time, diff - line, 0.1 * scale, release) - release
    report.add("node_settle_ms", 1e3 * node_settle)
    report.add("settle_ms", 1e3 * max(bias_settle, node_settle))


def function(report, path, park):
    plot = transient(path)
    time, times, found = run(plot)
    diff = plot["diff"]
    vdd = plot["vdd"]

    # park reference
    parked = raw.read_one(park)
    reference = parked["diff"]
    if len(reference) != 1:
        raise raw.RawError(f"{park}: {len(reference)} points, a DC operating point has one")
    reference = float(np.real(reference[0]))

    # park error of every release
    fit = True
    runs = segments(time, plot["reset"], vdd)
    for span in ("fine", "wide"):
        name = f"park_error_{span}_n"
        try:
            window = pick(found, 5.0, span)
        except LookupError as error:
            report.miss(name, str(error))
            fit = False
            continue
        swing = at(time, diff, window.held_end) - at(time, diff, window.ramp_start)
        scale = float(taxel.volts_per_newton(swing, 0.0, 5.0, 0.0))
        if scale <= 0:
            report.miss(name, f"diff moved {swing:.6g} V from 0 to 5 N, it must rise with force")
            fit = False
            continue
        errors = [(segment.release, abs(at(time, diff, segment.parked) - reference) / scale)
                  for segment in runs if range_at(time, plot["range"], vdd, segment.parked) == span]
        if not errors:
            report.miss(name, f"no release in {span} range")
            fit = False
            continue
        release, worst = largest(errors)
        report.add(name, worst)
        if worst > PARK_LIMIT:
            report.notes.append(f"{name}: {worst:.6g} N at the release at {release:.9g} s "
                                f"exceeds {PARK_LIMIT:g} N")
            fit = False

    try:
        window = pick(found, 5.0, "fine")
        result = rate(times, window.start, window.end)
    except (LookupError, TooFewSpikes) as error:
        report.miss("rate_5n_hz", str(error))
        return
    if not fit:
        report.miss("rate_5n_hz", "the park check failed or could not be made")
        return
    report.add("rate_5n_hz", result.hz)

    # pulse width at 5 N
    starts, widths = pulses(time, plot["spike"], vdd)
    inside = (starts >= window.start) & (starts <= window.end)
    report.add("spike_width_us", 1e6 * float(np.median(widths[inside])))


def park_loaded(report, path, park=None):
    plot = transient(path)
    time, times, found = run(plot)
    supply = plot["i(ivdd)"] if plot.has("i(ivdd)") else plot["ivdd"]
    watts = plot["vdd"] * supply
    diff = plot["diff"]

    # unloaded windows
    powers = {}
    for span, load in LOADS.items():
        names = [f"{span}_power_uw", f"{span}_spikes", f"{span}_shift_mv"]
        try:
            window = pick(found, 0.0, span)
        except LookupError as error:
            for name in names:
                report.miss(name, str(error))
            continue
        held = at(time, plot["force"], window.parked)
        if abs(held - load) > TOLERANCE:
            for name in names:
                report.miss(name, f"the {span} park held {held:.6g} N, {load:g} N expected")
            continue
        if window.end - window.start < QUIET:
            for name in names:
                report.miss(name, f"0 N segment in {span} range holds {window.end - window.start:.6g} s "
                                  f"once unloaded, {QUIET:g} s needed")
            continue
        end = window.start + QUIET
        power = mean(time, watts, window.start, end)
        if power <= 0:
            report.miss(names[0], f"mean supply power is {power:.6g} W, ivdd must be positive")
        else:
            powers[span] = 1e6 * power
            report.add(names[0], powers[span])
        report.add(names[1], len(within(times, window.start, end)))
        report.add(names[2], 1e3 * (at(time, diff, end) - at(time, diff, window.parked)))

    lacking = [span for span in LOADS if span not in powers]
    if lacking:
        report.miss("unloaded_power_uw", f"no {' or '.join(lacking)} power")
    else:
        report.add("unloaded_power_uw", largest(powers.items())[1])

    # recovery at 5 N
    try:
        window = pick(found, 5.0, "fine")
    except LookupError as error:
        report.miss("recovered_rate_5n_hz", str(error))
        return
    held = at(time, plot["force"], window.parked)
    if abs(held) > TOLERANCE:
        report.miss("recovered_rate_5n_hz", f"the refresh park held {held:.6g} N, 0 N expected")
        return
    try:
        report.add("recovered_rate_5n_hz", rate(times, window.start, window.end).hz)
    except TooFewSpikes as error:
        report.miss("recovered_rate_5n_hz", f"5 N window: {error}")


def function_fine(report, path, park=None):
    time, times, found = run(transient(path))
    try:
        window = pick(found, 5.0, "fine")
    except LookupError as error:
        for figure in level_figures((5.0,)):
            report.miss(figure, str(error))
        return
    level_rate(report, times, window, 5.0, False)


def range_at(time, span, vdd, moment):
    return "wide" if at(time, span, moment) > at(time, vdd, moment) / 2 else "fine"


def level_figures(levels):
    return [f"{kind}_{tag(level)}n_{unit}" for level in levels
            for kind, unit in (("rate", "hz"), ("since_release", "ms"))]


BENCHES = {
    "fine": (fine, level_figures((0.5, 5.0)) + ["slope_hz_per_n"]),
    "wide": (wide, level_figures(WIDE_LEVELS) + ["step_min_hz", "step_min_at_n", "power_20n_uw"]
             + [f"settle_{tag(level)}n_pct" for level in WIDE_LEVELS if level > 0] + ["settle_error_pct"]
             + ["settled_step_min_hz", "settled_step_min_at_n", "top_step_pct"]),
    "idle": (idle, ["fine_spikes", "wide_spikes"]),
    "quiet": (quiet, ["fine_spikes", "wide_spikes"]),
    "onset": (onset, ["onset_force_n", "onset_since_release_ms"]),
    "power": (power, level_figures((5.0,)) + ["total_uw"]),
    "park_loaded": (park_loaded, ["fine_power_uw", "wide_power_uw", "unloaded_power_uw",
                                  "fine_spikes", "wide_spikes", "fine_shift_mv", "wide_shift_mv",
                                  "recovered_rate_5n_hz"]),
    "wake": (wake, ["settle_ms", "isi2_error_pct", "isi2_end_ms",
                    "bias_settle_ms", "node_settle_ms", "volts_per_newton",
                    "bias_kick_mv"] + [f"kick_{name}_mv" for name in BIASES]),
    "function": (function, ["rate_5n_hz", "park_error_fine_n", "park_error_wide_n",
                            "spike_width_us"]),
    "function_fine": (function_fine, level_figures((5.0,))),
}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dattap.post",
        description="Print a bench's figures as 'name = number' from its ngspice raw file.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--raw", help="raw file (default: $SIGNOFF_DIR/BENCH.raw)")
    parser.add_argument("--park", help="park operating point for function "
                                       "(default: function_park.raw beside the raw file)")
    args = parser.parse_args(argv)

    path = args.raw
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print(f"{args.bench}: SIGNOFF_DIR is not set and no --raw was given", file=sys.stderr)
            return 1
        path = str(Path(folder) / f"{args.bench}.raw")
    park = args.park or str(Path(path).parent / "function_park.raw")

    bench, expected = BENCHES[args.bench]
    report = Report(args.bench)
    stop = None
    try:
        bench(report, path, park)
    except (raw.RawError, ValueError, LookupError) as error:
        stop = str(error)

    shown, reasons = report.lines(expected, stop)
    for line in shown:
        print(line)
    for line in reasons:
        print(line, file=sys.stderr)
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
