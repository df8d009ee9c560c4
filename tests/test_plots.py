import pytest

from dattap import plots

GRID = {(1.62, 0): 455.4, (1.62, 27): 457.2, (1.62, 70): 489.9,
        (1.8, 0): 470.5, (1.8, 27): 465.7, (1.8, 70): 493.7,
        (1.98, 0): 481.1, (1.98, 27): 472.7, (1.98, 70): 496.9}


def spread_log(path, grid, ratio=1.091):
    lines = []
    for (vdd, temp), hz in grid.items():
        name = f"{vdd:g}v_{temp:g}c".replace(".", "p")
        lines += [f"rate_{name}_hz = {hz}", f"since_release_{name}_ms = 35.1"]
    if ratio is not None:
        lines.append(f"curve_spread = {ratio}")
    path.write_text("\n".join(lines) + "\n")


def test_spread_points(tmp_path):
    spread_log(tmp_path / "spread.log", GRID)
    points, supplies, temperatures, ratio = plots.spread_points(tmp_path / "spread.log")
    assert points == GRID
    assert supplies == [1.62, 1.8, 1.98] and temperatures == [0, 27, 70]
    assert ratio == pytest.approx(1.091)
    plots.spread(tmp_path / "spread.log", tmp_path / "spread.png", "test run")
    assert (tmp_path / "spread.png").stat().st_size > 0


def test_spread_points_incomplete(tmp_path):
    partial = {key: hz for key, hz in GRID.items() if key != (1.8, 27)}
    spread_log(tmp_path / "spread.log", partial)
    with pytest.raises(plots.PlotError, match="8 rates"):
        plots.spread_points(tmp_path / "spread.log")

    spread_log(tmp_path / "spread.log", GRID, ratio=None)
    with pytest.raises(plots.PlotError, match="0 curve_spread"):
        plots.spread_points(tmp_path / "spread.log")

    with pytest.raises(plots.PlotError, match="missing.log"):
        plots.spread_points(tmp_path / "missing.log")
