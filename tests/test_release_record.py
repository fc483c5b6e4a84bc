"""Tests of the release record's table writer (records/release_mc.py)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("release_mc", ROOT / "records" / "release_mc.py")
release = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(release)


def post_log(folder, late, burst=20.0, held=0.0, skip=None):
    folder.mkdir(parents=True)
    lines = []
    for hyst in range(8):
        for name, value in (("held", held), ("burst", burst), ("late", late.get(hyst, 0.0))):
            if (name, hyst) != skip:
                lines.append(f"{name}_h{hyst}_ns = {value:g}")
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_counts_and_the_longest_late_time_in_either_order(tmp_path):
    bench = tmp_path / "thr0" / "spec" / "release_codes"
    post_log(bench / "ss_cold_a_mv_39.59_thr_0.0_sample_1", {7: 400.0, 4: 12.5})
    post_log(bench / "ss_cold_a_mv_39.59_thr_0.0_sample_2", {7: 90.0})
    post_log(bench / "ss_cold_a_mv_39.59_thr_0.0_sample_3", {})
    runs = release.samples_in([tmp_path / "thr0"])
    assert list(runs) == [("ss_cold", 0)]
    a_mv, samples = runs["ss_cold", 0]
    assert a_mv == pytest.approx(39.59)
    assert release.summary(samples, 7) == (2, 3, 0, 400.0, [1, 2], [])
    assert release.summary(samples, 4) == (1, 3, 0, 12.5, [1], [])
    assert release.summary(samples, 0) == (0, 3, 0, 0.0, [], [])
    # The longest is taken whichever sample holds it.
    swapped = {1: samples[2], 2: samples[1], 3: samples[3]}
    assert release.summary(swapped, 7)[3] == 400.0


def test_a_sample_without_a_figure_and_a_run_not_found_are_misses(tmp_path):
    bench = tmp_path / "thr0" / "spec" / "release_codes"
    post_log(bench / "ss_hot_a_mv_39.59_thr_0_sample_1", {}, skip=("late", 5))
    post_log(bench / "ss_hot_a_mv_39.59_thr_0_sample_2", {5: 30.0})
    runs = release.samples_in([tmp_path / "thr0"])
    assert release.summary(runs["ss_hot", 0][1], 5) == (1, 1, 0, 30.0, [2], [1])
    text = release.table("test", ["ss_hot", "ss_cold"], [0], runs)
    assert "| ss_hot | 0 | 59.39 | 5 | 1 of 1 | 1 | 0 | 30 | 2; no figure from samples 1 (missed) |" in text
    assert "| ss_cold | 0 | | | not run: no sample folder | | | | missed |" in text


def test_no_run_at_all_fails(tmp_path):
    with pytest.raises(release.RecordError):
        release.main(["release_mc.py", "test", "ss_hot", "0", str(tmp_path)])
