"""Write verilog/hb_cells.v: functional model of hb_tinv_2 with a specify block.

    python3 -m haburst.verilog [--lib lib/hb_typ_1p20V_25C.lib] [--out verilog/hb_cells.v]

The specify delays are read from the typ Liberty at the mid table point
slew 0.174 ns, load 0.0648 pF (a grid point: index_1[2], index_2[3]), never typed.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from haburst import libread, tech
from haburst.charlib import MID_LOAD, MID_SLEW, lib_name

CELL = "hb_tinv_2"


def default_lib() -> Path:
    return tech.ROOT / "lib" / f"{lib_name('typ')}.lib"


def delays(lib_path: Path, slew: float = MID_SLEW, load: float = MID_LOAD) -> dict:
    cell = libread.cell_of(libread.load(lib_path), CELL)
    get = lambda rel, tt, tb: libread.lookup(
        libread.arc(cell, "Y", rel, tt).get_groups(tb)[0], slew, load)
    return dict(
        a_rise=get("A", "combinational", "cell_rise"),
        a_fall=get("A", "combinational", "cell_fall"),
        en_z1=get("EN", "three_state_enable", "cell_rise"),
        en_z0=get("EN", "three_state_enable", "cell_fall"),
        dis_0z=get("EN", "three_state_disable", "cell_rise"),
        dis_1z=get("EN", "three_state_disable", "cell_fall"),
    )


def model(lib_path: Path) -> str:
    d = {k: f"{v:.3f}" for k, v in delays(lib_path).items()}
    return f"""// haburst cells: functional models.  Written by haburst.verilog; do not edit.
// Delays (ns) from {lib_path.name}, cell {CELL}, at input slew {MID_SLEW} ns and
// load {MID_LOAD} pF (the mid table point).
`timescale 1ns/1ps

`celldefine
module {CELL} (Y, A, EN);
  output Y;
  input  A, EN;

  // Y = !A when EN = 1, Hi-Z when EN = 0
  notif1 (Y, A, EN);

  specify
    // A -> Y (negative unate): (rise, fall)
    (A => Y) = ({d['a_rise']}, {d['a_fall']});
    // EN -> Y: (0->1, 1->0, 0->z, z->1, 1->z, z->0)
    (EN => Y) = ({d['en_z1']}, {d['en_z0']}, {d['dis_0z']}, {d['en_z1']}, {d['dis_1z']}, {d['en_z0']});
  endspecify
endmodule
`endcelldefine
"""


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
