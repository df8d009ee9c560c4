import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import hold, model, ngspice, raw, taxel
from .spikes import rate, spike_times
from .windows import pick, windows

PLACEHOLDER = re.compile(r"@(\w+)@")
PROBE = re.compile(r"^XMsgate\s+\S+\s+\S+\s+\S+\s+\S+\s+(.*)$", re.M)
DEVICE = re.compile(r"^(XM\w+)\s.*?\bw=([\d.]+)\s+l=([\d.]+)", re.M)
MIM = re.compile(r"^XCa1\s.*?\bw=([\d.]+)\s+l=([\d.]+)", re.M)
KIT_MISMATCH = {
    "avt_nfet_vum": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "avt_pfet_vum": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "mim_per_um": "sw_mm_cmim",
}
STEPS = 10
PARK = 5e-3  # s
RAMP = 0.2e-3  # s, each force step
DWELL = 0.3e-3  # s
EXC_V = 0.5  # V, exc in the level stage's sweep; the neuron holds it at 0.5 to 1.3 V
NEAR_LEAK = (1.5, 2.0, 2.5, 3.0, 4.0)  # times I_exc at 0 N in fine, to bracket the leak
FINE_CHECK = (1.0, 2.0, 3.0, 4.0, 5.0)
WIDE_CHECK = (2.0, 4.0, 8.0, 14.0, 20.0)
PARALLEL = 2
# Above this the DC sweep's I_1 is below a picoampere and vin has almost no
# pull. The level stage's floor holds I_exc under 0.1 uA at ff_hot.
CEILING = 1e-6  # A
# The wide bench's window at 20 N, whose last two fifths are settled within 1 %
TOP_WINDOW = 40e-3  # s
LEAK_STEPS = 13  # points of the leak's scan between its bounds
LONGEST = 0.8  # s, a neuron run


class BlockError(Exception):
    """A block simulation that failed or read wrong."""


# DECKS

class Runner:
    def __init__(self, root, folder, header, netlist):
        self.root, self.folder = Path(root), Path(folder)
        self.header, self.netlist = header, netlist

    def deck(self, source, name, params, subs=None):
        text = Path(self.root, source).read_text()
        title, _, body = text.partition("\n")
        lines = [line for line in body.splitlines()
                 if not line.strip().lower().startswith(".include $root/cells/")
                 and line.strip().lower() != ".end"]
        body = "\n".join(lines).replace("$ROOT", str(self.root))
        subs = dict(subs or {}, out=name)
        body = PLACEHOLDER.sub(lambda m: str(subs[m.group(1)]), body)
        text = "\n".join([f"{title} ({name})", f'.include "{self.header}"',
                          f'.include "{self.netlist}"']
                         + [f".param {k} = {v:.12g}" for k, v in params.items()]
                         + [body, ".end", ""])
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, path):
        log = path.with_suffix(".log")
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                  stdout=out, stderr=subprocess.STDOUT)
        wrong = ngspice.trouble(log.read_text(errors="replace"))
        if done.returncode != 0 or wrong:
            raise BlockError(f"{path.name}: ngspice: {wrong or f'exit {done.returncode}'}; see {log}")
        return log

    def many(self, jobs):
        """Run (source, name, params, subs) decks side by side."""
        paths = [self.deck(*job) for job in jobs]
        with ThreadPoolExecutor(PARALLEL) as pool:
            list(pool.map(self.run, paths))


def one(path, plotname=None):
    try:
        return raw.read_one(path, plotname)
    except raw.RawError as error:
        raise BlockError(str(error)) from None


# MIRROR BANK

def bias(runner, vdd):
    figures = {}
    for span in ("fine", "wide"):
        runner.run(runner.deck("benches/model/bias.sp", f"bias_{span}", {"wide": span == "wide"}))
        plot = one(runner.folder / f"bias_{span}.raw")
        values = {name: plot[name] for name in ("iref", "nbias", "offset", "leak", "thr", "refr")}
        if any(len(v) != 2 for v in values.values()):
            raise BlockError("bias: expected two points of the reference sweep")
        figures[span] = {name: float(v[0]) for name, v in values.items()}
        figures[span]["nut_nfet_v"] = float(values["nbias"][1] - values["nbias"][0]) / math.log(1.01)
    return figures


# INPUT STAGE

def staircase(top):
    levels = np.linspace(0.0, top, STEPS + 1)
    points = [(0.0, 0.0), (PARK + 0.1e-3, 0.0)]
    reads = [PARK + 0.1e-3 + DWELL]
    t = PARK + 0.1e-3 + DWELL
    points.append((t, 0.0))
    for level in levels[1:]:
        t += RAMP
        points.append((t, level))
        t += DWELL
        points.append((t, level))
        reads.append(t)
    return levels, np.array(reads), " ".join(f"{a:.9g} {b:.9g}" for a, b in points), t


def probe_line(root):
    text = Path(root, "cells", "input_stage.spice").read_text()
    found = PROBE.search(text)
    if not found:
        raise BlockError("cells/input_stage.spice: no XMsgate line to copy for the T-switch probe")
    return f"XMprobe probe_gate vdd probe_park probe_park {found.group(1)}"


def input_stage(runner, vdd, biases):
    jobs, shapes = [], {}
    for span, top in (("fine", 5.0), ("wide", 20.0)):
        levels, reads, steps, stop = staircase(top)
        shapes[span] = (levels, reads)
        params = {"wide": span == "wide", "nbias": biases[span]["nbias"],
                  "offset": biases[span]["offset"], "park": PARK, "park_v": vdd / 2}
        jobs.append(("benches/model/input.sp", f"input_{span}", params,
                     {"steps": steps, "stop": f"{stop + 0.1e-3:.9g}", "probe": probe_line(runner.root)}))
    return jobs, shapes


def read_input(path, reads):
    """Drive across the taxel at the end of the park, diff at each read, and
    the off T-switch's conductance."""
    plot = one(path)
    time = plot["time"]
    parked = PARK - 0.1e-3
    drive = float(np.interp(parked, time, plot["gate"]) - np.interp(parked, time, plot["plate"]))
    diff = np.interp(reads, time, plot["diff"])
    switch = abs(float(plot["i(vprobe_gate)"][-1])) / 10e-3
    if drive <= 0:
        raise BlockError(f"{Path(path).name}: the gate parks {-drive:.4g} V below PLATE")
    return drive, diff, switch


# PLATE DRIVER
# The plate driver beside the parked input stage, in .dc sweeps of the supply
# at each temperature, gives the zero's charges and the currents at rest.

def temperatures(temp):
    return sorted({*model.GRID_TEMP, temp - model.WARMING, temp, temp + model.WARMING})


def wanted(vdd, temp):
    """(supply, temperature) of every point the model reads."""
    points = {(v, t) for v in model.GRID_VDD for t in model.GRID_TEMP}
    points |= {(vdd, temp), (vdd + model.SUPPLY_STEP, temp)}
    points |= {(vdd, temp - model.WARMING), (vdd, temp + model.WARMING)}
    return sorted(points, key=lambda point: (point[1], point[0]))


def _lines(netlist, cell):
    try:
        return hold.subcircuit(netlist, cell)
    except hold.HoldError as error:
        raise BlockError(str(error)) from None


def inner_node(netlist, cell, instance, net):
    """Path of a net inside one instance of a cell, which must name it."""
    if not any(net in line.lower().split()[1:5] for line in _lines(netlist, cell)):
        raise BlockError(f"the netlist's {cell} has no net named {net}")
    return f"{instance}.{net}"


def gate_charges(netlist):
    """Charge vectors of the input stage's transistors whose gate is on the gate net."""
    found = []
    for line in _lines(netlist, "input_stage"):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[2].lower() != "gate":
            continue
        kind = hold.MOSFET.match(words[5].lower())
        if not kind:
            continue
        # read_plate turns a pfet's qg into the charge on its gate, and no other kind
        if kind.group(1) != "pfet_01v8":
            raise BlockError(f"input_stage: {words[0]} on the gate net is not a pfet")
        found.append(f"@m.xinput.{words[0].lower()}.msky130_fd_pr__pfet_01v8[qg]")
    if not found:
        raise BlockError("input_stage: no transistor has its gate on the gate net")
    return found


def plate_job(netlist, vdd, temp):
    text = Path(netlist).read_text()
    supplies = [v for v, _ in wanted(vdd, temp)]
    subs = {"park": inner_node(text, "input_stage", "xinput", "park"),
            "copy": inner_node(text, "plate_driver", "xplate", "copy"),
            "charges": " ".join(gate_charges(text)),
            "temperatures": " ".join(f"{t:g}" for t in temperatures(temp)),
            "temp": f"{temp:g}",
            "low": f"{min(supplies):.4f}", "high": f"{max(supplies) + 1e-3:.4f}",
            "step": f"{model.SUPPLY_STEP:g}"}
    return "benches/model/plate.sp", "plate", {"exc": EXC_V}, subs


def read_plate(folder, job, vdd, temp):
    """Every wanted point of the plate runs. ngspice reports a pfet's gate
    charge with its sign turned, so the gate's own charge is minus the sum of
    qg: in a .dc run of the input device alone at tt near its balance point,
    qg fell 5.25 fC for a 10 mV gate rise at a cgg of 0.525 pF."""
    subs = job[3]
    plots = {t: one(Path(folder, f"plate_{t:g}.raw")) for t in temperatures(temp)}
    points = []
    for supply, temperature in wanted(vdd, temp):
        plot = plots[temperature]
        try:
            sweep = plot["v-sweep"]
            k = int(np.argmin(np.abs(sweep - supply)))
            values = {"gate_v": plot["gate"][k], "park_v": plot[subs["park"]][k],
                      "copy_v": plot[subs["copy"]][k], "plate_v": plot["plate"][k],
                      "device_c": -sum(plot[name][k] for name in subs["charges"].split()),
                      "rest_a": abs(plot["i(vexc)"][k]), "leak_v": plot["leak"][k],
                      "thr_v": plot["thr"][k], "refr_v": plot["refr"][k]}
        except raw.RawError as error:
            raise BlockError(str(error)) from None
        if abs(sweep[k] - supply) > 1e-6:
            raise BlockError(f"plate_{temperature:g}: no point at {supply:g} V")
        points.append(model.Point(vdd_v=round(supply, 6), temp_c=temperature,
                                  **{name: float(v) for name, v in values.items()}))
    return points


def plate_impedance(folder):
    """PLATE's impedance at 1 Hz at the corner's temperature and supply, in Ohm."""
    plot = one(Path(folder, "plate_ac.raw"))
    try:
        frequency, volts = plot["frequency"], plot["plate"]
    except raw.RawError as error:
        raise BlockError(str(error)) from None
    if frequency.size != 1 or abs(abs(frequency[0]) - 1.0) > 1e-9:
        raise BlockError("plate_ac: one point at 1 Hz expected")
    return float(abs(volts[0]))


def plate_figures(p):
    """The plate driver's own figures at the corner, in V, mV and fC."""
    start = model.point(p, p.vdd_v, p.temp_c)
    up = model.point(p, p.vdd_v + model.SUPPLY_STEP, p.temp_c)
    cold = model.point(p, p.vdd_v, p.temp_c - model.WARMING)
    hot = model.point(p, p.vdd_v, p.temp_c + model.WARMING)
    drive = lambda q: q.copy_v - q.plate_v
    twin = lambda q: q.gate_v - q.copy_v
    return {
        "plate_v": start.plate_v,
        "plate_drive_v": drive(start),
        "plate_drive_mv_per_k": 1e3 * (drive(hot) - drive(cold)) / (2 * model.WARMING),
        "plate_drive_mv_per_v": 1e3 * (drive(up) - drive(start)) / model.SUPPLY_STEP,
        "twin_offset_mv": 1e3 * twin(start),
        "twin_mv_per_v": 1e3 * (twin(up) - twin(start)) / model.SUPPLY_STEP,
        "twin_mv_per_k": 1e3 * (twin(hot) - twin(cold)) / (2 * model.WARMING),
        "device_charge_fc_per_k": 1e15 * (hot.device_c - cold.device_c) / (2 * model.WARMING),
    }


# LEVEL STAGE AND TRANSCONDUCTOR

def level_job(vdd, biases, span, park, top_shift):
    offset = biases[span]["offset"]
    low, high = park - 0.03, min(vdd - 0.01, park + 1.1 * top_shift + 0.03)
    return ("benches/model/level.sp", f"level_{span}",
            {"nbias": biases[span]["nbias"], "offset": offset, "exc": EXC_V},
            {"low": f"{low:.4f}", "high": f"{high:.4f}", "lifted": f"{offset + 1e-3:.9g}"})


def read_level(folder, span):
    base = one(Path(folder, f"level_{span}.raw"))
    lifted = one(Path(folder, f"level_{span}_lifted.raw"))
    diff = base["diff"]
    current = np.abs(base["i(vexc)"])
    raised = np.abs(lifted["i(vexc)"])
    if np.any(current <= 0) or np.any(raised <= 0) or len(raised) != len(current):
        raise BlockError(f"level_{span}: I_exc is zero or the sweeps differ in length")

    # A .dc point now and then converges to a false solution far off its
    # neighbours. Such points are dropped, and a sweep with many fails.
    kept = smooth(np.log(current)) & smooth(np.log(raised))
    if kept.mean() < 0.9:
        raise BlockError(f"level_{span}: {np.sum(~kept)} of {len(kept)} sweep points off their neighbours")
    return diff[kept], current[kept], raised[kept], int(np.sum(~kept))


def smooth(values, tolerance=0.2):
    """True where a point lies within tolerance of the median of its four neighbours."""
    padded = np.pad(values, 2, mode="edge")
    neighbours = np.stack([padded[k:k + len(values)] for k in (0, 1, 3, 4)])
    return np.abs(values - np.median(neighbours, axis=0)) <= tolerance


def exc_table(diff, current, park, top_shift):
    """ln I_exc at 5 mV steps of diff over the working span, and the worst error
    of the piecewise exponential against the 1 mV sweep."""
    x = diff - park
    used = (x >= -0.02) & (x <= 1.1 * top_shift + 0.02)
    over = np.flatnonzero(used & (current > CEILING))
    if over.size:
        used[over[0] + 1:] = False
    if used.sum() < 20:
        raise BlockError(f"level: only {used.sum()} sweep points over the working span of diff")
    x, log_current = x[used], np.log(current[used])
    table = np.arange(x[0], x[-1], 5e-3)
    table = np.append(table, x[-1]) if x[-1] - table[-1] > 1e-4 else table
    values = np.interp(table, x, log_current)
    error = float(np.max(np.abs(np.exp(np.interp(x, table, values) - log_current) - 1)))
    return [float(v) for v in table], [float(v) for v in values], error


# NEURON

@dataclass
class NeuronRun:
    current: float  # A
    leak: float  # V, the neuron's biases
    thr: float
    refr: float
    supply: float  # V
    temperature: float  # C


def neuron_jobs(runs, stops, tag=""):
    jobs = []
    for k, (run, stop) in enumerate(zip(runs, stops)):
        params = {"leak": run.leak, "thr": run.thr, "refr": run.refr, "current": run.current}
        subs = {"stop": f"{stop:.6g}", "supply": f"{run.supply:.6g}", "temperature": f"{run.temperature:g}"}
        jobs.append(("benches/model/neuron.sp", f"neuron{tag}_{k}", params, subs))
    return jobs


def neuron_rate(path, settle):
    plot = one(path)
    time = plot["time"]
    times = spike_times(time, plot["spike"], plot["vdd"])
    times = times[times > settle]
    if len(times) < 5:
        return None, len(times)
    return rate(times, times[0], time[-1]).hz, len(times)


def fit_neuron(currents, rates, counts):
    """Fit the neuron's equation to the rates. A current whose longest run
    holds at most one spike, the idle rows' limit, bounds the leak from
    below; one that fires too slowly for a rate bounds it from above."""
    currents, rates, counts = np.asarray(currents), np.asarray(rates, dtype=float), np.asarray(counts)
    firing = np.isfinite(rates)
    if firing.sum() < 5:
        raise BlockError(f"neuron: only {firing.sum()} input currents gave five spikes, five needed")
    silent = ~firing & (counts <= 1)
    low = max([0.0] + list(currents[silent]))
    high = 0.999 * currents[counts > 1].min()
    if low >= high:
        raise BlockError("neuron: a silent current lies above a firing one")
    i, f = currents[firing], rates[firing]

    def interval(x, current):
        leak, charge, power, refractory = x
        return refractory + charge * (current / 1e-9) ** power / (current - leak)

    def residual(x):
        return -np.log(interval(x, i)) - np.log(f)

    # The refractory period and b trade against each other, and a fit of all
    # four from a few starts stopped in shallow minima that moved with the
    # last digit of the currents. The leak is therefore scanned over its
    # bounds, the other three fitted at each step, and the best point is
    # polished with all four free only where that lowers the cost.
    found = None
    for leak in np.linspace(low, high, LEAK_STEPS):
        for power in (0.0, 0.3):
            for refractory in (0.0, 3e-4):
                trial = least_squares(lambda y: residual([leak, *y]), [1e-12, power, refractory],
                                      bounds=([1e-16, -0.5, 0.0], [1e-9, 1.0, 0.01]),
                                      x_scale=[1e-12, 0.1, 1e-4], max_nfev=5000)
                if trial.success and (found is None or trial.cost < found.cost):
                    trial.x = np.concatenate(([leak], trial.x))
                    found = trial
    if found is None:
        raise BlockError("neuron: no step of the fit converged")
    polished = least_squares(residual, found.x,
                             bounds=([low, 1e-16, -0.5, 0.0], [high, 1e-9, 1.0, 0.01]),
                             x_scale=[high, 1e-12, 0.1, 1e-4], max_nfev=5000)
    if polished.success and polished.cost < found.cost:
        found = polished
    leak, charge, power, refractory = (float(v) for v in found.x)
    error = float(np.max(np.abs(np.exp(found.fun) - 1)))
    return model.Neuron(leak, charge, power, refractory), error


def guess_stop(current, leak_guess):
    """Run length for about nine intervals, from a rough interval of 1 pC over the excess."""
    excess = max(current - leak_guess, 0.2 * leak_guess)
    return float(min(LONGEST / 2, max(0.02, 3e-3 + 9 * (2e-4 + 1e-12 / excess))))


# KIT AND SCHEMATIC

def kit_mismatch(pdk_root):
    path = Path(pdk_root, "sky130A", "libs.tech", "combined", "continuous", "models_global.spice")
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from None
    found = {}
    for key, name in KIT_MISMATCH.items():
        match = re.search(rf"\b{name}\s*=\s*([-+.\deE]+)", text)
        if not match:
            raise BlockError(f"{path}: no {name}")
        found[key] = float(match.group(1))
    return found


def schematic_areas(root):
    areas, mim_area = {}, None
    for cell in ("input_stage", "level_stage", "transconductor", "neuron", "mirror_bank"):
        text = Path(root, "cells", f"{cell}.spice").read_text()
        for name, w, l in DEVICE.findall(text):
            areas[name] = float(w) * float(l)
        mim = MIM.search(text)
        if mim:
            mim_area = float(mim.group(1)) * float(mim.group(2))
    missing = [d for d in model.DEVICES if d not in areas]
    if missing or mim_area is None:
        raise BlockError(f"cells: no device {', '.join(missing + ['XCa1'] * (mim_area is None))}")
    return {d: areas[d] for d in model.DEVICES}, mim_area


# NOISE

def force_noise(runner):
    path = runner.deck("benches/noise.sp", "noise", {})
    log = runner.run(path)
    found = re.findall(r"^\s*force_rms_n\s*=\s*(\S+)", log.read_text(), re.M)
    if len(found) != 1:
        raise BlockError(f"noise: {len(found)} force_rms_n lines, expected one")
    return float(found[0])


# CHANNEL

def channel_job(level, span, window):
    stop = PARK + 0.1e-3 + 1e-3 + window
    name = f"channel_{span}_{level:g}n"
    return ("benches/model/channel.sp", name, {"level": level, "wide": span == "wide"},
            {"stop": f"{stop:.6g}"})


def channel_rate(folder, level, span, settled=False):
    """Rate of the channel's window at level; settled takes the window's last two fifths."""
    plot = one(Path(folder, f"channel_{span}_{level:g}n.raw"))
    time = plot["time"]
    found = windows(time, plot["reset"], plot["force"], plot["range"], plot["vdd"])
    held = pick(found, level, span)
    times = spike_times(time, plot["spike"], plot["vdd"])
    if not settled:
        return rate(times, held.start, held.end).hz
    late = held.start + 0.6 * (held.end - held.start)
    return rate(times, late, held.end).hz


# CHARACTERISATION

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dattap.blocks",
        description="Simulate each block alone, fit the model's parameters, run the channel at "
                    "5 N in the fine range, and print the model's figures.")
    parser.parse_args(argv)
    given = ngspice.given("model", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT")
    if given is None:
        return 1
    runner = Runner(os.getcwd(), given["SIGNOFF_DIR"], given["SIGNOFF_HEADER"], given["SIGNOFF_NETLIST"])
    try:
        figures = run_all(runner, given["SIGNOFF_CORNER"], float(given["SIGNOFF_VDD"]),
                          float(given["SIGNOFF_TEMP"]), given["PDK_ROOT"])
    except (BlockError, model.ParameterError, LookupError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def run_all(runner, corner, vdd, temp, pdk_root):
    folder = runner.folder
    biases = bias(runner, vdd)
    jobs, shapes = input_stage(runner, vdd, biases)
    plate = plate_job(runner.netlist, vdd, temp)
    runner.many(jobs + [plate])
    points = read_plate(folder, plate, vdd, temp)
    plate_ohm = plate_impedance(folder)

    inputs, checks, switch, drive = {}, {}, None, None
    for span in ("fine", "wide"):
        levels, reads = shapes[span]
        span_drive, diff, conductance = read_input(folder / f"input_{span}.raw", reads)
        drive = span_drive if drive is None else drive
        switch = conductance
        shift = diff - diff[0]
        feedback = taxel.charge(0.0, levels[-1], span_drive) / shift[-1]
        expected = taxel.charge(0.0, levels, span_drive) / feedback
        volts_per_newton = shift[-1] / levels[-1]
        checks[f"input_error_{span}_n"] = float(np.max(np.abs(expected - shift)) / volts_per_newton)
        inputs[span] = (feedback, diff[0], shift[-1])
    runner.many([level_job(vdd, biases, span, inputs[span][1], inputs[span][2])
                 for span in ("fine", "wide")])

    sections = {}
    for span in ("fine", "wide"):
        feedback, park, top_shift = inputs[span]
        sweep_diff, current, raised, dropped = read_level(folder, span)
        checks[f"level_dropped_{span}"] = dropped
        shifts, logs, error = exc_table(sweep_diff, current, park, top_shift)
        checks[f"level_table_error_{span}_pct"] = 100 * error
        sections[span] = model.Section(float(feedback), float(park), biases[span]["offset"],
                                       shifts, logs)
        if span == "fine":
            at_park = np.argmin(np.abs(sweep_diff - park))
            nut_pfet = 1e-3 / math.log(current[at_park] / raised[at_park])

    areas, mim_area = schematic_areas(runner.root)
    mismatch = model.Mismatch(nut_nfet_v=biases["fine"]["nut_nfet_v"], nut_pfet_v=nut_pfet,
                              areas_um2=areas, mim_area_um2=mim_area, switch_s=switch,
                              **kit_mismatch(pdk_root))
    common = {"corner": corner, "vdd_v": vdd, "temp_c": temp, "drive_v": drive,
              "section_b_f": float(sections["wide"].feedback_f - sections["fine"].feedback_f),
              "fine": sections["fine"], "wide": sections["wide"], "mismatch": mismatch,
              "points": points}
    partial = model.Parameters(**common, neuron=model.Neuron(1.0, 1.0, 0.0, 1.0), force_noise_n=0.0)

    # neuron at the currents the channel reaches
    rest = float(model.excitation(partial, 0.0, "fine"))
    currents = [k * rest for k in NEAR_LEAK]
    currents += [float(model.excitation(partial, f, "fine")) for f in FINE_CHECK]
    currents += [float(model.excitation(partial, f, "wide")) for f in WIDE_CHECK]
    checks["neuron_currents_over_ceiling"] = sum(c > CEILING for c in currents)
    currents = [c for c in currents if c <= CEILING]
    b = biases["fine"]
    runs = [NeuronRun(c, b["leak"], b["thr"], b["refr"], vdd, temp) for c in currents]

    # Each point of the grid runs the neuron on its own biases at the model's
    # I_exc at 5 N, since the neuron's own rate moves with temperature at
    # equal input. With the law fitted at 27 C alone, the rates on the tt
    # schematic came out up to 12 % low at 70 C and 8 % high at 0 C against
    # the channel run at each point.
    grid = [model.point(partial, v, t) for v in model.GRID_VDD for t in model.GRID_TEMP]
    runs += [NeuronRun(model.excitation_at(partial, q), q.leak_v, q.thr_v, q.refr_v, q.vdd_v, q.temp_c)
             for q in grid]

    leak_guess = 2.5 * rest
    stops = [guess_stop(run.current, leak_guess) for run in runs]
    rates, counts = neuron_runs(runner, runs, stops)
    neuron, neuron_error = fit_neuron(currents, rates[:len(currents)], counts[:len(currents)])
    spread_rates = rates[len(currents):]

    noise = force_noise(runner)
    params = model.Parameters(**common, neuron=neuron, force_noise_n=noise)
    model.save(params, folder / "params.json")
    params = model.load(folder / "params.json")

    predicted = float(model.transfer(params, 5.0, "fine"))
    top = float(model.transfer(params, 20.0, "wide"))
    if predicted <= 0 or top <= 0:
        raise BlockError("the model gives no spikes at 5 N in the fine range or 20 N in the wide range")
    runner.many([channel_job(5.0, "fine", min(0.15, max(0.02, 12 / predicted))),
                 channel_job(20.0, "wide", TOP_WINDOW)])
    measured = channel_rate(folder, 5.0, "fine")
    measured_top = channel_rate(folder, 20.0, "wide", settled=True)

    rates_fine = model.transfer(params, np.array([0.5, 5.0]), "fine")
    rates_wide = model.transfer(params, model.WIDE_LEVELS, "wide")
    spread = model.monte_carlo(params, 2000, seed=1)
    slope_at_5n = float(model.transfer(params, 5.05, "fine") - model.transfer(params, 4.95, "fine")) / 0.1
    return {
        "rate_error_pct": 100 * abs(predicted - measured) / measured,
        "model_rate_5n_hz": predicted,
        "channel_rate_5n_hz": measured,
        "wide_error_pct": 100 * abs(top - measured_top) / measured_top,
        "model_rate_20n_wide_hz": top,
        "channel_rate_20n_wide_hz": measured_top,
        "model_slope_hz_per_n": float(model.fine_slope(rates_fine[0], rates_fine[1])),
        "model_step_min_hz": float(model.wide_steps(rates_wide)),
        "idle_ratio_fine": model.idle_ratio(params, "fine"),
        "idle_ratio_wide": model.idle_ratio(params, "wide"),
        "onset_fine_n": model.onset(params, "fine", 5.0),
        "slope_sigma_mean": model.sigma_over_mean(spread["fine_slope_hz_per_n"]),
        "rate_noise_5n_hz": noise * slope_at_5n,
        "neuron_fit_error_pct": 100 * neuron_error,
        "model_zero_supply_n": model.zero_supply(params),
        "model_zero_temperature_n_per_k": model.zero_temperature(params),
        "model_curve_spread": model.curve_spread(spread_rates),
        "drive_v": params.drive_v,
        **plate_figures(params),
        "plate_impedance_mohm": 1e-6 * plate_ohm,
        **checks,
    }


def neuron_runs(runner, runs, stops):
    """Rate of each run, NaN where five spikes never come, and the spikes
    counted in each run's last try."""
    rates = [math.nan] * len(runs)
    counts = [0] * len(runs)
    pending = list(range(len(runs)))
    tag = ""
    while pending:
        jobs = neuron_jobs([runs[k] for k in pending], [stops[k] for k in pending], tag)
        runner.many(jobs)
        again = []
        for job, k in zip(jobs, pending):
            found, counts[k] = neuron_rate(runner.folder / f"{job[1]}.raw", 2e-3)
            if found is not None:
                rates[k] = found
            elif stops[k] < LONGEST:
                stops[k] = min(LONGEST, 4 * stops[k])
                again.append(k)
        pending, tag = again, tag + "_longer"
    return rates, counts


if __name__ == "__main__":
    sys.exit(main())
