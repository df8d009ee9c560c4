import sys
from pathlib import Path

import pytest

from dattap import spread

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from synthetic import Transient, train  # noqa: E402


def window_run(path, spikes, span="fine", level=5.0):
    bench = Transient(step=1e-4)
    release = bench.segment(span, [(level, 0.036)], spikes=spikes)
    bench.write(path)
    return release


# SPREAD

def test_spread_in_both_orders():
    assert spread.spread({"1p62v_0c": 400.0, "1p98v_70c": 800.0}) == (2.0, "1p62v_0c", "1p98v_70c")
    assert spread.spread({"1p98v_70c": 800.0, "1p62v_0c": 400.0}) == (2.0, "1p62v_0c", "1p98v_70c")
    three = {"a": 500.0, "b": 450.0, "c": 540.0}
    assert spread.spread(three) == (pytest.approx(1.2), "b", "c")
    assert spread.spread(dict(reversed(list(three.items())))) == (pytest.approx(1.2), "b", "c")


def test_spread_needs_positive_rates():
    for rates in ({"a": 400.0}, {}, {"a": 400.0, "b": 0.0}, {"a": -400.0, "b": 400.0},
                  {"a": 400.0, "b": float("nan")}, {"a": 400.0, "b": float("inf")}):
        with pytest.raises(spread.SpreadError):
            spread.spread(rates)


def test_grid_is_the_specification_range():
    assert spread.SUPPLIES == (1.62, 1.8, 1.98)
    assert spread.TEMPERATURES == (0.0, 27.0, 70.0)
    assert spread.point_name(1.62, 0.0) == "1p62v_0c"
    assert spread.point_name(1.8, 27.0) == "1p8v_27c"
    assert spread.point_name(1.98, -5.0) == "1p98v_m5c"


# RATE OF ONE POINT

def test_point_rate_known_answer(tmp_path):
    # the first interval is irregular and dropped; the rest run at 500 Hz
    window_run(tmp_path / "run.raw", train(0.004, 500.0, count=8))
    hz, since = spread.point_rate(tmp_path / "run.raw")
    assert hz == pytest.approx(500.0, rel=1e-6)
    assert since == pytest.approx(0.004 + 7.5 / 500.0, rel=1e-6)


def test_point_rate_fails_without_a_rate(tmp_path):
    window_run(tmp_path / "few.raw", train(0.004, 500.0, count=4))
    with pytest.raises(spread.SpreadError):
        spread.point_rate(tmp_path / "few.raw")
    window_run(tmp_path / "wide.raw", train(0.004, 500.0, count=8), span="wide")
    with pytest.raises(spread.SpreadError):
        spread.point_rate(tmp_path / "wide.raw")
    window_run(tmp_path / "level.raw", train(0.004, 500.0, count=8), level=4.0)
    with pytest.raises(spread.SpreadError):
        spread.point_rate(tmp_path / "level.raw")
    with pytest.raises(spread.SpreadError):
        spread.point_rate(tmp_path / "missing.raw")
    data = (tmp_path / "few.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(spread.SpreadError):
        spread.point_rate(tmp_path / "cut.raw")


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spread.main([]) == 1
    assert "is not set" in capsys.readouterr().err
