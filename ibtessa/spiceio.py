"""SPICE netlists read and written through klayout.db.Netlist (NetlistSpiceReader / NetlistSpiceWriter).

read(path) -> klayout.db.Netlist with
  * every `.subckt` of the file as a Circuit (pins named after the ports, subckt parameters dropped);
  * every X line whose model is NOT defined in the file (kit devices `sky130_fd_pr__*`, standard
    cells, cells of another file) as a Device of a generic DeviceClass named after the model,
    terminals T0..T<n-1> in node order, one parameter per `name=value` of the line (a parameter
    the line does not give reads NaN: `params(device)` returns only the given ones);
  * R / C / L / M / D / Q lines as klayout's own device classes;
  * names spelled as in the file. SPICE is case-insensitive and NetlistSpiceReader upper-cases
    every name before any delegate sees it (it forces Netlist.case_sensitive = False), so the
    spelling is put back from the tokens of the file (the first spelling of a name wins).
write(netlist, path, header) writes it back with NetlistSpiceWriter (net names, no comments),
the generic devices as `X<name> <nets> <model> <name>=<value> ...` (parameters in name order).
A written netlist holds the same circuits, pins, devices, connections and parameter values as the
one read (canonical(path) is identical), not the same text: comments, the `.subckt` parameters,
line order and number formatting are the writer's.
"""
from __future__ import annotations

import math
import tempfile
from pathlib import Path

import klayout.db as db

def _spellings(text: str) -> tuple[dict[str, str], dict[str, str], dict[str, str]]:
    """upper -> spelling of the names (nets, models, subckts), of the parameter names (`name=`)
    and of the element names (first token of an element line minus its letter)."""
    names, pars, elems = {}, {}, {}
    for line in text.splitlines():
        s = line.strip()
        if not s or s[0] == "*":
            continue
        cont = s[0] == "+"
        for i, tok in enumerate((s[1:] if cont else s).split()):
            if "=" in tok:
                k = tok.split("=", 1)[0]
                pars.setdefault(k.upper(), k)
                continue
            names.setdefault(tok.upper(), tok)
            if i == 0 and not cont and tok[0].isalpha():
                elems.setdefault(tok[1:].upper(), tok[1:])
    return names, pars, elems


class _Delegate(db.NetlistSpiceReaderDelegate):
    def __init__(self, defined: set[str], names: dict[str, str], pars: dict[str, str], elems: dict[str, str]):
        super().__init__()
        self.defined, self.names, self.pars, self.elems = defined, names, pars, elems

    def translate_net_name(self, name):
        return self.names.get(name.upper(), name)

    def wants_subcircuit(self, name):
        return name.upper() not in self.defined

    def element(self, circuit, el, name, model, value, nets, params):
        if el != "X":
            return super().element(circuit, el, name, model, value, nets, params)
        nl = circuit.netlist()
        model = self.names.get(model.upper(), model)
        cls = nl.device_class_by_name(model)
        if cls is None:
            cls = db.DeviceClass()
            cls.name = model
            nl.add(cls)
        while len(cls.terminal_definitions()) < len(nets):
            cls.add_terminal(db.DeviceTerminalDefinition(f"T{len(cls.terminal_definitions())}", ""))
        d = circuit.create_device(cls, self.elems.get(name.upper(), name))
        for i, n in enumerate(nets):
            d.connect_terminal(i, n)
        for k, v in params.items():
            k = self.pars.get(k.upper(), k)
            if not cls.has_parameter(k):
                cls.add_parameter(db.DeviceParameterDefinition(k, "", math.nan))
            d.set_parameter(k, v)
        return True


class _Quiet(db.NetlistSpiceReaderDelegate):
    """First pass: only the circuit structure is needed; X lines of undefined subckts become
    placeholders, other elements are dropped without a warning."""

    def element(self, circuit, el, name, model, value, nets, params):
        return True


def _is_placeholder(c: db.Circuit) -> bool:
    return (not any(True for _ in c.each_device()) and not any(True for _ in c.each_subcircuit())
            and [p.name() for p in c.each_pin()] == [str(i + 1) for i in range(c.pin_count())])


def _read(path: Path, delegate) -> db.Netlist:
    nl = db.Netlist()
    nl.read(str(path), db.NetlistSpiceReader(delegate))
    return nl


def read(path) -> db.Netlist:
    path = Path(path)
    names, pars, elems = _spellings(path.read_text())
    # first pass: which subckts the file defines (a call of an undefined one makes an empty
    # placeholder circuit whose pins are named 1..n)
    first = _read(path, _Quiet())
    defined = {c.name.upper() for c in first.each_circuit()
               if not (_is_placeholder(c))}
    nl = _read(path, _Delegate(defined, names, pars, elems))
    for c in nl.each_circuit():
        c.name = names.get(c.name.upper(), c.name)
        for sc in c.each_subcircuit():
            sc.name = elems.get(sc.name.upper(), sc.name)
    return nl


def read_text(text: str) -> db.Netlist:
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "netlist.spice"
        p.write_text(text)
        return read(p)


def circuit(nl: db.Netlist, name: str) -> db.Circuit:
    """Circuit `name` (SPICE names compare without case)."""
    for c in nl.each_circuit():
        if c.name.upper() == name.upper():
            return c
    raise ValueError(f"no .subckt {name}")


def ports(c: db.Circuit) -> list[str]:
    return [p.name() for p in c.each_pin()]


def is_generic(d: db.Device) -> bool:
    """A device made from an X line (a kit device or a cell not defined in the file)."""
    return type(d.device_class()) is db.DeviceClass


def params(d: db.Device) -> dict[str, float]:
    """Parameters given on the device's line (generic devices) or all of a klayout device class."""
    out = {}
    for p in d.device_class().parameter_definitions():
        v = d.parameter(p.name)
        if not (is_generic(d) and math.isnan(v)):
            out[p.name] = v
    return out


def nets(d: db.Device) -> list[str]:
    out = []
    for t in d.device_class().terminal_definitions():
        n = d.net_for_terminal(t.id())
        if n is not None:
            out.append(n.name)
    return out


def _num(v: float) -> str:
    return f"{v:.12g}"


class _Writer(db.NetlistSpiceWriterDelegate):
    def __init__(self, header: str):
        super().__init__()
        self.header = header

    def write_header(self):
        for line in self.header.splitlines():
            self.emit_comment(line)

    def write_device_intro(self, cls):
        pass

    def write_device(self, d):
        if not is_generic(d):
            return super().write_device(d)
        ps = " ".join(f"{k}={_num(v)}" for k, v in sorted(params(d).items()))
        self.emit_line(" ".join([f"X{d.name}"] + nets(d) + [d.device_class().name] + ([ps] if ps else [])))


def write(nl: db.Netlist, path, header: str = "") -> Path:
    """Write `nl` with NetlistSpiceWriter; its `+` continuation lines (it wraps at 80 columns) are
    joined back and its .SUBCKT/.ENDS keywords written in lower case, so that every element stays
    on one line as in the files the project writes (greps such as tests/test_switch.py look for
    a fet's ad= and ps= on its line)."""
    w = db.NetlistSpiceWriter(_Writer(header))
    w.use_net_names = True
    w.with_comments = False
    nl.write(str(path), w)
    lines = []
    for l in Path(path).read_text().splitlines():
        if l.startswith("+") and lines:
            lines[-1] += " " + l[1:].strip()
        else:
            for kw in (".SUBCKT ", ".ENDS"):
                if l.startswith(kw):
                    l = kw.lower() + l[len(kw):]
            lines.append(l)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def canonical(nl_or_path) -> str:
    """Order- and format-free dump of a netlist: one block per circuit (name and ports), then its
    devices (class, name, nets, parameters) and subcircuit instances, sorted; names compare
    without case (SPICE). Two netlists with equal dumps are the same circuit."""
    nl = read(nl_or_path) if isinstance(nl_or_path, (str, Path)) else nl_or_path
    out = []
    for c in sorted(nl.each_circuit(), key=lambda c: c.name.upper()):
        lines = []
        for d in c.each_device():
            ps = ",".join(f"{k.upper()}={_num(v)}" for k, v in sorted(params(d).items(), key=lambda kv: kv[0].upper()))
            lines.append(f"  D {d.device_class().name.upper()} {d.name.upper()} "
                         f"{' '.join(nets(d)).upper()} {ps}")
        for sc in c.each_subcircuit():
            ref = sc.circuit_ref()
            ns = [sc.net_for_pin(i) for i in range(ref.pin_count())]
            lines.append(f"  X {ref.name.upper()} {sc.name.upper()} "
                         + " ".join(n.name.upper() if n else "-" for n in ns))
        out.append(f"C {c.name.upper()} {' '.join(ports(c)).upper()}")
        out += sorted(lines)
    return "\n".join(out) + "\n"
