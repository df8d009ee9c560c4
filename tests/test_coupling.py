import pytest

from dattap import coupling

NETLIST = """* extracted
.subckt dattap vdd vss taxel plate iref reset range spike
Xn1 spike xneuron_spike_b vdd vss inv
C1 taxel spike 0.012f
C2 xneuron_spike_b taxel 3e-18
C3 spike
+ taxel 0.004fF
C4 taxel vss 40f
C5 taxel xinput_diff 0.025p
C6 plate spike 0.007f
C7 xneuron_spike_b plate 0.005f
C8 plate vss 2p
.ends dattap
"""


def test_known_couplings():
    figures = coupling.measure(NETLIST)
    assert figures["spike_gate_ff"] == pytest.approx(0.016)
    assert figures["spike_b_gate_ff"] == pytest.approx(0.003)
    assert figures["gate_total_ff"] == pytest.approx(0.016 + 0.003 + 40 + 25)


def test_known_plate_couplings():
    figures = coupling.measure(NETLIST)
    assert figures["spike_plate_ff"] == pytest.approx(0.007)
    assert figures["spike_b_plate_ff"] == pytest.approx(0.005)


def test_plate_stays_out_of_the_gate_figures():
    beside = NETLIST.replace("C6 plate spike", "C6 taxel spike")
    figures = coupling.measure(beside)
    assert figures["spike_plate_ff"] == 0
    assert figures["spike_gate_ff"] == pytest.approx(0.023)


def test_either_order_adds_up():
    swapped = NETLIST.replace("C1 taxel spike", "C1 spike taxel")
    assert coupling.measure(swapped) == coupling.measure(NETLIST)


def test_no_capacitor_between_nets_reads_zero():
    quiet = NETLIST.replace("C2 xneuron_spike_b taxel 3e-18\n", "")
    assert coupling.measure(quiet)["spike_b_gate_ff"] == 0


def test_values():
    assert coupling.value("1.5f") == pytest.approx(1.5e-15)
    assert coupling.value("2e-15") == pytest.approx(2e-15)
    assert coupling.value("0.3p") == pytest.approx(3e-13)
    with pytest.raises(coupling.NetlistError):
        coupling.value("1.5x")


def test_missing_plate_port_fails():
    without = NETLIST.replace("taxel plate iref", "taxel iref")
    with pytest.raises(coupling.NetlistError, match="no port plate"):
        coupling.measure(without)


def test_missing_inverse_fails():
    without = NETLIST.replace("xneuron_spike_b", "xneuron_other")
    with pytest.raises(coupling.NetlistError):
        coupling.measure(without)


def test_unfinished_subcircuit_fails():
    with pytest.raises(coupling.NetlistError):
        coupling.measure(NETLIST.replace(".ends dattap", ""))


def test_garbled_value_fails(tmp_path, capsys):
    path = tmp_path / "dattap.spice"
    path.write_text(NETLIST.replace("0.012f", "0.0.12f"))
    assert coupling.main([str(path)]) == 1
    assert "not a capacitance" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "none.spice")]) == 1
    assert capsys.readouterr().out == ""


def test_prints_figures(tmp_path, capsys):
    path = tmp_path / "dattap.spice"
    path.write_text(NETLIST)
    assert coupling.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "spike_gate_ff = 0.016" in out
    assert "spike_plate_ff = 0.007" in out
    assert "spike_b_plate_ff = 0.005" in out
