import math
from pathlib import Path

import numpy as np
import pytest

from dattap import blocks, model, raw

CASES = Path(__file__).parent / "cases" / "model"
PFET = "sky130_fd_pr__pfet_01v8 w=24 l=8"
NETLIST = f"""\
.subckt input_stage vdd vss gate diff nbias reset range
XMpdiff diff gate vdd vdd {PFET}
XMppark park park vdd vdd {PFET}
XMsgate gate reset_b middle park sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCa1 gate diff sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends input_stage
.subckt plate_driver vdd vss nbias
+ plate
XMtwin copy copy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=8
XMplate plate nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=16
.ends plate_driver
"""
CHARGE = "@m.xinput.xmpdiff.msky130_fd_pr__pfet_01v8[qg]"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


# NETLIST

def test_gate_charges_take_the_input_device_alone():
    assert blocks.gate_charges(NETLIST) == [CHARGE]


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("diff gate vdd vdd", "diff gate vss vss").replace(
        f"vss vss {PFET}", "vss vss sky130_fd_pr__nfet_01v8 w=24 l=8"), "not a pfet"),
    (NETLIST.replace("XMpdiff diff gate", "XMpdiff diff other"), "no transistor"),
    (NETLIST.replace("input_stage", "input"), "no complete .subckt input_stage"),
])
def test_gate_charges_without_a_pfet_on_the_gate_fail(text, message):
    with pytest.raises(blocks.BlockError, match=message):
        blocks.gate_charges(text)


def test_inner_node_must_be_named():
    assert blocks.inner_node(NETLIST, "plate_driver", "xplate", "copy") == "xplate.copy"
    with pytest.raises(blocks.BlockError, match="no net named twin"):
        blocks.inner_node(NETLIST, "plate_driver", "xplate", "twin")


# PLATE RUNS
# gate at half the supply plus 2 mV/K, PLATE 0.5 V below it, and a reported
# qg that rises 0.1 fC/K, so the gate's own charge falls 0.1 fC/K

def sweep(temp, top=1.98, drop=None, spoil=None):
    supply = np.round(np.arange(1.62, top + 1e-9, 0.01), 6)
    gate = supply / 2 + 2e-3 * temp
    vectors = {"v(v-sweep)": supply, "v(gate)": gate, "v(xinput.park)": gate,
               "v(xplate.copy)": gate + 6e-3, "v(plate)": gate - 0.5,
               "i(vexc)": -1e-11 * (1 + temp / 100) * supply / 1.8,
               "v(leak)": supply * 0 + 0.2, "v(thr)": supply * 0 + 0.39, "v(refr)": supply * 0 + 0.35,
               CHARGE: 4.8e-13 + 1e-16 * temp + 0 * supply}
    if spoil:
        vectors[spoil] = vectors[spoil] * math.nan
    names = [name for name in vectors if name != drop]
    return raw.Plot("plate", "DC transfer characteristic", "real", names, vectors)


def write_runs(folder, **options):
    for temp in blocks.temperatures(27.0):
        raw.write(folder / f"plate_{temp:g}.raw", [sweep(temp, **options)])


def test_plate_job_sweeps_every_point(netlist):
    source, name, params, subs = blocks.plate_job(netlist, 1.8, 27.0)
    assert subs["temperatures"] == "0 22 27 32 70" and subs["temp"] == "27"
    assert (subs["low"], subs["high"]) == ("1.6200", "1.9810")
    assert (subs["park"], subs["copy"], subs["charges"]) == ("xinput.park", "xplate.copy", CHARGE)


def test_read_plate_points_and_the_zero_they_give(tmp_path, netlist):
    write_runs(tmp_path)
    points = blocks.read_plate(tmp_path, blocks.plate_job(netlist, 1.8, 27.0), 1.8, 27.0)
    assert len(points) == 12
    p = model.load(CASES / "params.json")
    p.points = points
    hot = model.point(p, 1.8, 32.0)
    assert hot.gate_v == pytest.approx(0.964)
    assert hot.device_c == pytest.approx(-(4.8e-13 + 32e-16))
    assert hot.rest_a == pytest.approx(1.32e-11)

    # gate less PLATE holds, so the device alone moves the zero: -0.1 fC/K
    # on the fixture's 22 fC/N
    assert model.zero_temperature(p) == pytest.approx(-1e-16 / 22e-15, rel=1e-6)
    assert model.zero_supply(p) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("options, message", [
    ({"top": 1.9}, "no point at 1.98 V"),
    ({"drop": "v(thr)"}, "no vector 'thr'"),
    ({"spoil": CHARGE}, "not a finite number"),
])
def test_a_garbled_plate_run_fails(tmp_path, netlist, options, message):
    write_runs(tmp_path, **options)
    with pytest.raises(blocks.BlockError, match=message):
        blocks.read_plate(tmp_path, blocks.plate_job(netlist, 1.8, 27.0), 1.8, 27.0)


def test_a_missing_plate_run_fails(tmp_path, netlist):
    write_runs(tmp_path)
    (tmp_path / "plate_70.raw").unlink()
    with pytest.raises(blocks.BlockError, match="plate_70.raw"):
        blocks.read_plate(tmp_path, blocks.plate_job(netlist, 1.8, 27.0), 1.8, 27.0)


def ac_run(path, frequencies, volts):
    vectors = {"frequency": np.asarray(frequencies, dtype=complex), "v(plate)": np.asarray(volts)}
    raw.write(path, [raw.Plot("plate", "AC Analysis", "complex", list(vectors), vectors)])


def test_plate_impedance_is_the_volts_of_one_ampere(tmp_path):
    ac_run(tmp_path / "plate_ac.raw", [1.0], [1.5e7 - 2.0e5j])
    assert blocks.plate_impedance(tmp_path) == pytest.approx(abs(1.5e7 - 2.0e5j))


def test_plate_impedance_needs_its_one_point(tmp_path):
    ac_run(tmp_path / "plate_ac.raw", [1.0, 10.0], [1.5e7, 1.4e7])
    with pytest.raises(blocks.BlockError, match="one point at 1 Hz"):
        blocks.plate_impedance(tmp_path)
    with pytest.raises(blocks.BlockError, match="plate_ac"):
        blocks.plate_impedance(tmp_path / "none")


# INPUT RUN

def input_run(path, plate):
    time = np.linspace(0.0, 8e-3, 801)
    vectors = {"time": time, "v(gate)": 0.9 + 0 * time, "v(plate)": plate + 0 * time,
               "v(diff)": 0.9 + 10 * np.clip(time - 5e-3, 0, None), "v(force)": 0 * time,
               "i(vprobe_gate)": -1e-17 + 0 * time}
    raw.write(path, [raw.Plot("input", "Transient Analysis", "real", list(vectors), vectors)])


def test_read_input_drive_is_gate_over_plate(tmp_path):
    input_run(tmp_path / "input_fine.raw", 0.38)
    drive, diff, switch = blocks.read_input(tmp_path / "input_fine.raw", np.array([6e-3]))
    assert drive == pytest.approx(0.52)
    assert diff[0] == pytest.approx(0.91)
    assert switch == pytest.approx(1e-15)


def test_read_input_with_the_gate_under_plate_fails(tmp_path):
    input_run(tmp_path / "input_fine.raw", 0.95)
    with pytest.raises(blocks.BlockError, match="below PLATE"):
        blocks.read_input(tmp_path / "input_fine.raw", np.array([6e-3]))


# NEURON AT A GRID POINT

def test_neuron_job_carries_its_supply_and_temperature():
    run = blocks.NeuronRun(5e-10, 0.2, 0.39, 0.35, 1.62, 70.0)
    (source, name, params, subs), = blocks.neuron_jobs([run], [0.02], "_grid")
    assert name == "neuron_grid_0"
    assert params == {"leak": 0.2, "thr": 0.39, "refr": 0.35, "current": 5e-10}
    assert (subs["supply"], subs["temperature"], subs["stop"]) == ("1.62", "70", "0.02")
