#!/usr/bin/env python3
"""Types out docs/datasheet.md and its plots from two sign-off runs (generated: rerun
`make datasheet` rather than editing the datasheet or the plots).

Usage: python docs/datasheet.py LABEL CHAIN_RUN COMPARATOR_RUN CIN_RUN

CHAIN_RUN is the folder of `signoff run signoff/euclos.toml` (build/signoff/euclos) and
COMPARATOR_RUN that of `signoff run signoff/comparator.toml` (build/signoff/comparator); LABEL
names the commit they ran on. CIN_RUN is the folder of `signoff sim signoff/euclos.toml cin` at
the four corners (no row holds the input capacitance, so the sign-off run does not run it). From them it takes: each row's worst figure and status (signoff's
spec/table.md), the assert level at each threshold code and corner and at hysteresis codes 0, 4
and 7 (the levels bench's printout), the hysteresis loop at each code (the cmp_hyst bench's
post.log), an SD burst (sd_burst's chain_wave.txt at tt), the comparator's drawn area (the
comparator run's figures). The other blocks' areas are estimates from their netlists (said so).
A missing file, row or figure fails: the datasheet is never written from part of a run.
"""
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CORNER_TEXT = {
    "tt": "tt, 1.80 V, 27 C",
    "ss_hot": "ss, 1.62 V, 125 C, R and C high",
    "ss_cold": "ss, 1.62 V, -40 C, R and C high",
    "ff_cold": "ff, 1.98 V, -40 C, R and C low",
}
# What each bench simulates: the source column of the datasheet.
SOURCE = {
    "cmp_hyst": "comparator extracted (alone, bias block as fixture)",
    "logic_sim": "decoder RTL and gates, Icarus",
    "logic_flow": "decoder through the OpenROAD flow",
    "filter_loop": "schematic (bias, squarer, filter)",
    "model_agree": "model against the chain, comparator extracted",
    "model_chatter": "model",
}
CHAIN = "chain, comparator extracted"
PINS = [
    ("vdd, vss", "supply", "1.62 to 1.98 V"),
    ("inp, inn", "analog in", "the 500 MHz linear signal, AC-coupled inside; at most 240 mV peak differential"),
    ("iref", "analog in", "10 uA into the IP from a reference"),
    ("thr[3:0]", "static CMOS in", "threshold code: assert level 40 to 160 mV peak differential in 16 steps"),
    ("hyst[2:0]", "static CMOS in", "hysteresis code: 2 mV a step at the comparator's input"),
    ("sd", "CMOS out", "signal detect, high while the signal is present; drives one logic gate"),
]
CODE_LINE = re.compile(r"^# code\s+(\d+): tap\s+([-0-9.]+) mV below zero, assert level\s+([-0-9.]+) mV")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
TABLE_ROW = re.compile(r"^\|(.*)\|\s*$")


class DatasheetError(RuntimeError):
    pass


def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


def rows_of(config, seen=None):
    """[(name, row)] of the files a configuration includes (first), then its own."""
    seen = set() if seen is None else seen
    path = Path(config)
    if path in seen:
        return []
    seen.add(path)
    data = tomllib.loads(need_file(path).read_text())
    include = data.get("include", [])
    rows = []
    for other in ([include] if isinstance(include, str) else include):
        rows += rows_of(other, seen)
    return rows + [(row["name"], row) for row in data.get("spec", [])]


def table_of(run):
    """{about text: {limit, worst, unit, where, status}} from signoff's spec/table.md."""
    lines = need_file(Path(run) / "spec" / "table.md").read_text().splitlines()
    table = {}
    for line in lines[2:]:
        match = TABLE_ROW.match(line)
        if not match:
            raise DatasheetError(f"unparsed line in {run}/spec/table.md: {line}")
        cells = [cell.strip() for cell in match[1].split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"a row of {run}/spec/table.md has {len(cells)} cells: {line}")
        about, limit, worst, unit, where, _least, _greatest, status = cells
        table[about] = dict(limit=limit, worst=worst, unit=unit, where=where, status=status)
    return table


def printed(path):
    figures = {}
    for line in need_file(path).read_text().splitlines():
        match = VALUE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def need(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where} printed no {name}")
    return figures[name]


def levels_of(run, corner):
    """(assert level per threshold code, printed figures) from the levels bench at a corner."""
    log = Path(run) / "spec" / "levels" / corner / "command.log"
    levels = {}
    for line in need_file(log).read_text().splitlines():
        match = CODE_LINE.match(line)
        if match:
            levels[int(match[1])] = float(match[3])
    if sorted(levels) != list(range(16)):
        raise DatasheetError(f"{log} holds assert levels for codes {sorted(levels)}, not 0-15")
    return [levels[k] for k in range(16)], printed(log)


def loops_of(run, corner):
    """Static loop width (mV) at codes 0-7, at each of the cmp_hyst bench's three common modes."""
    post = printed(Path(run) / "spec" / "cmp_hyst" / corner / "post.log")
    return [[need(post, f"loop_{cm}_{k}_mv", f"cmp_hyst at {corner}") for k in range(8)] for cm in range(3)]


def wave_of(run):
    """time (ns), zero, vth, filt, sd (V) from sd_burst's chain_wave.txt at tt."""
    path = need_file(Path(run) / "spec" / "sd_burst" / "tt" / "chain_wave.txt")
    columns = [[] for _ in range(5)]
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 8:
            raise DatasheetError(f"unparsed line in {path}: {line}")
        values = [float(parts[i]) for i in (0, 1, 3, 5, 7)]
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 100:
        raise DatasheetError(f"{path} holds only {len(columns[0])} points")
    columns[0] = [t * 1e9 for t in columns[0]]
    return columns


# --- Area estimates of the blocks not drawn: device area from the netlists, scaled by the drawn
# --- comparator's ratio of cell area to device area.
DEVICE = re.compile(r"^X\S+\s.*?(sky130_fd_pr__\S+)\s+(.*)$")
PARAM = re.compile(r"\b([A-Za-z]+)=([0-9.eE+-]+)")


CAP_OVERHEAD = 1.2   # a MIM capacitor's cell: its plate and a margin for its terminals


def device_area_um2(netlist):
    """(transistor and resistor area, MIM capacitor area) in um2, W x L of each device."""
    devices = caps = 0.0
    for line in need_file(netlist).read_text().splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        params = {k.lower(): float(v) for k, v in PARAM.findall(match[2])}
        width = re.search(r"res_high_po_(\d)p(\d+)", match[1])
        if width and "w" not in params:
            params["w"] = float(f"{width[1]}.{width[2]}")  # the kit width's model fixes W
        if "w" not in params or "l" not in params:
            raise DatasheetError(f"a device in {netlist} has no W or L: {line}")
        area = params["w"] * params["l"] * params.get("mult", 1) * params.get("m", 1) * params.get("mf", 1)
        if "cap_mim" in match[1]:
            caps += area
        else:
            devices += area
    return devices, caps


def decoder_cell_area_um2(stat):
    match = re.search(r"Chip area for module '\\?thr_decoder':\s*([0-9.]+)", need_file(stat).read_text())
    if not match:
        raise DatasheetError(f"{stat} gives no chip area")
    return float(match[1])


def table_cells(text):
    """Cells of each markdown table row in text, separator rows left out."""
    rows = []
    for line in text.splitlines():
        match = TABLE_ROW.match(line)
        if match and not set(line) <= set("|-"):
            rows.append([cell.strip() for cell in match[1].split("|")])
    return rows


def record_table(path, columns):
    """Rows of the one markdown table in a committed record, and the record's run line."""
    text = need_file(path).read_text()
    run = re.search(r"^Run: (.+)$", text, re.M)
    if not run:
        raise DatasheetError(f"{path} names no run")
    rows = []
    for cells in table_cells(text):
        if cells[0] == "corner":
            continue
        if len(cells) != columns:
            raise DatasheetError(f"a row of {path} has {len(cells)} cells, not {columns}: {cells}")
        rows.append(cells)
    if not rows:
        raise DatasheetError(f"{path} holds no table rows")
    return rows, run[1].rstrip(".")


def release_sweep(path):
    """{(corner, code): [(burst mV, cleared ns)]} from records/release_sweep.md; not set is left out."""
    rows, run = record_table(path, 6)
    sweep = {}
    for corner, burst, _set0, clear0, _set15, clear15 in rows:
        for code, cleared in ((0, clear0), (15, clear15)):
            if cleared != "not set":
                sweep.setdefault((corner, code), []).append((float(burst), float(cleared)))
    return sweep, run


def late_release_codes(path):
    """{(threshold code, hysteresis code): (met at every corner, worst share in ppm as printed)} from
    records/late_release.md, with the chain's shift and the comparator's spread counted."""
    text = need_file(path).read_text()
    run = re.search(r"^Runs: ([^;\n]+)", text, re.M)
    if not run:
        raise DatasheetError(f"{path} names no run")
    if "## Fraction late" not in text or "## Codes that meet" not in text:
        raise DatasheetError(f"{path} lacks its fraction-late or codes table")
    fraction, summary = text.split("## Fraction late", 1)[1].split("## Codes that meet", 1)
    summary = summary.split("\n## ", 1)[0]
    shares = {}
    for cells in table_cells(fraction):
        if cells[0] == "corner":
            continue
        if len(cells) != 13:
            raise DatasheetError(f"a row of {path} has {len(cells)} cells, not 13: {cells}")
        corner, thr, hyst, tail, target = cells[0], int(cells[1]), int(cells[2]), cells[11], cells[12]
        if target not in ("met", "not met"):
            raise DatasheetError(f"{path}: unread target {target!r}")
        shares.setdefault((thr, hyst), {})[corner] = (target == "met", float(tail), tail)
    codes = {}
    for key, by_corner in shares.items():
        if {"ss_hot", "ss_cold"} - set(by_corner):
            raise DatasheetError(f"{path}: threshold code {key[0]}, hysteresis code {key[1]} lacks a corner")
        worst = max(by_corner.values(), key=lambda entry: entry[1])
        codes[key] = (all(entry[0] for entry in by_corner.values()), worst[2])
    checked = 0
    for cells in table_cells(summary):
        if not cells[0].isdigit():
            continue
        checked += len(cells) - 1
        for hyst, cell in enumerate(cells[1:]):
            said = cell.split(" / ")[-1] == "yes"
            if codes.get((int(cells[0]), hyst), (None,))[0] != said:
                raise DatasheetError(f"{path}: its codes table and its fraction-late table disagree "
                                     f"at threshold code {cells[0]}, hysteresis code {hyst}")
    if not codes or checked != len(codes):
        raise DatasheetError(f"{path}: {len(codes)} code pairs in its fraction-late table, {checked} in its codes table")
    return codes, run[1].strip()


def plot_release(sweep, path):
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for (corner, code), points in sorted(sweep.items()):
        bursts, cleared = zip(*sorted(points))
        ax.plot(bursts, cleared, marker="o", ms=3, ls="-" if code == 0 else "--",
                label=f"{corner}, threshold code {code}")
    ax.axhline(250, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("burst amplitude (mV peak differential at the pins)")
    ax.set_ylabel("SD cleared after the burst (ns)")
    ax.set_title("Release time against input amplitude, hysteresis code 4", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_levels(levels, path):
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS:
        ax.semilogy(range(16), levels[corner], marker="o", ms=3, label=CORNER_TEXT[corner])
    ax.axhline(40, color="grey", lw=0.8, ls="--")
    ax.axhline(160, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("threshold code thr[3:0]")
    ax.set_ylabel("assert level (mV peak differential)")
    ax.set_title("Assert level against code, hysteresis code 4", fontsize=10)
    ax.set_yticks([30, 40, 60, 80, 100, 160, 200])
    ax.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_loops(loops, path):
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS:
        ax.plot(range(8), loops[corner][1], marker="o", ms=3, label=CORNER_TEXT[corner])
    ax.plot(range(8), [2 * k for k in range(8)], color="grey", lw=0.8, ls="--", label="2 mV a code")
    ax.set_xlabel("hysteresis code hyst[2:0]")
    ax.set_ylabel("loop width at the comparator input (mV)")
    ax.set_title("Static hysteresis loop, comparator extracted, mid common mode", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_wave(wave, path):
    t, zero, vth, filt, sd = wave
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t, zero, label="zero (replica level)")
    top.plot(t, vth, label="vth (code-8 tap)")
    top.plot(t, filt, label="filt (filter output)")
    top.set_ylabel("V")
    top.set_title("SD burst at tt: code 8, hysteresis 4, 1.5 x the assert level", fontsize=10)
    top.grid(True, lw=0.3)
    top.legend(fontsize=7)
    bottom.plot(t, sd, color="black")
    bottom.set_ylabel("sd (V)")
    bottom.set_xlabel("time (ns); burst from 200 to 700 ns")
    bottom.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def spec_table(config, run, run_name, default_source):
    """Markdown rows: every row of the configuration with its limit, worst, source, run, status."""
    table, out = table_of(run), []
    for name, row in rows_of(config):
        if row["about"] not in table:
            raise DatasheetError(f"row {name} is not in {run}/spec/table.md")
        cell = table[row["about"]]
        bench = row["figure"].split(".")[0]
        source = SOURCE.get(bench, default_source)
        worst = f"{cell['worst']} {cell['unit']}".strip() if cell["worst"] else "not measured"
        where = cell["where"] or "-"
        limit = cell["limit"] if cell["limit"] == "no limit" else f"{cell['limit']} {cell['unit']}".strip()
        status = cell["status"].replace(" on the schematic", "")
        if row.get("stretch") and "stretch" not in status:
            status += " (stretch)"
        out.append(f"| {name} | {row['about']} | {limit} | {worst} | {where} | {source}; {run_name} | {status} |")
    return out


def goals_table(report):
    """The drift goals: assert level at a corner over its value at tt, worst either way."""
    items = report.get("checks", {}).get("goals", {}).get("items", [])
    if not items:
        raise DatasheetError("the chain run's report has no goals")
    return [f"| {item['name']} | {item['text']} | {item['status']} |" for item in items]


def main(argv):
    if len(argv) != 5:
        raise DatasheetError(__doc__.split("\n\n")[1])
    label, chain_run, cmp_run, cin_run = argv[1], Path(argv[2]), Path(argv[3]), Path(argv[4])
    docs = Path("docs")
    chain_report = json.loads(need_file(chain_run / "report.json").read_text())
    cmp_report = json.loads(need_file(cmp_run / "report.json").read_text())
    area = cmp_report.get("figures", {}).get("comparator.area_um2")
    if area is None:
        raise DatasheetError(f"{cmp_run}/report.json has no comparator.area_um2")
    area = area["value"] if isinstance(area, dict) else float(area)

    levels, figures = {}, {}
    for corner in CORNERS:
        levels[corner], figures[corner] = levels_of(chain_run, corner)
    loops = {corner: loops_of(cmp_run, corner) for corner in CORNERS}
    wave = wave_of(chain_run)
    inputs = {c: printed(cin_run / "spec" / "cin" / c / "run.log") for c in CORNERS}
    supply = printed(chain_run / "spec" / "idd" / "tt" / "run.log")
    sweep, sweep_run = release_sweep(Path("records/release_sweep.md"))
    allowed, allowed_run = late_release_codes(Path("records/late_release.md"))
    plot_release(sweep, docs / "datasheet_release.png")
    plot_levels(levels, docs / "datasheet_levels.png")
    plot_loops(loops, docs / "datasheet_hysteresis.png")
    plot_wave(wave, docs / "datasheet_burst.png")

    cmp_devices, cmp_caps = device_area_um2(Path("build/xschem/comparator.spice"))
    if cmp_caps:
        raise DatasheetError("the comparator's netlist holds capacitors: the area ratio would mix them in")
    factor = area / cmp_devices
    estimates = []
    for block in ("squarer", "gmc_filter", "thr_string", "bias"):
        devices, caps = device_area_um2(Path(f"build/xschem/{block}.spice"))
        estimates.append((block, devices, caps, devices * factor + caps * CAP_OVERHEAD))
    decoder = decoder_cell_area_um2(Path("build/rtl/thr_decoder.stat.txt"))

    L = ["# EUCLOS datasheet", "",
         "Generated by docs/datasheet.py from the runs named below; rerun `make datasheet` rather than",
         "editing. Every figure names its source: **chain, comparator extracted** is the whole chain on",
         "transistors with the comparator's netlist extracted from its layout and the other leaf cells",
         "from their schematics (junction areas, estimated wire loads); **comparator extracted** is the",
         "comparator alone with the bias block as its fixture; a model figure says so.", "",
         f"Runs: `signoff run signoff/euclos.toml` ({chain_report['verdict']}) and "
         f"`signoff run signoff/comparator.toml` ({cmp_report['verdict']}): {label}. Corners: "
         + "; ".join(CORNER_TEXT[c] for c in CORNERS) + ".", "",
         "## What it is", "",
         "A loss-of-signal detector for an SFP receive lane on SKY130: SD rises when the 500 MHz",
         "linear signal at the first gain stage exceeds an assert level set by a 4-bit code (40 to",
         "160 mV peak differential, 16 steps evenly spaced in dB), and falls with a hysteresis set by a",
         "3-bit code (2 mV a step at the comparator's input). Squarer, gm-C filter, threshold string",
         "with tap decoder and tap buffer, bias block, and a three-stage comparator with internal",
         "hysteresis.",
         "Hysteresis codes 0 and 1 are not for use: their loops (about 0.9 and 2.9 mV at the",
         "comparator's input) are too narrow for the filter's output noise, and the behavioural model",
         "makes SD chatter on slow crossings there (see the model's section). Codes 2 to 7 make no extra",
         "transition at any corner. Once the comparator has its tail current, SD is held low during",
         "power-up while the supply is below the bias block's trip (1.19-1.48 V over the corners,",
         "crossings and mismatch), while either of its start-up detectors is high, and for 2-5 us",
         "after: the bias block ties the selected tap and the tap buffer's output to vss while the",
         "string's current and the squarer's bias settle. At lower supplies (below about 0.55 V at",
         "ss_hot and 0.87 V at ss_cold) SD can follow the supply, up to 0.52 V at ss_hot, so a gate",
         "on the same supply can read it high, though it stays below half of the final supply.", "",
         "## Pins", "", "| pin | kind | use |", "|---|---|---|"]
    L += [f"| {pin} | {kind} | {use} |" for pin, kind, use in PINS]
    L += ["", "## Input and supply (chain)", "",
          "Each input phase loads the post-amplifier with a capacitance and a parallel resistance at",
          "500 MHz (the cin bench, an AC analysis of the squarer with its bias, filter and string,",
          "`signoff sim signoff/euclos.toml cin` at the four corners on the same design).",
          "The largest input for which the release time is specified is 240 mV peak differential",
          "(row deassert_max).", "",
          "| corner | input capacitance per phase (pF) | parallel resistance per phase (ohm) |",
          "|---|---|---|"]
    for c in CORNERS:
        f = inputs[c]
        L.append(f"| {c} | {need(f, 'cin_pf', f'cin at {c}'):.3f} | {need(f, 'rin_ohm', f'cin at {c}'):.0f} |")
    L += ["", f"Supply current at tt, hysteresis code 7: {need(supply, 'idd_idle_ua', 'idd'):.1f} uA idle and "
          f"{need(supply, 'idd_burst_ua', 'idd'):.1f} uA during a burst, the 10 uA reference included (idd, chain run)."]
    L += ["", "## Every row, with its limit, worst figure, source and run", "",
          "Worst is over the four corners, or the statistic over the 30 fixed mismatch seeds where the",
          "row has samples; status is signoff's (its words \"on the schematic\" are left out here: they",
          "stand for the cells that are schematics, while each chain run holds the comparator's",
          "extracted netlist). Rows in `signoff/pending` carry their reason there.", "",
          "| row | what | limit | worst | where | source; run | status |",
          "|---|---|---|---|---|---|---|"]
    L += spec_table("signoff/euclos.toml", chain_run, "chain run", CHAIN)
    L += spec_table("signoff/comparator.toml", cmp_run, "comparator run", "comparator extracted")
    L += ["", "Drift goals (chain, comparator extracted; chain run): the assert level at codes 0, 8 and",
          "15 at each corner over its value at tt, the worst either way.", "",
          "| goal | figure | status |", "|---|---|---|"]
    L += goals_table(chain_report)
    L += ["", "## Assert level against threshold code (chain, comparator extracted; chain run)", "",
          "Hysteresis code 4, no mismatch; peak differential at the pins, mV.", "",
          "![assert level against code](datasheet_levels.png)", "",
          "| code | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for k in range(16):
        L.append(f"| {k} | " + " | ".join(f"{levels[c][k]:.2f}" for c in CORNERS) + " |")
    L += ["", "### At hysteresis codes 0, 4 and 7", "",
          "The loop is centred on the tap, so the drop at assert is the tap plus the upper threshold,",
          "and the hysteresis code moves the assert level, most at low threshold codes.", "",
          "| corner | upper threshold, hyst 0 / 4 / 7 (mV) | code 0 (mV) | code 8 (mV) | code 15 (mV) |",
          "|---|---|---|---|---|"]
    for c in CORNERS:
        f = figures[c]
        h = [need(f, n, f"levels at {c}") for n in ("h_up_h0_mv", "h_up_mv", "h_up_h7_mv")]
        cells = []
        for code in (0, 8, 15):
            trio = [need(f, f"assert_c{code}_h0_mv", c), need(f, f"assert_c{code}_mv", c),
                    need(f, f"assert_c{code}_h7_mv", c)]
            cells.append(" / ".join(f"{v:.2f}" for v in trio))
        L.append(f"| {c} | " + " / ".join(f"{v:.2f}" for v in h) + " | " + " | ".join(cells) + " |")
    L += ["", "Each level cell is hysteresis code 0 / 4 / 7.", "",
          "## Hysteresis loop against code (comparator extracted; comparator run)", "",
          "Static loop at the comparator's input (cmp_hyst: 0.1 mV/us ramps, the output's state",
          "carried), at the middle of the chain's tap range; the step deviation row takes all three",
          "common modes.", "", "![hysteresis loop against code](datasheet_hysteresis.png)", "",
          "| code | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for k in range(8):
        L.append(f"| {k} | " + " | ".join(f"{loops[c][1][k]:.2f}" for c in CORNERS) + " |")
    L += ["", "## The behavioural model (model from block runs; chain run)", "",
          "model_agree fits the model to each corner's block runs (taps at DC, the squarer into its",
          "filter load, the filter's step response, the comparator's static loop) and bisects the",
          "whole chain's code-8 burst to 0.05 dB; model_chatter ramps the model 1,000 times at each of",
          "threshold codes 0, 8 and 15 at every hysteresis code with a ripple from the filter's .noise",
          "spectrum, so its noise and sigma figures are **estimates**. The table's transitions are at",
          "hysteresis code 2; the next table gives every code.", "",
          "| corner | err (dB, model over chain) | model assert code 0 / 8 / 15 (mV) | chain code 8 (mV) | tau (ns) | gain (1/V) | extra SD transitions (codes 0 / 8 / 15) | ripple, estimate (mV rms) |",
          "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        agree = printed(chain_run / "spec" / "model_agree" / c / "command.log")
        chat = printed(chain_run / "spec" / "model_chatter" / c / "command.log")
        g = lambda f, n: need(f, n, f"the model at {c}")
        L.append(f"| {c} | {g(agree, 'err_signed_db'):+.3f} | {g(agree, 'model_assert_c0_mv'):.2f} / "
                 f"{g(agree, 'model_assert_c8_mv'):.2f} / {g(agree, 'model_assert_c15_mv'):.2f} | "
                 f"{g(agree, 'chain_assert_c8_mv'):.2f} | {g(agree, 'model_tau_ns'):.2f} | "
                 f"{g(agree, 'model_gain_per_v'):.2f} | {g(chat, 'extra_c0'):.0f} / {g(chat, 'extra_c8'):.0f} / "
                 f"{g(chat, 'extra_c15'):.0f} | {g(chat, 'noise_est_mv'):.2f} |")
    L += ["", "Extra SD transitions in 1,000 slow noisy crossings, the worst of threshold codes 0, 8 and 15",
          "(model; codes 0 and 1 are not for use):", "",
          "| hysteresis code | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for h in range(8):
        name = "extra_transitions" if h == 2 else f"extra_transitions_h{h}"
        row = []
        for c in CORNERS:
            chat = printed(chain_run / "spec" / "model_chatter" / c / "command.log")
            row.append(f"{need(chat, name, f'the model at {c}'):.0f}")
        L.append(f"| {h} | " + " | ".join(row) + " |")
    L += ["", "The model's assert and deassert histograms from those ramps: records/model_hist.md and",
          "records/model_hist.png (`make model-hist`).", ""]
    L += ["", "## SD burst (chain, comparator extracted; chain run, sd_burst at tt)", "",
          "![SD burst](datasheet_burst.png)", "",
          "`zero` is the replica level, `vth` the selected tap, `filt` the filter output; SD rises once",
          "`filt` falls below `vth` by the upper threshold, and falls once it is back above `vth` by",
          "the lower one. Timing at every corner is in the rows sd_assert and sd_deassert above.", "",
          "## Release time against input amplitude (chain, comparator extracted; record)", "",
          f"From records/release_sweep.md ({sweep_run}). Bursts below a code's assert level do not",
          "set SD and are left out.", "",
          "![release time against amplitude](datasheet_release.png)", ""]
    if any(allowed[(0, h)][0] for h in range(8)):
        raise DatasheetError("records/late_release.md meets 100 ppm at threshold code 0: the words above "
                             "the table of hysteresis codes no longer hold")
    L += ["## Hysteresis codes at the lowest threshold codes (model threshold, chain margins; record)", "",
          "At the lowest threshold codes the hysteresis loop is a large part of the tap's drop, so",
          "under mismatch a part can stay set after the signal is lost. At threshold code 0",
          "hysteresis codes 2 and 3 fail, like every other code: a part whose rest margin (filt - vthf",
          "with no input) lies below the comparator's lower threshold at its hysteresis code keeps SD",
          "set after the signal is lost and never clears it, however long the input stays quiet. An",
          "entry is met where at most 100 ppm of parts still hold SD 250 ns after a burst at 1.5 times",
          "the threshold code's typical assert level, at ss_hot and at ss_cold, with the chain's shift",
          "and the comparator's own spread counted. The share given is the worse corner's, and it",
          f"includes the parts that never clear (records/late_release.md, {allowed_run}).", "",
          "| threshold code | " + " | ".join(f"hyst {h}" for h in range(8)) + " |",
          "|---|" + "---|" * 8]
    for thr in sorted({key[0] for key in allowed}):
        cells = []
        for h in range(8):
            if (thr, h) not in allowed:
                raise DatasheetError(f"records/late_release.md lacks threshold code {thr}, hysteresis code {h}")
            met, share = allowed[(thr, h)]
            if h < 2:
                cells.append("not for use (chatter)")
            else:
                cells.append(f"{'met' if met else 'not met'} ({share} ppm)")
        L.append(f"| {thr} | " + " | ".join(cells) + " |")
    L += ["", "Threshold codes above those in the table are not in the record. The release rows above",
          "hold 30 samples each, and none late in 30 bounds the share of late parts only near a few",
          "per cent.", "",
          "## Area", "",
          f"The comparator is drawn: {area:.0f} um2 (the comparator run's figure; layout below). The",
          "other blocks are not drawn; their areas are **estimates**: the transistor and resistor",
          "area in each block's netlist (W x L) times the drawn comparator's ratio of cell area to",
          f"transistor and resistor area ({factor:.2f}), plus {CAP_OVERHEAD:g} times each MIM capacitor's plate;",
          "the decoder's is its cells' area from synthesis divided by a 0.6 placement density.", "",
          "| block | transistors and resistors (um2) | MIM plates (um2) | area (um2) | source |",
          "|---|---|---|---|---|",
          f"| comparator | {cmp_devices:.0f} | 0 | {area:.0f} | drawn and extracted |"]
    total = area
    for block, devices, caps, est in estimates:
        L.append(f"| {block} | {devices:.0f} | {caps:.0f} | {est:.0f} | estimate |")
        total += est
    L.append(f"| thr_decoder | {decoder:.0f} (cells) | 0 | {decoder / 0.6:.0f} | estimate |")
    total += decoder / 0.6
    L += [f"| all | | | {total:.0f} | estimate (comparator drawn) |", "",
          "![comparator layout](comparator_layout.png)", "",
          "## Records outside CI", "",
          "- records/crossings.md: every binding row at four crossings of process, supply, temperature",
          "  and passives.",
          "- records/mismatch.md: the code-0 and code-8 assert levels over the 30 fixed mismatch seeds.",
          "- records/zero_sigma.md: the zero level's sigma at the filter, by device.",
          "- records/slow_ramps.md: the whole chain on slow amplitude ramps at ss_hot and ff_cold,",
          "  hysteresis codes 0-2, SD's edges counted.",
          "- records/model_hist.md: the model's assert and deassert histograms at the four corners.",
          "- records/release_sweep.md: release time against burst amplitude at tt and ss_hot.",
          "- records/margin.md: the code-0 rest margin over 300 mismatch samples at ss_hot and ss_cold.",
          "- records/late_release.md: from it, the share of parts late at each code pair against 100 ppm.",
          "- records/release_mc.md: the release under mismatch at hysteresis codes 0-7, threshold codes",
          "  0-2, ss_hot and ss_cold, on a design before the tap buffer's resize.",
          "- records/hyst_kit_widths.md: the hysteresis step with the bias resistors at a kit width.", ""]
    (docs / "datasheet.md").write_text("\n".join(L))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (DatasheetError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
