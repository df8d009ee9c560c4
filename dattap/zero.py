import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice, raw, taxel
from .coupling import NetlistError, subcircuit

SUPPLY_RISE = 0.01  # V
SPAN = 5.0  # K, each side of the corner's temperature
PARALLEL = 2  # ngspice runs at once
MOSFET = re.compile(r"sky130_fd_pr__([np]fet_01v8)$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]$")
GROUPS = ("taxel", "input_device", "switch", "capacitors")


class ZeroError(Exception):
    pass


# SUPPLY STEP

@dataclass(frozen=True)
class Timing:
    release: float = 5e-3
    supply_step: float = 105e-3  # 100 ms after release
    supply_edge: float = 10e-6
    force_step: float = 135e-3
    ramp: float = 1e-3
    stop: float = 141e-3
    drift: float = 15e-3  # s of diff fitted before each step
    supply_read: float = 10e-3  # s after the supply step
    force_read: float = 5e-3  # s after the ramp ends

    def params(self):
        return (f".param release = {self.release:g} supply_step = {self.supply_step:g} "
                f"supply_edge = {self.supply_edge:g} supply_rise = {SUPPLY_RISE:g}\n"
                f".param force_step = {self.force_step:g} ramp = {self.ramp:g} stop = {self.stop:g}")


def shift(time, signal, step, read, drift):
    """Change of signal from just before step to read, less the straight line
    fitted to it over the drift seconds before step."""
    before = (time >= step - drift) & (time <= step)
    if np.count_nonzero(before) < 3:
        raise ZeroError(f"fewer than three samples in the {1e3 * drift:g} ms before {step:g} s")
    slope, offset = np.polyfit(time[before], signal[before], 1)
    return float(np.interp(read, time, signal) - (slope * read + offset))


def supply_figures(plot, timing=Timing()):
    """Charge moved by the supply step over the charge of 1 N, both read as
    diff less gate, with the drift before each step removed."""
    try:
        time, vdd, gate, diff, plate, force = (
            plot[name] for name in ("time", "vdd", "gate", "diff", "plate", "force"))
    except raw.RawError as error:
        raise ZeroError(str(error)) from None
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ZeroError("the supply run has no time axis that runs forward")
    if time[-1] < timing.stop * (1 - 1e-6):
        raise ZeroError(f"the supply run stops at {time[-1]:.6g} s, before {timing.stop:g} s")

    # the steps as the run made them
    rise = float(np.interp(timing.force_step, time, vdd) - np.interp(timing.supply_step, time, vdd))
    if abs(rise - SUPPLY_RISE) > 0.01 * SUPPLY_RISE:
        raise ZeroError(f"vdd rose {1e3 * rise:.6g} mV at the supply step, {1e3 * SUPPLY_RISE:g} mV expected")
    pushed = float(np.interp(timing.stop, time, force) - np.interp(timing.force_step, time, force))
    if abs(pushed - 1.0) > 1e-3:
        raise ZeroError(f"the force rose {pushed:.6g} N at the force step, 1 N expected")

    charge = diff - gate
    supply_read = timing.supply_step + timing.supply_read
    force_read = timing.force_step + timing.ramp + timing.force_read
    moved = shift(time, charge, timing.supply_step, supply_read, timing.drift)
    newton = shift(time, charge, timing.force_step, force_read, timing.drift)
    if not newton > 0:
        raise ZeroError(f"1 N moved diff less gate by {1e3 * newton:.6g} mV; force must raise it")
    drive = gate - plate
    return {
        "zero_supply_n": abs(moved / newton),
        "zero_supply_signed_n": moved / newton,
        "newton_diff_mv": 1e3 * newton,
        "supply_gate_shift_mv": 1e3 * shift(time, gate, timing.supply_step, supply_read, timing.drift),
        "supply_drive_shift_mv": 1e3 * shift(time, drive, timing.supply_step, supply_read, timing.drift),
    }


# CHARGE ON THE GATE NET

def volts(point, node):
    return 0.0 if node == "0" else point[f"v({node})"]


@dataclass
class Capacitor:
    """A capacitor from the gate to another node; its charge is C V exactly."""

    name: str
    capacitance: str  # vector
    other: str  # node in the bench
    group: str = "capacitors"

    def vectors(self):
        return [self.capacitance] + ([] if self.other == "0" else [f"v({self.other})"])

    def change(self, cold, hot):
        def charge(point):
            return point[self.capacitance] * (point["v(gate)"] - volts(point, self.other))
        return charge(hot) - charge(cold)


@dataclass
class Taxel:
    name: str = "taxel"
    group: str = "taxel"

    def vectors(self):
        return ["v(plate)"]

    def change(self, cold, hot):
        def charge(point):
            return float(taxel.capacitance(0.0)) * (point["v(gate)"] - point["v(plate)"])
        return charge(hot) - charge(cold)


@dataclass
class Terminal:
    """One terminal of a BSIM4 MOSFET on the gate net.

    ngspice reports the intrinsic charges in the NMOS frame, so a pfet's are
    negated, and the drain's and source's swap when vds, also in that frame,
    is negative. The overlap and junction charges are not reported; their
    changes are the mean of the capacitances at both points times the change
    of voltage across them.
    """

    name: str
    device: str  # ngspice path, @m...
    polarity: int  # +1 nfet, -1 pfet
    terminal: str  # d, g or s
    nodes: dict = field(default_factory=dict)  # terminal letter to node in the bench
    group: str = "input_device"

    def vectors(self):
        asked = [f"{self.device}[{name}]" for name in
                 ("qg", "qd", "qs", "vds", "cgso", "cgdo", "cgbo", "capbd", "capbs")]
        return asked + [f"v({node})" for node in self.nodes.values() if node != "0"]

    def intrinsic(self, point):
        if self.terminal == "g":
            reported = "qg"
        else:
            forward = point[f"{self.device}[vds]"] >= 0
            reported = {("d", True): "qd", ("s", True): "qs",
                        ("d", False): "qs", ("s", False): "qd"}[(self.terminal, forward)]
        return self.polarity * point[f"{self.device}[{reported}]"]

    def across(self, point, other):
        """Voltage from the node of other to this terminal."""
        return volts(point, self.nodes[self.terminal]) - volts(point, self.nodes[other])

    def linear(self, cold, hot, capacitance, other):
        mean = 0.5 * (cold[f"{self.device}[{capacitance}]"] + hot[f"{self.device}[{capacitance}]"])
        return mean * (self.across(hot, other) - self.across(cold, other))

    def change(self, cold, hot):
        total = self.intrinsic(hot) - self.intrinsic(cold)
        if self.terminal == "g":
            parts = (("cgso", "s"), ("cgdo", "d"), ("cgbo", "b"))
        elif self.terminal == "d":
            parts = (("cgdo", "g"), ("capbd", "b"))
        else:
            parts = (("cgso", "g"), ("capbs", "b"))
        return total + sum(self.linear(cold, hot, capacitance, other) for capacitance, other in parts)


def instance_nets(deck, instance):
    """Nets of an instance line in a deck, in port order."""
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == instance:
            return [word.lower() for word in words[1:-1]]
    raise ZeroError(f"the deck has no instance {instance}")


def gate_parts(netlist, nets, instance="xinput", cell="input_stage", gate="gate", diff="diff"):
    """Every part that holds charge on the gate net, and the number of
    feedback capacitors (gate to diff), which are left out."""
    try:
        ports, body = subcircuit(netlist, cell)
    except NetlistError as error:
        raise ZeroError(str(error)) from None
    if len(ports) != len(nets):
        raise ZeroError(f"{cell} has {len(ports)} ports, the bench connects {len(nets)}")
    outer = dict(zip(ports, nets))

    def bench(node):
        node = node.lower()
        return outer.get(node, f"{instance}.{node}")

    parts, feedback = [Taxel()], 0
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        name = words[0].lower()
        if name.startswith("c"):
            nodes, model = words[1:3], None
        elif name.startswith("x"):
            nodes, model = words[1:-1], words[-1].lower()
        else:
            nodes, model = words[1:], None
        mapped = [bench(node) for node in nodes]
        if gate not in mapped:
            continue

        if name.startswith("c") or (model and MIM.match(model)):
            if len(mapped) != 2:
                raise ZeroError(f"{name} in {cell} has {len(mapped)} nodes, a capacitor has two")
            other = mapped[1] if mapped[0] == gate else mapped[0]
            if other == gate:
                continue
            if other == diff:
                feedback += 1
                continue
            vector = (f"@c.{instance}.{name}[capacitance]" if name.startswith("c")
                      else f"@c.{instance}.{name}.c1[capacitance]")
            parts.append(Capacitor(f"{instance}.{name}", vector, other))
        elif model and MOSFET.match(model):
            if len(mapped) != 4:
                raise ZeroError(f"{name} in {cell} has {len(mapped)} nodes, a MOSFET has four")
            kind = MOSFET.match(model).group(1)
            device = f"@m.{instance}.{name}.msky130_fd_pr__{kind}"
            terminals = dict(zip("dgsb", mapped))
            if terminals["b"] == gate:
                raise ZeroError(f"{name} in {cell} has its body on the gate net")
            for letter in "gds":
                if terminals[letter] == gate:
                    parts.append(Terminal(f"{instance}.{name}", device, 1 if kind[0] == "n" else -1,
                                          letter, terminals, "input_device" if letter == "g" else "switch"))
        else:
            raise ZeroError(f"{name} in {cell} is on the gate net and is neither a capacitor nor a MOSFET")

    if feedback == 0:
        raise ZeroError(f"no capacitor of {cell} runs from {gate} to {diff}")
    for group, what in (("input_device", "has its gate"), ("switch", "has a drain or source")):
        if not any(part.group == group for part in parts):
            raise ZeroError(f"no MOSFET of {cell} {what} on {gate}")
    return parts, feedback


def last_point(plot, vectors):
    """The last sample of every vector, by name."""
    point = {}
    for name in vectors:
        try:
            values = plot[name]
        except raw.RawError as error:
            raise ZeroError(str(error)) from None
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ZeroError(f"{name} is empty or not finite in {plot.path}")
        point[name] = float(values[-1])
    return point


def reading(parts, before, after):
    """Newtons that the change of charge on the gate net from one parked
    point to another reads as, by group, at the mean drive of the two."""
    drive = 0.5 * ((before["v(gate)"] - before["v(plate)"]) + (after["v(gate)"] - after["v(plate)"]))
    if not drive > 0:
        raise ZeroError(f"the drive gate less plate is {drive:.6g} V; it must be positive")
    per_newton = float(taxel.slope(0.0)) * drive
    moved = {group: 0.0 for group in GROUPS}
    for part in parts:
        moved[part.group] += part.change(before, after)
    return {group: charge / per_newton for group, charge in moved.items()}, per_newton


def temperature_figures(parts, cold, hot):
    """The zero's shift per kelvin between the parked points below and above
    the corner's temperature, in total and by group."""
    newtons, per_newton = reading(parts, cold, hot)
    total = sum(newtons.values()) / (2 * SPAN)
    figures = {"zero_temperature_n_per_k": abs(total), "zero_temperature_signed_n_per_k": total}
    figures.update({f"zero_{group}_n_per_k": newtons[group] / (2 * SPAN) for group in GROUPS})
    figures["drive_cold_v"] = cold["v(gate)"] - cold["v(plate)"]
    figures["drive_hot_v"] = hot["v(gate)"] - hot["v(plate)"]
    figures["newton_charge_fc"] = 1e15 * per_newton
    return figures


# DECKS

def header_at(text, temp=None, vdd=None):
    """The corner's header with its temperature or supply set anew."""
    for key, pattern, value in (("temp", r"^\.temp[ \t]+\S+[ \t]*$", temp),
                                ("vdd", r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", vdd)):
        if value is None:
            continue
        found = re.findall(pattern, text, re.M | re.I)
        if len(found) != 1:
            raise ZeroError(f"the header sets {key} {len(found)} times, expected once")
        line = f".temp {value:g}" if key == "temp" else f".param vdd={value:g}"
        text = re.sub(pattern, line, text, flags=re.M | re.I)
    return text


def deck(root, source, title, header, netlist, lines=(), subs=None):
    body = Path(root, "benches", source).read_text()
    for key, value in (subs or {}).items():
        body = body.replace(f"@{key}@", value)
    left = re.findall(r"@\w+@", body)
    if left:
        raise ZeroError(f"{source}: {', '.join(sorted(set(left)))} not filled in")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"',
                      f'.include "{Path(root, "benches", "taxel.spice")}"', *lines, body, ".end", ""])


def simulate(folder, name):
    """Run folder/name.sp in ngspice into name.log, or raise ZeroError."""
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdout=out, stderr=subprocess.STDOUT).returncode
    wrong = ngspice.trouble(log.read_text(errors="replace"))
    if code != 0 or wrong:
        raise ZeroError(f"{name}: ngspice: {wrong or f'exit {code}'}; see {log}")


# COMMAND LINE

def run(root, folder, header, netlist, temperature, supply):
    charge_deck = Path(root, "benches", "zero_charge.sp").read_text()
    parts, _ = gate_parts(Path(netlist).read_text(), instance_nets(charge_deck, "xinput"))
    vectors = list(dict.fromkeys(["v(gate)", "v(plate)"] + [v for part in parts for v in part.vectors()]))
    saved = " ".join(vectors)

    # The same charge sum over the supply step checks it against the transient
    corner_header = Path(header).read_text()
    points = {"cold": (temperature - SPAN, supply), "hot": (temperature + SPAN, supply),
              "low": (temperature, supply), "high": (temperature, supply + SUPPLY_RISE)}
    for name, (temp, vdd) in points.items():
        path = folder / f"header_{name}.spice"
        path.write_text(header_at(corner_header, temp=temp, vdd=vdd))
        (folder / f"zero_{name}.sp").write_text(
            deck(root, "zero_charge.sp", f"zero: parked at {temp:g} C and {vdd:g} V", path, netlist,
                 subs={"save": saved, "out": f"zero_{name}.raw"}))
    (folder / "zero_supply.sp").write_text(
        deck(root, "zero_supply.sp", "zero: 10 mV supply step at 0 N in fine", header, netlist,
             lines=[Timing().params()]))

    # supply run first, as the longest
    names = ["zero_supply"] + [f"zero_{name}" for name in points]
    with ThreadPoolExecutor(PARALLEL) as pool:
        done = [pool.submit(simulate, folder, name) for name in names]
    for job in done:
        job.result()

    figures = supply_figures(read(folder / "zero_supply.raw"))
    point = {name: last_point(read(folder / f"zero_{name}.raw"), vectors) for name in points}
    figures.update(temperature_figures(parts, point["cold"], point["hot"]))
    figures["supply_from_charge_signed_n"] = sum(reading(parts, point["low"], point["high"])[0].values())
    return figures


def read(path):
    try:
        return raw.read_one(path)
    except raw.RawError as error:
        raise ZeroError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dattap.zero",
        description="Print the zero's shift after a 10 mV supply step at 0 N in fine, in newtons, "
                    "and per kelvin at the corner's temperature from the charge on the gate net "
                    "of the parked channel 5 K below and above it, with its parts.")
    parser.parse_args(argv)
    given = ngspice.given("zero", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    if given is None:
        return 1
    try:
        temperature, supply = float(given["SIGNOFF_TEMP"]), float(given["SIGNOFF_VDD"])
    except ValueError:
        print("zero: SIGNOFF_TEMP or SIGNOFF_VDD is not a number", file=sys.stderr)
        return 1
    try:
        figures = run(os.getcwd(), Path(given["SIGNOFF_DIR"]), given["SIGNOFF_HEADER"],
                      given["SIGNOFF_NETLIST"], temperature, supply)
    except (ZeroError, OSError) as error:
        print(f"zero: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
