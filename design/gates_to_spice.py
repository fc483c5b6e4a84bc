#!/usr/bin/env python3
"""Type a Yosys gate-level Verilog netlist of sky130_fd_sc_hd cells out as one SPICE subcircuit.

Usage:
    python3 design/gates_to_spice.py build/rtl/thr_decoder.v build/design/thr_decoder.spice
        [--kit PATH/sky130_fd_sc_hd.spice]

The input is what `write_verilog -noattr -noexpr` of Yosys writes after abc mapping: one module,
non-ANSI port list, input/output/wire declarations, cell instances with named single-bit pin
connections, and simple `assign` aliases. The subcircuit is `.subckt <module> vdd vss <ports>`,
the module's ports in declaration order, each bus expanded from its lowest index up and named as
the port name without underscores followed by the bit index (thr[3:0] -> thr0..thr3,
sel_n[15:0] -> seln0..seln15). Each cell's pins are given in the order of its `.subckt` line in the
kit's SPICE file, read at run time; VPWR/VPB go to vdd, VGND/VNB to vss, 1'b1 to vdd, 1'b0 to vss.

Anything not understood (an unknown statement, a cell missing from the kit file, a pin left
unconnected or not on the cell, an x/z constant, a bus where a bit is needed) stops the script
with a message and exit status 1; nothing is written then.
"""

import argparse
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONST_NETS = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    """Raised on anything the script cannot type out faithfully."""


# ----------------------------------------------------------------------------- kit cell ports

def read_kit_ports(path):
    """Return {cell name: [port, ...]} from the `.subckt` lines of a SPICE file (with + lines)."""
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise NetlistError(f"cannot read the kit cell SPICE file {path}: {e}") from e
    ports = {}
    i = 0
    while i < len(lines):
        words = lines[i].split()
        i += 1
        if not words or words[0].lower() != ".subckt":
            continue
        while i < len(lines) and lines[i].startswith("+"):
            words += lines[i][1:].split()
            i += 1
        if len(words) < 2:
            raise NetlistError(f"{path}: a .subckt line without a name")
        ports[words[1]] = [w for w in words[2:] if "=" not in w]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


# ----------------------------------------------------------------------------- Verilog lexer

TOKEN_RE = re.compile(
    r"""(?P<ws>\s+)
      | (?P<bcomment>/\*.*?\*/)
      | (?P<lcomment>//[^\n]*)
      | (?P<attr>\(\*.*?\*\))
      | (?P<esc>\\\S+)
      | (?P<const>\d*\s*'[sS]?[bB][01xXzZ_]+)
      | (?P<num>\d+)
      | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<punct>[()\[\]:;,.={}#])
    """,
    re.VERBOSE | re.DOTALL,
)


def tokenize(text):
    toks = []
    pos = 0
    while pos < len(text):
        m = TOKEN_RE.match(text, pos)
        if not m:
            line = text.count("\n", 0, pos) + 1
            raise NetlistError(f"line {line}: cannot parse near {text[pos:pos + 30]!r}")
        pos = m.end()
        kind = m.lastgroup
        if kind in ("ws", "bcomment", "lcomment", "attr"):
            continue
        val = m.group()
        if kind == "esc":
            kind, val = "id", val[1:]
        elif kind == "const":
            val = re.sub(r"\s+", "", val)
        toks.append((kind, val, text.count("\n", 0, m.start()) + 1))
    return toks


class Parser:
    def __init__(self, toks):
        self.toks = toks
        self.i = 0

    def peek(self, k=0):
        j = self.i + k
        return self.toks[j] if j < len(self.toks) else ("eof", "", -1)

    def take(self, kind=None, val=None):
        tok = self.peek()
        if (kind and tok[0] != kind) or (val is not None and tok[1] != val):
            want = val if val is not None else kind
            raise NetlistError(f"line {tok[2]}: expected {want!r}, found {tok[1]!r}")
        self.i += 1
        return tok

    def at(self, val):
        return self.peek()[1] == val and self.peek()[0] in ("punct", "id")


# ----------------------------------------------------------------------------- netlist model

def parse_const(text, line):
    """1'b0 / 1'b1 -> '0' / '1'; anything else (x, z, wider) is refused."""
    m = re.fullmatch(r"(\d*)'[sS]?[bB]([01xXzZ_]+)", text)
    bits = m.group(2).replace("_", "") if m else ""
    width = int(m.group(1)) if m and m.group(1) else len(bits)
    if not m or width != 1 or len(bits) != 1 or bits not in "01":
        raise NetlistError(f"line {line}: constant {text!r} is not a single 0 or 1 bit")
    return bits


def parse_netlist(text):
    """Parse one Yosys gate-level module. Returns a dict describing it."""
    p = Parser(tokenize(text))
    if p.peek()[1] != "module":
        raise NetlistError("no `module` at the start of the netlist")
    p.take("id", "module")
    name = p.take("id")[1]
    port_order = []
    p.take("punct", "(")
    if not p.at(")"):
        while True:
            tok = p.take()
            if tok[0] != "id" or tok[1] in ("input", "output", "inout"):
                raise NetlistError(f"line {tok[2]}: only a plain (non-ANSI) port list is understood")
            port_order.append(tok[1])
            if p.at(")"):
                break
            p.take("punct", ",")
    p.take("punct", ")")
    p.take("punct", ";")

    decls = {}        # name -> (kind set, range list or None)
    directions = {}   # port name -> input/output/inout
    instances = []    # (cell, inst, {pin: bitref}, line)
    assigns = []      # (lhs refs, rhs refs, line)

    def parse_range():
        p.take("punct", "[")
        msb = int(p.take("num")[1])
        p.take("punct", ":")
        lsb = int(p.take("num")[1])
        p.take("punct", "]")
        step = 1 if lsb <= msb else -1
        return list(range(lsb, msb + step, step))

    def parse_ref():
        """A reference: constant, name or name[i]. Returns ('const', bit) or ('net', name, idx)."""
        tok = p.peek()
        if tok[0] == "const":
            p.i += 1
            return ("const", parse_const(tok[1], tok[2]))
        if tok[0] == "punct" and tok[1] == "{":
            raise NetlistError(f"line {tok[2]}: concatenation is not understood")
        if tok[0] != "id":
            raise NetlistError(f"line {tok[2]}: expected a net, found {tok[1]!r}")
        p.i += 1
        if p.at("["):
            p.take("punct", "[")
            idx = int(p.take("num")[1])
            if p.at(":"):
                raise NetlistError(f"line {tok[2]}: part selects are not understood")
            p.take("punct", "]")
            return ("net", tok[1], idx)
        return ("net", tok[1], None)

    while True:
        tok = p.peek()
        if tok[0] == "eof":
            raise NetlistError("no `endmodule`")
        if tok[0] == "id" and tok[1] == "endmodule":
            p.i += 1
            break
        if tok[0] != "id":
            raise NetlistError(f"line {tok[2]}: unexpected {tok[1]!r}")
        if tok[1] in ("input", "output", "inout", "wire"):
            p.i += 1
            rng = parse_range() if p.at("[") else None
            while True:
                ntok = p.take("id")
                old = decls.get(ntok[1])
                if old is not None and old[1] != rng:
                    raise NetlistError(f"line {ntok[2]}: {ntok[1]} declared with two widths")
                decls[ntok[1]] = (set() if old is None else old[0]) | {tok[1]}, rng
                if tok[1] != "wire":
                    directions[ntok[1]] = tok[1]
                if p.at(";"):
                    break
                p.take("punct", ",")
            p.take("punct", ";")
        elif tok[1] == "assign":
            p.i += 1
            lhs = parse_ref()
            p.take("punct", "=")
            rhs = parse_ref()
            p.take("punct", ";")
            assigns.append((lhs, rhs, tok[2]))
        elif tok[1] in ("module", "reg", "always", "initial", "parameter", "localparam",
                        "supply0", "supply1", "tri", "generate", "function", "task"):
            raise NetlistError(f"line {tok[2]}: `{tok[1]}` is not understood in a gate netlist")
        else:
            cell = tok[1]
            p.i += 1
            if p.peek()[1] == "#":
                raise NetlistError(f"line {tok[2]}: parameters on {cell} are not understood")
            inst = p.take("id")[1]
            p.take("punct", "(")
            pins = {}
            if not p.at(")"):
                while True:
                    if not p.at("."):
                        t = p.peek()
                        raise NetlistError(f"line {t[2]}: {inst}: only named pin connections "
                                           f"(.PIN(net)) are understood")
                    p.take("punct", ".")
                    pin = p.take("id")[1]
                    p.take("punct", "(")
                    if p.at(")"):
                        raise NetlistError(f"line {tok[2]}: {inst}: pin {pin} left unconnected")
                    ref = parse_ref()
                    p.take("punct", ")")
                    if pin in pins:
                        raise NetlistError(f"line {tok[2]}: {inst}: pin {pin} connected twice")
                    pins[pin] = ref
                    if p.at(")"):
                        break
                    p.take("punct", ",")
            p.take("punct", ")")
            p.take("punct", ";")
            instances.append((cell, inst, pins, tok[2]))
    if p.peek()[0] != "eof":
        raise NetlistError(f"line {p.peek()[2]}: more than one module, or text after endmodule")
    for port in port_order:
        if port not in directions:
            raise NetlistError(f"port {port} has no input/output declaration")
    for port in directions:
        if port not in port_order:
            raise NetlistError(f"{port} is declared {directions[port]} but not in the port list")
    return {"name": name, "ports": port_order, "directions": directions, "decls": decls,
            "instances": instances, "assigns": assigns}


# ----------------------------------------------------------------------------- SPICE writer

def spice_ident(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def convert(netlist, kit_ports):
    """Return (subckt port list, [(instance name, [nets], cell)]) for a parsed netlist."""
    decls = netlist["decls"]

    def bits_of(ref, line, want_one):
        if ref[0] == "const":
            return [("", ref[1])]          # a constant bit: empty net name
        _, name, idx = ref
        if name not in decls:
            raise NetlistError(f"line {line}: net {name} is not declared")
        rng = decls[name][1]
        if idx is None:
            if rng is None:
                return [(name, None)]
            if want_one and len(rng) != 1:
                raise NetlistError(f"line {line}: bus {name} used where one bit is needed")
            return [(name, i) for i in rng]
        if rng is None or idx not in rng:
            raise NetlistError(f"line {line}: {name}[{idx}] is outside its declaration")
        return [(name, idx)]

    # union-find over bits, for `assign` aliases
    parent = {}

    def find(b):
        while parent.get(b, b) != b:
            b = parent[b]
        return b

    for lhs, rhs, line in netlist["assigns"]:
        lb = bits_of(lhs, line, False)
        rb = bits_of(rhs, line, False)
        if lhs[0] == "const" or len(lb) != len(rb):
            raise NetlistError(f"line {line}: assign of unequal widths or to a constant")
        for a, b in zip(lb, rb):
            ra, rb_ = find(a), find(b)
            if ra != rb_:
                # keep a constant, then a port bit, as the representative
                if rb_[0] == "" or (rb_[0] in netlist["directions"] and ra[0] != ""):
                    parent[ra] = rb_
                else:
                    parent[rb_] = ra

    # subcircuit ports
    port_bits = []
    for port in netlist["ports"]:
        rng = decls[port][1]
        for idx in (sorted(rng) if rng is not None else [None]):
            base = re.sub(r"[^A-Za-z0-9]", "", port)
            port_bits.append(((port, idx), base + ("" if idx is None else str(idx))))
    names = {}
    for bit, sname in port_bits:
        rep = find(bit)
        if rep != bit:
            what = f"constant {rep[1]}" if rep[0] == "" else f"{rep[0]}[{rep[1]}]"
            raise NetlistError(f"port bit {sname} is tied to {what} by an assign; "
                               f"map constants to tie cells (hilomap) instead")
        names[bit] = sname
    reserved = {"vdd", "vss"}
    lowered = [s.lower() for _, s in port_bits]
    for s in lowered:
        if s in reserved or lowered.count(s) > 1:
            raise NetlistError(f"port name {s} collides with another port or a supply")

    used_names = set(lowered) | reserved

    def net_name(bit):
        rep = find(bit)
        if rep[0] == "":
            return CONST_NETS[rep[1]]
        if rep in names:
            return names[rep]
        name, idx = rep
        sname = "n" + spice_ident(name) + ("" if idx is None else f"_{idx}")
        if sname.lower() in used_names:
            raise NetlistError(f"internal net {name} maps to {sname}, which is taken")
        used_names.add(sname.lower())
        names[rep] = sname
        return sname

    out = []
    seen_inst = set()
    connected = set()
    for cell, inst, pins, line in netlist["instances"]:
        if cell not in kit_ports:
            raise NetlistError(f"line {line}: cell {cell} ({inst}) is not in the kit SPICE file")
        order = kit_ports[cell]
        for pin in pins:
            if pin not in order or pin in SUPPLY_PINS:
                raise NetlistError(f"line {line}: {inst}: {cell} has no signal pin {pin}")
        nets = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[pin])
            elif pin in pins:
                bit = bits_of(pins[pin], line, True)[0]
                nets.append(net_name(bit))
                connected.add(find(bit))
            else:
                raise NetlistError(f"line {line}: {inst}: pin {pin} of {cell} left unconnected")
        iname = "X" + spice_ident(inst)
        if iname.lower() in seen_inst:
            raise NetlistError(f"line {line}: instance name {iname} used twice")
        seen_inst.add(iname.lower())
        out.append((iname, nets, cell))
    for bit, sname in port_bits:
        if netlist["directions"][bit[0]] == "output" and bit not in connected:
            raise NetlistError(f"output {sname} is not connected to any cell")
    return ["vdd", "vss"] + [s for _, s in port_bits], out


def wrap(words, first, width=100):
    lines, cur = [], first
    for w in words:
        if len(cur) + 1 + len(w) > width:
            lines.append(cur)
            cur = "+"
        cur += " " + w
    lines.append(cur)
    return lines


def to_spice(netlist, kit_ports, source_name):
    ports, insts = convert(netlist, kit_ports)
    cells = {}
    for _, _, c in insts:
        cells[c] = cells.get(c, 0) + 1
    lines = [
        f"* Generated by design/gates_to_spice.py from the Yosys netlist {source_name}; "
        f"do not edit (regenerate instead).",
        f"* {netlist['name']}: {len(insts)} sky130_fd_sc_hd cells, pins in the order of the kit's "
        f"cell SPICE file; VPWR/VPB = vdd, VGND/VNB = vss.",
    ]
    for c in sorted(cells):
        lines.append(f"*   {cells[c]:3d} x {c}")
    lines += wrap(ports, f".subckt {netlist['name']}")
    for iname, nets, cell in insts:
        lines += wrap(nets + [cell], iname)
    lines.append(f".ends {netlist['name']}")
    return "\n".join(lines) + "\n"


def default_kit():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist", help="Yosys gate-level Verilog (write_verilog -noattr)")
    ap.add_argument("output", help="SPICE file to write")
    ap.add_argument("--kit", default=default_kit(), help="kit cell SPICE file (port order)")
    args = ap.parse_args(argv)
    try:
        try:
            with open(args.netlist, encoding="utf-8") as f:
                text = f.read()
        except (OSError, UnicodeDecodeError) as e:
            raise NetlistError(f"cannot read {args.netlist}: {e}") from e
        spice = to_spice(parse_netlist(text), read_kit_ports(args.kit), args.netlist)
    except NetlistError as e:
        print(f"gates_to_spice: error: {args.netlist}: {e}", file=sys.stderr)
        return 1
    outdir = os.path.dirname(args.output)
    if outdir:
        os.makedirs(outdir, exist_ok=True)
    tmp = args.output + ".tmp"
    with open(tmp, "w", encoding="utf-8") as f:
        f.write(spice)
    os.replace(tmp, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
