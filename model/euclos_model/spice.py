"""Running ngspice from the project's command benches: the deck, the run, and the values it printed."""
import os
import re
import subprocess
from pathlib import Path

from .measure import MeasureError

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open|Too (few|many) parameters|could not find a valid modelname", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or did not print a value that the bench needs."""


def environment():
    """The signoff tool's environment for a command bench: header, netlist, folder and corner."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in need}


def run(deck_text, folder, name):
    """Write the deck, run ngspice on one thread, and return {name: value} of its 'name = value' lines."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or ERROR.search(text):
        bad = [line for line in text.splitlines() if ERROR.search(line)][:3]
        raise SimulationError(f"ngspice failed on {deck} (exit {done.returncode}): {bad}")
    return parse_values(text)


def parse_values(text):
    """Every 'name = number' line, by name; a name printed twice keeps its last value."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError as error:
                raise MeasureError(f"garbled value in {line!r}") from error
    return values


def need(values, *names):
    """The named values, in order; any that ngspice did not print is an error (a failed measure)."""
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return [values[name.lower()] for name in names]
