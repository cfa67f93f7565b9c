"""Write verilog/hb_cells.v: a functional model with a specify block for every cell.

    python3 -m haburst.verilog [--lib lib/hb_typ_1p20V_25C.lib] [--out verilog/hb_cells.v]

Each model follows its description: an output with a three_state is
``assign Y = (three_state) ? 1'bz : (function);``, else ``assign Y = function;``.
The specify delays are read from the typ Liberty at each cell's mid table point
(a grid point: slew index_1[2] = 0.174 ns, load index_2[3]), never typed.

A switch cell (CellSpec.switches) is a switch-level model instead: its ports are its
pins in the CDL's order (the gates as inputs, the terminals and the bias pins inout),
each Switch a series path of Verilog switch primitives from a to b through internal
wires, ``tranif1`` for an NMOS device, ``tranif0`` for a PMOS one, one per gate; no
specify block (a switch has no timing arc).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from haburst import cells, libread, tech
from haburst.charlib import MID_SLEW, lib_name
from haburst.spec import support, to_verilog


def default_lib() -> Path:
    return tech.ROOT / "lib" / f"{lib_name('typ')}.lib"


def delays(lib_path: Path, cell: str, slew: float = MID_SLEW, load: float | None = None) -> dict:
    """{(related pin, output, timing type): {cell_rise, cell_fall}} at the mid point."""
    spec = cells.spec(cell)
    load = spec.mid_load if load is None else load
    lc = libread.cell_of(libread.load(lib_path), cell)
    out = {}
    for a in spec.arcs():
        t = libread.arc(lc, a.out, a.pin, a.kind)
        out[(a.pin, a.out, a.kind)] = {
            tb: libread.lookup(t.get_groups(tb)[0], slew, load) for tb in ("cell_rise", "cell_fall")}
    return out


def module(lib_path: Path, cell: str) -> str:
    spec = cells.spec(cell)
    d = delays(lib_path, cell)
    f = lambda x: f"{x:.3f}"
    outs = [o.name for o in spec.outputs]
    L = ["`celldefine", f"// delays at input slew {MID_SLEW} ns, load {spec.mid_load} pF",
         f"module {cell} ({', '.join(outs + spec.inputs)});"]
    L += [f"  output {', '.join(outs)};", f"  input  {', '.join(spec.inputs)};", ""]
    for o in spec.outputs:
        L.append(f"  // {o.name} = {o.function}" + (f", Hi-Z when {o.three_state}" if o.three_state else ""))
        fn = to_verilog(o.function)
        L.append(f"  assign {o.name} = " + (f"({to_verilog(o.three_state)}) ? 1'bz : {fn};"
                                            if o.three_state else f"{fn};"))
    L += ["", "  specify"]
    for o in spec.outputs:
        tri = set(support(o.three_state)) if o.three_state else set()
        both = tri & set(support(o.function))
        if both:
            raise SystemExit(f"{cell}: {sorted(both)} both in function and three_state: "
                             "no specify form written for that")
        for p in support(o.function):
            k = d.get((p, o.name, "combinational"))
            if k:
                L.append(f"    // {p} -> {o.name}: (rise, fall)")
                L.append(f"    ({p} => {o.name}) = ({f(k['cell_rise'])}, {f(k['cell_fall'])});")
        for p in sorted(tri):
            en, dis = d[(p, o.name, "three_state_enable")], d[(p, o.name, "three_state_disable")]
            z1, z0 = f(en["cell_rise"]), f(en["cell_fall"])
            L.append(f"    // {p} -> {o.name}: (0->1, 1->0, 0->z, z->1, 1->z, z->0)")
            L.append(f"    ({p} => {o.name}) = ({z1}, {z0}, {f(dis['cell_rise'])}, {z1}, "
                     f"{f(dis['cell_fall'])}, {z0});")
    L += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def switch_module(cell: str) -> str:
    """A switch cell's switch-level model: each Switch a series path a -> b of
    tranif1 (NMOS) / tranif0 (PMOS) primitives, one per gate, joined by internal wires."""
    spec = cells.spec(cell)
    prim = {"nmos": "tranif1", "pmos": "tranif0"}
    L = ["`celldefine", "// switch-level model: no delays (no timing arc)",
         f"module {cell} ({', '.join(spec.port_order)});",
         f"  input  {', '.join(spec.inputs)};",
         f"  inout  {', '.join(p for p in spec.port_order if p not in spec.inputs)};"]
    for s in spec.switches:
        on = " & ".join(s.gates if s.kind == "nmos" else [f"!{g}" for g in s.gates])
        L += ["", f"  // {s.name}: {s.a} -> {s.b}, {s.kind}, conducts when {on}"]
        nodes = [s.a] + [f"{s.name}_n{k}" for k in range(1, len(s.gates))] + [s.b]
        if len(s.gates) > 1:
            L.append(f"  wire {', '.join(nodes[1:-1])};")
        for k, g in enumerate(s.gates):
            name = s.name if len(s.gates) == 1 else f"{s.name}_{k}"
            L.append(f"  {prim[s.kind]} {name} ({nodes[k]}, {nodes[k + 1]}, {g});")
    L += ["endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def model(lib_path: Path) -> str:
    head = ["// haburst cells: functional models.  Written by haburst.verilog; do not edit.",
            f"// Delays (ns) from {Path(lib_path).name} at the mid table point of each cell",
            "// (input slew index_1[2], load index_2[3])."]
    if any(cells.spec(c).is_switch for c in cells.CELLS):
        head.append("// Switch cells: switch-level models (tranif1 NMOS, tranif0 PMOS), no delays.")
    head += ["`timescale 1ns/1ps", ""]
    return "\n".join(head) + "\n".join(
        switch_module(c) if cells.spec(c).is_switch else module(lib_path, c) for c in cells.CELLS)


def write(lib_path: Path | None = None, out: Path | None = None) -> Path:
    lib_path = Path(lib_path or default_lib())
    out = Path(out or tech.ROOT / "verilog" / "hb_cells.v")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(model(lib_path))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m haburst.verilog")
    ap.add_argument("--lib", type=Path, default=None)
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    print(f"wrote {write(a.lib, a.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
