"""CI cost record and the runs' CPU time."""
import importlib.util
import json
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


def sample_file(tmp_path, records):
    path = tmp_path / "sampled.json"
    path.write_text(json.dumps({f"{i}:1": record for i, record in enumerate(records)}))
    return path


def test_sampled_puts_each_process_to_its_bench(tmp_path):
    root = "/x/build/signoff"
    path = sample_file(tmp_path, [
        {"cmd": f"ngspice -b {root}/euclos/spec/hyst/tt/run.sp", "cwd": f"{root}/euclos/spec/hyst/tt", "cpu": 120.0},
        {"cmd": f"ngspice -b {root}/euclos/spec/hyst/ss_hot/run.sp", "cwd": "/x", "cpu": 60.0},
        {"cmd": "ngspice -b levels_chain.sp", "cwd": f"{root}/euclos/spec/levels/tt", "cpu": 30.0},
        {"cmd": "ngspice -b run.sp", "cwd": f"{root}/euclos/faults/cf/run/spec/filter_loop/tt", "cpu": 3.0},
        {"cmd": "make test", "cwd": "/x", "cpu": 7.5}])
    cost, other = ci_cost.sampled(path)
    assert cost == {("euclos", "hyst", ""): 180.0, ("euclos", "levels", ""): 30.0,
                    ("euclos", "filter_loop", "cf"): 3.0}
    assert other == 7.5


def test_sampled_fails_on_a_garbled_or_empty_file(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.sampled(sample_file(tmp_path, [{"cmd": "ngspice", "cpu": "many"}]))
    (tmp_path / "empty.json").write_text("{}")
    with pytest.raises(ci_cost.CostError):
        ci_cost.sampled(tmp_path / "empty.json")
    (tmp_path / "cut.json").write_text('{"1:1": {"cmd"')
    with pytest.raises(ci_cost.CostError):
        ci_cost.sampled(tmp_path / "cut.json")


def test_time_log_adds_user_and_system_and_fails_without_them(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text("CI took 10 s\n\tUser time (seconds): 600.50\n\tSystem time (seconds): 30.25\n")
    assert ci_cost.time_log(log) == pytest.approx(630.75)
    log.write_text("\tUser time (seconds): 600.50\n")
    with pytest.raises(ci_cost.CostError):
        ci_cost.time_log(log)


def test_table_sets_sampled_costs_and_totals_beside(tmp_path, capsys):
    folder = config(tmp_path / "build" / "signoff")
    run_folder(folder / "spec" / "hyst" / "tt", 100, cpu_s=90)
    run_folder(folder / "spec" / "idd" / "tt", 20)
    now = sample_file(tmp_path, [{"cmd": "ngspice", "cwd": f"{folder}/spec/hyst/tt", "cpu": 89.0}])
    earlier_dir = tmp_path / "earlier"
    earlier_dir.mkdir()
    before = sample_file(earlier_dir, [{"cmd": "ngspice", "cwd": "/y/build/signoff/euclos/spec/hyst/tt", "cpu": 300.0},
                                       {"cmd": "ngspice", "cwd": "/y/build/signoff/euclos/spec/old/tt", "cpu": 60.0}])
    log, earlier_log = tmp_path / "now.log", tmp_path / "before.log"
    log.write_text("User time (seconds): 100\nSystem time (seconds): 20\n")
    earlier_log.write_text("User time (seconds): 400\nSystem time (seconds): 80\n")
    assert ci_cost.main(["now", str(folder), "--sampled", str(now), "--against-sampled", "before", str(before),
                         "--time-log", str(log), "--against-time-log", str(earlier_log)]) == 0
    text = capsys.readouterr().out
    assert "| euclos | hyst | 1 | 1 | 1.5 | 1.7 | 1.7 | 1.5 | 5.0 |" in text
    assert "old (1.0 CPU-min)" in text
    assert "2.0 CPU-minutes, against 8.0 for the earlier run (25 %)" in text


def test_main_fails_on_a_lone_earlier_time_log(tmp_path):
    folder = config(tmp_path)
    run_folder(folder / "spec" / "idd" / "tt", 20)
    with pytest.raises(ci_cost.CostError):
        ci_cost.main(["now", str(folder), "--against-time-log", "x.log"])
