# reports/GAPS.md: the one list of what is not met and not built

`python3 -m haburst.gaps` writes `reports/GAPS.md` (`.ci/run` prints it). It has two tables,
and it is empty only when both are:

1. **Figures not met**: every cell's targets against its kit peer at every corner (from the
   committed Liberty), the routed block's row while a cell of the list is not in it, the
   bridge bench's figures on the extracted row (`reports/switch_row.json`), and the CI cost
   projection (below).
2. **Parts the mission names, not built**: one row for every entry of `haburst/mission.py`
   whose rule does not find it built. A failing case stays a row until it is met; nothing
   is dropped to make the table shorter.

## The mission list (`haburst/mission.py`)

`PARTS` is a plain list of `Part(kind, name, rule, source)`: kind is one of cell, row,
block, view, corner, damage kind; `source` quotes where the mission names it. A part is
found by what it is, never by a cell's name (no step names a cell):

| rule | kind | built when |
| --- | --- | --- |
| `Role("comparator")` | cell | a cell of the list (`haburst.cells.CELLS`) declares `role="comparator"` in its `CellSpec` |
| `RowOf((role, ...))` | row | a row of `haburst.cells.rows` holds (row or channel) a cell of every role, and a `reports/*.json` of the bridge bench names the row, ran on its `.pex.spice` netlist and has amplitudes at codes 0..16 on both sides at every corner it ran |
| `Module("calibration controller")` | block | a module of `rtl/*.v` has the line `// role: calibration controller` just before its `module` line, and the routed block's Verilog (`haburst.flow.block_verilog`) instantiates it |
| `View(path, needs, build)` | view | for every cell of the list the file exists (`{cell}`; `{lib}`: each corner's Liberty name; `build=True`: under `build/`, made by the build, so without a build it is not built) and matches every regex of `needs` |
| `Corner("typ_1p20V_125C")` | corner | `tech.CORNERS` holds it and `lib/hb_typ_1p20V_125C.lib` holds every cell |
| `Damage("size_past_tolerance")` | damage kind | `haburst.damage.make_all` returns a copy under that key and a test (`tests/test_*.py`) names it (`"size_past_tolerance"` or `"size_past_tolerance.cdl"`) |

Roles declared today: `pre-driver x2`, `x4`, `x8` (the three-state pre-drivers), `SW1/SW2
pair`, `base switch`, `thermometer leg` (the leg family), `keeper`. Unbuilt parts wait for:
a cell declaring `bidirectional shift-register bit`, `break-before-make pair`,
`comparator`, `receiver`, `pre-emphasis leg`, `replica leg`, `tie cell`, `enable cell`,
`spare cell`; the slice (one row holding the slice's roles, swept); the controller; a
datasheet `docs/datasheets/CELL.md` per cell (`# CELL` and every corner named); the 1.5 V
corners (typ 125 C is built: `lib/hb_typ_1p20V_125C.lib`, issue 17); the LVS copies `size_past_tolerance` (one device's W or L just past
the deck's tolerance) and `subckt_ports_swapped` (two ports swapped in the `.SUBCKT` line).

`python3 -m haburst.mission` prints every part: built, or what is missing.

Building a part removes its row at the next `python3 -m haburst.gaps`; a rule that should
read something else is changed in `mission.py` together with its planted case.

## Checks (`tests/test_gaps.py`)

- `mission.check` refuses an entry it cannot judge (unknown kind, a rule of another kind,
  an empty role, a string naming a cell, a row of roles no cell entry names, a view without
  `{cell}`, a malformed corner or damage key, a repeat, an empty list); the list holds every
  part of `tests/cases/gaps/issue16_parts.txt`; every role a cell declares is a mission role.
- The committed GAPS.md's second table lists exactly the parts not built: a part neither
  built nor listed fails, a part listed but built fails, a row that no entry holds fails.
- Planted cases (`tests/cases/gaps/`): a fake world and list with every rule built and not
  built, a cell declaring a role removing its row, an entry with no way to be built staying
  listed, a row not swept after extraction, a view without its build, and a GAPS text wrong
  in each direction.

## The CI cost row (`gaps.cost_rows`)

The cost step writes `reports/ci_cost.json`:
`{"projection_min": float, "limit_min": 60, "dominant": [step, ...]}` (a step a string or
a dict with `step` or `name`). GAPS's figures table then has one row: unmet when the
projection exceeds the limit (the smaller of `limit_min` and the mission's 60 minutes),
naming the dominant steps; unmet ("not run") when the file is missing, and when it cannot
be read. A projection within the limit is a met figure (no row).

## Found in files a helper could not touch

A helper that finds a fault in a file outside its task reports it; until the file is
mended, the finding is an entry of `haburst/found.py` and a row of GAPS.md's last section
(`tests/test_gaps.py` holds each entry against the committed GAPS.md).
