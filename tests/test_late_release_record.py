"""Tests of the late-release record's readers (records/late_release.py)."""
import importlib.util
from pathlib import Path

import pytest

from euclos_model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("late_release_record", ROOT / "records" / "late_release.py")
record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(record)

TABLE = """| corner | threshold code | burst (mV at the pins) | hysteresis code | stayed set | set | held | longest late (ns) | samples that stayed set |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | 59.01 | 3 | 0 of 30 | 30 | 0 | 0 | none |
| ss_hot | 0 | 59.01 | 6 | 3 of 30 | 29 | 2 | 400 | 3, 20, 25 |
| ss_cold | 1 | 64.92 | 6 | 1 of 30 | 30 | 0 | 12 | 7 |
| ss_cold | 0 | 59.01 | 4 | 1 of 29 | 30 | 0 | 8 | 25; no figure from samples 4 (missed) |
"""


def test_release_record_reads_code_0_rows(tmp_path):
    path = tmp_path / "release_mc.md"
    path.write_text(TABLE)
    found = record.release_record(path)
    assert found == {("ss_hot", 3): ([], 30, 0.0), ("ss_hot", 6): ([3, 20, 25], 30, 400.0),
                     ("ss_cold", 4): ([25], 29, 8.0)}


def test_release_record_without_rows_fails(tmp_path):
    path = tmp_path / "release_mc.md"
    path.write_text("# nothing here\n")
    with pytest.raises(MeasureError):
        record.release_record(path)


def test_model_figures_missing_run_or_figure_fails(tmp_path):
    with pytest.raises(MeasureError):
        record.model_figures(tmp_path, "ss_hot")
    log = tmp_path / "spec" / "late_release" / "ss_hot" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("tau_ns = 29.0\n")
    with pytest.raises(MeasureError):
        record.model_figures(tmp_path, "ss_hot")
