"""The code-0 rest margin's samples from rest_margin runs, and their statistics."""
import math
import re
from pathlib import Path

from . import measure

SAMPLE_DIR = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>[0-9]+)$")
FIGURE = r"^\s*{}\s*=\s*([-+0-9.eE]+)\s*$"
QUANTILES = (0.001, 0.01, 0.05, 0.5, 0.95, 0.99)


def read_samples(out_dir, corner, bench="rest_margin", figures=("margin_mv",)):
    """({sample: value in mV}, [samples without a figure]) of one corner in a signoff run folder:
    the figure itself, or with several figures a tuple of them. A run folder with no sample of
    the corner is an error."""
    bench_dir = Path(out_dir) / "spec" / bench
    patterns = [re.compile(FIGURE.format(re.escape(name)), re.M) for name in figures]
    found, blank = {}, []
    if bench_dir.is_dir():
        for folder in sorted(bench_dir.iterdir()):
            match = SAMPLE_DIR.match(folder.name)
            if not match or match["corner"] != corner:
                continue
            log = folder / "run.log"
            text = log.read_text() if log.is_file() else ""
            values = [pattern.findall(text) for pattern in patterns]
            try:
                if any(len(value) != 1 for value in values):
                    raise ValueError("not exactly one value")
                numbers = tuple(measure._checked([float(value[0]) for value in values], "figure"))
            except (ValueError, measure.MeasureError):
                blank.append(int(match["sample"]))
                continue
            found[int(match["sample"])] = numbers[0] if len(numbers) == 1 else numbers
    if not found and not blank:
        raise measure.MeasureError(f"no {bench} sample of {corner} in {out_dir}")
    return found, sorted(blank)


def quantile(values, q):
    """The q-quantile by linear interpolation between order statistics (numpy's default)."""
    ordered = sorted(measure._checked(list(values), "margin"))
    if not ordered or not 0 <= q <= 1:
        raise measure.MeasureError("a quantile needs values and 0 <= q <= 1")
    position = q * (len(ordered) - 1)
    low = math.floor(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (position - low) * (ordered[high] - ordered[low])


def summary(values):
    """Count, mean, sigma (n - 1), min, max and the QUANTILES of the margins."""
    values = measure._checked(list(values), "margin")
    if len(values) < 2:
        raise measure.MeasureError("statistics need two samples or more")
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    out = {"n": n, "mean": mean, "sigma": sigma, "min": min(values), "max": max(values)}
    out.update({f"q{q:g}": quantile(values, q) for q in QUANTILES})
    return out
