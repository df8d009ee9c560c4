import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dattap import raw, taxel, zero

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "zero"
NETS = ["vdd", "0", "gate", "diff", "nbias", "reset", "range"]
NETLIST = """* input stage
.subckt input_stage vdd vss gate diff nbias reset range
XMpdiff diff gate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8
XCa1 gate diff sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCb gate bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMsgate gate reset_b middle park sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.113 pd=1.38
C1 vss gate 10f
XMfine bottom range_b park vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends input_stage
"""
INPUT = "@m.xinput.xmpdiff.msky130_fd_pr__pfet_01v8"
SWITCH = "@m.xinput.xmsgate.msky130_fd_pr__pfet_01v8"


def device(path, qg=0.0, qd=0.0, qs=0.0, vds=0.0, cgso=0.0, cgdo=0.0, cgbo=0.0, capbd=0.0, capbs=0.0):
    return {f"{path}[{name}]": value for name, value in
            dict(qg=qg, qd=qd, qs=qs, vds=vds, cgso=cgso, cgdo=cgdo, cgbo=cgbo, capbd=capbd, capbs=capbs).items()}


def points():
    """Two parked points with a known change of charge in every part."""
    cold = {"v(gate)": 0.90, "v(plate)": 0.37, "v(diff)": 0.90, "v(vdd)": 1.8,
            "v(xinput.bottom)": 0.899, "v(xinput.reset_b)": 0.0, "v(xinput.middle)": 0.90,
            "v(xinput.park)": 0.899, "@c.xinput.xcb.c1[capacitance]": 0.2e-12,
            "@c.xinput.c1[capacitance]": 10e-15}
    hot = dict(cold, **{"v(gate)": 0.92, "v(plate)": 0.391, "v(diff)": 0.92, "v(xinput.bottom)": 0.918,
                        "v(xinput.middle)": 0.92, "v(xinput.park)": 0.918})
    cold.update(device(INPUT, qg=500e-15, cgso=2e-15, cgdo=1e-15))
    hot.update(device(INPUT, qg=499e-15, cgso=2e-15, cgdo=1e-15))
    cold.update(device(SWITCH, qd=0.1e-15, qs=0.3e-15, vds=1e-3, cgdo=0.05e-15, capbd=0.5e-15))
    hot.update(device(SWITCH, qd=0.2e-15, qs=0.3e-15, vds=1e-3, cgdo=0.05e-15, capbd=0.5e-15))
    return cold, hot


# PARTS ON THE GATE NET

def test_parts_of_the_gate_net():
    parts, feedback = zero.gate_parts(NETLIST, NETS)
    assert feedback == 1
    found = {(type(p).__name__, p.name, getattr(p, "terminal", ""), p.group) for p in parts}
    assert found == {("Taxel", "taxel", "", "taxel"),
                     ("Terminal", "xinput.xmpdiff", "g", "input_device"),
                     ("Capacitor", "xinput.xcb", "", "capacitors"),
                     ("Terminal", "xinput.xmsgate", "d", "switch"),
                     ("Capacitor", "xinput.c1", "", "capacitors")}
    bottom = next(p for p in parts if p.name == "xinput.xcb")
    assert (bottom.capacitance, bottom.other) == ("@c.xinput.xcb.c1[capacitance]", "xinput.bottom")
    parasitic = next(p for p in parts if p.name == "xinput.c1")
    assert (parasitic.capacitance, parasitic.other) == ("@c.xinput.c1[capacitance]", "0")
    switch = next(p for p in parts if p.name == "xinput.xmsgate")
    assert switch.nodes == {"d": "gate", "g": "xinput.reset_b", "s": "xinput.middle", "b": "xinput.park"}
    assert switch.polarity == -1


def test_missing_or_unknown_parts_fail():
    cases = [
        NETLIST.replace("XMsgate gate", "XMsgate node"),  # no switch
        NETLIST.replace("XMpdiff diff gate", "XMpdiff diff node"),  # no input device
        NETLIST.replace("XCa1 gate diff", "XCa1 gate other"),  # no feedback
        NETLIST.replace("C1 vss gate 10f", "R1 vss gate 1g"),  # a resistor on the gate
        NETLIST.replace("C1 vss gate 10f", "D1 vss gate diode"),
        NETLIST.replace("input_stage vdd", "other_stage vdd"),  # no such cell
        NETLIST.replace(".ends input_stage\n", ""),
    ]
    for text in cases:
        with pytest.raises(zero.ZeroError):
            zero.gate_parts(text, NETS)
    with pytest.raises(zero.ZeroError):
        zero.gate_parts(NETLIST, NETS[:-1])


def test_charge_sum_known_answer():
    parts, _ = zero.gate_parts(NETLIST, NETS)
    cold, hot = points()
    newtons, per_newton = zero.reading(parts, cold, hot)
    # drive 0.53 and 0.529 V: 22 fF/N at 0 N times 0.5295 V
    assert per_newton == pytest.approx(22e-15 * 0.5295, rel=1e-9)
    charge = {group: value * per_newton for group, value in newtons.items()}
    # taxel: 2 pF times -1 mV of drive
    assert charge["taxel"] == pytest.approx(-2e-15, rel=1e-9)
    # B: 0.2 pF times 1 mV; parasitic: 10 fF times 20 mV
    assert charge["capacitors"] == pytest.approx(0.2e-15 + 0.2e-15, rel=1e-9)
    # pfet gate: reported qg falls 1 fC, so 1 fC went in, and 2 fF of source overlap over 20 mV
    assert charge["input_device"] == pytest.approx(1e-15 + 0.04e-15, rel=1e-9)
    # pfet drain: reported qd rises 0.1 fC; overlap 0.05 fF over 20 mV; junction 0.5 fF over 1 mV
    assert charge["switch"] == pytest.approx(-0.1e-15 + 0.001e-15 + 0.0005e-15, rel=1e-9)

    figures = zero.temperature_figures(parts, cold, hot)
    total = (-2 + 0.4 + 1.04 - 0.0985) * 1e-15
    assert figures["zero_temperature_signed_n_per_k"] == pytest.approx(total / per_newton / 10, rel=1e-9)
    assert figures["zero_temperature_n_per_k"] == pytest.approx(-total / per_newton / 10, rel=1e-9)
    assert figures["zero_taxel_n_per_k"] == pytest.approx(-2e-15 / per_newton / 10, rel=1e-9)
    assert (figures["drive_cold_v"], figures["drive_hot_v"]) == (pytest.approx(0.53), pytest.approx(0.529))
    assert figures["newton_charge_fc"] == pytest.approx(11.649, rel=1e-9)


def test_nfet_charges_keep_their_sign():
    netlist = NETLIST.replace("XMpdiff diff gate vdd vdd sky130_fd_pr__pfet_01v8",
                              "XMpdiff diff gate vdd vdd sky130_fd_pr__nfet_01v8")
    parts, _ = zero.gate_parts(netlist, NETS)
    cold, hot = points()
    path = "@m.xinput.xmpdiff.msky130_fd_pr__nfet_01v8"
    for point, qg in ((cold, 500e-15), (hot, 499e-15)):
        point.update(device(path, qg=qg, cgso=2e-15, cgdo=1e-15))
    newtons, per_newton = zero.reading(parts, cold, hot)
    assert newtons["input_device"] * per_newton == pytest.approx(-1e-15 + 0.04e-15, rel=1e-9)


def test_drain_and_source_swap_when_vds_is_negative():
    parts, _ = zero.gate_parts(NETLIST, NETS)
    switch = next(p for p in parts if p.group == "switch")
    cold, hot = points()
    assert switch.intrinsic(hot) == pytest.approx(-0.2e-15)
    hot[f"{SWITCH}[vds]"] = -1e-3
    assert switch.intrinsic(hot) == pytest.approx(-0.3e-15)
    source = zero.Terminal("s", SWITCH, -1, "s", switch.nodes)
    assert source.intrinsic(hot) == pytest.approx(-0.2e-15)
    hot[f"{SWITCH}[vds]"] = 1e-3
    assert source.intrinsic(hot) == pytest.approx(-0.3e-15)


def test_reading_needs_a_positive_drive():
    parts, _ = zero.gate_parts(NETLIST, NETS)
    cold, hot = points()
    cold["v(plate)"] = hot["v(plate)"] = 1.0
    with pytest.raises(zero.ZeroError):
        zero.reading(parts, cold, hot)


def test_last_point_fails_on_missing_or_broken_vectors():
    time = np.array([0.0, 1e-6])
    plot = raw.Plot("t", "Transient Analysis", "real", ["time", "v(gate)", "v(plate)"],
                    {"time": time, "v(gate)": np.array([0.9, 0.91]), "v(plate)": np.array([0.4, np.nan])})
    assert zero.last_point(plot, ["v(gate)"]) == {"v(gate)": 0.91}
    with pytest.raises(zero.ZeroError):
        zero.last_point(plot, ["v(gate)", "v(diff)"])
    with pytest.raises(zero.ZeroError):
        zero.last_point(plot, ["v(plate)"])


# SIGN CONVENTION, PINNED ON THE KIT'S DEVICES

KIT = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
       "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
       "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
       "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
       "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
       "rescap/res_typical__cap_typical__lin.spice"]
P, N = "msky130_fd_pr__pfet_01v8", "msky130_fd_pr__nfet_01v8"
TERMINALS = {
    "pfet_gate": ([zero.Terminal("", f"@m.xmgp.{P}", -1, "g", {"d": "dp", "g": "gp", "s": "vp", "b": "vp"})], "vgp"),
    "nfet_gate": ([zero.Terminal("", f"@m.xmgn.{N}", 1, "g", {"d": "dn", "g": "gn", "s": "0", "b": "0"})], "vgn"),
    "pfet_drain_off": ([zero.Terminal("", f"@m.xmop.{P}", -1, "d", {"d": "op", "g": "vp", "s": "vp", "b": "vp"})],
                       "vop"),
    "nfet_drain_off": ([zero.Terminal("", f"@m.xmon.{N}", 1, "d", {"d": "on", "g": "0", "s": "0", "b": "0"})], "von"),
    "pfet_channel": ([zero.Terminal("", f"@m.xmcp.{P}", -1, side, {"d": "tp", "g": "cp", "s": "tp", "b": "vp"})
                      for side in "ds"], "vtp"),
    "nfet_channel": ([zero.Terminal("", f"@m.xmcn.{N}", 1, side, {"d": "tn", "g": "cn", "s": "tn", "b": "0"})
                      for side in "ds"], "vtn"),
}


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("charge_sign")
    combined = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    header = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    header += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    header += [f".include {combined / name}" for name in KIT] + [".option gmin=1e-15 reltol=1e-5", ".temp 27"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    vectors = [v for terminals, _ in TERMINALS.values() for t in terminals for v in t.vectors()]
    vectors += [f"i({source})" for _, source in TERMINALS.values()]
    deck = (CASES / "charge_sign.sp").read_text().replace("@save@", " ".join(dict.fromkeys(vectors)))
    (folder / "charge_sign.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "charge_sign.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return raw.read_one(folder / "charge_sign.raw")


def sample(plot, moment):
    names = [v for terminals, _ in TERMINALS.values() for t in terminals for v in t.vectors()]
    return {name: float(np.interp(moment, plot["time"], plot[name])) for name in names}


@pytest.mark.parametrize("case", list(TERMINALS))
def test_terminal_charge_matches_the_current(kit_run, case):
    terminals, source = TERMINALS[case]
    before, after = sample(kit_run, 0.5e-6), sample(kit_run, 2.5e-6)
    time = kit_run["time"]
    inside = (time >= 0.5e-6) & (time <= 2.5e-6)
    taken = -np.trapezoid(kit_run[f"i({source})"][inside], time[inside])
    counted = sum(t.change(before, after) for t in terminals)
    # a gate that rises takes charge; the channel under it gives charge back
    assert np.sign(taken) == (1 if "gate" in case or "drain" in case else -1)
    assert abs(taken) > 1e-17
    assert counted == pytest.approx(taken, rel=0.03)


def test_reported_pfet_charge_is_negated(kit_run):
    before, after = sample(kit_run, 0.5e-6), sample(kit_run, 2.5e-6)
    # the gates rose 10 mV: a pfet's reported qg falls, an nfet's rises
    assert after[f"@m.xmgp.{P}[qg]"] < before[f"@m.xmgp.{P}[qg]"]
    assert after[f"@m.xmgn.{N}[qg]"] > before[f"@m.xmgn.{N}[qg]"]


# SUPPLY STEP

def supply_plot(step_mv=0.5, newton_mv=25.0, drift=10e-3, stop=None, rise=0.01, push=1.0, drop=()):
    timing = zero.Timing()
    time = np.linspace(0.0, stop or timing.stop, 14101)

    def edge(at, width):
        return np.clip((time - at) / width, 0.0, 1.0)

    supply = edge(timing.supply_step, timing.supply_edge)
    pressed = edge(timing.force_step, timing.ramp)
    gate = 0.9 + 9.9e-3 * supply
    plate = 0.37 + 9.7e-3 * supply
    charge = drift * time + 1e-3 * step_mv * supply + 1e-3 * newton_mv * pressed
    vectors = {"time": time, "v(vdd)": 1.8 + rise * supply, "v(gate)": gate, "v(diff)": gate + charge,
               "v(plate)": plate, "v(force)": push * pressed}
    for name in drop:
        del vectors[name]
    return raw.Plot("t", "Transient Analysis", "real", list(vectors), vectors)


def test_supply_step_in_newtons():
    figures = zero.supply_figures(supply_plot())
    # 0.5 mV over 25 mV, the 10 mV/s drift removed from both
    assert figures["zero_supply_signed_n"] == pytest.approx(0.02, rel=1e-6)
    assert figures["zero_supply_n"] == pytest.approx(0.02, rel=1e-6)
    assert figures["newton_diff_mv"] == pytest.approx(25.0, rel=1e-6)
    assert figures["supply_gate_shift_mv"] == pytest.approx(9.9, rel=1e-6)
    assert figures["supply_drive_shift_mv"] == pytest.approx(0.2, rel=1e-6)

    falling = zero.supply_figures(supply_plot(step_mv=-0.5, newton_mv=12.5))
    assert falling["zero_supply_signed_n"] == pytest.approx(-0.04, rel=1e-6)
    assert falling["zero_supply_n"] == pytest.approx(0.04, rel=1e-6)


def test_broken_supply_runs_fail():
    cases = [dict(stop=0.12), dict(rise=0.02), dict(rise=0.0), dict(push=-1.0), dict(newton_mv=-25.0),
             dict(drop=["v(plate)"])]
    for case in cases:
        with pytest.raises(zero.ZeroError):
            zero.supply_figures(supply_plot(**case))


# DECKS

def test_header_at_sets_temperature_and_supply():
    text = "* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
    assert zero.header_at(text, temp=22) == "* tt\n.option seed=1\n.temp 22\n.param vdd=1.8\n"
    assert zero.header_at(text, vdd=1.81) == "* tt\n.option seed=1\n.temp 27\n.param vdd=1.81\n"
    assert zero.header_at(text, temp=-5, vdd=1.62).endswith(".temp -5\n.param vdd=1.62\n")
    with pytest.raises(zero.ZeroError):
        zero.header_at(text.replace(".temp 27\n", ""), temp=22)
    with pytest.raises(zero.ZeroError):
        zero.header_at(text + ".temp 70\n", temp=22)


def test_decks_connect_and_fill_in():
    charge = (ROOT / "benches" / "zero_charge.sp").read_text()
    assert zero.instance_nets(charge, "xinput") == NETS
    text = zero.deck(ROOT, "zero_charge.sp", "title", "h.spice", "n.spice",
                     subs={"save": "v(gate)", "out": "zero_cold.raw"})
    assert text.startswith('title\n.include "h.spice"\n.include "n.spice"\n')
    assert "write zero_cold.raw v(gate)" in text
    with pytest.raises(zero.ZeroError):
        zero.deck(ROOT, "zero_charge.sp", "title", "h.spice", "n.spice", subs={"save": "v(gate)"})
    supply = zero.deck(ROOT, "zero_supply.sp", "title", "h.spice", "n.spice", lines=[zero.Timing().params()])
    assert ".param force_step = 0.135 ramp = 0.001 stop = 0.141" in supply
    assert zero.instance_nets(supply, "xinput") == NETS


def test_failed_run_raises(tmp_path):
    shutil.copy(CASES / "garbled.sp", tmp_path / "garbled.sp")
    with pytest.raises(zero.ZeroError):
        zero.simulate(tmp_path, "garbled")


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert zero.main([]) == 1
    assert "is not set" in capsys.readouterr().err


def test_the_taxel_slope_at_rest():
    assert float(taxel.slope(0.0)) == pytest.approx(22e-15, rel=1e-9)
