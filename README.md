# haburst

Row cells for IHP SG13G2 (ihp-sg13g2 0.3.0) that port the switchable voltage-mode serial
driver for burst-mode AER event links (shared/reference: the paper and the lecture notes).
The cells abut `sg13g2_stdcell`: 3.78 um rows, 0.48 um CoreSite, VDD/VSS rails and pins on
Metal1, substrate and well ties under the rails. The design goal is standby leakage.

## Two commands on a fresh machine

```sh
make        # installs what the project imports, builds every cell from source, signs it off
make test   # the tests (.ci/run calls this); builds what they need first
```

Both need the kit in `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`); without it they print
`nokit` and stop. Python 3.11 (`python3`), Magic 8.3, netgen, KLayout (`$PYTHON_EXE` with the
klayout module, default `/opt/eda/bin/python3`), ngspice 45, OpenSTA, Yosys, OpenROAD and
ORFS in `$FLOW_HOME` are used where they lie. `make setup` pip-installs `liberty-parser==0.0.29`
and `pytest`, the only packages the project imports from a registry. `lctime` was refused by
the registry and `charlib` has no tri-state or leakage support: the characterizer is the
project's own (`haburst/charlib.py`, ngspice in batch, read-checked with liberty-parser and
OpenSTA).

Measured on 2026-12-16 on a clean clone (`git clone . /tmp/x && cd /tmp/x && taskset -c 0,1 bash .ci/run`):
9 min 33 s on 2 cores, 58 tests passed. `make` on another clean clone, at the same time on two
other cores (`taskset -c 2,3 make`), took 8 min 16 s.

## Cells

<!-- cell table: written by python3 -m haburst.report -->
Figures at typ (typ_1p20V_25C), ours / kit peer (ratio); delays at slew 0.174 ns, load 0.0648 pF; idle = the worst Hi-Z state (kit: bench), enabled = the worst enabled state; per cell and corner in reports/NAME.md.

| cell | kit peer | area um^2 | delay ps (worst edge) | idle leakage pW | enabled leakage pW | C(in) fF |
| --- | --- | --- | --- | --- | --- | --- |
| hb_tinv_2 | sg13g2_einvn_2 | 14.52 / 16.33 (0.89x) | 291.9 / 286.8 (1.02x) | 85.93 / 125.8 (0.68x) | 276.8 / 279.3 (0.99x) | 6.759 / 4.082 (1.66x) |
| hb_tinv_4 | sg13g2_einvn_4 | 23.59 / 23.59 (1.00x) | 187.9 / 176.8 (1.06x) | 113.7 / 181.8 (0.63x) | 529.8 / 555 (0.95x) | 13.07 / 7.962 (1.64x) |
<!-- end of cell table -->

## How a cell is made

- `haburst/tech.py`: the one tech module (the kit's rule numbers, rows, corners, paths).
- `haburst/cells/NAME.py`: the one description of a cell (device plan and geometry);
  `haburst/cells/common.py`: rails, ties, N-well and pSD band shared by all cells.
- `haburst/magic.py`: writes Magic Tcl from the description, runs
  `magic -dnull -noconsole` and writes `build/cells/NAME.{gds,lef,spice,pex.spice}`
  (`spice`: `ext2spice lvs`, M-form; `pex.spice`: extresist R and C, X-form).
- `cdl/NAME.cdl`: hand-written CDL (kit convention: M devices, `sg13_lv_nmos/pmos`).

## Sign-off steps (each a small module; the Makefile strings them together)

| step | module | verdict read from |
| --- | --- | --- |
| DRC, cell alone and abutment array | `haburst.drc`, `haburst.abut` | `<item>` count over every `.lyrdb` of the kit's `run_drc.py --no_density` (full rule set) |
| LVS | `haburst.lvs` | kit `run_lvs.py --run_mode=deep`: the log's `Comparison mode` line, plus a pin-list check; netgen with the kit setup: `Final result` |
| LEF | `haburst.lefcheck` | pin shapes on their labelled GDS Metal1, rails, sites, track crossings; committed = regenerated |
| not a kit cell | `haburst.xor` | XOR of Activ, GatPoly, Metal1 against every kit cell, four orientations |
| function after extraction | `haburst.sim` | ngspice on the R/C netlist at typ and slow against `tests/cases/NAME_truth.txt`, Hi-Z shown with a weak pull both ways |
| Liberty | `haburst.charlib`, `haburst.libcheck` | regenerated vs committed within 1 % or 0.5 ps; one arc re-simulated on the extracted netlist within 5 % or 2 ps |
| leakage bench | `haburst.libcheck --bench` | the bench on the kit's `sg13g2_einvn_2` CDL gives its Liberty's enabled-state leakage within 10 %; it supplies the kit's Hi-Z leakage to the report |
| Verilog | `haburst.verilog` | specify delays read from the Liberty; Icarus against the truth table |
| block | `haburst.flow` | ORFS (ihp-sg13g2, OR_SEED fixed) routes `flow/block.v`; kit DRC and LVS on the merged GDS; OpenSTA with SPEF through every hb instance |

Every check has a damaged copy it must catch (`haburst.damage`: Metal1 space below M1.b,
the only contact of a net removed, A/EN swapped in the labels and in the CDL, an inner node
cut, a LEF pin moved; `tests/test_liberty.py`: a Liberty delay halved, the kit netlist with
its output stacks widened for the leakage bench), run by `make test`.

DRC counts, each from the command shown (kit `run_drc.py --no_density`, full rule set):

| layout | violations | command |
| --- | ---: | --- |
| hb_tinv_2 alone | 0 | `python3 -m haburst.drc build/cells/hb_tinv_2.gds --mp 2` |
| abutment array with every kit row cell | 0 | `python3 -m haburst.abut build/cells/hb_tinv_2.gds && python3 -m haburst.drc build/abut/hb_abut.gds --mp 2` |
| routed hb_block (merged GDS) | 0 | `python3 -m haburst.flow all` (its `DRC:` line) |
| damaged copy, Metal1 space 0.10 um | 6 (M1.b) | `python3 -m haburst.damage hb_tinv_2 && python3 -m haburst.drc build/damaged/hb_tinv_2/m1_space.gds --top hb_tinv_2 --mp 2` |

Conventions of the Liberty (slew, capacitance, energy): `docs/characterization.md`.
Committed views are refreshed from a fresh build with `make views`.
