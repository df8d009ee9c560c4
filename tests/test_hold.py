import pytest

from dattap import hold, taxel

NETLIST = """* two cells
.subckt level_stage vdd vss diff nbias offset vin
X0 vin diff vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8
.ends
.subckt input_stage vdd vss gate diff nbias reset range
X1 diff gate vdd vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=8
X2 middle reset_b gate park
+ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 gate diff sky130_fd_pr__cap_mim_m3_1 l=11.35 w=11.35
X4 gate nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""

FIVE = hold.Level("5n_fine", 5.0, 0, 0.1)
GRIP = hold.GRIP
FOUND = [hold.Probe("a", "switch_junction_fa"), hold.Probe("b", "switch_channel_fa"),
         hold.Probe("c", "switch_gidl_fa"), hold.Probe("d", "input_oxide_fa"),
         hold.Probe("e", "input_oxide_fa"), hold.Probe("f", "switch_junction_fa")]


def log(drift=0.1, gate=1.0, plate=0.0, probes=(-1.2e-15, 2e-18, 0.0, 3e-19, -4e-19, 0.0)):
    lines = ["Circuit: hold", "diff_start          =  1.182400e+00",
             f"gate_end            =  {gate:e}", f"plate_end           =  {plate:e}"]
    lines += [f"probe{k}              =  {value:e}" for k, value in enumerate(probes)]
    lines += [f"drift_n = {drift:e}", "gate_park_mv = -8.330000e-01",
              "Total analysis time (seconds) = 12.5", ""]
    return "\n".join(lines)


# PATHS INTO THE GATE

def test_probes_find_every_path_into_the_gate():
    found = {(p.path, p.group) for p in hold.probes(NETLIST)}
    device = "@m.xinput.x2.msky130_fd_pr__pfet_01v8"
    sink = "@m.xinput.x4.msky130_fd_pr__nfet_01v8"
    assert (f"{device}[ibs]", "switch_junction_fa") in found
    assert (f"{device}[id]", "switch_channel_fa") in found
    assert (f"{device}[igisl]", "switch_gidl_fa") in found
    assert (f"{sink}[ibd]", "switch_junction_fa") in found
    assert (f"{sink}[igidl]", "switch_gidl_fa") in found
    for part in ("igs", "igd", "igb"):
        assert (f"@m.xinput.x1.msky130_fd_pr__pfet_01v8[{part}]", "input_oxide_fa") in found
    # the capacitor and the level stage's device are no paths
    assert not any(".x3." in path or ".x0." in path for path, _ in found)
    assert len(found) == 9


def test_probes_fail_without_the_cell_or_a_path():
    with pytest.raises(hold.HoldError):
        hold.probes(NETLIST.replace("input_stage", "other"))
    with pytest.raises(hold.HoldError):
        hold.probes(NETLIST.replace("X2 middle reset_b gate park", "X2 middle reset_b node park")
                    .replace("X4 gate nbias", "X4 node nbias"))
    with pytest.raises(hold.HoldError):
        hold.probes(NETLIST.replace(".ends\n", "", 2))


# FIGURES

def test_short_hold_reads_drift_and_offset_only():
    expected = {"drift_5n_fine_n": pytest.approx(0.1), "gate_park_5n_fine_mv": pytest.approx(-0.833)}
    assert hold.figures(log(), FIVE) == expected
    assert hold.figures(log(), FIVE, FOUND) == expected


def test_grip_sums_each_group():
    result = hold.figures(log(), GRIP, FOUND)
    assert result["drift_3n_2s_n"] == pytest.approx(0.1)
    assert result["switch_junction_fa"] == pytest.approx(1.2)
    assert result["switch_channel_fa"] == pytest.approx(2e-3)
    assert result["switch_gidl_fa"] == 0
    assert result["input_oxide_fa"] == pytest.approx(0.7e-3)


def test_grip_gate_current_from_the_charge():
    # 0.1 N at 3 N: 21.3 fF of taxel over 1 N at a 1 V drive is 2.13 fC, so 0.107 fA over 2 s
    result = hold.figures(log(drift=0.1, gate=1.0), GRIP, FOUND)
    charge = taxel.capacitance(4.0) - taxel.capacitance(3.0)
    assert charge == pytest.approx(21.34e-15, rel=1e-3)
    assert result["gate_current_fa"] == pytest.approx(1e15 * 0.1 * charge / 2, rel=1e-9)
    doubled = hold.figures(log(drift=0.1, gate=2.0), GRIP, FOUND)
    assert doubled["gate_current_fa"] == pytest.approx(2 * result["gate_current_fa"])
    # the drive is the gate less the plate
    plated = hold.figures(log(drift=0.1, gate=1.5, plate=1.0), GRIP, FOUND)
    assert plated["gate_current_fa"] == pytest.approx(0.5 * result["gate_current_fa"])


def test_broken_logs_fail():
    with pytest.raises(hold.HoldError):
        hold.figures(log().replace("probe5", "other"), FIVE, FOUND)
    with pytest.raises(hold.HoldError):
        hold.figures(log() + "doAnalyses: TRAN:  Timestep too small; time = 0.234\n", FIVE, FOUND)
    with pytest.raises(hold.HoldError):
        hold.figures(log() + " meas tran diff_end find v(diff) at=0.11 failed!\n", FIVE, FOUND)
    with pytest.raises(hold.HoldError):
        hold.figures(log() + "drift_n = 1\n", FIVE, FOUND)
    with pytest.raises(hold.HoldError):
        hold.figures(log().split("drift_n")[0], FIVE, FOUND)
    with pytest.raises(hold.HoldError):
        hold.figures(log().replace("gate_park_mv", "gate_park"), FIVE, FOUND)
    with pytest.raises(hold.HoldError):
        hold.figures(log().replace("plate_end", "plate"), GRIP, FOUND)


def test_worst_in_both_orders():
    assert hold.worst({"drift_0n_n": 1e-4, "drift_20n_wide_n": 0.14}) == ("drift_20n_wide_n", 0.14)
    assert hold.worst({"drift_20n_wide_n": 0.14, "drift_0n_n": 1e-4}) == ("drift_20n_wide_n", 0.14)
    with pytest.raises(hold.HoldError):
        hold.worst({})


# DECKS

def test_channel_deck_sets_level_range_and_park():
    text = hold.channel_deck(".", "h.spice", "n.spice", hold.LEVELS[2], "xbench.xdut.xinput_park")
    assert ".param level = 20 wide = 1 hold = 0.1" in text
    assert text.index('.include "h.spice"') < text.index('.include "n.spice"') < text.index(".param level")
    assert "v(xbench.xdut.xinput_park)" in text and "@park@" not in text


def test_deck_sets_hold_and_probes():
    found = hold.probes(NETLIST)
    text = hold.deck(".", "h.spice", "n.spice", GRIP, found)
    assert ".param level = 3 wide = 0 hold = 2" in text
    assert "@save@" not in text and "@measure@" not in text
    assert f"meas tran probe8 find {found[8].path} at=$&end" in text


def test_park_node_in_either_netlist():
    extracted = ".subckt dattap vdd vss taxel\nX1 xinput_middle xinput_reset_b taxel xinput_park m\n.ends\n"
    schematic = ".subckt input_stage vdd vss gate diff\nXMsgate gate reset_b middle park m\n.ends\n"
    assert hold.park_node(extracted) == "xbench.xdut.xinput_park"
    assert hold.park_node(schematic) == "xbench.xdut.xinput.park"
    with pytest.raises(hold.HoldError):
        hold.park_node(".subckt dattap vdd vss taxel\nX1 a b taxel xinput_parked m\n.ends\n")


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert hold.main([]) == 1
    assert "is not set" in capsys.readouterr().err
    assert hold.main(["--channel"]) == 1


def test_levels_hold_what_the_rows_read():
    assert [level.name for level in hold.HELD] == ["0n", "5n_fine", "20n_wide"]
    assert all(level.hold == 0.1 for level in hold.HELD)
    assert hold.GRIP in hold.LEVELS and hold.GRIP not in hold.HELD
    assert (hold.GRIP.force, hold.GRIP.hold, hold.GRIP.wide) == (3.0, 2.0, 0)
