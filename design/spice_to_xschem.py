#!/usr/bin/env python3
"""Type out an xschem leaf cell (CELL.sch and CELL.sym) from a hand-written SPICE subcircuit.

Usage: python3 design/spice_to_xschem.py design/CELL.spice [OUT_DIR]

The hand-written SPICE file is the design entry: sizes and the reasons for them live there. This
script draws each device as the kit's xschem symbol with a net label on every pin, the ports as
iopins in the subcircuit's order, and the comments beside the devices as text, so that the cell
opens in xschem and xschem's netlist of it (make schematics) is what the benches simulate. A test
checks that this netlist holds the same devices, nets and sizes as the SPICE file.

It fails (exit 1, nothing written) on anything it does not know: a device kind or kit model
without a symbol here, a parameter in braces, a missing .subckt or .ends.
"""
import re
import sys
from pathlib import Path

# kit model -> (symbol, pins in the SPICE order with their offsets from the symbol's origin)
FET_N = [("d", 20, -30), ("g", -20, 0), ("s", 20, 30), ("b", 20, 0)]
FET_P = [("d", 20, 30), ("g", -20, 0), ("s", 20, -30), ("b", 20, 0)]
SYMBOLS = {
    "nfet_01v8": FET_N, "nfet_01v8_lvt": FET_N, "nfet_03v3_nvt": FET_N,
    "pfet_01v8": FET_P, "pfet_01v8_lvt": FET_P, "pfet_01v8_hvt": FET_P,
    # res_high_po only at the kit's widths, each under its own model (what extraction gives);
    # xschem lists M (bottom) first
    **{f"res_high_po_{width}": [("r0", 0, 30), ("r1", 0, -30), ("b", -20, 0)]
       for width in ("0p35", "0p69", "1p41", "2p85", "5p73")},
    "cap_mim_m3_1": [("c0", 0, -30), ("c1", 0, 30)],
    "res_generic_m1": [("r0", 0, 30), ("r1", 0, -30)],  # a metal strap, an R card of the kit's model
}
CAPA = [("p", 0, -30), ("m", 0, 30)]
DX, DY, PER_ROW = 320, 360, 6


class ConvertError(ValueError):
    pass


def logical_lines(text):
    """Lines with '+' continuations joined; each is (kind, text) with kind 'comment' or 'card'."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not out or out[-1][0] != "card":
                raise ConvertError(f"a continuation with nothing to continue: {raw!r}")
            out[-1] = ("card", out[-1][1] + " " + line[1:].strip())
        elif line.startswith("*"):
            out.append(("comment", line[1:].strip()))
        elif line.strip():
            out.append(("card", line.strip()))
    return out


def parse(text):
    """(name, ports, header comments, devices); a device is (name, nets, model, params, notes)."""
    name, ports, header, devices, notes, ended = None, [], [], [], [], False
    for kind, line in logical_lines(text):
        if kind == "comment":
            (header if name is None else notes).append(line)
            continue
        body, _, tail = line.partition("$")
        words = body.split()
        if words[0].lower() == ".subckt":
            if name is not None:
                raise ConvertError("more than one .subckt")
            name, ports = words[1], words[2:]
            if not ports or any("=" in port for port in ports):
                raise ConvertError("the .subckt line must list plain ports, with no parameters")
            continue
        if words[0].lower() == ".ends":
            ended = True
            continue
        if name is None or ended:
            raise ConvertError(f"a card outside the subcircuit: {line!r}")
        if "{" in body or "}" in body:
            raise ConvertError(f"a parameter in braces (give the number): {line!r}")
        nets = [w for w in words[1:] if "=" not in w]
        params = [w for w in words[1:] if "=" in w]
        device_notes = notes + ([tail.strip()] if tail.strip() else [])
        notes = []
        first = words[0][0].upper()
        if first == "X":
            model = nets.pop()
            short = model.removeprefix("sky130_fd_pr__")
            if short not in SYMBOLS:
                raise ConvertError(f"no symbol here for {model} ({words[0]})")
            if len(nets) != len(SYMBOLS[short]):
                raise ConvertError(f"{words[0]}: {len(nets)} nets for a {short}, which has {len(SYMBOLS[short])}")
        elif first == "R" and len(nets) == 3 and nets[2] == "sky130_fd_pr__res_generic_m1":
            model = nets.pop()
        elif first == "C":
            if len(nets) != 3:
                raise ConvertError(f"{words[0]}: a capacitor needs two nets and a value")
            model = "capa"
        else:
            raise ConvertError(f"no symbol here for the card {words[0]}")
        devices.append((words[0], nets, model, params, device_notes))
    if name is None or not ended:
        raise ConvertError("no complete .subckt ... .ends")
    return name, ports, header, devices, notes


def quote(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def schematic(name, ports, header, devices, trailer):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{quote(chr(10).join(['Generated by design/spice_to_xschem.py from design/' + name + '.spice; edit that file.', *header]))}}} "
                 f"0 {-60 - 14 * (len(header) + 1)} 0 0 0.2 0.2 {{}}")
    for k, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -200 {k * 30} 0 0 {{name=p{k + 1} lab={port}}}")
    label = 0
    for k, (card, nets, model, params, notes) in enumerate(devices):
        x, y = 200 + (k % PER_ROW) * DX, 100 + (k // PER_ROW) * DY
        if model == "capa":
            symbol, pins = "capa.sym", CAPA
            props = f"name={card} value={nets[2]}"
            nets = nets[:2]
        else:
            short = model.removeprefix("sky130_fd_pr__")
            symbol, pins = f"sky130_fd_pr/{short}.sym", SYMBOLS[short]
            values = dict(p.split("=", 1) for p in params)
            values = {key.lower(): value for key, value in values.items()}
            props = [f"name={card[1:]}", f"model={short}", "spiceprefix=X"]
            if card[0].upper() == "R":
                props = [f"name={card}", f"model={short}"]
            if short.startswith(("nfet", "pfet")):
                w = float(values["w"])
                values.setdefault("nrd", f"{0.14 / w:.6g}")
                values.setdefault("nrs", f"{0.14 / w:.6g}")
                for key in ("sa", "sb", "sd"):
                    values.setdefault(key, "0")
                values.setdefault("mult", "1")
                keys = ["l", "w", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult"]
                props += [f"{key.upper() if key in 'lw' else key}={values[key]}" for key in keys]
            elif short == "res_generic_m1":
                props += [f"W={values['w']}", f"L={values['l']}", "mult=1"]
            elif short.startswith("res_high_po_"):
                if "w" in values:
                    raise ConvertError(f"{card}: {short} has its width in the model; give no w")
                props += [f"L={values['l']}", f"mult={values.get('mult', '1')}"]
            else:
                props += [f"W={values['w']}", f"L={values['l']}", f"MF={values.get('mf', '1')}"]
            props = " ".join(props)
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{props}}}")
        for (pin, dx, dy), net in zip(pins, nets):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx < 0 else 0} {{name=l{label} lab={net}}}")
        if notes:
            lines.append(f"T {{{quote(chr(10).join(notes))}}} {x - 60} {y + 45} 0 0 0.12 0.12 {{}}")
    if trailer:
        rows = -(-len(devices) // PER_ROW)
        lines.append(f"T {{{quote(chr(10).join(trailer))}}} 0 {100 + rows * DY} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def symbol(name, ports):
    height = 20 * len(ports) + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}",
             f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}',
             "G {}", "V {}", "S {}", "E {}",
             f"B 4 -60 -10 60 {height - 10} {{}}",
             f"T {{{name}}} -55 -30 0 0 0.25 0.25 {{}}",
             "T {@name} -55 -50 0 0 0.2 0.2 {}"]
    for k, port in enumerate(ports):
        y = 10 + 20 * k
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"L 7 -80 {y} -60 {y} {{}}")
        lines.append(f"T {{{port}}} -55 {y - 6} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (2, 3):
        raise ConvertError("usage: spice_to_xschem.py design/CELL.spice [OUT_DIR]")
    source = Path(argv[1])
    name, ports, header, devices, trailer = parse(source.read_text())
    if name != source.stem:
        raise ConvertError(f"{source} defines {name}, not {source.stem}")
    out = Path(argv[2]) if len(argv) == 3 else source.parent
    sch, sym = schematic(name, ports, header, devices, trailer), symbol(name, ports)
    (out / f"{name}.sch").write_text(sch)
    (out / f"{name}.sym").write_text(sym)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ConvertError, OSError, KeyError, ValueError) as error:
        print(f"spice_to_xschem: {error}", file=sys.stderr)
        sys.exit(1)
