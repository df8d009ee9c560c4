import shutil
from pathlib import Path

import pytest

from dattap import records

CASES = Path(__file__).parent / "cases" / "model"


def test_figures_read_name_value_lines(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("rate_5n_hz = 693.6\nnoise\nrate_0p5n_hz = 6.67\n")
    assert records.figures(log) == {"rate_5n_hz": 693.6, "rate_0p5n_hz": 6.67}


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("rate_5n_hz = 69x3\n")
    with pytest.raises(records.RecordError, match="unreadable"):
        records.figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.figures(tmp_path / "post.log")


def test_sweep_records_a_missing_corner_as_a_failure(tmp_path):
    model_runs, benches = tmp_path / "model", tmp_path / "benches"
    folder = model_runs / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "params.json", folder / "params.json")
    for bench, text in (("fine", "rate_0p5n_hz = 0\nrate_5n_hz = 500\n"),
                        ("wide", "rate_0n_hz = 0\nrate_2n_hz = 40\n")):
        path = benches / "spec" / bench / "tt"
        path.mkdir(parents=True)
        (path / "post.log").write_text(text)
    out = tmp_path / "sweep.csv"
    assert records.sweep(model_runs, out, "make sweep", benches) == 1
    text = out.read_text()
    assert "# failure: ss_cold: model:" in text
    assert "# failure: tt: 9 of 13 transistor points missing" in text
    assert "tt,fine,5.0," in text
