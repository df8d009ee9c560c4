import numpy as np

from dattap import raw

EDGE = 1e-9  # s, logic edges
WIDTH = 20e-6  # s, spike pulse
RISE = 1e-6  # s, spike edges
PARK = 10e-3  # s, RESET high before each release
RAMP = 1e-3  # s


class Transient:
    """A bench transient built from PWL vectors, written as an ngspice raw file.

    Every segment parks the channel, sets its range under park, releases RESET
    and walks the force through its held levels. Spikes are full-swing pulses
    whose rising edge passes VDD/2 exactly at the given times.
    """

    def __init__(self, vdd=1.8, step=50e-6):
        self.vdd = vdd
        self.step = step
        self.reset = [(0.0, vdd)]
        self.force = [(0.0, 0.0)]
        self.span = [(0.0, 0.0)]
        self.spikes = []
        self.extra_times = []
        self.now = 0.0

    def segment(self, span, holds, spikes=(), pause=0.0, close=True):
        """Park, release and hold each (level, seconds) in turn; spikes are times after release."""
        _edge(self.span, self.now + 2e-3, self.vdd if span == "wide" else 0.0)
        release = self.now + PARK
        _edge(self.reset, release, 0.0)

        moment = release + pause
        for level, hold in holds:
            _ramp(self.force, moment, level)
            moment += RAMP + hold
        if close:
            _edge(self.reset, moment, self.vdd)
            _ramp(self.force, moment + 1e-4, 0.0)
        self.spikes += [release + t for t in spikes]
        self.now = moment
        return release

    def load(self, level, delay=3e-3):
        """Ramp the force to level under the park that the next segment releases."""
        _ramp(self.force, self.now + delay, level)

    def logic(self, name, time):
        """A PWL vector ("reset", "force" or "span") at the given times."""
        return _values(getattr(self, name), time)

    def grid(self, tail=5e-3):
        end = self.now + tail
        corners = [t for points in (self.reset, self.force, self.span) for t, _ in points]
        for t in self.spikes:
            corners += [t - RISE / 2, t + RISE / 2, t + WIDTH, t + WIDTH + RISE]
        time = np.concatenate((np.arange(0.0, end, self.step), corners, self.extra_times, [end]))
        return np.unique(time[(time >= 0) & (time <= end)])

    def vectors(self, time):
        spike = [(0.0, 0.0)]
        for t in sorted(self.spikes):
            spike += [(t - RISE / 2, 0.0), (t + RISE / 2, self.vdd),
                      (t + WIDTH, self.vdd), (t + WIDTH + RISE, 0.0)]
        return {
            "time": time,
            "v(spike)": _values(spike, time),
            "v(reset)": _values(self.reset, time),
            "v(force)": _values(self.force, time),
            "v(range)": _values(self.span, time),
            "v(vdd)": np.full_like(time, self.vdd),
        }

    def write(self, path, extra=None, binary=True):
        """Write the run; extra maps vector names to functions of time."""
        time = self.grid()
        vectors = self.vectors(time)
        for name, function in (extra or {}).items():
            vectors[name] = np.asarray(function(time), dtype=float)
        plot = raw.Plot("synthetic bench", "Transient Analysis", "real",
                        list(vectors), vectors)
        raw.write(path, [plot], binary=binary)
        return time


def operating_point(path, **values):
    names = [f"v({name})" for name in values]
    vectors = {f"v({name})": np.array([value]) for name, value in values.items()}
    raw.write(path, [raw.Plot("synthetic park", "Operating Point", "real", names, vectors)])


def _edge(points, moment, value):
    points += [(moment - EDGE / 2, points[-1][1]), (moment + EDGE / 2, value)]


def _ramp(points, moment, value):
    points += [(moment, points[-1][1]), (moment + RAMP, value)]


def _values(points, time):
    t, v = zip(*points)
    return np.interp(time, t, v)


def train(first, rate, count=6):
    """Spike times with an irregular first interval, then a steady rate."""
    return [first] + [first + (1.5 + k) / rate for k in range(count - 1)]
