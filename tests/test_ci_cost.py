"""CI cost record and the runs' CPU time."""
import importlib.util
import os
from pathlib import Path

import pytest

from euclos_model import cpu

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ci_cost", ROOT / "records" / "ci_cost.py")
ci_cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ci_cost)

START = 1_700_000_000.0


def run_folder(folder, wall, cpu_s=None, cpu_text=None, log="run.log"):
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("cd x && ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    os.utime(folder / f"{log}.cmd", (START, START))
    os.utime(folder / log, (START + wall, START + wall))
    if cpu_s is not None or cpu_text is not None:
        (folder / "cpu_time.txt").write_text(cpu_text or f"cpu_s = {cpu_s:.2f}\nsource = ngspice\n")
        os.utime(folder / "cpu_time.txt", (START + wall / 2, START + wall / 2))


def config(tmp_path, name="euclos"):
    folder = tmp_path / name
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(f'{{"verdict": "OPEN", "name": "{name}"}}')
    return folder


def by_bench(found):
    return {(row["bench"], row["fault"]): row for row in found}


def test_cost_sums_cpu_where_measured_and_wall_elsewhere(tmp_path):
    folder = config(tmp_path)
    run_folder(folder / "spec" / "hyst" / "tt", wall=300, cpu_s=240)
    run_folder(folder / "spec" / "hyst" / "ss_hot", wall=100, cpu_s=90, log="command.log")
    run_folder(folder / "spec" / "release_mc" / "ss_hot_sample_1", wall=50)
    run_folder(folder / "spec" / "release_mc" / "ss_hot_sample_2", wall=70)
    run_folder(folder / "faults" / "startup_switch_open" / "run" / "spec" / "cgm_start" / "tt", wall=20, cpu_s=18)
    rows = by_bench(ci_cost.rows([folder]))
    hyst = rows["hyst", ""]
    assert (hyst["runs"], hyst["measured"]) == (2, 2)
    assert hyst["cost"] == pytest.approx(330)
    assert hyst["wall"] == pytest.approx(400)
    assert hyst["longest"] == pytest.approx(300)
    release = rows["release_mc", ""]
    assert (release["measured"], release["cost"], release["longest"]) == (0, pytest.approx(120), pytest.approx(70))
    assert rows["cgm_start", "startup_switch_open"]["cost"] == pytest.approx(18)
    text = ci_cost.table("a test run", ci_cost.rows([folder]))
    assert "| euclos | hyst | 2 | 2 | 5.5 | 6.7 | 5.0 |" in text
    assert "| all | total | 5 | 3 | 7.8 | 9.0 | 5.0 |" in text
    assert "2 of 5 runs wrote no CPU time" in text


def test_longest_run_is_the_longest_in_either_order(tmp_path):
    for order, walls in (("a", (30, 200)), ("b", (200, 30))):
        folder = config(tmp_path / order)
        run_folder(folder / "spec" / "levels" / "ss_cold", wall=walls[0], cpu_s=walls[0])
        run_folder(folder / "spec" / "levels" / "tt", wall=walls[1], cpu_s=walls[1])
        assert by_bench(ci_cost.rows([folder]))["levels", ""]["longest"] == pytest.approx(200)


def test_a_run_cut_short_fails(tmp_path):
    folder = config(tmp_path)
    run_folder(folder / "spec" / "idd" / "tt", wall=10, cpu_s=9)
    (folder / "spec" / "idd" / "tt" / "run.log").unlink()
    with pytest.raises(ci_cost.CostError):
        ci_cost.rows([folder])


def test_a_missing_sample_fails(tmp_path):
    folder = config(tmp_path)
    run_folder(folder / "spec" / "quiet_mc" / "tt_sample_1", wall=10, cpu_s=9)
    run_folder(folder / "spec" / "quiet_mc" / "tt_sample_3", wall=10, cpu_s=9)
    with pytest.raises(ci_cost.CostError, match="lacks samples"):
        ci_cost.rows([folder])


def test_a_garbled_cpu_file_fails(tmp_path):
    folder = config(tmp_path)
    run_folder(folder / "spec" / "idd" / "tt", wall=10, cpu_text="cpu_s = twelve\n")
    with pytest.raises(ci_cost.CostError):
        ci_cost.rows([folder])


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.rows([tmp_path / "comparator"])
    (tmp_path / "nameless").mkdir()
    (tmp_path / "nameless" / "report.json").write_text("{}")
    with pytest.raises(ci_cost.CostError, match="names no configuration"):
        ci_cost.rows([tmp_path / "nameless"])
    folder = config(tmp_path, "comparator")
    with pytest.raises(ci_cost.CostError, match="no bench runs"):
        ci_cost.rows([folder])


def fake_process(proc, pid, name, parent, utime, stime):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    # fields after the name: state, ppid, then nine more before utime and stime
    fields = ["S", str(parent)] + ["0"] * 9 + [str(utime), str(stime)] + ["0"] * 6
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")


def test_cpu_of_the_simulator_above_the_shell(tmp_path):
    fake_process(tmp_path, 40, "ngspice", 30, utime=1234, stime=66)
    fake_process(tmp_path, 41, "sh", 40, utime=1, stime=0)
    fake_process(tmp_path, 42, "python", 41, utime=5, stime=1)
    simulator = cpu.simulator_above(42, proc=tmp_path)
    assert simulator == 40
    # 1300 ticks at 100 a second; user and system time both count
    assert cpu.process_seconds(simulator, proc=tmp_path, ticks=100) == pytest.approx(13.0)


def test_cpu_without_a_simulator_fails(tmp_path):
    fake_process(tmp_path, 41, "sh", 1, utime=1, stime=0)
    fake_process(tmp_path, 42, "python", 41, utime=5, stime=1)
    with pytest.raises(cpu.CpuError):
        cpu.simulator_above(42, proc=tmp_path)
    with pytest.raises(OSError):
        cpu.process_seconds(99, proc=tmp_path)


def test_cpu_file_reads_back(tmp_path):
    cpu.write(tmp_path, 12.345, "ngspice")
    assert ci_cost.cpu_of(tmp_path) == pytest.approx(12.35)


def test_an_earlier_run_beside_with_the_ratio(tmp_path):
    before = config(tmp_path / "before")
    run_folder(before / "spec" / "hyst" / "tt", wall=600)
    run_folder(before / "spec" / "cin" / "tt", wall=60)
    after = config(tmp_path / "after")
    run_folder(after / "spec" / "hyst" / "tt", wall=200, cpu_s=180)
    text = ci_cost.table("now", ci_cost.rows([after]), ("then", ci_cost.rows([before])))
    assert "| euclos | hyst | 1 | 1 | 3.0 | 3.3 | 3.3 | 10.0 |" in text
    assert "| euclos | cin | - | - | - | - | - | 1.0 |" in text
    # 180 s against 660 s
    assert "cost is 27 % of the earlier run's" in text
    with pytest.raises(ci_cost.CostError):
        ci_cost.main(["now", str(after), "--against", "then"])
