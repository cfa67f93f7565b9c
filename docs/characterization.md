# Characterization

`haburst/charlib.py` is the project's own characterizer (charlib has no tri-state
or leakage support). It runs ngspice 45 in batch and writes the Liberty text itself
(liberty-parser's writer rounds; the parser is used only to read back). It takes its
cells from the cell list and writes them all into one Liberty file per corner.

## Commands

```sh
# every cell, every corner of tech.CORNERS (typ, slow, fast, typ125) into build/lib, 2 workers
python3 -m haburst.charlib --jobs 2
# some cells, one corner; --schematic: from X-form copies of cdl/NAME.cdl instead of
# the extracted build/cells/NAME.pex.spice (area from build/cells/NAME.lef either way)
python3 -m haburst.charlib CELL ... --corner typ --out /tmp/lib --schematic

python3 -m haburst.libcheck lib build/lib            # committed vs regenerated: 1 % / 0.5 ps
python3 -m haburst.libcheck --recheck lib/hb_typ_1p20V_25C.lib [--cell NAME --netlist PATH]
python3 -m haburst.libcheck --bench                  # leakage bench on each kit peer's CDL vs its Liberty
python3 -m haburst.verilog                           # verilog/hb_cells.v
python3 -m haburst.report                            # reports/NAME.md and the README's cell table
python3 -m haburst.gaps [--print]                    # reports/GAPS.md
```

Every written Liberty is read back by liberty-parser (`haburst.libread.check`: every cell
of the list with the pins, function, three_state, arcs and leakage states its description
implies) and by OpenSTA (`read_liberty`; any error or warning fails,
`haburst.libread.check_sta`).

## What follows from a description

`haburst.spec.CellSpec` turns each output's Liberty `function` and `three_state` into:

* a `combinational` arc from each input of the function, its `timing_sense` from the
  function (an arc that is not unate is refused), characterized with the side inputs
  of the first input state that sensitises it with the output enabled;
* a `three_state_enable` and a `three_state_disable` arc from each input of
  `three_state`: the sense is the direction of the pin's edge (our EN rises to
  enable: positive_unate; falls to disable: negative_unate; the kit's TE_B the other
  way). The function's inputs are set for the output level of each table;
* leakage states: every input state, and for a released output both levels (it is
  held by a bus keeper or the driver's keepers at either), so its level is part of the
  `when` (`!A&!EN&!Y`, `!A&!EN&Y`, ...): six states for a tri-state inverter;
* input-pin measurements: the capacitance of each input in every state of the other
  inputs; its passive energy in the states where it toggles without the output moving
  between 0 and 1 (a released output counts as held), starting where the output is
  driven.

## Switch cells

A switch cell (`CellSpec.switches`, `is_switch`: the bridge's hb_sw* cells) has no
output, no function, no kit peer and no targets. Its pins are its gate inputs, its
signal terminals (`CellSpec.terminals`, `inout`) and its bias pins (power/ground with an
optional `level`: Vs at 0.40 V, GR at 0 V) besides VDD and VSS. It gets into the same
Liberty file as the logic cells with:

* `area`, `cell_footprint`, `cell_leakage_power` (the mean over the input states) and one
  `leakage_power` per input state, its `when` over the inputs only (`!G1&G2`);
* every input pin as for a logic cell: `capacitance`, `rise/fall_capacitance` and their
  ranges, and an `internal_power` group with 1-D `rise_power` / `fall_power` tables;
* every terminal as `pin (OUTP) { direction : "inout"; capacitance ...; }` with its
  `capacitance` and `rise/fall_capacitance`: no function, no timing. The bias pins, like
  VDD and VSS, are not Liberty pins;
* no timing arc (`libread.check` refuses one, and checks the pins, states and tables).

Decks (the same `deck_leak` and `deck_pins` as the logic cells; their decks are unchanged):

| deck | switch cell |
| --- | --- |
| leakage | inputs at the state; every non-input pin (VDD, VSS, the bias pins and the terminals) held by an ideal source at `CellSpec.terminal_levels(state, VDD)`: a bias pin at its level, a terminal that an on switch joins to a bias pin at that pin's level, a terminal whose switches are all off where they hold their working voltage (`Switch.vds`: OUTP at 0 V against Vs, at Vs against GR). Leakage = power delivered by all sources = -sum(V x I), inputs included |
| pins | every non-input pin held by an ideal source at `CellSpec.pin_deck_levels(VDD)` (VDD, VSS at the rails, every pin a switch touches at the rail of its kind: no switch carries DC current whatever its gates do; a bias pin that no switch touches, a strap through the cell, at its own level) instead of output load capacitors; capacitance as for a logic cell; the pin energy is the energy drawn from every held source not at 0 V (VDD alone for a logic cell) |
| terms (`deck_terms`) | every input off (`CellSpec.off_inputs`: every switch open), the other pins as in the pins deck; each terminal in turn ramped at the mid slew (0.174 ns) from its pin-deck level to where its switches hold their working voltage (`CellSpec.terminal_swing`: OUTP 0 -> 0.40 V, a keeper's net at VDD -> 0 V) and back; `rise/fall_capacitance` = the charge of the rising / falling ramp over the swing, `capacitance` their mean (junctions, overlap and the strap's coupling to the other bands) |

An NMOS gate's channel charge goes to pins held at 0 V, so its pin energy is only its
coupling to VDD: 0.00047 pJ per edge for hb_swup's gates (measured on the earlier 72 um pair), 0.00005 pJ for a 6.5 um
base gate, about 1e-8 pJ (the VDD leakage over the window) for a keeper's NMOS gate;
`rise_power` = -`fall_power` (a capacitance). A keeper's PMOS gate couples to its
terminals held at VDD (0.0014 pJ).  Terminal capacitances at typ: hb_swup OUTP 197 fF
(72 um of drain and its band beside the others), hb_swbase 44 fF, a 1.0 um leg 11.5 fF,
a keeper's net 0.4-0.5 fF.

Per switch cell and corner: one pins deck, one terminals deck and one leakage deck
(three ngspice starts);
`python3 -m haburst.charlib` characterizes every cell, logic and switch, on one pool.

## How it runs

* Corners from `haburst.tech.CORNERS`: `.lib cornerMOSlv.lib mos_tt|mos_ss|mos_ff`,
  `.temp`, VDD. Table indices `tech.SLEW_INDEX` x the cell's load index (7x7):
  `CellSpec.loads`, for the pre-drivers the kit peer's external loads, `tech.LOAD_INDEX`
  times the drive beyond the first point (0.001 to 0.6 pF for drive 2, to 2.4 pF for
  drive 8), so the mid point and max_capacitance grow with the drive as the kit's do.
* Each ngspice run has its own folder `build/charlib/<cell>/<corner>/<job>/` with the
  kit's `.spiceinit` copied beside `deck.sp` and `PDK=ihp-sg13g2` in its environment;
  `set num_threads=1`. A deck loads the models once and loops a whole table with
  `alter` (source PWL and load capacitor), so a 7x7 table is one ngspice start.
* Per cell and corner: two tables per arc (6 for a tri-state inverter), input pins,
  leakage; all cells and corners on one process pool (`--jobs`, default
  `os.cpu_count()`). Every transient's step and window are as in "Time step and
  window" below; a table point fails loudly if a measurement is missing or its output
  has not settled. A disable table first finds V0 (`op` with the pull, the holding
  source behind 1 Tohm), then `alter`s the holding source to V0 and its resistor to
  1 mOhm and holds the output there (no load in the circuit): one point per slew (7
  transients, not 49), and a point fails if the output current has not fallen under 2 %
  of its first value.
* Each job's core-seconds go to the cost ledger (`haburst.cost`, `docs/cost.md`).
* The netlist's `.subckt` line gives the port order. The same decks run on a kit
  peer's CDL through its pin map (`KitPeer`: our EN is the kit's `!TE_B`, driven with
  the opposite level).

## Time step and window

Until issue 16 every transient ran at a step forced to window / 2000 (`tran
tstop/2000 tstop`) over a window of 1.2 x ramp + 1.5 ns + 40 ns/pF x load / (the cell's
load index over tech's); that cost 103 core-seconds per cell and corner on this
machine (`make lib` on a clean clone of 6aaea3b, 2 cores: 2787 core-s for 9 cells x 3
corners) and left Y up to 2 mV short of its rail at slow, so that the energy it still
had to draw was missing from E(VDD).  Now (`haburst/charlib.py`):

* **Step.** ngspice chooses it by its local truncation error on every charge, with
  `option chgtol=1e-18 trtol=1 reltol=1e-4` (`TRAN_OPTS`; the default chgtol, 1e-14 C,
  is above a gate's whole charge here, so the default control lets an edge go by in a
  few steps), capped at window / 100 (`TMAX_DIV`). A disable table, whose pin current
  falls in 20 to 400 ps while little charge moves, runs at `reltol=1e-5` (`DIS_OPTS`;
  7 transients a table). Where an energy carries a short-circuit current (below), the
  input ramp is written as equal PWL pieces of at most 60 ps (`RAMP_PIECE`): their
  corners are breakpoints, so the step resolves the ramp, and with it the short-circuit
  current the input drives, which has no charge of its own for the step control to see
  (hb_tinv_8 at fast, A rising in 1.07 ns into 0.19 pF: `fall_power` 0.53 % above the
  reference with 10 pieces of 107 ps, 0.43 % with 18 of 60 ps); elsewhere a ramp is one
  piece (`RAMP_SEGMENTS`). A netlist of 1000 element lines or more (`KLU_MIN`: the
  extracted switch strips) is solved with KLU (the same figures to the last printed
  digit on hb_swup, a third less time), and each deck `save`s only the vectors its
  measurements read.
* **Where.** The ramp's pieces of at most 60 ps apply where an energy carries a
  short-circuit current: the combinational tables, and the pins deck's capacitance
  points. The enable and disable tables (no energy) and the pins deck's pin-energy
  points (the output does not move between 0 and 1) are left to the step control; the
  step error table below holds them all.
* **What was tried and left.** Measured on every cell at every corner against the
  reference below (ngspice's own counts, `rusage traniter tranpoints`, summed over the
  decks): a further cap of 40 ps on the step where a short-circuit current flows (the
  characterizer at 8848119) and each ramp elsewhere in 10 pieces cost 13 % more core-seconds and
  moved no entry's worst error; `chgtol` 1e-17 saved 16 % of the iterations but put
  hb_tinv_8's `fall_power` at fast at 2.3x its limit (1e-16: 4.0x); `reltol` 1e-3 for
  the enable tables put their transitions at 3.4x; `reltol` 1e-3 for the pins deck put
  the keeper's PAUSE capacitance at 6.6x; `reltol` 1e-3 with `trtol` 0.1 (the same
  truncation tolerance, looser Newton) saved 3.5 % of the iterations; a larger first
  step (`tstep` window / 200 or / 50) 1 %; ngspice's Gear method took a third more time;
  KLU on the small netlists none.
* **Window.** It starts at the formula above and doubles, up to 4 runs
  (`SETTLE_TRIES`), until every output the cell drives is within 0.1 mV of its rail at
  the window's end (`SETTLE_V`; a disable table: until the pin current is under 2 % of
  its first value); a point that has not settled then fails, naming the window. Every
  part of a run ("Preceding edge": two or three edges) is checked at its own end, the
  parts' windows doubled together. An edge after which the cell drives no output (A toggling or EN
  falling with the output released) has nothing to settle: its window is the formula's
  first one, 1.2 x ramp + 1.5 ns + 40 ns/pF x load, and the figure is taken over it (the
  released nodes' current falls off like 1/t, so a longer window reads more: 8 % more pin
  energy at slow from 2 to 9 ns, measured by the independent bench, `docs/xcheck.md`,
  which takes the same window for those edges).
* **Energy.** The charge drawn from VDD over the window less its static part, and for a
  rising output less the charge that went into the load (read by a 0 V source in series
  with the load): the static part is VDD's DC current in the state before the edge
  until the edge starts, and its DC current in the state after it for the rest of the
  window, both from operating points of those input states (`_static_ops`; a
  transient's current at one time point rings when the step is large, and at the
  window's end the output may still be taking its last charge). So the figure does not
  depend on the window: on hb_tinv_8 at slow, A falling at 2.51 ns into 1.08 pF, the
  forced-step reference gives -0.00296933 / -0.00296932 / -0.00296919 pJ for the
  window x1 / x2 / x4. The input-pin energies subtract the same way per edge, from
  every held source not at 0 V.
* **Reference.** `python3 -m haburst.charlib --reference` runs the same decks at a step
  forced to window / 8000 (`REF_DIV`: 4x finer than the forced step before), the
  leakage decks' operating points at `gmin=1e-16 abstol=1e-16 reltol=1e-7 itl1=500`
  (`LEAK_REF_OPTS`, against `gmin=1e-15 abstol=1e-16 reltol=3e-6`; tighter settings did
  not converge on our extracted pre-drivers within a minute, and these do not on the kit's
  einvn_2 and einvn_4 CDL at typ; where they converge, every state of every cell and kit
  peer at every corner lies within 9e-6 of the production figure), and
  `python3 -m haburst.steperr` compares every numeric entry of the two Liberty files:
  within 0.5 % of the reference, or 0.5 ps for a time, or 2e-5 pJ for an energy,
  whichever is larger (the issue's limit). The error table is below
  ("Step error"); `tests/test_steperr.py` re-simulates a fixed set of table points at
  the reference step in every CI run.

## The typ 125 C corner and the leakage-only ff 125 C corner

`tech.CORNERS` holds four Liberty corners: the kit's three 1.2 V corners and `typ125`
(`typ_1p20V_125C`: `mos_tt`, 1.20 V, 125 C), which the mission adds: a typical process at
125 C is where an idle link spends its hot hours, and the kit's corners stop at slow
125 C. `lib/hb_typ_1p20V_125C.lib` holds every cell and runs the checks of the other
corners: liberty-parser and OpenSTA read-checks, committed against regenerated, the arc
re-simulation (`tests/test_consistency.py` at typ, slow and typ125) and the independent
bench (`haburst.xcheck`, every corner of `tech.CORNERS`). All pass: `python3 -m
haburst.xcheck` against lib/ at f91da0c (the preceding-edge convention on both sides)
gives 1716 figures at the four corners, none failed (`docs/xcheck.md`, "Measured
agreement"). Before the convention (the characterizer's edges from a DC start, the
bench's from its own history), `python3 -m haburst.xcheck --corner typ125 --jobs 2` at
3b9a7bd failed one figure: hb_tinv_8 `A` `fall_capacitance_range` min 19.54 fF in the
Liberty against 19.33 fF on the bench (1.08 %, its tolerance 1 %; 0.04 % at slow). That
minimum is A falling with EN = 0, the output and the stack nodes released: at tt 125 C
they drift within nanoseconds, and A's charge depends on how long they drifted before the
edge. A hand-written deck, not in the tree (`ngspice -b` on build/cells/hb_tinv_8.pex.spice
at mos_tt, 125 C, EN = 0, Y on 64.8 fF; A rising at 0.05 ns in 0.29 ns, falling at W;
`meas tran integ i(va)` over [W, 2W] / 1.2 V), gives 19.55 / 19.53 / 19.46 / 19.35 fF for
W = 2.5 / 6.7 / 20 / 60 ns: the figure depends on the history each bench gives the edge,
which the preceding-edge convention now fixes for both (0.019541 pF on both sides; no
tolerance was changed).

The kit ships no Liberty at this corner (`libs.ref/sg13g2_stdcell/lib` has typ 1.2/1.5 V
25 C, slow 1.08/1.35 V 125 C, fast 1.32/1.65 V -40 C). Each corner says whether it does
(`kit` in `tech.CORNERS`; a test holds the flags against the kit's files), and
`libread.kit_lib` refuses a corner without one in one line (`NoKitLiberty`): no step
falls back to another corner's figures or compares against nothing. At typ125 every kit
peer figure of the reports and GAPS comes from the project's decks on the kit peer's CDL
(`report.figures`, rows marked "kit: bench"): delays, transitions, enable and disable at
the mid point (`charlib.kit_tables` on a 1x1 sub-grid; the disable rows from the full
disable table the report shows anyway), the input capacitances (`charlib.kit_pins`),
every leakage state (`charlib.kit_leakage`) and `cell_leakage_power` by our convention (the
mean over input states, a released output's two levels averaged); the area from the
kit's LEF. The CDL has no layout parasitics, which the kit's Liberty includes at its own
corners, so these delays compare our extracted cell with the kit's schematic.

The leakage bench on the kit peers' CDL has no kit Liberty to be checked against at
typ125; `libcheck.bench_reference` checks it instead against

* the figures issue 17 gives for the kit's einvn_2 CDL at tt 125 C (released states,
  (A, Z) = 00 / 01 / 10 / 11: 8683 / 2769 / 4539 / 4441 pW), within 1 %
  (`libcheck.BENCH_REFERENCE`). `python3 -m haburst.libcheck --bench` at 3b9a7bd gives
  8683 / 2769 / 4539 / 4441 pW (8682.86 / 2768.56 / 4538.65 / 4440.61 pW from
  `charlib.kit_leakage`);
* the kit's own Liberty at the kit corners that bound the corner below (no hotter, no
  higher VDD, no faster process: typ 25 C and slow 125 C for typ125): every state it
  lists there lies below the bench's figure here. This holds for einvn_4 and einvn_8 as
  well, which have no reference figure at typ125: for them the bench at typ125 rests on
  its agreement with the kit's Liberty at typ (same models and VDD) and slow (same
  temperature), within 10 % in every listed state.

**ff 1.32 V 125 C** (`tech.LEAK_CORNERS["ff125"]`: `mos_ff`, 1.32 V, 125 C) is a
leakage-only corner: hot and fast, where leakage is worst and no kit corner looks. It has
no Liberty and no table; each cell's report (`reports/NAME.md`, its last section) gives
the leakage by state there, ours from the Liberty's leakage deck on the extracted netlist
beside the kit peer's from the same deck on its CDL (the bench bounded below by the kit's
Liberty at all three of its 1.2 V corners). `charlib._header` and `deck_leak` look a
corner up in either table (`tech.corner`); no deck changed. The figures at 3b9a7bd
(`python3 -m haburst.report`), hb_tinv_2 beside sg13g2_einvn_2, pW:

| state | hb_tinv_2 | sg13g2_einvn_2 (bench) | ratio |
| --- | ---: | ---: | ---: |
| !A&!EN&!Y | 33005 | 52419 | 0.630 |
| !A&!EN&Y | 13312 | 17264 | 0.771 |
| !A&EN&Y | 24650 | 18417 | 1.338 |
| A&!EN&!Y | 21314 | 27814 | 0.766 |
| A&!EN&Y | 21964 | 25922 | 0.847 |
| A&EN&!Y | 55395 | 49181 | 1.126 |
| cell_leakage_power | 31211 | 32327 | 0.965 |

## Preceding edge

Every point of every timing and power table is measured on an edge that follows an
opposite edge of the same pin, as the cell meets it in use (issue 17: from a DC start,
the stack node p1 of hb_tinv_2 sat at 0.19 V, the state after a long idle; right after Y
falls it is at 0.39 V). One transient per point holds the edges, each of the table's pin
at the point's slew, on the point's load; every part of the transient lasts the point's
window W (the formula of "Time step and window"; the parts' windows double together until
every part has settled by its criterion). The measured edge starts one window after the
edge before it: at tw for a two-part transient (window end tw, T0 = 0.05 ns the first
ramp's start, the measured ramp from tw to tw + ramp, the run's end tw2 = 2 tw - T0).

* **Combinational** (`cell_rise/fall`, transitions, `rise/fall_power`): the pin starts
  (operating point) at the level the measured edge ends at; at T0 it moves the other
  way (the preceding edge: the output moves opposite to the table's edge and must settle
  within 0.1 mV of its rail by tw); at tw it moves back (the measured edge; the output
  settled by tw2). Delay and transition from the crossings after tw; the energy is the
  charge from VDD over [tw, tw2] less VDD's DC current in the state after the edge over
  that part (the state before it lasts no time within the part), and for a rising output
  less the load's charge over the part.
* **`three_state_enable`** (Z -> L): the cell starts enabled with the function's inputs
  set for the opposite level O, the output driven at O and held there by a bus keeper
  (an ideal source at O behind 1 ohm, as the bridge's keepers hold D1, D2, G1, G2 in a
  pause). At T0 the enable pin disables (the preceding edge); at tw the function's inputs
  move to the values for L (same slew; the output, released, stays at O); at tw2 = 2 tw -
  T0 the keeper lets go (in 1 ps) and the enable pin enables (the measured edge); the run
  ends at tw3 = 3 tw - 2 T0 with the output within 0.1 mV of L. Delay and transitions on
  the last crossings after tw2, as before.
* **`three_state_disable`** (L -> Z): the cell starts disabled with the function's inputs
  set for L and the output held at V0 by the ideal source (V0 from the operating point
  with the cell enabled against the 10 kOhm pull, as before); at T0 the enable pin enables
  (the preceding edge; the cell takes over the held pin's current, settled when it is
  within 2 % of its DC value in the enabled state by tw); at tw it disables (the measured
  edge). I0 is the current at tw; delay, transition and the end criterion as before,
  after tw.
* **Input-pin energies** (`internal_power` of an input pin) and the **input
  capacitances**: three edges of the pin, a -> b at T0, b -> a at tw, a -> b at tw2
  (a: the start level, where the output is driven); the b -> a figures from the second
  part [tw, tw2], the a -> b figures from the third [tw2, tw3], each part's leakage
  subtracted by the DC current of the state after its edge.
* **Leakage**: operating points, unchanged.

What it moved: the Liberty of 2750418 (this convention) against that of b15a051 (each
edge from a DC start), `python3 -m haburst.libdiff lib OLD` with OLD holding
`git show b15a051:lib/...` of each corner; every entry type with a figure that moved by
more than 1 % and more than the step-error floor of its kind (0.5 ps, 2e-5 pJ; a pin
energy near zero moves by many percent without meaning). The combinational tables moved
by at most 0.2 % (times) and 1.2 % (`fall_power`, 2 points at slow); the disable tables
by at most 0.2 %. The enable edge is where the history shows: released, the cell's stack
nodes keep the state the disable and the data inputs' move left them in, so the driven
edge starts sooner (delays down to 6.4 %) and, at the fastest enable slews, ends slower
(transitions up to 9 %). The input pins' energies and smallest capacitances move with the
released nodes too, most at 125 C.

| corner | entry type | figures | moved > 1 % | most down | most up |
| --- | --- | ---: | ---: | ---: | ---: |
| typ | input pin capacitance | 35 | 7 | -1.11 % | +0.84 % |
| typ | input pin rise_capacitance | 35 | 11 | -2.20 % | +1.69 % |
| typ | input pin rise_capacitance_range[0] | 21 | 12 | -4.39 % | +4.65 % |
| typ | input pin rise_power | 147 | 14 | -12.28 % | +0.86 % |
| typ | three_state_enable cell_fall | 147 | 108 | -6.43 % | +0.00 % |
| typ | three_state_enable cell_rise | 147 | 73 | -5.95 % | +0.00 % |
| typ | three_state_enable fall_transition | 147 | 17 | -0.07 % | +7.49 % |
| typ | three_state_enable rise_transition | 147 | 21 | -0.12 % | +9.04 % |
| slow | A->output fall_power | 147 | 2 | +0.00 % | +1.23 % |
| slow | input pin capacitance | 35 | 4 | -1.06 % | +0.83 % |
| slow | input pin rise_capacitance | 35 | 11 | -2.10 % | +1.68 % |
| slow | input pin rise_capacitance_range[0] | 21 | 12 | -4.19 % | +4.45 % |
| slow | input pin rise_power | 147 | 21 | +0.00 % | +27.35 % |
| slow | three_state_enable cell_fall | 147 | 95 | -6.28 % | +0.00 % |
| slow | three_state_enable cell_rise | 147 | 53 | -5.42 % | +0.05 % |
| slow | three_state_enable fall_transition | 147 | 21 | +0.00 % | +5.89 % |
| slow | three_state_enable rise_transition | 147 | 21 | -0.09 % | +8.31 % |
| fast | input pin capacitance | 35 | 3 | -1.03 % | +0.50 % |
| fast | input pin rise_capacitance | 35 | 10 | -2.04 % | +1.01 % |
| fast | input pin rise_capacitance_range[0] | 21 | 12 | -4.08 % | +2.95 % |
| fast | input pin rise_power | 147 | 17 | -1.81 % | +2.04 % |
| fast | three_state_enable cell_fall | 147 | 108 | -5.77 % | +0.00 % |
| fast | three_state_enable cell_rise | 147 | 75 | -5.59 % | +0.00 % |
| fast | three_state_enable fall_transition | 147 | 14 | -0.11 % | +7.71 % |
| fast | three_state_enable rise_transition | 147 | 23 | -0.16 % | +8.28 % |

## Step error

Every numeric entry of every cell at every corner of the committed Liberty (lib/ as of
f27d2d9: the preceding-edge convention, typ 125 C among the corners) against the
reference (`python3 -m haburst.charlib --reference --corner C --out /tmp/lib_ref_pe
--jobs 6` at f27d2d9 for each corner, the same decks at the forced step window / 8000;
396, 481, 362 and 389 s on 6 cores for typ, slow, fast and typ125), by `python3 -m
haburst.steperr --corner all --lib-dir lib --ref-dir /tmp/lib_ref_pe`: the worst entry of
each type per cell and corner, its error, and that error as a fraction of its limit (0.5
%, or 0.5 ps for a time, or 2e-5 pJ for an energy, the larger; leakage and capacitance
0.5 %). Every entry is within its limit; the largest is 0.89 of it (hb_tinv_8 at fast,
`fall_power`, and the keeper's PAUSE fall capacitance range at slow). The same check of
d9464f5 (edges from a DC start, three corners) against the reference of that time gave
0.87 at most. The reference is not run in CI: `tests/test_steperr.py` re-simulates a
fixed set of points (the corners and the middle of the first pre-driver's grid at slow,
both edges) at the reference step on every run.

| cell | corner | entry type | value | reference | error | of the limit | worst entry |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| hb_swbase | typ | capacitance | 0.015186 | 0.0151957 | 0.064 % | 0.13 | `pin(D2)#0/rise_capacitance_range` |
| hb_swbase | typ | energy | -8.91145e-05 | -8.91229e-05 | 0.009 % | 0.00 | `pin(D2)#0/internal_power()#0/rise_power(hb_energy_7x1)#0/values` |
| hb_swbase | typ | leakage | 278.216 | 278.216 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swkeep | typ | capacitance | 0.00171041 | 0.00171156 | 0.067 % | 0.13 | `pin(PAUSE)#0/fall_capacitance_range` |
| hb_swkeep | typ | energy | 0.00142982 | 0.00143067 | 0.059 % | 0.04 | `pin(PAUSE_B)#0/internal_power()#0/fall_power(hb_energy_7x1)#0/values` |
| hb_swkeep | typ | leakage | 32.6932 | 32.6932 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swleg_1p0 | typ | capacitance | 0.011508 | 0.0115118 | 0.033 % | 0.07 | `pin(OUTN)#0/fall_capacitance` |
| hb_swleg_1p0 | typ | energy | -2.3867e-05 | -2.38707e-05 | 0.016 % | 0.00 | `pin(D1)#0/internal_power()#0/rise_power(hb_energy_7x1)#0/values` |
| hb_swleg_1p0 | typ | leakage | 58.788 | 58.788 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swleg_1p4 | typ | capacitance | 0.0119118 | 0.0119092 | 0.022 % | 0.04 | `pin(OUTN)#0/rise_capacitance` |
| hb_swleg_1p4 | typ | energy | 2.50485e-05 | 2.50511e-05 | 0.010 % | 0.00 | `pin(D1)#0/internal_power()#0/fall_power(hb_energy_7x1)#0/values` |
| hb_swleg_1p4 | typ | leakage | 87.4417 | 87.4417 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swleg_2p0 | typ | capacitance | 0.00805619 | 0.00805664 | 0.006 % | 0.01 | `pin(C)#0/rise_capacitance_range` |
| hb_swleg_2p0 | typ | energy | 3.94763e-05 | 3.94799e-05 | 0.009 % | 0.00 | `pin(C)#0/internal_power()#0/fall_power(hb_energy_7x1)#0/values` |
| hb_swleg_2p0 | typ | leakage | 131.297 | 131.297 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swup | typ | capacitance | 0.186053 | 0.18606 | 0.004 % | 0.01 | `pin(G1)#0/rise_capacitance_range` |
| hb_swup | typ | energy | -0.000649037 | -0.000649094 | 0.009 % | 0.00 | `pin(G1)#0/internal_power()#0/rise_power(hb_energy_7x1)#0/values` |
| hb_swup | typ | leakage | 744.265 | 744.265 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_2 | typ | capacitance | 0.00192398 | 0.00192407 | 0.005 % | 0.01 | `pin(EN)#0/fall_capacitance_range` |
| hb_tinv_2 | typ | energy | -0.000209606 | -0.000212189 | 1.217 % | 0.13 | `pin(Y)#0/internal_power()[related_pin=A]#0/fall_power(hb_energy_7x7)#0/values` |
| hb_tinv_2 | typ | leakage | 167.671 | 167.671 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_2 | typ | time | 0.140172 | 0.139738 | 0.311 % | 0.62 | `pin(Y)#0/timing()[related_pin=A,timing_type=combinational]#0/fall_transition(hb_delay_7x7)#0/values` |
| hb_tinv_4 | typ | capacitance | 0.00192419 | 0.00192407 | 0.006 % | 0.01 | `pin(EN)#0/fall_capacitance_range` |
| hb_tinv_4 | typ | energy | -0.000556268 | -0.000561343 | 0.904 % | 0.25 | `pin(Y)#0/internal_power()[related_pin=A]#0/fall_power(hb_energy_7x7)#0/values` |
| hb_tinv_4 | typ | leakage | 302.652 | 302.652 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_4 | typ | time | 0.33199 | 0.33096 | 0.311 % | 0.62 | `pin(Y)#0/timing()[related_pin=EN,timing_type=three_state_disable]#0/fall_transition(hb_delay_7x7)#0/values` |
| hb_tinv_8 | typ | capacitance | 0.00192394 | 0.00192404 | 0.005 % | 0.01 | `pin(EN)#0/fall_capacitance_range` |
| hb_tinv_8 | typ | energy | 0.00171901 | 0.00170734 | 0.684 % | 0.58 | `pin(Y)#0/internal_power()[related_pin=A]#0/fall_power(hb_energy_7x7)#0/values` |
| hb_tinv_8 | typ | leakage | 572.611 | 572.611 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_8 | typ | time | 0.128835 | 0.128336 | 0.389 % | 0.78 | `pin(Y)#0/timing()[related_pin=EN,timing_type=three_state_enable]#0/rise_transition(hb_delay_7x7)#0/values` |
| hb_swbase | slow | capacitance | 0.0144418 | 0.014433 | 0.061 % | 0.12 | `pin(D2)#0/rise_capacitance_range` |
| hb_swbase | slow | energy | -7.58235e-05 | -7.58345e-05 | 0.015 % | 0.00 | `pin(D2)#0/internal_power()#0/rise_power(hb_energy_7x1)#0/values` |
| hb_swbase | slow | leakage | 305.973 | 305.973 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swkeep | slow | capacitance | 0.00163708 | 0.00164443 | 0.447 % | 0.89 | `pin(PAUSE)#0/fall_capacitance_range` |
| hb_swkeep | slow | energy | -0.0010995 | -0.00109874 | 0.069 % | 0.04 | `pin(PAUSE_B)#0/internal_power()#0/rise_power(hb_energy_7x1)#0/values` |
| hb_swkeep | slow | leakage | 145.932 | 145.932 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swleg_1p0 | slow | capacitance | 0.011547 | 0.0115509 | 0.034 % | 0.07 | `pin(OUTN)#0/fall_capacitance` |
| hb_swleg_1p0 | slow | energy | -2.49966e-05 | -2.49996e-05 | 0.012 % | 0.00 | `pin(C)#0/internal_power()#0/rise_power(hb_energy_7x1)#0/values` |
| hb_swleg_1p0 | slow | leakage | 53.9614 | 53.9614 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swleg_1p4 | slow | capacitance | 0.0119663 | 0.0119634 | 0.024 % | 0.05 | `pin(OUTN)#0/rise_capacitance` |
| hb_swleg_1p4 | slow | energy | 2.6921e-05 | 2.69239e-05 | 0.011 % | 0.00 | `pin(C)#0/internal_power()#0/fall_power(hb_energy_7x1)#0/values` |
| hb_swleg_1p4 | slow | leakage | 83.1279 | 83.1279 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swleg_2p0 | slow | capacitance | 0.012575 | 0.0125761 | 0.009 % | 0.02 | `pin(OUTN)#0/fall_capacitance` |
| hb_swleg_2p0 | slow | energy | 3.34402e-05 | 3.34441e-05 | 0.012 % | 0.00 | `pin(C)#0/internal_power()#0/fall_power(hb_energy_7x1)#0/values` |
| hb_swleg_2p0 | slow | leakage | 131.658 | 131.658 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swup | slow | capacitance | 0.17576 | 0.175756 | 0.002 % | 0.00 | `pin(G1)#0/fall_capacitance` |
| hb_swup | slow | energy | 0.000525696 | 0.000525767 | 0.014 % | 0.00 | `pin(G1)#0/internal_power()#0/fall_power(hb_energy_7x1)#0/values` |
| hb_swup | slow | leakage | 4889.55 | 4889.55 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_2 | slow | capacitance | 0.00185933 | 0.00185925 | 0.004 % | 0.01 | `pin(EN)#0/rise_capacitance_range` |
| hb_tinv_2 | slow | energy | 0.000452153 | 0.000450698 | 0.323 % | 0.07 | `pin(Y)#0/internal_power()[related_pin=A]#0/fall_power(hb_energy_7x7)#0/values` |
| hb_tinv_2 | slow | leakage | 714.976 | 714.976 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_2 | slow | time | 2.48037 | 2.47445 | 0.239 % | 0.48 | `pin(Y)#0/timing()[related_pin=EN,timing_type=three_state_enable]#0/rise_transition(hb_delay_7x7)#0/values` |
| hb_tinv_4 | slow | capacitance | 0.00185912 | 0.00185923 | 0.006 % | 0.01 | `pin(EN)#0/rise_capacitance` |
| hb_tinv_4 | slow | energy | -0.00441248 | -0.00441588 | 0.077 % | 0.15 | `pin(Y)#0/internal_power()[related_pin=A]#0/fall_power(hb_energy_7x7)#0/values` |
| hb_tinv_4 | slow | leakage | 1284.02 | 1284.02 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_4 | slow | time | 0.0774698 | 0.077193 | 0.359 % | 0.55 | `pin(Y)#0/timing()[related_pin=EN,timing_type=three_state_disable]#0/rise_transition(hb_delay_7x7)#0/values` |
| hb_tinv_8 | slow | capacitance | 0.00185908 | 0.00185919 | 0.006 % | 0.01 | `pin(EN)#0/rise_capacitance_range` |
| hb_tinv_8 | slow | energy | 0.0017569 | 0.00175202 | 0.279 % | 0.24 | `pin(Y)#0/internal_power()[related_pin=A]#0/fall_power(hb_energy_7x7)#0/values` |
| hb_tinv_8 | slow | leakage | 2422.09 | 2422.09 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_8 | slow | time | 0.118256 | 0.117835 | 0.357 % | 0.71 | `pin(Y)#0/timing()[related_pin=EN,timing_type=three_state_disable]#0/rise_transition(hb_delay_7x7)#0/values` |
| hb_swbase | fast | capacitance | 0.0160327 | 0.0160424 | 0.060 % | 0.12 | `pin(D2)#0/rise_capacitance_range` |
| hb_swbase | fast | energy | -0.000102829 | -0.000102843 | 0.014 % | 0.00 | `pin(D1)#0/internal_power()#0/rise_power(hb_energy_7x1)#0/values` |
| hb_swbase | fast | leakage | 1263.62 | 1263.62 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swkeep | fast | capacitance | 0.00178826 | 0.00178618 | 0.116 % | 0.23 | `pin(PAUSE)#0/rise_capacitance_range` |
| hb_swkeep | fast | energy | 0.00183172 | 0.00183091 | 0.044 % | 0.04 | `pin(PAUSE_B)#0/internal_power()#0/fall_power(hb_energy_7x1)#0/values` |
| hb_swkeep | fast | leakage | 58.8861 | 58.8861 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swleg_1p0 | fast | capacitance | 0.0114856 | 0.0114894 | 0.033 % | 0.07 | `pin(OUTN)#0/fall_capacitance` |
| hb_swleg_1p0 | fast | energy | 3.33613e-05 | 3.33646e-05 | 0.010 % | 0.00 | `pin(C)#0/internal_power()#0/fall_power(hb_energy_7x1)#0/values` |
| hb_swleg_1p0 | fast | leakage | 276.352 | 276.352 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swleg_1p4 | fast | capacitance | 0.0118809 | 0.011878 | 0.024 % | 0.05 | `pin(OUTN)#0/rise_capacitance` |
| hb_swleg_1p4 | fast | energy | 3.62362e-05 | 3.62398e-05 | 0.010 % | 0.00 | `pin(C)#0/internal_power()#0/fall_power(hb_energy_7x1)#0/values` |
| hb_swleg_1p4 | fast | leakage | 412.697 | 412.697 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swleg_2p0 | fast | capacitance | 0.012455 | 0.0124569 | 0.015 % | 0.03 | `pin(OUTN)#0/fall_capacitance` |
| hb_swleg_2p0 | fast | energy | -4.59753e-05 | -4.59799e-05 | 0.010 % | 0.00 | `pin(C)#0/internal_power()#0/rise_power(hb_energy_7x1)#0/values` |
| hb_swleg_2p0 | fast | leakage | 618.735 | 618.735 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swup | fast | capacitance | 0.197473 | 0.197468 | 0.003 % | 0.01 | `pin(G1)#0/fall_capacitance_range` |
| hb_swup | fast | energy | -0.000785295 | -0.000785404 | 0.014 % | 0.01 | `pin(G2)#0/internal_power()#0/rise_power(hb_energy_7x1)#0/values` |
| hb_swup | fast | leakage | 1662.11 | 1662.11 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_2 | fast | capacitance | 0.00199414 | 0.00199427 | 0.007 % | 0.01 | `pin(EN)#0/rise_capacitance_range` |
| hb_tinv_2 | fast | energy | 0.00335733 | 0.00335106 | 0.187 % | 0.31 | `pin(Y)#0/internal_power()[related_pin=A]#0/fall_power(hb_energy_7x7)#0/values` |
| hb_tinv_2 | fast | leakage | 425.165 | 425.165 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_2 | fast | time | 1.74912 | 1.74437 | 0.272 % | 0.54 | `pin(Y)#0/timing()[related_pin=EN,timing_type=three_state_enable]#0/rise_transition(hb_delay_7x7)#0/values` |
| hb_tinv_4 | fast | capacitance | 0.00199409 | 0.00199419 | 0.005 % | 0.01 | `pin(EN)#0/fall_capacitance_range` |
| hb_tinv_4 | fast | energy | 0.000100832 | 9.11888e-05 | 10.575 % | 0.48 | `pin(Y)#0/internal_power()[related_pin=A]#0/fall_power(hb_energy_7x7)#0/values` |
| hb_tinv_4 | fast | leakage | 791.445 | 791.445 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_4 | fast | time | 1.20073 | 1.19778 | 0.246 % | 0.49 | `pin(Y)#0/timing()[related_pin=EN,timing_type=three_state_enable]#0/fall_transition(hb_delay_7x7)#0/values` |
| hb_tinv_8 | fast | capacitance | 0.00199411 | 0.00199422 | 0.006 % | 0.01 | `pin(EN)#0/rise_capacitance_range` |
| hb_tinv_8 | fast | energy | 0.000399097 | 0.000381334 | 4.658 % | 0.89 | `pin(Y)#0/internal_power()[related_pin=A]#0/fall_power(hb_energy_7x7)#0/values` |
| hb_tinv_8 | fast | leakage | 1524.01 | 1524.01 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_8 | fast | time | 0.118838 | 0.11847 | 0.311 % | 0.62 | `pin(Y)#0/timing()[related_pin=EN,timing_type=three_state_enable]#0/fall_transition(hb_delay_7x7)#0/values` |
| hb_swbase | typ125 | capacitance | 0.0151656 | 0.0151755 | 0.065 % | 0.13 | `pin(D1)#0/rise_capacitance_range` |
| hb_swbase | typ125 | energy | 8.86219e-05 | 8.86319e-05 | 0.011 % | 0.00 | `pin(D1)#0/internal_power()#0/fall_power(hb_energy_7x1)#0/values` |
| hb_swbase | typ125 | leakage | 2645.5 | 2645.5 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swkeep | typ125 | capacitance | 0.00170549 | 0.00171091 | 0.317 % | 0.63 | `pin(PAUSE)#0/fall_capacitance_range` |
| hb_swkeep | typ125 | energy | -0.00143603 | -0.00143518 | 0.059 % | 0.04 | `pin(PAUSE_B)#0/internal_power()#0/rise_power(hb_energy_7x1)#0/values` |
| hb_swkeep | typ125 | leakage | 1376.17 | 1376.17 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swleg_1p0 | typ125 | capacitance | 0.0115266 | 0.0115304 | 0.033 % | 0.07 | `pin(OUTN)#0/fall_capacitance` |
| hb_swleg_1p0 | typ125 | energy | -2.90512e-05 | -2.90545e-05 | 0.011 % | 0.00 | `pin(C)#0/internal_power()#0/rise_power(hb_energy_7x1)#0/values` |
| hb_swleg_1p0 | typ125 | leakage | 463.144 | 463.144 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swleg_1p4 | typ125 | capacitance | 0.011943 | 0.0119402 | 0.023 % | 0.05 | `pin(OUTN)#0/rise_capacitance` |
| hb_swleg_1p4 | typ125 | energy | 3.14268e-05 | 3.14303e-05 | 0.011 % | 0.00 | `pin(C)#0/internal_power()#0/fall_power(hb_energy_7x1)#0/values` |
| hb_swleg_1p4 | typ125 | leakage | 694.07 | 694.07 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swleg_2p0 | typ125 | capacitance | 0.012576 | 0.0125782 | 0.017 % | 0.03 | `pin(OUTP)#0/rise_capacitance` |
| hb_swleg_2p0 | typ125 | energy | -3.94767e-05 | -3.94802e-05 | 0.009 % | 0.00 | `pin(C)#0/internal_power()#0/rise_power(hb_energy_7x1)#0/values` |
| hb_swleg_2p0 | typ125 | leakage | 1072.6 | 1072.6 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_swup | typ125 | capacitance | 0.185755 | 0.18576 | 0.003 % | 0.01 | `pin(G2)#0/rise_capacitance` |
| hb_swup | typ125 | energy | 0.000649014 | 0.000649096 | 0.013 % | 0.00 | `pin(G1)#0/internal_power()#0/fall_power(hb_energy_7x1)#0/values` |
| hb_swup | typ125 | leakage | 38378.2 | 38378.2 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_2 | typ125 | capacitance | 0.00192328 | 0.00192313 | 0.008 % | 0.02 | `pin(EN)#0/rise_capacitance_range` |
| hb_tinv_2 | typ125 | energy | -0.0014715 | -0.00147833 | 0.462 % | 0.34 | `pin(Y)#0/internal_power()[related_pin=A]#0/fall_power(hb_energy_7x7)#0/values` |
| hb_tinv_2 | typ125 | leakage | 5156.37 | 5156.37 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_2 | typ125 | time | 0.102948 | 0.102618 | 0.322 % | 0.64 | `pin(Y)#0/timing()[related_pin=A,timing_type=combinational]#0/rise_transition(hb_delay_7x7)#0/values` |
| hb_tinv_4 | typ125 | capacitance | 0.00192301 | 0.00192311 | 0.005 % | 0.01 | `pin(EN)#0/rise_capacitance_range` |
| hb_tinv_4 | typ125 | energy | 0.00406649 | 0.00405941 | 0.174 % | 0.35 | `pin(Y)#0/internal_power()[related_pin=A]#0/fall_power(hb_energy_7x7)#0/values` |
| hb_tinv_4 | typ125 | leakage | 8936.53 | 8936.53 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_4 | typ125 | time | 0.124037 | 0.12356 | 0.386 % | 0.77 | `pin(Y)#0/timing()[related_pin=EN,timing_type=three_state_enable]#0/rise_transition(hb_delay_7x7)#0/values` |
| hb_tinv_8 | typ125 | capacitance | 0.00192285 | 0.00192307 | 0.011 % | 0.02 | `pin(EN)#0/rise_capacitance_range` |
| hb_tinv_8 | typ125 | energy | 0.00197606 | 0.00196368 | 0.630 % | 0.62 | `pin(Y)#0/internal_power()[related_pin=A]#0/fall_power(hb_energy_7x7)#0/values` |
| hb_tinv_8 | typ125 | leakage | 16496.8 | 16496.8 | 0.000 % | 0.00 | `cell_leakage_power` |
| hb_tinv_8 | typ125 | time | 0.104919 | 0.104545 | 0.358 % | 0.72 | `pin(Y)#0/timing()[related_pin=EN,timing_type=three_state_enable]#0/rise_transition(hb_delay_7x7)#0/values` |

## Conventions

| quantity | convention |
| --- | --- |
| delay | input 50 % to output 50 % of VDD (`input/output_threshold_pct_* : 50`) |
| slew (index and transition tables) | 20 %-80 % of VDD, not scaled: `slew_lower/upper_threshold_pct_* : 20/80`, `slew_derate_from_library : 1`, as the kit's sg13g2_stdcell Liberty |
| input stimulus | linear rail-to-rail ramp lasting slew/0.6, so its measured 20-80 % time equals the index value |
| load index | external capacitance on the output. Its own capacitance is in the netlist and so in the tables; an output pin has no `capacitance` attribute (STA would add it twice). The kit's einvn index instead includes Z's pin capacitance: the report reads the kit table at load + C(Z). |
| `three_state_enable` | EN rises (positive_unate); A at the level for the driven one when EN rises (0: Y Hi-Z->1, `cell_rise`; 1: Y Hi-Z->0, `cell_fall`); Y at the opposite rail, held there by a keeper until the edge ("Preceding edge": enabled at that rail, disabled, A moved); delay EN 50 % -> Y 50 %, transitions 20-80 %, all on the driven edge: Y's LAST crossings of 50 %, 20 % and 80 % in the edge's direction (`meas ... rise=LAST`). Y ends settled at the driven rail (checked), so these lie on the edge that takes it there; a feed-through bump during the EN ramp that crosses 20 % (or 50 %) and falls back is not taken for the start of the edge. A bump that stays above 20 % until the driven edge would still be counted: none of our cells or the kit's einvn CDL shows one (below). |
| `three_state_disable` | EN falls (negative_unate); `cell_rise` = Y 0->Z (A=1), `cell_fall` = Y 1->Z (A=0). An operating point with a weak 10 kOhm pull from Y to the opposite rail gives V0, where the cell holds Y (121.6 mV for hb_tinv_2 at typ, A=1; 1.143 V for hb_tinv_8, A=0); Y is then held at V0 by an ideal source (the load is not in the circuit), and a 0 V source in series with the cell's pin reads I, the current the cell carries into it (it sinks it for 0->Z, sources it for 1->Z); I0 = I before EN moves. Delay = EN 50 % -> I falls through 50 % of I0; `rise/fall_transition` = I from 80 % to 20 % of I0 (first crossings); I must end under 2 % of I0. Both are load-independent by construction (one transient per slew, the value written at every load; the kit's einvn tables are flat in load too) and positive for our cells, whose enable devices let go after EN's 50 % (EN -> ENB -> EN2). See "The disable convention" below. |
| input capacitance | charge drawn from the input source over a full transition (ramp + settling), divided by VDD; slew 0.174 ns, load 0.0648 pF. A: with EN=1 (Y switching, Miller charge included) and EN=0; EN: with A=0 and A=1. `rise/fall_capacitance` = mean of the two states, `*_range` = (min, max), `capacitance` = mean of rise and fall. |
| energy unit | pJ (1 V x 1 pF x 1 V, from the library units) |
| `internal_power` A->Y | E(VDD) = VDD x charge drawn from VDD over the measured edge's part of the window (from its start until Y has settled within 0.1 mV of its rail; "Preceding edge"), less the leakage (VDD's DC current in the state after the edge over that part: an operating point); `rise_power` = E(VDD) - VDD x Q_load (the load's share, C_load x VDD^2 once settled, which STA counts as switching power; Q_load read by a 0 V source in series with the load), `fall_power` = E(VDD). Negative values are real: the input's gate charge flows into VDD. |
| pin power A | A toggling with EN=0 (Y Hi-Z, no output change), load 0.001 pF; E(VDD) per edge, vs input slew, each edge after a preceding opposite one and over its part of the window (from 1.2 x ramp + 1.5 ns, doubled until every driven output has settled), less the leakage (the DC current of the state after the edge, as for the arcs). At 125 C the released stack nodes keep drawing a little current from VDD for nanoseconds after the edge (subthreshold settling): with the leakage subtracted by operating points, that current is counted as the edge's while the window lasts |
| pin power EN | EN 1->0->1 with A held (mean of A=0 and A=1): Y keeps its level (released, then driven to the same level), E(VDD) per edge |
| leakage | DC operating point, power delivered by all sources (VDD, A, EN and, where present, the source holding Y), pW; `gmin=1e-15`, `abstol=1e-16`, `reltol=3e-6` (`LEAK_OPTS`: at 1e-6 a Hi-Z state of the kit's einvn_4 at typ converged only through ngspice's transient fallback, to -823 pW, which GAPS then took for a met target; now every run in which ngspice reports `source stepping failed`, its last DC method, fails, and a figure that is not positive is a GAPS row, never a pass) |
| leakage, enabled states | (A,EN) = (0,1), (1,1); Y held at the level the cell drives (no current from that source but the cell's own); `when` names Y's level too, as the kit's einvn_2 does |
| leakage, Hi-Z states | (A,EN) = (0,0), (1,0), each with Y held at VSS and at VDD by an ideal source: four states (`!A&!EN&!Y`, `!A&!EN&Y`, `A&!EN&!Y`, `A&!EN&Y`) |
| `cell_leakage_power` | mean over the four input states, each Hi-Z state the mean of its two Y levels |
| leakage bench check | the same deck on each kit peer's CDL (`sg13g2_einvn_2/4/8`; Z -> Y, TE_B = !EN) gives the enabled-state leakages of the kit's Liberty within 10 % at every corner; the report and GAPS take the kit's Hi-Z leakage, which its Liberty omits, from this bench |
| area | width x 3.78 um (row height) |
| switch cell leakage, pins | every non-input pin held by an ideal source (see "Switch cells") |

The input capacitance method was measured on the kit's own cell. sg13g2_einvn_2's
schematic netlist, with its TE_B driven as an ideal inverse of EN, gives C(A) = 5.24 fF
at typ with this characterizer; the kit Liberty lists 4.17 fF, so this method reads the
kit's circuit about 1.26x above the kit's convention. The reports therefore set our C
beside both: the kit's Liberty figure, and the kit's CDL run through our pins deck
(`charlib.kit_pins`, "kit: bench"), which is the figure the input_cap target judges.
Our extracted netlists read higher than our schematics (hb_tinv_2: 6.75 against 5.20 fF):
A's wiring (poly, pin pad, the Y columns beside the A gates) adds about 1 fF, and the
extracted junctions of n1, p1 and Y hold the A devices' channel potential when the
output is released.

Mid table point used by `haburst.verilog`, `haburst.report`, `haburst.gaps` and the
arc re-checks: slew 0.174 ns (index_1[2]), the cell's load index_2[3] (0.1296, 0.2592
and 0.5184 pF for drives 2, 4 and 8, the kit peers' external mid loads). The input
capacitance keeps one load for every cell, 0.0648 pF.

## The disable convention

Until 2026-12-17 the disable arc was measured as EN 50 % -> Y moving 10 % of VDD away
from its level with a 10 kOhm pull attached, and the transitions repeated the delays.
That measures the pull charging the load, not the cell: every row grew with the load
(10 kOhm x C: hb_tinv_2 typ at the fastest slew 150 ps at 1 fF, 861 ps at 0.6 pF; every
row spread over 78-93 % of its largest value), the transitions were those delays again
(up to 3.9 ns at typ, 4.3 ns at slow), and on the cells before the second enable
inverter (commit 3350e02) the output drifted 10 % while EN was still near 0.87 V:
cell_rise down to -1.14 ns at slow, 23/26/17 of 49 entries negative for hb_tinv_2 at
typ/slow/fast. The Liberty before this change (drawn with EN -> ENB -> EN2) held no
negative entry, but the same load dependence: disable delays 83.6-3906 ps (typ),
102-4343 ps (slow), 69.2-3549 ps (fast).

Now the figure is the cell letting go of its output (table above). Per corner, over the
three tri-state cells (ps):

| corner | delay min-max | transition min-max | spread over the load index |
| --- | --- | --- | --- |
| typ | 76.4-1276 | 27.4-416 | 0 (one figure per slew) |
| slow | 103-1676 | 39.5-517 | 0 |
| fast | 59.1-933 | 21.2-328 | 0 |

`cell_fall` (1->Z) is released sooner than `cell_rise` (0->Z): EN -> ENB turns the P
enable device off one inverter earlier than ENB -> EN2 turns the N one off. The
transitions are the cell's own current fall: 27-122 ps for 0->Z at typ, longer for 1->Z
at slow EN slews (the P enable device's gate follows EN's ramp through one inverter).

**What a pulled bus sees** (`charlib.disable_vs_pull`: the same meter, the output on the
table's load and the 10 kOhm pull instead of the holding source). The held figure is the
heavy-load limit of the pulled bus: over the three cells, three corners and all 49 points,
a pulled bus with a load from index 1 up (0.0468 pF per drive unit and more) releases
+0.1 to +15.1 % later than the held figure, never earlier (+0.1 to +12.1 % at the mid
slew), and its own spread over those loads is at most 13.7 % of the held figure (the
output moves under the pull, and the meter also reads the current into the pin's own
capacitance; worst for 1->Z at slow EN slews). At 1 fF, below the pin's own capacitance, the pull must move the pin itself: 43
to 383 ps later. `tests/test_liberty.py` checks this at typ and the mid slew for every
tri-state cell (band -1 % to +12 %, spread <= 10 %).

**The kit's einvn on the same bench** (`charlib.kit_tables`; reports/hb_tinv_N.md, one
table per corner). The kit's Liberty lists only `three_state_disable_rise` (TE_B -> Z,
0->Z): `cell_rise` flat in load, `rise_transition` repeating it, 50.3-279 ps at typ. Our
disable deck on sg13g2_einvn_2's CDL gives 29.8-186 ps for 0->Z, 0.70 of the kit's
figure at the mid point (0.65 at slow, 0.74 at fast; einvn_4 0.68-0.81, einvn_8
0.73-0.91): the kit's characterizer (its convention is not stated) reads its own circuit
later than this one does, by a similar factor at every corner and drive. For 1->Z the
bench gives -513 to +9 ps at typ: the kit drives its P enable device from TE_B itself,
which lets go before TE_B reaches 50 %; the kit's Liberty lists no 1->Z disable table. Ours, with both enable devices behind inverters, is positive
everywhere and about 3x the kit's circuit at the mid point (hb_tinv_2 typ 0->Z 211 ps
against 70.8 ps).

**Enable on the driven edge.** No committed figure moved: on our extracted netlists, on
the cells before the second enable inverter (3350e02, schematic) and on the kit's einvn
CDL, the enable decks' first and last crossings coincide at every point checked (the
fastest EN slew: hb_tinv_2 typ `rise_transition` 27.6 ps before and after, A->Y 21.4 ps;
hb_tinv_8 slow 65.1 ps, where the output's edge is set by ENB driving the wide P enable
devices, not by a step). `tests/test_liberty.py` runs the enable deck on a stand-in
netlist whose output steps to 27 % of VDD during the EN ramp and falls back under 20 %:
the transition it reads is the driven edge's (within 2 % of the same netlist without the
step), where the first crossings would read more than twice that.

## Consistency

`haburst.libcheck.compare` flattens both files (liberty-parser) and requires every
numeric figure within 1 % (times: 1 % or 0.5 ps, the larger); strings equal, header
comments ignored. `recheck_arc` re-simulates each cell's first combinational arc,
output falling (slew 0.174 ns, its mid load, at the Liberty's corner) on its extracted
netlist (or `--netlist`) and requires 5 % or 2 ps of the table value.
