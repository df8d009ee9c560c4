import pytest

from dattap import hold

LOG = """Circuit: hold at 5 n, fine
Initial Transient Solution
diff_start          =  1.182400e+00
drift_n = 2.893700e-02
Total analysis time (seconds) = 12.5
"""


def test_drift_read():
    assert hold.drift(LOG) == pytest.approx(0.028937)


def test_solver_trouble_fails():
    with pytest.raises(hold.HoldError):
        hold.drift(LOG + "doAnalyses: TRAN:  Timestep too small; time = 0.234\n")


def test_failed_measure_fails():
    with pytest.raises(hold.HoldError):
        hold.drift(LOG + " meas tran diff_end find v(xbench.xdut.diff) at=0.11 failed!\n")


def test_missing_or_repeated_drift_fails():
    with pytest.raises(hold.HoldError):
        hold.drift(LOG.replace("drift_n", "drift"))
    with pytest.raises(hold.HoldError):
        hold.drift(LOG + "drift_n = 1\n")


def test_worst_in_both_orders():
    assert hold.worst({"drift_0n_n": 1e-4, "drift_20n_wide_n": 0.14}) == ("drift_20n_wide_n", 0.14)
    assert hold.worst({"drift_20n_wide_n": 0.14, "drift_0n_n": 1e-4}) == ("drift_20n_wide_n", 0.14)
    with pytest.raises(hold.HoldError):
        hold.worst({})


def test_deck_sets_level_and_range(tmp_path):
    text = hold.deck(".", "h.spice", "n.spice", 20.0, 1)
    assert ".param level = 20 wide = 1" in text
    assert text.index('.include "h.spice"') < text.index('.include "n.spice"') < text.index(".param level")


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert hold.main([]) == 1
    assert "is not set" in capsys.readouterr().err
