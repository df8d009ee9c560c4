import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import ngspice

LEVELS = (("0n", 0.0, 0), ("5n_fine", 5.0, 0), ("20n_wide", 20.0, 1))
DRIFT = re.compile(r"^\s*drift_n\s*=\s*(\S+)\s*$", re.M)


class HoldError(Exception):
    pass


def deck(root, header, netlist, level, wide):
    body = Path(root, "benches", "hold.sp").read_text()
    return "\n".join([
        f"hold at {level:g} N, {'wide' if wide else 'fine'}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{Path(root, "benches", "taxel.spice")}"',
        f'.include "{Path(root, "benches", "fixture.spice")}"',
        f".param level = {level:g} wide = {wide}",
        body,
        ".end",
        "",
    ])


def drift(log):
    """The drift printed in an ngspice log, or HoldError when the run went wrong."""
    wrong = ngspice.trouble(log)
    if wrong:
        raise HoldError(f"ngspice: {wrong}")
    found = DRIFT.findall(log)
    if len(found) != 1:
        raise HoldError(f"{len(found)} drift_n lines, expected exactly one")
    return float(found[0])


def worst(figures):
    """Name and value of the largest drift."""
    if not figures:
        raise HoldError("no drift to compare")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dattap.hold",
        description="Run the hold deck at 0 N, 5 N in fine and 20 N in wide side by side, "
                    "and print each drift and the worst, in newtons.")
    parser.parse_args(argv)
    try:
        given = ngspice.environment()
    except KeyError as missing:
        print(f"hold: {missing} is not set", file=sys.stderr)
        return 1
    folder = Path(given["SIGNOFF_DIR"])
    header, netlist = given["SIGNOFF_HEADER"], given["SIGNOFF_NETLIST"]

    # LEVELS SIDE BY SIDE
    runs = []
    for name, level, wide in LEVELS:
        path = folder / f"hold_{name}.sp"
        path.write_text(deck(os.getcwd(), header, netlist, level, wide))
        log = open(folder / f"hold_{name}.log", "w")
        runs.append((name, subprocess.Popen(["ngspice", "-b", path.name], cwd=folder,
                                            stdout=log, stderr=subprocess.STDOUT), log))

    figures, status = {}, 0
    for name, process, log in runs:
        process.wait()
        log.close()
        text = (folder / f"hold_{name}.log").read_text(errors="replace")
        try:
            if process.returncode != 0:
                raise HoldError(f"ngspice exited with {process.returncode}")
            figures[f"drift_{name}_n"] = drift(text)
        except HoldError as error:
            print(f"hold: {name}: {error}; see {folder / f'hold_{name}.log'}", file=sys.stderr)
            status = 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if status == 0:
        print(f"drift_n = {worst(figures)[1]:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
