# haburst

Row cells for IHP SG13G2 (ihp-sg13g2 0.3.0) that port the switchable voltage-mode serial
driver for burst-mode AER event links (shared/reference: the paper and the lecture notes).
The cells abut `sg13g2_stdcell`: 3.78 um rows, 0.48 um CoreSite, VDD/VSS rails and pins on
Metal1, substrate and well ties under the rails. The design goal is standby leakage: the
link idles far longer than it talks.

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

Measured on 2026-12-18 on a clean clone of 552347f, with an empty HOME on 2 pinned cores
while other work ran on the machine's other six (`git clone . /tmp/x && cd /tmp/x &&
HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`): `make test` 1536 s (25 min 36 s), 728
tests passed; the build before pytest 414 s (the characterizer 391 s of it: 9 cells at 4
corners, every table point after a preceding edge), pytest 1121 s. Every step's and test's
core-seconds are in `reports/ci_cost.md` from that run (`make test` writes it; `make
cost`). Its projection to the mission's library (25 cells, 7 corners, the slice and the
controller block) is 104 min on 2 cores, over the hour: a row of `reports/GAPS.md`.

## Cells

<!-- cell table: written by python3 -m haburst.report -->
Figures at typ (typ_1p20V_25C), ours / kit peer (ratio); delays at slew 0.174 ns and each cell's mid load; idle = the worst Hi-Z state (kit: bench), enabled = the worst enabled state; per cell and corner in reports/NAME.md.

| cell | kit peer | area um^2 | delay ps (worst edge) | idle leakage pW | enabled leakage pW | C(in) fF |
| --- | --- | --- | --- | --- | --- | --- |
| hb_tinv_2 | sg13g2_einvn_2 | 16.33 / 16.33 (1.00x) | 499.7 / 475.3 (1.05x) | 84.69 / 97.63 (0.87x) | 209 / 201.6 (1.04x) | 6.812 / 5.29 (1.29x) |
| hb_tinv_4 | sg13g2_einvn_4 | 23.59 / 23.59 (1.00x) | 502.9 / 476.1 (1.06x) | 183 / 239.5 (0.76x) | 540.8 / 555 (0.97x) | 13.76 / 9.891 (1.39x) |
| hb_tinv_8 | sg13g2_einvn_8 | 39.92 / 39.92 (1.00x) | 502.9 / 477.5 (1.05x) | 240.7 / 283.5 (0.85x) | 1049 / 1066 (0.98x) | 26.14 / 18.92 (1.38x) |

Switch cells at typ (no kit peer): R_on at Vgs = VDD and |Vds| 20 mV, off current at the |Vds| each switch holds in use (haburst.dc, extracted netlist); C and leakage from the Liberty; per cell and corner in reports/NAME.md.

| cell | area um^2 | R_on ohm (20 mV) | off current nA | C(in) fF | worst leakage pW |
| --- | --- | --- | --- | --- | --- |
| hb_swbase | 38.1 | SW3 106.6, SW4 106.6 | SW3 0.07537, SW4 0.07537 | D1 15.19, D2 15.19 | 496.1 (`D1&D2`) |
| hb_swkeep | 9.072 | K1 5817, K2 5817, K3 2497, K4 2497 | K1 0.01336, K2 0.01336, K3 0.005137, K4 0.005137 | PAUSE 1.712, PAUSE_B 1.583 | 44.66 (`PAUSE&PAUSE_B`) |
| hb_swleg_1p0 | 14.52 | SWP 1446, SWN 1446 | SWP 0.003719, SWN 0.003719 | D1 2.342, D2 2.354, C 4.513 | 140.9 (`D1&D2&C`) |
| hb_swleg_1p4 | 14.52 | SWP 1004, SWN 1004 | SWP 0.005627, SWN 0.005625 | D1 3.014, D2 3.026, C 5.856 | 209 (`D1&D2&C`) |
| hb_swleg_2p0 | 14.52 | SWP 688.1, SWN 688.1 | SWP 0.008868, SWN 0.008868 | D1 4.025, D2 4.037, C 7.879 | 312.1 (`D1&D2&C`) |
| hb_swup | 176 | SW1 8.153, SW2 8.158 | SW1 1.337, SW2 1.337 | G1 186.1, G2 186.1 | 1072 (`!G1&!G2`) |
<!-- end of cell table -->

Each cell has a datasheet-style comparison with its kit peer at every corner in
`reports/NAME.md`, and its leakage by state at ff 1.32 V 125 C (a leakage-only corner,
`tech.LEAK_CORNERS`) beside the kit peer's from the same deck; a switch cell's report gives its area, on-resistance and off current
at each corner, gate capacitances and leakage by state.  The bridge's switch cells
(hb_swup, hb_swbase, the leg family hb_swleg_*, the keepers hb_swkeep) abut into the
switch row on four Metal3-5 straps (Vs, OUTP, OUTN, GR): `docs/switches.md`; the row, its
sweep after extraction and its figures: `docs/switch_row.md`, `reports/switch_row.md`. Figures not yet met: `reports/GAPS.md` (printed by `.ci/run`; no release
while it holds a row). Why the pre-drivers are ordered as they are, and what stops the
1/3 idle-leakage target: `docs/leakage.md`.

## One cell list

`haburst/cells/hb_*.py` is the cell list: each module is the one description of a cell
and every step takes its cells from there (`haburst.cells.CELLS`); no step, Makefile or
flow file names a cell. A description declares

- `SPEC` (`haburst.spec.CellSpec`): its pins (direction, use; the Liberty `function` and
  `three_state` of each output), its kit peer and pin map (`sg13g2_einvn_N`, our EN = its
  `!TE_B`), its targets against that peer, and what its damaged copies touch; a switch
  cell instead names its switches (`Switch`: terminals, series gates, width), its bias
  pins (Vs at 0.40 V) and the current each bridge net carries through it (`em`);
- `build()`: its layout, here from the family function `haburst/cells/tinv.py` (plain
  functions over the one tech module `haburst/tech.py`; rails, ties and wells in
  `haburst/cells/common.py`).

From the function and three_state follow the Liberty arcs (unateness from the function),
the leakage states (a released output held at 0 and at 1), the Verilog model, the block's
instances and the STA pins. Adding a cell touches three files: its description, its
hand-written `cdl/NAME.cdl` and its truth table `tests/cases/NAME_truth.txt` (a switch
cell's: its conduction table, each switch on or off in every input state), as the commit
that added hb_tinv_8 shows (`git show --stat` of "hb_tinv_8: its description, CDL and truth
table"); `make views` then refreshes the committed views.

```sh
git grep -n hb_tinv -- . ':!haburst/cells' ':!cdl' ':!tests/cases' ':!lef' ':!lib' \
    ':!verilog' ':!reports' ':!docs' ':!README.md'      # finds nothing
```

## How a cell is made

- `haburst/magic.py`: writes Magic Tcl from the description, runs
  `magic -dnull -noconsole` and writes `build/cells/NAME.{gds,lef,spice,pex.spice}`
  (`spice`: `ext2spice lvs`, M-form; `pex.spice`: extresist R and C, X-form).
- `cdl/NAME.cdl`: hand-written CDL (kit convention: M devices, `sg13_lv_nmos/pmos`), never
  derived from layout.

## Sign-off steps (each a small module over the cell list; the Makefile strings them together)

| step | module | verdict read from |
| --- | --- | --- |
| DRC, each cell alone and the abutment array | `haburst.drc`, `haburst.abut` | `<item>` count over every `.lyrdb` of the kit's `run_drc.py --no_density` (full rule set) |
| LVS | `haburst.lvs` | kit `run_lvs.py --run_mode=deep`: the log's `Comparison mode` line, plus a pin-list check; netgen with the kit setup: `Final result` |
| LEF | `haburst.lefcheck` | pin shapes on their labelled GDS Metal1, rails, sites, track crossings; committed = regenerated |
| not a kit cell | `haburst.xor` | XOR of Activ, GatPoly, Metal1 against every kit cell, four orientations |
| function after extraction | `haburst.sim` | ngspice on the R/C netlist at typ and slow against `tests/cases/NAME_truth.txt`, Hi-Z shown with a weak pull both ways; a switch cell's conduction table from each switch's resistance |
| DC test of the switch cells | `haburst.dc` | on the R/C netlist and the schematic at every Liberty corner (typ, slow, fast, typ 125 C): R_on at Vgs = VDD, \|Vds\| 20 and 150 mV, within 0.98x..1.30x of the schematic's; off current within 0.5x..2x; in the leg family R_on falls as the width grows |
| EM | `haburst.em` | every bridge net's contacts, vias, Metal1 and Metal2 columns against the kit's current densities at the current its description names; each strap at 3 mA |
| Liberty | `haburst.charlib`, `haburst.libcheck` | every table point and pin energy measured on an edge that follows an opposite edge of its pin (`docs/characterization.md`, "Preceding edge", with what it moved: `python3 -m haburst.libdiff NEW OLD`); every cell in one file per corner of `tech.CORNERS` (typ, slow, fast, typ 125 C: `lib/hb_typ_1p20V_125C.lib`; the kit ships no Liberty there, so every kit figure at that corner comes from the decks on the kit peer's CDL, `docs/characterization.md`); regenerated vs committed within 1 % or 0.5 ps; one arc per cell re-simulated on the extracted netlist within 5 % or 2 ps |
| independent check | `haburst.xcheck` | every Liberty entry type against a bench that shares no deck code with the characterizer (`docs/xcheck.md`) |
| leakage bench | `haburst.libcheck --bench` | the bench on each kit peer's CDL gives its Liberty's leakage states within 10 %; it supplies the kit's Hi-Z leakage to the reports and GAPS. At typ 125 C, where the kit ships no Liberty, it supplies every kit leakage figure and is held against issue 17's einvn_2 figures (1 %) and above the kit's Liberty at typ 25 C and slow 125 C (`libcheck.bench_reference`) |
| Verilog | `haburst.verilog` | a model per cell from its function, specify delays read from the Liberty; Icarus against the truth table |
| block | `haburst.flow` | ORFS (ihp-sg13g2, OR_SEED fixed) routes a block written from the cell and row lists: 2 instances of every logic cell between kit flops, and every row as a hard macro on the row grid (its gates from flops; the nets its keepers hold, D1 D2 G1 G2, through the strongest three-state cell of the list, released in a pause; Vs, GR, OUTP and OUTN on TopMetal1 straps to block pins, rated 5.6 mA by their TopVia1 cuts); kit DRC and LVS on the merged GDS (47 block pins); OpenSTA with SPEF through every pin of every haburst instance and every gate pin of the rows (`reports/block_sta.txt`) |

The abutment array places every haburst cell beside every kit row cell and beside every
haburst cell (itself included), R0 and mirrored, in rows flipped so that they share rails.

Every check has damaged copies it must catch, for every cell (`haburst.damage`: Metal1
space below M1.b, the only contact of a net removed, A/EN swapped in the labels and in the
CDL, an inner node cut, a LEF pin moved; `tests/test_liberty.py`: a Liberty figure at
1.011x and 0.989x the committed one, the table at the re-simulated point halved, a leakage
state missing, the kit netlist with its output stacks widened for the leakage bench),
run by `make test`.

DRC counts, each from the command shown (kit `run_drc.py --no_density`, full rule set;
the count is of `<item>`s over every `.lyrdb` of the run):

| layout | violations | command |
| --- | ---: | --- |
| every cell (hb_swbase, hb_swkeep, hb_swleg_1p0, _1p4, _2p0, hb_swup, hb_tinv_2, _4, _8), placed apart in one run of the deck, each marker traced to its cell | 0 each | `python3 -m haburst.drc --mp 2` |
| abutment array: every cell beside every kit row cell and every haburst cell | 0 | `python3 -m haburst.abut && python3 -m haburst.drc build/abut/hb_abut.gds --mp 2` |
| the switch row hb_swrow (its hierarchy: the cells and the row's wiring) | 0 | `python3 -m haburst.row --signoff` (its `DRC hb_swrow:` line: `run_drc.py --path=build/rows/hb_swrow.gds --topcell=hb_swrow --no_density`) |
| routed hb_block (merged GDS) | 0 | `python3 -m haburst.flow all` (its `DRC:` line) |
| damaged copy of each cell, Metal1 space 0.10 um | 1 (M1.b) each | `python3 -m haburst.damage && python3 -m haburst.drc build/damaged/hb_tinv_2/m1_space.gds --top hb_tinv_2 --mp 2` (and every other cell: `build/damaged/CELL/m1_space.gds --top CELL`) |
| the same at 0.175 um / 0.18 um | M1.b / 0 | `tests/test_cells.py::test_drc_m1_space_bound` |

Conventions of the Liberty (slew, capacitance, energy, leakage states): `docs/characterization.md`.
Committed views are refreshed from a fresh build with `make views`.

## The switch cells: what shows them done

```sh
make cells damaged                 # the views and the damaged copies (make test does both)
python3 -m haburst.dc              # DC test after extraction, typ/slow/fast: every band held,
                                   # R_on falling with width along the leg family
python3 -m haburst.em              # every bridge path within the current-density rules
python3 -m pytest -q tests -k "sw or dc or em"   # every step of every switch cell, the EM
                                   # check just past each limit, the leg with its code gate cut
```

## The switch row: what shows it done

The switch cells abutted into the bridge's row (`haburst/cells/rows/hb_swrow.py`, a list
of instances like a cell's description; hand CDL `cdl/hb_swrow.cdl`), with a channel below
it that joins their gates: `docs/switch_row.md`.

```sh
python3 -m haburst.row             # build/rows/hb_swrow.{gds,lef,spice,pex.spice} and a flat GDS
python3 -m haburst.row --signoff   # kit DRC 0, KLayout and netgen LVS matched, pin lists
make sweep                         # the bridge bench on the extracted row: 16 codes at tt 25,
                                   # ss 125, ff -40, ss -40, ff 125 C, DC and 500 Mb/s
                                   # Manchester, the pause, the drift -> reports/switch_row.md
make drift                         # the temperature drift alone (-40..125 C, code of 25 C)
python3 -m pytest -q tests/test_row.py tests/test_bridge.py   # sign-off, straps, the sweep
                                   # against the committed figures (1 %), the damaged rows
                                   # failing at their code, each limit just past it
```

The bench's decks, as they run on the extracted row, are `tests/cases/hb_swrow_bench/`.
The routed block holds the row as a hard macro (`python3 -m haburst.flow all`).

## The preceding edge and typ 125 C: what shows them done

```sh
python3 -m pytest -q tests/test_liberty.py -k "preceding or negative or every_corner or ff125"
                                   # a DC start and a preceding edge differ, the table holds
                                   # the second; no negative transition or disable delay at any
                                   # corner; lib/ holds typ_1p20V_125C; every report its ff125 leakage
python3 -m haburst.xcheck --corner typ125   # the independent bench at the new corner
python3 -m pytest -q tests/test_cells.py -k dc_after   # the switch cells' DC test, every corner
python3 -m haburst.libdiff build/lib OLD    # what the convention moved (OLD: a Liberty set
                                   # from before it, e.g. `git show b15a051:lib/...`)
```

## CI's cost: what shows it done

The characterizer lets ngspice choose its step under a charge tolerance far below the
cells' charges, caps it at window / 100, runs every point until its outputs
have settled within 0.1 mV of their rails, and subtracts the leakage from its energies
by operating points (`docs/characterization.md`, "Time step and window"). Its accuracy
reference is the same decks at a step forced 4x finer than the step it forced before.
Every build step and every test records its core-seconds in a ledger, and `make test`
ends with the report of its own run (`docs/cost.md`).

```sh
python3 -m haburst.charlib --reference --out build/lib_ref   # the reference (hours)
python3 -m haburst.steperr --ref-dir build/lib_ref           # every entry of build/lib
                                   # against it: within 0.5 %, 0.5 ps or 2e-5 pJ
python3 -m pytest -q tests/test_steperr.py   # spot check at the reference step, the
                                   # settling, the leakage's subtraction, the limits
make test                          # ... ends with reports/ci_cost.md and .json
make cost                          # the report of the run that ended last
python3 -m haburst.costab          # this characterizer and 6aaea3b's side by side on
                                   # two core pairs -> reports/charlib_ab.json
python3 -m haburst.mission         # every part the mission names: built, or missing
python3 -m pytest -q tests/test_gaps.py tests/test_cost.py tests/test_ids.py
```

What it shows, with the commands that made it:

- The characterizer against the one before issue 16, side by side on disjoint core pairs
  (`python3 -m haburst.costab --cores 0,1 6,7`, `reports/charlib_ab.json`): 13.0
  core-seconds per cell and corner at d9464f5 against 70.1 at 6aaea3b, 1/5.37; issue 16
  asks for 1/6: a row of `reports/GAPS.md`. (The issue's own figure for 6aaea3b, 167,
  was measured while other work loaded the machine; the same code side by side gives
  70.1.) With the conventions that came after (every edge after a preceding one, a fourth
  corner), the CI run above takes 21.6 core-seconds per cell and corner.
- The step error against the forced-step reference: every entry of every cell at every
  corner within its limit, the largest 0.89 of it for the committed Liberty (f27d2d9, four
  corners, the preceding-edge convention) and 0.87 for d9464f5 (`docs/characterization.md`,
  "Step error"); `tests/test_steperr.py` re-simulates fixed points at the reference step
  in every CI run.
- The projection: 104.3 min on 2 cores for the mission's library, dominated by the
  characterizer (31.7 min) and the independent bench (23.1 min) (`reports/ci_cost.md`,
  run of 552347f): over the hour, a row of `reports/GAPS.md`.

