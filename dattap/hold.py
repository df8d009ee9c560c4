import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ngspice, taxel


@dataclass
class Level:
    name: str
    force: float  # N
    wide: int  # 0 fine, 1 wide
    hold: float  # s


HELD = (Level("0n", 0.0, 0, 0.1), Level("5n_fine", 5.0, 0, 0.1),
        Level("20n_wide", 20.0, 1, 0.1))  # the holding row's worst
GRIP = Level("3n_2s", 3.0, 0, 2.0)
LEVELS = HELD + (GRIP,)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
MOSFET = re.compile(r"sky130_fd_pr__([np]fet_01v8)$")
PARALLEL = 2  # ngspice runs at once


class HoldError(Exception):
    pass


# PATHS INTO THE GATE

@dataclass
class Probe:
    """One current of one device on the gate net, and the figure it adds to."""

    path: str  # full vector, e.g. @m.xinput.x2.msky130_fd_pr__pfet_01v8[ibs]
    group: str


def subcircuit(netlist, name):
    """Device lines of .subckt name, continuation lines joined."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    raise HoldError(f"the netlist has no complete .subckt {name}")


def probes(netlist, instance="xinput", cell="input_stage", net="gate"):
    """Currents into net from every MOSFET that touches it.

    A drain or source on the net brings its junction, its channel and its
    band-to-band (GIDL) current; a gate on the net brings the oxide currents.
    """
    found = []
    for line in subcircuit(netlist, cell):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        kind = MOSFET.match(words[5].lower())
        if not kind:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        device = f"@m.{instance}.{words[0].lower()}.msky130_fd_pr__{kind.group(1)}"
        for side, terminal in (("d", drain), ("s", source)):
            if terminal == net:
                found.append(Probe(f"{device}[ib{side}]", "switch_junction_fa"))
                found.append(Probe(f"{device}[id]", "switch_channel_fa"))
                found.append(Probe(f"{device}[igi{side}l]", "switch_gidl_fa"))
        if gate == net:
            for part in ("igs", "igd", "igb"):
                found.append(Probe(f"{device}[{part}]", "input_oxide_fa"))
    if not any(p.group == "switch_junction_fa" for p in found):
        raise HoldError(f"no device of {cell} has a drain or source on {net}")
    if not any(p.group == "input_oxide_fa" for p in found):
        raise HoldError(f"no device of {cell} has its gate on {net}")
    return found


# DECKS AND LOGS

def park_node(netlist):
    """Path of the input stage's park node in the whole channel: flattened by
    the extraction, or inside the input stage's own subcircuit in the schematic."""
    if re.search(r"(?<![\w.])xinput_park(?![\w.])", netlist, re.I):
        return "xbench.xdut.xinput_park"
    if re.search(r"^\s*\.subckt\s+input_stage\b", netlist, re.I | re.M):
        return "xbench.xdut.xinput.park"
    raise HoldError("the netlist has neither the extracted net xinput_park nor a .subckt input_stage")


def title(level):
    return f"hold at {level.force:g} N, {'wide' if level.wide else 'fine'}, for {level.hold:g} s"


def channel_deck(root, header, netlist, level, park):
    """The whole channel held at one level."""
    body = Path(root, "benches", "hold_channel.sp").read_text().replace("@park@", park)
    return "\n".join([
        title(level),
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{Path(root, "benches", "taxel.spice")}"',
        f'.include "{Path(root, "benches", "fixture.spice")}"',
        f".param level = {level.force:g} wide = {level.wide} hold = {level.hold:g}",
        body,
        ".end",
        "",
    ])


def deck(root, header, netlist, level, found):
    """The input stage and its neighbours held at one level, with current probes."""
    body = Path(root, "benches", "hold.sp").read_text()
    save = " ".join(p.path for p in found)
    measure = "\n".join(f"meas tran probe{k} find {p.path} at=$&end" for k, p in enumerate(found))
    body = body.replace("@save@", save).replace("@measure@", measure)
    return "\n".join([
        title(level),
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{Path(root, "benches", "taxel.spice")}"',
        f".param level = {level.force:g} wide = {level.wide} hold = {level.hold:g}",
        body,
        ".end",
        "",
    ])


def figures(log, level, found=()):
    """A level's figures from its ngspice log, or HoldError when the run went wrong.
    With current probes, the gate's whole current and each path's are added."""
    wrong = ngspice.trouble(log)
    if wrong:
        raise HoldError(f"ngspice: {wrong}")
    values = {}
    for name, text in FIGURE.findall(log):
        if name in values:
            raise HoldError(f"{name} printed twice")
        values[name] = float(text)
    needed = ["drift_n", "gate_park_mv"]
    if found:
        needed += ["gate_end", "plate_end"] + [f"probe{k}" for k in range(len(found))]
    missing = [name for name in needed if name not in values]
    if missing:
        raise HoldError(f"no {', '.join(missing)} in the log")

    result = {f"drift_{level.name}_n": values["drift_n"],
              f"gate_park_{level.name}_mv": values["gate_park_mv"]}
    if "drift_mean_n" in values:
        result[f"drift_mean_{level.name}_n"] = values["drift_mean_n"]
    if not found or level != GRIP:
        return result
    # the gate's whole current, from the charge that diff lost: C_fb dV = dC dF drive
    drive = values["gate_end"] - values["plate_end"]
    charge = values["drift_n"] * taxel.charge(level.force, level.force + 1, drive)
    result["gate_current_fa"] = 1e15 * charge / level.hold
    for group in dict.fromkeys(p.group for p in found):
        result[group] = 1e15 * sum(abs(values[f"probe{k}"]) for k, p in enumerate(found)
                                   if p.group == group)
    return result


def worst(drifts):
    """Name and value of the largest drift."""
    if not drifts:
        raise HoldError("no drift to compare")
    name = max(drifts, key=lambda key: drifts[key])
    return name, drifts[name]


def simulate(folder, name):
    """Run folder/name.sp in ngspice into name.log and give its exit code."""
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT).returncode


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dattap.hold",
        description="Hold the input stage and its neighbours at 0 N, 5 N in fine and 20 N in wide "
                    "for 100 ms and at 3 N in fine for 2 s, side by side, and print each drift in "
                    "newtons, the gate's offset from park, the worst 100 ms drift and the current "
                    "of every path into the gate during the 2 s hold.")
    parser.add_argument("--channel", action="store_true",
                        help="hold the whole channel instead, spikes and all, without current probes")
    args = parser.parse_args(argv)
    given = ngspice.given("hold")
    if given is None:
        return 1
    folder = Path(given["SIGNOFF_DIR"])
    header, netlist = given["SIGNOFF_HEADER"], given["SIGNOFF_NETLIST"]
    try:
        text = Path(netlist).read_text()
        if args.channel:
            found, park = (), park_node(text)
            jobs = [(level, channel_deck(os.getcwd(), header, netlist, level, park)) for level in LEVELS]
        else:
            found = probes(text)
            jobs = [(level, deck(os.getcwd(), header, netlist, level, found)) for level in LEVELS]
    except (HoldError, OSError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1

    # LEVELS SIDE BY SIDE
    # The grip is the longest run, so it starts first and the short levels
    # share the other slot.
    for level, source in jobs:
        (folder / f"hold_{level.name}.sp").write_text(source)
    order = sorted(LEVELS, key=lambda level: -level.hold)
    with ThreadPoolExecutor(PARALLEL) as pool:
        names = [f"hold_{level.name}" for level in order]
        codes = dict(zip(names, pool.map(lambda name: simulate(folder, name), names)))

    result, status = {}, 0
    for level in LEVELS:
        text = (folder / f"hold_{level.name}.log").read_text(errors="replace")
        try:
            code = codes[f"hold_{level.name}"]
            if code != 0:
                raise HoldError(f"ngspice exited with {code}")
            result.update(figures(text, level, found))
        except HoldError as error:
            print(f"hold: {level.name}: {error}; see {folder / f'hold_{level.name}.log'}", file=sys.stderr)
            status = 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if status == 0:
        held = {f"drift_{level.name}_n": result[f"drift_{level.name}_n"] for level in HELD}
        print(f"drift_n = {worst(held)[1]:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
