#!/usr/bin/env python3
"""CI cost per bench (generated: rerun the generator rather than editing the table).

Usage: python3 records/ci_cost.py RUN_LABEL OUT_DIR [OUT_DIR ...] [--against LABEL OUT_DIR ...]
           [--sampled JSON] [--against-sampled LABEL JSON] [--time-log LOG] [--against-time-log LOG]
           > records/ci_cost.md

Each OUT_DIR is the folder of one `signoff run` (build/signoff/euclos, build/signoff/comparator).
Every run folder under its spec/ and faults/*/run/spec/ is one simulation: its wall time runs from
run.log.cmd (command.log.cmd for a command bench), written as signoff starts it, to the last file
written in the folder. Its CPU time is
cpu_time.txt's (euclos_model/cpu.py), where the bench writes one. A missing configuration folder or
report, a run folder without its command line or log, a gap in the samples of a corner, and a
cpu_time.txt that does not read as `cpu_s = N` all fail: none is counted as zero. --against puts
an earlier run's cost beside each bench.

--sampled and --against-sampled read the JSON of records/cpu_sample.py, which sampled every
process's CPU time from /proc during a run: each process is put to the bench whose run folder its
command line or working folder names, and the rest (make test, the builds, signoff's own work and
the command benches' Python) is counted apart. --time-log and --against-time-log read the whole
run's user and system time from /usr/bin/time -v's report in a CI log.
"""
import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_FILE = "cpu_time.txt"
CPU_LINE = re.compile(r"^cpu_s = ([0-9]+(?:\.[0-9]+)?)$", re.M)
SAMPLE = re.compile(r"^(?P<point>.+)_sample_(?P<sample>[0-9]+)$")
RUN_FOLDER = re.compile(r"/build/signoff/(?P<config>[^/\s]+)/(?:faults/(?P<fault>[^/\s]+)/run/)?spec/(?P<bench>[^/\s]+)/")
TIME_LINE = re.compile(r"^\s*(User|System) time \(seconds\): ([0-9.]+)\s*$", re.M)


class CostError(RuntimeError):
    pass


class Run:
    def __init__(self, folder):
        self.folder = folder
        # a deck's log is run.log, a command bench's command.log
        logs = [name for name in ("run.log", "command.log") if (folder / name).is_file()
                and (folder / f"{name}.cmd").is_file()]
        if not logs:
            raise CostError(f"{folder}: no run.log or command.log beside its .cmd (a run that did not start "
                            "or was cut short)")
        start = (folder / f"{logs[0]}.cmd").stat().st_mtime
        self.wall = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file()) - start
        self.cpu = cpu_of(folder)


def cpu_of(folder):
    """The run's CPU seconds from cpu_time.txt, or None where the bench writes none."""
    path = folder / CPU_FILE
    if not path.exists():
        return None
    match = CPU_LINE.search(path.read_text(errors="replace"))
    if not match:
        raise CostError(f"{path}: no line 'cpu_s = N'")
    return float(match[1])


def runs_of(bench_folder):
    """The runs of one bench: every folder under it that holds files, checked for gaps in the
    samples of each corner."""
    runs = [Run(folder) for folder in sorted(bench_folder.iterdir()) if folder.is_dir()]
    if not runs:
        raise CostError(f"{bench_folder}: no run folders")
    samples = defaultdict(set)
    for run in runs:
        match = SAMPLE.match(run.folder.name)
        if match:
            samples[match["point"]].add(int(match["sample"]))
    for point, numbers in samples.items():
        missing = sorted(set(range(1, max(numbers) + 1)) - numbers)
        if missing:
            raise CostError(f"{bench_folder}: {point} lacks samples {missing}")
    return runs


def benches_of(config_folder):
    """{(bench, fault or ''): [runs]} of one signoff run's folder, and under the key '' the name of
    its configuration (from report.json)."""
    if not (config_folder / "report.json").is_file():
        raise CostError(f"{config_folder}: no report.json (the run is missing or did not finish)")
    report = json.loads((config_folder / "report.json").read_text())
    if not isinstance(report, dict) or not report.get("name"):
        raise CostError(f"{config_folder}: report.json names no configuration")
    found = {"": report["name"]}
    spec = config_folder / "spec"
    if spec.is_dir():
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            found[bench.name, ""] = runs_of(bench)
    for fault in sorted((config_folder / "faults").glob("*/run/spec")):
        for bench in sorted(path for path in fault.iterdir() if path.is_dir()):
            found[bench.name, fault.parent.parent.name] = runs_of(bench)
    if len(found) == 1:
        raise CostError(f"{config_folder}: no bench runs")
    return found


def sampled(path):
    """{(configuration folder, bench, fault): CPU seconds} from a records/cpu_sample.py JSON, and
    the seconds of the processes under no bench's run folder."""
    try:
        processes = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CostError(f"{path}: not a sample file ({error})") from error
    if not isinstance(processes, dict) or not processes:
        raise CostError(f"{path}: no processes sampled")
    cost, other = defaultdict(float), 0.0
    for record in processes.values():
        try:
            seconds = float(record["cpu"])
            text = f"{record['cmd']} {record['cwd']}/"
        except (KeyError, TypeError, ValueError) as error:
            raise CostError(f"{path}: garbled process record {record}") from error
        match = RUN_FOLDER.search(text)
        if match:
            cost[match["config"], match["bench"], match["fault"] or ""] += seconds
        else:
            other += seconds
    return dict(cost), other


def time_log(path):
    """The user plus system CPU seconds that /usr/bin/time -v reported in a log."""
    found = dict(TIME_LINE.findall(Path(path).read_text(errors="replace")))
    if set(found) != {"User", "System"}:
        raise CostError(f"{path}: no /usr/bin/time -v report (user and system time)")
    return float(found["User"]) + float(found["System"])


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def rows(config_folders):
    """One row a bench (and one a fault's rerun of it): its runs, CPU-measured runs, cost (CPU
    seconds where measured, else wall seconds), wall seconds and longest run's wall seconds."""
    out = []
    for folder in config_folders:
        found = benches_of(Path(folder))
        name = found.pop("")
        for (bench, fault), runs in found.items():
            out.append({"config": name, "folder": Path(folder).name, "bench": bench, "fault": fault,
                        "runs": len(runs),
                        "measured": sum(run.cpu is not None for run in runs),
                        "cost": sum(run.wall if run.cpu is None else run.cpu for run in runs),
                        "wall": sum(run.wall for run in runs), "longest": max(run.wall for run in runs)})
    return out


def key(row):
    return row["config"], row["bench"], row["fault"]


def table(label, found, against=None, samples=None, earlier_samples=None, totals=None):
    """The cost table of one run; against = (label, rows) of an earlier run adds its cost beside;
    samples and earlier_samples = (label, (cost, other)) of records/cpu_sample.py add the sampled
    CPU time of this run and an earlier one; totals = (this run's seconds, earlier run's seconds or
    None) from /usr/bin/time."""
    earlier = {key(row): row for row in against[1]} if against else {}
    lines = ["# CI cost per bench", "",
             f"From {label}, written by records/ci_cost.py."
             + (f" The earlier run beside it is {against[0]}." if against else "")
             + (f" The earlier run sampled beside it is {earlier_samples[0]}." if earlier_samples else ""),
             "",
             "A run's CPU time is that of its simulator, read from /proc by the deck as it ends",
             "(euclos_model/cpu.py), or for a command bench its own and its simulators'. A run that",
             "writes none is costed by its wall time, from signoff's start of the run to the last file",
             "that it wrote, which also holds its post script and any wait for a core. Not counted:",
             "`make test`, the netlists, DRC, LVS and extraction, and the builds of the fault copies.",
             "A fault's rerun of its row has a line of its own.", ""]
    head = ["configuration", "bench", "runs", "runs with CPU time", "cost (CPU-min)", "wall (min)",
            "longest run (min)"] + (["earlier run's cost (CPU-min)"] if against else []) \
        + (["sampled (CPU-min)"] if samples else []) + (["earlier run, sampled (CPU-min)"] if earlier_samples else [])
    lines += ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for row in sorted(found, key=lambda row: -row["cost"]):
        name = row["bench"] + (f" (fault {row['fault']})" if row["fault"] else "")
        cells = [row["config"], name, str(row["runs"]), str(row["measured"]), minutes(row["cost"]),
                 minutes(row["wall"]), minutes(row["longest"])]
        if against:
            cells.append(minutes(earlier[key(row)]["cost"]) if key(row) in earlier else "-")
        place = (row["folder"], row["bench"], row["fault"])
        for given in (samples, earlier_samples):
            if given:
                cells.append(minutes(given[1][0][place]) if place in given[1][0] else "-")
        lines.append("| " + " | ".join(cells) + " |")
    for row in sorted(earlier.values(), key=lambda row: -row["cost"]):
        if key(row) not in {key(one) for one in found}:
            name = row["bench"] + (f" (fault {row['fault']})" if row["fault"] else "")
            lines.append(f"| {row['config']} | {name} | - | - | - | - | - | {minutes(row['cost'])} |"
                         + " - |" * (bool(samples) + bool(earlier_samples)))
    runs = sum(row["runs"] for row in found)
    measured = sum(row["measured"] for row in found)
    total = sum(row["cost"] for row in found)
    cells = ["all", "total", str(runs), str(measured), minutes(total), minutes(sum(row["wall"] for row in found)),
             minutes(max(row["longest"] for row in found))]
    if against:
        before = sum(row["cost"] for row in against[1])
        cells.append(minutes(before))
    found_places = {(row["folder"], row["bench"], row["fault"]) for row in found}
    for given in (samples, earlier_samples):
        if given:
            cells.append(minutes(sum(given[1][0].values())))
    lines.append("| " + " | ".join(cells) + " |")
    if earlier_samples:
        missing = sorted(set(earlier_samples[1][0]) - found_places)
        if missing:
            lines += ["", "Benches of the earlier run that this run has not: " + ", ".join(
                f"{bench} ({minutes(earlier_samples[1][0][(folder, bench, fault)])} CPU-min)"
                for folder, bench, fault in missing) + "."]
    for given, which in ((samples, "This run"), (earlier_samples, "The earlier run")):
        if given:
            lines += ["", f"{which}'s CPU time sampled from /proc: "
                      f"{minutes(sum(given[1][0].values()))} CPU-minutes under the benches' run folders and "
                      f"{minutes(given[1][1])} elsewhere (make test, the builds, DRC, LVS, extraction, signoff "
                      "and the command benches' Python)."]
    if totals:
        lines += ["", f"Whole run, user and system time from /usr/bin/time: {minutes(totals[0])} CPU-minutes"
                  + (f", against {minutes(totals[1])} for the earlier run ({100 * totals[0] / totals[1]:.0f} %)."
                     if totals[1] else ".")]
    if measured < runs:
        lines += ["", f"{runs - measured} of {runs} runs wrote no CPU time and are costed by wall time."]
    if against:
        lines += ["", f"This run's cost is {100 * total / before:.0f} % of the earlier run's."]
        wall = sum(row["runs"] - row["measured"] for row in against[1])
        if wall:
            lines.append(f"{wall} runs of the earlier run are costed by wall time, which also holds their "
                         "waits for a core: the ratio is a bound, not a measure.")
    return "\n".join(lines) + "\n"


def main(argv):
    """RUN_LABEL OUT_DIR [OUT_DIR ...] [--against EARLIER_LABEL OUT_DIR [OUT_DIR ...]] [--sampled JSON]
    [--against-sampled LABEL JSON] [--time-log LOG] [--against-time-log LOG]"""
    parser = argparse.ArgumentParser(prog="ci_cost.py", add_help=False)
    parser.add_argument("label")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--against", nargs="+")
    parser.add_argument("--sampled")
    parser.add_argument("--against-sampled", nargs=2)
    parser.add_argument("--time-log")
    parser.add_argument("--against-time-log")
    try:
        args = parser.parse_args(argv)
    except SystemExit as error:
        raise CostError("usage: ci_cost.py RUN_LABEL OUT_DIR [OUT_DIR ...] [--against LABEL OUT_DIR ...] "
                        "[--sampled JSON] [--against-sampled LABEL JSON] [--time-log LOG] "
                        "[--against-time-log LOG]") from error
    if args.against is not None and len(args.against) < 2:
        raise CostError("--against needs a label and at least one folder")
    if args.against_time_log and not args.time_log:
        raise CostError("--against-time-log needs --time-log")
    against = (args.against[0], rows(args.against[1:])) if args.against else None
    samples = (args.label, sampled(args.sampled)) if args.sampled else None
    earlier = (args.against_sampled[0], sampled(args.against_sampled[1])) if args.against_sampled else None
    totals = None
    if args.time_log:
        totals = (time_log(args.time_log), time_log(args.against_time_log) if args.against_time_log else None)
    sys.stdout.write(table(args.label, rows(args.folders), against, samples, earlier, totals))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CostError, OSError, ValueError) as error:
        print(f"ci_cost: {error}", file=sys.stderr)
        sys.exit(1)
