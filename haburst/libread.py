"""Reading Liberty: read-checks (liberty-parser, OpenSTA) and small look-up helpers.

liberty-parser (import ``liberty``) only reads here; Liberty text is written by
haburst.charlib itself (the parser's writer rounds).
"""
from __future__ import annotations

import re
import shutil
import subprocess
import tempfile
from bisect import bisect_right
from pathlib import Path

from liberty.parser import parse_liberty

from haburst import tech


class LibertyCheckError(AssertionError):
    pass


def load(path: Path | str):
    return parse_liberty(Path(path).read_text())


def _need(cond, what, path):
    if not cond:
        raise LibertyCheckError(f"{path}: {what}")


def _timing(pin, related: str, ttype: str):
    for t in pin.get_groups("timing"):
        if str(t["related_pin"]).strip('"') == related and \
                str(t["timing_type"]).strip('"') == ttype:
            return t
    return None


def _direction(pin) -> str | None:
    d = pin["direction"]
    return None if d is None else str(d).strip('"')


def _check_switch(c, spec, name: str, path) -> None:
    """A switch cell: its pins are its inputs (each with a rise_power and fall_power
    table) and its terminals (inout, with their capacitances), nothing else; no timing
    group anywhere."""
    pins = {str(g.args[0]).strip('"'): g for g in c.get_groups("pin")}
    want = spec.inputs + spec.terminals
    _need(sorted(pins) == sorted(want), f"{name}: pins {sorted(pins)}, want {sorted(want)}", path)
    for p in spec.inputs:
        _need(_direction(pins[p]) == "input", f"{name}: {p} is not an input", path)
        ip = pins[p].get_groups("internal_power")
        _need(ip and ip[0].get_groups("rise_power") and ip[0].get_groups("fall_power"),
              f"{name}: pin {p} no internal_power rise_power/fall_power", path)
    for t in spec.terminals:
        _need(_direction(pins[t]) == "inout", f"{name}: terminal {t} is not inout", path)
        for attr in ("function", "three_state"):
            _need(pins[t][attr] is None, f"{name}: terminal {t} has a {attr}", path)
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            _need(pins[t][attr] is not None and float(pins[t][attr]) > 0,
                  f"{name}: terminal {t} no positive {attr}", path)
    for p, g in pins.items():
        _need(not g.get_groups("timing"), f"{name}: pin {p} has a timing group", path)


def check(path: Path | str, names=None) -> None:
    """Parse with liberty-parser; every cell of the list (or `names`) must be there with
    what its description implies: pins, function, three_state, one timing group per arc
    with its tables and sense, internal power, and one leakage group per leakage state;
    a switch cell its inputs with their capacitances and pin power, its terminals inout,
    no timing, and a leakage group per input state."""
    from haburst import cells
    from haburst.spec import CellSpec
    lib = load(path)
    for attr in ("time_unit", "leakage_power_unit",
                 "slew_derate_from_library", "slew_lower_threshold_pct_rise",
                 "slew_upper_threshold_pct_fall", "input_threshold_pct_rise",
                 "output_threshold_pct_fall", "nom_voltage", "nom_temperature"):
        _need(lib.get_attribute(attr) is not None, f"no {attr}", path)
    _need(lib.get_groups("lu_table_template"), "no lu_table_template", path)
    listed = {str(g.args[0]).strip('"') for g in lib.get_groups("cell")}
    want = set(cells.select(names))
    _need(want <= listed, f"cells {sorted(want - listed)} missing", path)
    for name in sorted(want):
        spec = cells.spec(name)
        c = lib.get_group("cell", name)
        for attr in ("area", "cell_footprint", "cell_leakage_power"):
            _need(c[attr] is not None, f"{name}: no {attr}", path)
        whens = [str(g["when"]).strip('"') for g in c.get_groups("leakage_power")]
        need_w = [CellSpec.when(*st) for st in spec.leakage_states()]
        _need(sorted(whens) == sorted(need_w), f"{name}: leakage states {whens}, want {need_w}", path)
        for p in spec.inputs:
            pin = c.get_group("pin", p)
            _need(pin is not None, f"{name}: no pin {p}", path)
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                _need(pin[attr] is not None and float(pin[attr]) > 0,
                      f"{name}: pin {p} no positive {attr}", path)
        if spec.is_switch:
            _check_switch(c, spec, name, path)
        for o in spec.outputs:
            y = c.get_group("pin", o.name)
            _need(y is not None, f"{name}: no pin {o.name}", path)
            _need(str(y["function"]).strip('"') == o.function, f"{name}: {o.name} function", path)
            ts = y["three_state"]
            _need((str(ts).strip('"') if ts is not None else None) == o.three_state,
                  f"{name}: {o.name} three_state", path)
            _need(y["max_capacitance"] is not None, f"{name}: {o.name} max_capacitance", path)
            for a in (a for a in spec.arcs() if a.out == o.name):
                t = _timing(y, a.pin, a.kind)
                _need(t is not None, f"{name}: no {a.pin}->{o.name} {a.kind}", path)
                _need(str(t["timing_sense"]).strip('"') == a.sense,
                      f"{name}: {a.pin}->{o.name} {a.kind} sense", path)
                for tb in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    g = t.get_groups(tb)
                    _need(g, f"{name}: {a.pin}->{o.name} {a.kind} no {tb}", path)
                    _need(len(g[0].get_array("values")) == len(tech.SLEW_INDEX),
                          f"{name}: {a.pin}->{o.name} {tb} rows", path)
                if a.kind == "combinational":
                    ip = [g for g in y.get_groups("internal_power")
                          if str(g["related_pin"]).strip('"') == a.pin]
                    _need(ip and ip[0].get_groups("rise_power") and ip[0].get_groups("fall_power"),
                          f"{name}: no {a.pin}->{o.name} internal_power", path)


def check_sta(path: Path | str) -> str:
    """read_liberty in OpenSTA; raise if it prints an error or warning."""
    sta = shutil.which("sta")
    _need(sta is not None, "sta not on PATH", path)
    with tempfile.TemporaryDirectory() as d:
        tcl = Path(d) / "read.tcl"
        tcl.write_text(f"read_liberty {{{Path(path).resolve()}}}\nexit\n")
        p = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True)
    out = p.stdout + p.stderr
    bad = [ln for ln in out.splitlines() if re.search(r"error|warning", ln, re.I)]
    _need(p.returncode == 0 and not bad, f"OpenSTA: rc {p.returncode}: {out}", path)
    return out


# --------------------------------------------------------------------------
# look-ups
# --------------------------------------------------------------------------
def floats(s) -> list[float]:
    return [float(x) for x in re.split(r"[,\s]+", str(s).strip('" ')) if x]


def table(group) -> tuple[list[float], list[float], list[list[float]]]:
    i1 = floats(group["index_1"][0]) if group["index_1"] else []
    i2 = floats(group["index_2"][0]) if group["index_2"] else []
    vals = [list(map(float, r)) for r in group.get_array("values")]
    return i1, i2, vals


def _interp1(xs, x):
    k = min(max(bisect_right(xs, x) - 1, 0), len(xs) - 2)
    return k, (x - xs[k]) / (xs[k + 1] - xs[k])


def lookup(group, slew: float, load: float) -> float:
    """Bilinear interpolation of a 2-D table (as STA does inside the grid)."""
    i1, i2, v = table(group)
    a, fa = _interp1(i1, slew)
    b, fb = _interp1(i2, load)
    return ((1 - fa) * (1 - fb) * v[a][b] + fa * (1 - fb) * v[a + 1][b]
            + (1 - fa) * fb * v[a][b + 1] + fa * fb * v[a + 1][b + 1])


def cell_of(lib, cell: str):
    return lib.get_group("cell", cell)


def arc(cell_group, out_pin: str, related: str, ttype: str):
    return _timing(cell_group.get_group("pin", out_pin), related, ttype)


class NoKitLiberty(LookupError):
    """A step asked for the kit's Liberty at a corner where the kit ships none."""


def kit_lib(corner: str) -> Path:
    """The kit's Liberty at a corner of tech.CORNERS.  At a corner the kit ships no
    Liberty for (tech.CORNERS[corner]["kit"] false: typ 125 C) there is nothing to read:
    a one-line NoKitLiberty, never a silent fallback (the kit peer's figures there come
    from the project's decks on its CDL: charlib.kit_leakage, kit_pins, kit_tables)."""
    c = tech.CORNERS[corner]
    path = tech.stdcell() / "lib" / f"sg13g2_stdcell_{c['lib']}.lib"
    if not c["kit"]:
        raise NoKitLiberty(f"the kit ships no Liberty at {corner} ({c['lib']}): {path} is not "
                           "read; its peers' figures there come from the decks on their CDL")
    if not path.is_file():
        raise NoKitLiberty(f"no kit Liberty at {corner}: {path} does not exist")
    return path


def kit_cell(corner: str, cell: str):
    """Parse only the one cell of the (large) kit Liberty, wrapped in a library."""
    text = kit_lib(corner).read_text()
    m = re.search(r"\n\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text)
    if not m:
        raise KeyError(cell)
    depth, i = 0, m.end() - 1
    while True:
        ch = text[i]
        depth += ch == "{"
        depth -= ch == "}"
        i += 1
        if depth == 0:
            break
    lib = parse_liberty("library (kit) {\n" + text[m.start():i] + "\n}\n")
    return lib.get_group("cell", cell)


def leakage(cell_group, when: str):
    """value of the cell's leakage_power group with this when, or None."""
    for g in cell_group.get_groups("leakage_power"):
        if str(g["when"]).strip('"') == when:
            return float(g["value"])
    return None


def attr(group, name: str) -> float:
    return float(str(group[name]).strip('"'))
