import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice, post, raw
from .blocks import BlockError, Runner
from .spikes import TooFewSpikes, largest, least, rate
from .windows import pick
from .zero import ZeroError, header_at

SUPPLIES = (1.62, 1.8, 1.98)  # V
TEMPERATURES = (0.0, 27.0, 70.0)  # C
FORCE = 5.0  # N
PARALLEL = 3  # ngspice runs at once


class SpreadError(Exception):
    pass


def point_name(vdd, temp):
    return f"{vdd:g}v_{temp:g}c".replace(".", "p").replace("-", "m")


def point_rate(path):
    """Rate at 5 N in fine and the time from release to the last spike used."""
    try:
        plot = post.transient(path)
        time, times, found = post.run(plot)
        window = pick(found, FORCE, "fine")
        result = rate(times, window.start, window.end)
    except (raw.RawError, ValueError, LookupError, TooFewSpikes) as error:
        raise SpreadError(f"{Path(path).name}: {error}") from None
    return result.hz, result.until - window.release


def spread(rates):
    """Greatest rate over the least, with both points' names."""
    if len(rates) < 2:
        raise SpreadError(f"{len(rates)} rates, a spread needs two or more")
    bad = [name for name, hz in rates.items() if not (math.isfinite(hz) and hz > 0)]
    if bad:
        raise SpreadError(f"no positive rate at {', '.join(bad)}")
    low, high = least(rates.items()), largest(rates.items())
    return high[1] / low[1], low[0], high[0]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dattap.spread",
        description="Run the fine bench's 5 N window at 1.62, 1.8 and 1.98 V and 0, 27 and 70 C at "
                    "the corner's process and print each rate and the greatest over the least.")
    parser.parse_args(argv)
    given = ngspice.given("spread")
    if given is None:
        return 1
    folder = Path(given["SIGNOFF_DIR"])

    # DECKS
    points = {point_name(vdd, temp): (vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES}
    paths = []
    try:
        corner_header = Path(given["SIGNOFF_HEADER"]).read_text()
        for name, (vdd, temp) in points.items():
            header = folder / f"header_{name}.spice"
            header.write_text(header_at(corner_header, temp=temp, vdd=vdd))
            runner = Runner(os.getcwd(), folder, str(header), given["SIGNOFF_NETLIST"])
            paths.append((name, runner, runner.deck("benches/spread.sp", f"spread_{name}", {})))
    except (ZeroError, OSError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1

    # RUNS
    def simulate(job):
        name, runner, path = job
        try:
            runner.run(path)
            return name, point_rate(folder / f"spread_{name}.raw")
        except (BlockError, SpreadError) as error:
            return name, error

    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(pool.map(simulate, paths))

    status, rates = 0, {}
    for name in points:
        found = results[name]
        if isinstance(found, Exception):
            print(f"spread: {name}: {found}", file=sys.stderr)
            status = 1
            continue
        hz, since = found
        rates[name] = hz
        print(f"rate_{name}_hz = {hz:.6g}")
        print(f"since_release_{name}_ms = {1e3 * since:.6g}")
    if status:
        print("spread: curve_spread: no figure, a point has no rate", file=sys.stderr)
        return status
    try:
        ratio, low, high = spread(rates)
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(f"curve_spread = {ratio:.6g}")
    print(f"spread: least rate at {low}, greatest at {high}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
