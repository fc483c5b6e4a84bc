"""records/model_hist.py: the histogram record's reading of the model_chatter runs; a missing, short
or garbled run fails the record."""
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("model_hist", Path(__file__).parent.parent / "records" / "model_hist.py")
model_hist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_hist)


def write_csv(path, n=100, extra=""):
    rows = ["code,edge,amplitude_mv"]
    for code in model_hist.CODES:
        rows += [f"{code},assert,{40 + code + i * 1e-3}" for i in range(n)]
        rows += [f"{code},deassert,{38 + code + i * 1e-3}" for i in range(n)]
    path.write_text("\n".join(rows) + "\n" + extra)


def test_crossings_read_by_code_and_edge(tmp_path):
    write_csv(tmp_path / "r.csv")
    levels = model_hist.crossings(tmp_path / "r.csv")
    assert len(levels[8, "assert"]) == 100
    assert levels[8, "deassert"][1] == pytest.approx(46.001)


def test_crossings_fail_missing_short_or_garbled(tmp_path):
    with pytest.raises(model_hist.RecordError):
        model_hist.crossings(tmp_path / "none.csv")
    write_csv(tmp_path / "short.csv", n=99)
    with pytest.raises(model_hist.RecordError):
        model_hist.crossings(tmp_path / "short.csv")
    write_csv(tmp_path / "bad.csv", extra="8,assert,4x.1\n")
    with pytest.raises(model_hist.RecordError):
        model_hist.crossings(tmp_path / "bad.csv")
    write_csv(tmp_path / "code.csv", extra="3,assert,41.0\n")
    with pytest.raises(model_hist.RecordError):
        model_hist.crossings(tmp_path / "code.csv")


def test_printed_needs_its_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# model ...\nextra_transitions = 0\nnoise_est_mv = 0.5\n")
    with pytest.raises(model_hist.RecordError):
        model_hist.printed(log)
    log.write_text("# model x\nextra_transitions = 0\nnoise_est_mv = 0.5\nh2_loop_mv = 3.9\n")
    figures, notes = model_hist.printed(log)
    assert figures["h2_loop_mv"] == 3.9 and notes == ["model x"]


def test_stats_known_answer():
    mean, sigma, lo, hi = model_hist.stats([1.0, 2.0, 3.0, 4.0])
    assert (mean, lo, hi) == (2.5, 1.0, 4.0)
    assert sigma == pytest.approx(1.2909944, rel=1e-6)
