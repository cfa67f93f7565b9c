# Independent cross-check of the Liberty (`haburst.xcheck`)

House rule: each reported figure and each Liberty entry type is compared with an
independent simulation, a bench that shares no deck code with the characterizer,
tightly enough to catch a factor of 2, swapped rise/fall, a swapped sense and min for max.

```sh
python3 -m haburst.xcheck                       # every cell, every corner, lib/
python3 -m haburst.xcheck hb_tinv_8 --corner typ --lib-dir build/lib --summary
python3 -m haburst.xcheck --step-error          # the bench against its own reference
python3 -m pytest -q tests/test_xcheck.py       # committed lib/ passes, damaged copies fail
```

It prints one line per compared figure (`cell corner entry lib=... sim=... ratio=lib/sim
ok|FAIL`), then a count line, and exits 1 if any figure fails. An unknown cell, a missing
netlist (`build/cells/NAME.pex.spice`: `make cells` or `python3 -m haburst.magic`) or a
missing Liberty gives a one-line error. `--summary` adds each run's ngspice CPU seconds,
starts and slot, and the worst figure per entry type (as a fraction of its tolerance,
with its ratio, its two values and where). `--step-error` runs the bench and
its reference (below) and compares every figure; it reads no Liberty.

Four modules, no import circle: `haburst/xcheck_bench.py` (the probes, the decks, the
window and the step), `haburst/xcheck_run.py` (running ngspice in the run folder under
its lock, watched for a stall and a time limit, its outputs kept by key; reading its
files), `haburst/xcheck_measure.py` (crossings, delays, slews, charges, energies and the
settling checks, pure functions of the waveforms) and `haburst/xcheck.py` (a cell and
corner end to end, the comparison, the step error, the command line). Each (cell, corner) run is one line of the cost
ledger (`haburst.cost.record_job("xcheck", cell, corner, "bench", cpu_s, wall_s)`: the
ngspice starts' own CPU, from `os.wait4`, summed over its starts).

## What the bench shares with the characterizer, and what it does not

Shared: ngspice 45, the kit's models (`cornerMOSlv.lib`, `.spiceinit` copied beside
the deck, `PDK=ihp-sg13g2`), the extracted netlist `build/cells/NAME.pex.spice`, the
corners and table indices (`haburst.tech`), the cell's description (`CellSpec`: pins,
function, three_state, `arcs()`, `leakage_states()`, `level_inputs()`) and the
conventions of `docs/characterization.md`. A fault in the netlist or in the models is
in both; the bench checks the characterizer's decks, measurements and Liberty writing.

Not shared: `haburst/xcheck*.py` import nothing from `haburst.charlib` (a test reads
their imports), and run ngspice themselves (not through `haburst.spicerun`). It writes
its own netlist and reads the Liberty with `haburst.libread` (liberty-parser). The
measurement style differs on purpose:

| | charlib | xcheck |
| --- | --- | --- |
| runs | one ngspice start per table (a cell, an arc, an edge), one DUT, `alter` loop over points | one ngspice start per cell and corner: one copy of the cell per measurement (a probe), each with its own VDD source, inputs, load or keeper or hold; every probe in ONE transient, but the disable probes and their twins in a short one of their own (below) |
| edges | one transient per table point: the preceding edge of the pin from the operating point, the measured edge one window W later (an enable point: disable, the data inputs, enable, each part W; the pins deck: three edges, the last two measured) | the same sequence of edges, built its own way: a combinational probe's pin falls, rises and falls, and both output edges are measured (the last two, each after the opposite one); an input probe's pin goes a -> b -> a -> b (a: where the outputs are driven), the last two measured; an enable probe disables, moves the function's inputs, enables; a disable probe enables, then disables ("The preceding edge") |
| window | a formula (1.2 x ramp + 1.5 ns + 40 ns/pF x load / the cell's load scale; the pins deck without the scale), every part of a point W, doubled together until every part has settled (driven outputs within 0.1 mV of their rails) | its own slot, one for all probes: 0.2 ns + the longest ramp + 3 ns + 50 ns/pF x the largest load, the same for every cell (no load scale), for every part after which an output is driven; checked on the waveforms (every driven output within 20 uV of its rail and every energy probe's supplies within 0.1 nA of their static current at each part's end), doubled for the whole run if not; a part after which no output is driven lasts the convention's window W (its first, undoubled), so the next edge comes when the convention times it ("Window and settling") |
| measuring | ngspice `meas` (`trig/targ`, `integ`, `find`) | `wrdata` of the simulator's own time points; crossings, delays, slews, charges and energies measured in Python (crossings on the monotone cubic through the points, integrals by trapezoid between points) |
| time step | ngspice's under its own charge control, caps and ramp pieces (docs/characterization.md, "Time step and window") | ngspice's, chgtol 1e-18, trtol 1, reltol 2e-5 for a logic cell's transient (its probes' edges fall apart in time) and 1e-3 for a switch cell's (disable copies 1e-4), max slot/100 (disable slot/400), a breakpoint 20 ps before every ramp, KLU for every transient; its reference at a forced 2.5 ps (disable 0.4 ps) with Sparse ("Time step and its reference") |
| static currents (energies) | an `op` per state on its one DUT (`alter` of the pin, `_static_ops`) | a copy of the cell per input state an energy probe passes through, all in one `op` in a circuit of their own (`static.cir`, the transient's gmin); checked against each transient probe's own operating point at t = 0 |
| enable crossings | `meas ... rise=LAST` (ngspice) | searched backwards from the end of the waveform (Python) |
| disable hold | an `op` with the 10 kOhm pull, then an ideal source `alter`ed to that level behind the pin's 0 V meter, oriented so the current is positive; thresholds computed in ngspice | a twin of the cell in the same transient, enabled in the state before the measured edge, its output on the 10 kOhm pull alone (its operating point is the level); a unity VCVS copies the twin's output onto the probe's held node behind the meter (no pull, no load on the probe); the preceding enable has settled when the meter is within 2 % of the twin's pull current, computed in Python from the twin's level; the meter current normalised in Python by its value 0.02 ns before the measured ramp; crossings on the simulator's points, checked against the means of neighbouring points (the reference reads those: a held node's current can ring from point to point under the trapezoidal rule) |
| enable keeper | an ideal source at the opposite level behind 1 ohm, let go in 1 ps (docs/characterization.md) | a behavioural current (V(Y) - O) x g(t) on the output, g a PWL of 1 S (`G_KEEP`) that falls to 0 in 1 ps (`T_LETGO`) as the measured ramp starts; the output starts at O from the operating point (no `.ic`) |
| leakage | one `op` per state (`alter`) | every state a copy of the cell, all in one `op` (currents by `print`) in a first circuit; the control block then `source`s the static and the transient circuits, so the idle copies cost no time steps |
| timing_sense | written from the description | seen: does the output move with or against the pin (combinational); did the output become driven after a rising or a falling edge of the pin (enable), released (disable) |

## What is compared

For every cell of `haburst.cells.CELLS`, at every corner of `tech.CORNERS` (typ, slow,
fast, typ125), at two table
points chosen off the grid's edges and off the mid point (slew index 2, load index 3)
that `recheck_arc` and the reports use: (slew index 1, load index 5) = (0.0966 ns,
0.36 pF for drive 2, 0.72 pF for 4, 1.44 pF for 8), fast input into a heavy load, and
(4, 2) = (0.6408 ns, 0.078 / 0.156 / 0.312 pF), slow input into a light load; the load
index is the cell's own (`CellSpec.load_index`). The Liberty value is the bilinear look-up at the point (a grid
point, so the grid value).

| Liberty entry | simulated as |
| --- | --- |
| `timing_sense` of every arc | seen in the waveforms (above) |
| combinational `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | the pin falls, rises, falls (one slot apart); on the last two edges, each after the opposite one: pin 50 % -> output 50 %; output 20-80 %; linear ramp lasting slew/0.6, external C on the output |
| `three_state_enable` (same four tables) | the cell enabled with the function's inputs set for the opposite level O (`level_inputs`), the output there and held by the keeper; the enable pin disables (part 0), the function's inputs move to the level's (part 1: the output, released, stays at O), the keeper lets go and the pin enables (part 2, measured); parts 0 and 1 each last the convention's window; delay and transition on the driven edge: the output's last crossings of 50, 20 and 80 % |
| `three_state_disable` (same four) | the cell disabled with the function's inputs for the level, the output held where the cell holds it against 10 kOhm to the opposite rail (its twin's level); the pin enables (part 0, settled when the cell carries the twin's pull current within 2 %), then disables (part 1, measured); the current out of the cell's output pin (a 0 V meter): delay = enable pin 50 % -> that current at half its value before the edge, transition = it from 80 % to 20 %; the load is not in the circuit, so the Liberty's value is the same at every load |
| output `internal_power` `rise_power` / `fall_power` | E(VDD) over the measured edge's part less its static part (VDD's DC current in the state before the edge from the part's start to the ramp's start, in the state after it for the rest of the part: the static copies' `op`), and for a rising output less the charge that went into the load x VDD (C_load x its swing over the part) |
| input pin `capacitance`, `rise_/fall_capacitance`, `rise_/fall_capacitance_range` (min and max each) | the pin a -> b -> a -> b (a: where the outputs are driven, else 0); charge from the pin's source over each of the last two parts / VDD (after an edge that releases every output: over the convention's window, below), in every state of the other inputs, slew 0.174 ns, load 0.0648 pF; mean, min, max; capacitance = mean of rise and fall |
| input pin `internal_power` `rise_power` / `fall_power` at slew index 1 and 4 | the pin a -> b -> a -> b as for the capacitance; E(VDD) per measured edge, less its static part as for the arcs (the state before the edge until its ramp starts, the state after it thereafter), each edge over its part (after an edge that releases every output: over the convention's window), load 0.001 pF, in the states where the pin toggles without the output moving between 0 and 1; mean over states |
| every `leakage_power` (`when`) and `cell_leakage_power` | power delivered by all sources in DC (`gmin=1e-15 abstol=1e-16 reltol=1e-6`), a released output held at 0 and at 1; cell = mean over input states, a Hi-Z state the mean of its two levels |

Per tri-state inverter and corner: 60 figures (3 senses; 3 arcs x 4 tables x 2 points;
2 x 2 arc energies; 2 pins x 7 capacitance figures; 2 pins x 2 edges x 2 slews of pin
energy; 6 leakage states and the cell's), 720 for three cells at four corners.

### Switch cells

A switch cell (`CellSpec.switches`: no output, no arc) has four Liberty entry types, each
compared at every corner: every `leakage_power` (one per input state) and
`cell_leakage_power`; each input's seven capacitance figures; each input's
`internal_power` `rise_power` / `fall_power` at slew index 1 and 4; each terminal's
`capacitance`, `rise_capacitance` and `fall_capacitance`. Per switch cell and corner:
7 + 4 figures per input, 3 per terminal, 2^n + 1 leakage figures (n inputs).

Its probes hold every non-input pin, as the characterizer's decks do, but are built
differently: a pin at 0 V is the ground node itself, every other pin (VDD, Vs, a terminal
at Vs) has a source of its own per copy (`VB<k>_<pin>`), and the power is summed over
those sources and the inputs (charlib: one source on every non-input pin, `alter`ed per
state, `let p = -(...)`). The levels come from the description, as the input states do:
a leakage copy at `CellSpec.terminal_levels` (each bias pin at its level, a terminal
where its switches put it in use), a transient copy at `CellSpec.pin_deck_levels` (no DC
path whatever the gates do; a bias pin that no switch touches at its own level). The
gate energy is the energy drawn from every source not at 0 V, less each one's static
current (its static copies hold the same levels).  A terminal copy has every
input at the level that opens its switches and the terminal on a PWL source of its own
(`VT<k>`), ramped in one slot from its pin-deck level to where its switches hold their
working voltage (`CellSpec.terminal_swing`) and back in the next; the charge of each ramp
over the swing is that edge's capacitance (charlib: `deck_terms`, an `alter`ed source per
terminal on one copy).  The terminal ramps have no preceding edge: docs/characterization.md
("Preceding edge") names the timing and power tables and the input pins' figures, and a
terminal's charge with every switch open is that of its junctions and overlaps; the
switch cells' edges all fall at the slots' starts.

## Window and settling

The slot is this bench's own, one for all the transient probes of a cell and corner:
`T_EV` (0.2 ns) + the longest ramp + `T_SET` (3 ns) + `K_SET` (50 ns/pF) x the largest
load of a probe with an output (a switch cell has none: 4.27 ns), the same formula for
every cell, without the characterizer's load scale: 22.3 / 40.3 / 76.3 ns for drive
2 / 4 / 8.  A stronger cell's slot is longer than it needs; with the step controlled
that costs at most 100 steps a slot (the maximum step is slot / 100).

### The preceding edge

Every compared timing and power figure is measured on an edge that follows an opposite
edge of the same pin (docs/characterization.md, "Preceding edge").  A probe's run is a
sequence of parts, each with one edge `T_EV` into it (`Probe.seq`: the input state of
the operating point, then the state after each part's edge; `Probe.measured`: the
measured parts):

| probe | its parts (each edge at the probe's slew) | measured |
| --- | --- | --- |
| combinational | the pin falls, rises, falls (the side inputs held) | parts 1 and 2: both output edges, each after the opposite one |
| input capacitance, input-pin energy | the pin a -> b -> a -> b, a where the outputs are driven (EN starts at 1), else 0 | parts 1 and 2: the rise and the fall |
| `three_state_enable` | enabled with the function's inputs for the opposite level O and the keeper at O; the pin disables (0); the function's inputs move to the level's (1); the keeper lets go and the pin enables (2) | part 2 |
| `three_state_disable` (own transient, `dis.cir`) | disabled with the function's inputs for the level, the output held at its twin's level; the pin enables (0), disables (1) | part 1 |
| switch terminal | the terminal ramps away and back (every switch open, no input moves; no preceding edge) | parts 0 and 1 |

A part after which the cell drives an output lasts the slot.  A part after which it
drives none (the output released: A moving with EN = 0, EN falling, and an enable
probe's first two parts) lasts the convention's window, `REL_K` x ramp + `REL_T` +
`REL_KL` x load = 1.2 x ramp + 1.5 ns + 40 ns/pF x load (the pins deck's formula, load
0.001 pF for the pin energy and 0.0648 pF for the capacitance; an enable probe's the
arc's, the load over the cell's load scale, as the characterizer's enable deck takes it),
and the next edge's ramp starts one such window after its ramp, as the convention times
it; the part after it starts at that ramp, so the parts tile (`Probe.ramps`,
`Probe.window`).  The released nodes relax as log t, so the next edge's figure depends
on that time: with every part of a probe lasting 2.6 ns, hb_tinv_8 at slow read A's rise
energy with EN = 0 as -0.00768 pJ, with every part a 76 ns slot -0.00668 pJ (15 % apart;
the bench with its checks off, before the released parts were timed so).  The enable
probe's keeper is a behavioural current (V(Y) - O) x g on the output, g a PWL of 1 S
(`G_KEEP`) falling to 0 in 1 ps (`T_LETGO`) as the measured ramp starts.  A disable
probe's output is held by a unity VCVS at the output of its twin: the cell enabled in the
state before the measured edge, its output on the 10 kOhm pull alone, in the same
transient (one twin per state and level); so the held level is the one the convention's
operating point gives, and the probe starts disabled at it.

### The checks

After each run the waveforms are checked (`xcheck_measure.check_settled`), every part of
a probe (the preceding edges' too); at the end of each part:

* every output the cell drives in the state after the part's edge is within
  `V_SETTLE` = 20 uV of its rail (the characterizer: 0.1 mV); an output the enable
  keeper holds, within 20 uV of the keeper's level;
* every energy probe's supplies drew, over the slot's last tenth, a mean current within
  `I_SETTLE` = 0.1 nA of their static current (10 ns more at that current: 1.3e-6 pJ,
  a fifteenth of the energy floor); the window's ends are the simulator's points, so
  the trapezoidal rule's step-to-step ringing of a held pin's current does not count;
* a disable probe's pin current is within 2 % of its twin's pull current (the enabled
  cell's DC current) at the end of the enabling part, and under 2 % of its value before
  the measured edge at the end of the run (the convention).

If any is not met the slot (and the disable copies' slot, `T_EV` + ramp + 1.5 ns) doubles
and the run starts again, at most `SETTLE_TRIES` = 3 starts; then the run fails, naming
the probes, the part and by how much.  No cell needed a second start in the run of "Measured agreement" (below): the
driven outputs were within 20 uV after 6.1-9.9 ns (fast, typ, typ125) and 12.9 ns (slow)
from their ramp, and within 7.3 uV at the end of every part (1.4 uV but at typ125); the
keeper held its output within 0.15 uV; the worst tail current was 2.7e-12 A (hb_tinv_2
slow, A->Y at (1, 5), part 2) and 4.3e-12 A (hb_swkeep fast, PAUSE_B) against 1e-10 A; a
disable probe's enabling part ended within 0.0011 % of its twin's current and its
measured part at 0.17 % of its value before the edge at most.  `tests/test_xcheck.py` plants an
output 33 mV and 1 mV off its rail (at the end of the preceding part and of the last
one) and a 1 nA tail on synthetic waveforms, a disable probe whose enable stops at 90 %
of the twin's current and one whose current still falls at the end (each caught, naming
the part), and runs the doubling on a fake ngspice.

**An edge that releases every output does not settle.** After A rises with EN = 0 (or
EN falls), the released stack's internal node relaxes by subthreshold current that falls
as 1/t: on hb_tinv_2 slow VDD's current times the time since the edge stays at 1.1e-16 C
from 1 to 9 ns, so the energy grows as the log of the window (8 % of the pin energy
between 2 and 9 ns, 12 % more to 100 ns), and the input charge likewise (A's rise with
EN = 0: -0.4 % from 2 to 4.5 ns at typ, -0.7 % more to 26 ns; measured on the bench
before the preceding edge).  There is no settled value to check; those figures are the
convention's window's: the energy and the charge over `REL_K` x ramp + `REL_T` +
`REL_KL` x load after the ramp starts (the pins deck's formula, above), and the settling
check skips them.  The time the output stays released before the next edge is the same
window in both benches (above).

Energies (`xcheck_measure.excess_energy`): the energy drawn from each supply over the
window, less its static current in the state before the edge times the time until the
ramp starts and its static current in the state after it times the rest of the window.
The static currents are the supplies' currents of the static copies (`static.cir`: one
copy per input state an energy probe passes through, outputs free with their loads, an
`op` at the transient's gmin and `abstol=1e-14 reltol=1e-6`), checked against every
energy probe's own current at t = 0 of the transient (its operating point, the state
before its first edge) within 1 % or 2 pA.  An `op` that ngspice could only reach by its
transient fallback ("source stepping failed") fails the run: at `abstol=1e-16` the
static copies' op did that at hb_tinv_8 fast and read 150x their current.  Tests:
unequal static currents before and after each edge, in both orders, on synthetic
waveforms (swapped, the figure moves by 1.3e-3 pJ there).

## Time step and its reference

ngspice chooses the step by its truncation error on every charge: `option chgtol=1e-18
trtol=1 reltol=1e-3` (`TRAN_OPTS`; the default chgtol, 1e-14 C, is above a gate's charge
here, so the default control lets an edge go by in a few steps), maximum step slot / 100;
the disable copies `reltol=1e-4`, maximum step their slot / 400 (their pin current falls
in 20-130 ps while the held output hardly moves).  A logic cell's main transient runs at
`reltol=2e-5` (`TRAN_OPTS_APART`): its probes' edges fall apart in time (the parts of
the convention's window), and every measured edge comes after a quiet part, so an edge
has nothing else moving with it and is resolved by the control alone.  Against the
reference (below): at `reltol=1e-3` hb_tinv_2 at fast read the enable `fall_transition`
at (1, 5) 0.69 % off (2.3x `STEP_TOL`: the output's tail in steps of up to 222 ps, the
slot / 100) and A->Y `fall_power` at (4, 2) 4.6 % off (3.2x); at `5e-5` hb_tinv_2 was
within `STEP_TOL` at every corner, but hb_tinv_4 at fast read that `fall_power` (a slow
input's short-circuit energy, 0.00009 pJ) 3.0 % off (1.38x), at `2e-5` 1.6 % (0.73x,
against the reference at `5e-5`); the bench's CPU for hb_tinv_4 fast 30.2 s at `5e-5`,
35.0 s at `2e-5`.  Before the preceding edge every probe's first measured edge came at
the run's start, all at once, and the second all at once a slot later, so `1e-3` held
every figure.  A switch cell has no output and so no such part: its edges still fall
together at the slots' starts, and `1e-3` holds it (below).  Every transient is solved with KLU
(Sparse spent 37 of hb_swup's 83 s factoring 14 copies of its R/C netlist; KLU 4.7 s).
Crossings are read on the monotone cubic (PCHIP) through the simulator's points, not a
straight line: a step the control lets grow along a smooth edge (40 ps at an 80 %
crossing) read a 0.42 ns transition 1 ps long by linear interpolation; and an integral
runs from the point nearest its start to the point nearest its end.  Every ramp has a
point 20 ps before it at its start level (`PRE_EDGE`): a breakpoint, so that after a
quiet slot (steps up to slot / 100) the step enters the ramp at 20 ps at most, and
ngspice's first step after the ramp's own breakpoint is a tenth of the one before it.
Without it the second edge of every probe started with a step of tens of ps: on hb_tinv_4
fast A's fall charge with EN = 0 read 0.08 % low (0.83 of `STEP_TOL`; with it 0.02), the
pin energies 0.12 of it (0.02), for 1.5 % more CPU (measured on the bench before the
preceding edge).

The reference (`python3 -m haburst.xcheck --step-error`; `simulate(..., reference=True)`,
in `build/xcheck_ref/`) is the same bench with the same slot (the fast bench's), the
step forced to 2.5 ps (`TMAX_REF`: 4x finer than this bench's former 10 ps) and the
disable copies' to 0.4 ps (5x finer than their former 2 ps), its ramps without the
`PRE_EDGE` points (a device of the step control: with them, at forced steps of 0.4 to
2.5 ps, ngspice 45 looped right after a breakpoint in about one disable deck in six,
printing the same time point for minutes; without them none of the nine did), solved
by ngspice's default Sparse (so KLU is checked too).  Every ngspice start is watched:
one whose progress line shows the same time point 100 times running is stopped
(`STALL_REPEATS`; within about 30 s of the stall), and every start has a time limit
(`TIMEOUT`: 30 min, the reference's 4 h; the bench's largest start takes 30 s), so a
stuck start fails the run instead of holding CI.  Every figure of the bench, at every
cell and corner, is compared with it; the limits (`STEP_TOL`) are a tenth of `TOL` or less:

The bench as it stands (preceding edge, `fa37b95`) against its reference, 2026-12-17, on
a subset (the reference of every cell at four corners costs about 3 h on 2 cores and
was not run): hb_tinv_2 at typ, slow, fast and typ125, hb_tinv_4 and hb_tinv_8 at fast
(the corner of the worst energies before), at `reltol=2e-5`; hb_swbase typ and fast,
hb_swkeep at the four corners, hb_swleg_1p0 typ and fast, at `reltol=1e-3` (their decks
the same at `fa37b95` as when they ran).  Each pair run as `simulate(cell, corner)` and
`simulate(cell, corner, reference=True, slot=..., dslot=...)` compared by
`xcheck.step_error`, which is what `--step-error` does for every cell: 556 figures,
**0 beyond `STEP_TOL`**.  Worst per class:

| class | worst error, of `STEP_TOL` | its rel. error | its abs. error | where |
| --- | ---: | ---: | ---: | --- |
| delay | 0.04 | 0.012 % | 0.19 ps | hb_tinv_2 slow, enable `cell_fall` at (1, 5) |
| transition | 0.33 | 0.17 % | 0.067 ps | hb_tinv_2 typ125, disable `rise_transition` at (4, 2) |
| arc energy | 0.73 | 1.6 % | 1.5e-6 pJ | hb_tinv_4 fast, A->Y `fall_power` at (4, 2) (0.00009 pJ: a slow input's short-circuit current) |
| pin energy | 0.09 | 0.094 % | 2.3e-6 pJ | hb_tinv_2 typ125, A `rise_power` at 0.6408 ns |
| capacitance | 0.33 | 0.033 % | 5.2e-6 pF | hb_swbase fast, D1 rise with D2 = 1 |
| leakage | 0 | 0 | 0 | the same `op` in both |

The reference's ngspice CPU for these: 81-88 s per corner of hb_tinv_2, 226 s
(hb_tinv_4 fast), 892 s (hb_tinv_8 fast).  The reference runs with the bench's options
at its forced step; hb_tinv_4 fast's `fall_power` above reads 0.000091346 pJ from the
reference at `reltol=2e-5` and at `5e-5` alike (to 1e-9 pJ).

Before the preceding edge (the tree at `0459df6` with the bench's files of `cf589bf`):
`PDK_ROOT=/opt/pdk taskset -c 2,3 python3 -m haburst.xcheck --step-error --jobs 2`
on 2026-12-17 (the ngspice starts of the reference ran from 19:14 on `b1ac93c`..`ee2d848`
with the same decks, kept under `build/xcheck*/runs` by their keys): every figure of all
9 cells at typ, slow and fast, 1110 figures, **0 beyond `STEP_TOL`**.  Worst per class:

| class | `STEP_TOL` (rel, abs) | `TOL` (rel, abs) | worst error, of `STEP_TOL` | its rel. error | its abs. error | where |
| --- | --- | --- | ---: | ---: | ---: | --- |
| delay | 0.3 %, 0.2 ps | 3 %, 2 ps | 0.08 | 0.023 % | 0.085 ps | hb_tinv_2 fast, enable `cell_rise` at (4, 2) |
| transition | 0.3 %, 0.2 ps | 3 %, 2 ps | 0.32 | 0.14 % | 0.063 ps | hb_tinv_4 fast, disable `rise_transition` at (4, 2) |
| arc energy | 1 %, 2e-6 pJ | 10 %, 2e-5 pJ | 0.65 | 0.65 % | 2.5e-6 pJ | hb_tinv_8 fast, A->Y `fall_power` at (4, 2) (0.00038 pJ: a slow input's short-circuit current) |
| pin energy | 1 %, 2e-6 pJ | 10 %, 2e-5 pJ | 0.05 | 0.053 % | 1.2e-6 pJ | hb_tinv_2 slow, A `rise_power` at 0.6408 ns |
| capacitance | 0.1 % | 1 % | 0.31 | 0.031 % | 4.6e-6 pF | hb_swbase typ, D1 rise with D2 = 1 |
| leakage | equal | 3 % | 0 | 0 | 0 | the same `op` in both |

The reference of that bench cost 5-35 core-seconds per switch-cell start but hb_swup's
645-678, and 100-110 (hb_tinv_2), about 300 (hb_tinv_4) and 735-813 (hb_tinv_8) per start
of a pre-driver: about 5000 core-seconds for all (Sparse, 2.5 ps over slots of up to 76
ns); it is not part of CI.  On a uniform forced step the reference reads the disable
current's crossings on the means of neighbouring points: the bench's former hold (the
pull and 10 nF) rang from point to point after a femtosecond step (up to 8x the first
current, on hb_tinv_4 slow and fast and hb_tinv_8 fast), which the pairs' mean cancels;
where nothing rings the two readings agree within 0.01 ps.  The hold is now a VCVS (an
ideal source), and the readings are kept.  The bench reads the points (the pairs would read its larger steps
0.3 ps late) and refuses a current whose crossings on the points and on the pairs differ
by more than 2 ps (`DIS_RING`; they differ by 0.4 ps at most).

Options tried on hb_tinv_2 typ against the reference, on the bench before the preceding
edge (worst error as a fraction of `STEP_TOL`; CPU seconds of the whole run; linear
crossings except the last three rows):

| options (main transient; disable) | CPU s | transition | capacitance | energy |
| --- | ---: | ---: | ---: | ---: |
| forced 10 ps (the bench before) | 13.1 | - | - | - |
| reltol 1e-4, trtol 1, chgtol 1e-18; 1e-5 | 14.4 | 0.23 | 0.05 | 0.03 |
| reltol 1e-3, trtol 1; 1e-4 | 7.6 | 0.95 | 0.50 | 0.12 |
| reltol 1e-3, trtol 7; 1e-4 | 5.4 | 5.56 (settling check failed: the step's ringing) | 1.51 | 0.56 |
| reltol 1e-3, trtol 7, chgtol 1e-16 | 4.2 | 20.7 | 3.65 | 1.27 |
| reltol 1e-3, trtol 1, KLU, PCHIP crossings; 1e-4 | 6.9 | 0.29 | 0.50 | 0.13 |
| the same, maximum step slot / 50 | 6.8 | 0.29 | 0.99 | 0.13 |
| the same, maximum step slot / 25 | 7.0 | 0.29 | 2.44 | 0.13 |

`method=gear` read the arc energies 11 % low (its charge is not the trapezoid of the
currents this bench integrates).

## Run time

The bench as it stands: ngspice CPU-seconds (its own rusage, `--summary`'s `run` lines)
per cell and corner, from the run of "Measured agreement" (every start ran; the whole
command 608.6 core-seconds):

| cell | typ | slow | fast | typ125 | four corners |
| --- | ---: | ---: | ---: | ---: | ---: |
| hb_swbase | 2.4 | 2.5 | 2.7 | 2.5 | 10.1 |
| hb_swkeep | 0.8 | 0.8 | 1.0 | 1.0 | 3.6 |
| hb_swleg_1p0 | 2.2 | 1.9 | 2.0 | 1.9 | 8.0 |
| hb_swleg_1p4 | 2.6 | 2.1 | 2.6 | 2.1 | 9.4 |
| hb_swleg_2p0 | 2.2 | 2.3 | 2.6 | 2.3 | 9.4 |
| hb_swup | 24.2 | 25.0 | 24.4 | 24.7 | 98.3 |
| hb_tinv_2 | 20.6 | 17.1 | 18.9 | 17.4 | 74.0 |
| hb_tinv_4 | 36.9 | 33.1 | 37.8 | 32.2 | 140.0 |
| hb_tinv_8 | 70.0 | 52.4 | 65.1 | 64.8 | 252.3 |
| all 9 cells | | | | | 605.1 |

At typ, slow and fast 456 ngspice CPU-seconds, against about 155 for the bench before
the preceding edge (below: ngspice 0.7-2.3 s per switch-cell start but hb_swup's
19.5-21.1, 4.4-4.7 / 6.4-6.6 / 12.2-13.5 s for drive 2 / 4 / 8).  The switch cells cost
about what they did (three edges per probe instead of two, all at the slots' starts);
the pre-drivers 3.5-5x: three slots instead of two, `reltol=2e-5` instead of `1e-3`, and
edges that fall apart in time (at `1e-3` alone the apart edges roughly doubled
hb_tinv_8's time points, 1100 to 2000).  A command that finds its starts in
`build/xcheck/runs` spends only the Python (the tests after the build: 18 s for
`tests/test_xcheck.py`).  Putting the probes with parts of the convention's window in a
circuit of their own, so that each circuit's edges fall together again, is not tried.

Before the preceding edge: core-seconds (user + system of the whole command, ngspice
included) per cell and corner, each run alone on one core (`taskset -c 2` or `-c 3`, the
two in parallel, other work on the other cores), 2026-12-17:

```sh
PDK_ROOT=/opt/pdk /usr/bin/time -f "%U user %S sys" taskset -c 2 \
    python3 -m haburst.xcheck CELL --corner CORNER --lib-dir lib --summary
```

before: the bench of `6aaea3b` (10 ps forced step, one window of the characterizer's
formula); after: this bench (`build/xcheck/runs` emptied first, so every start ran).

| cell | typ before / after | slow before / after | fast before / after | three corners before / after |
| --- | ---: | ---: | ---: | ---: |
| hb_swbase | 12.7 / 2.9 | 12.0 / 3.9 | 12.8 / 3.0 | 37.5 / 9.8 (0.26x) |
| hb_swkeep | 3.3 / 1.9 | 3.0 / 1.5 | 3.0 / 1.5 | 9.3 / 5.0 (0.53x) |
| hb_swleg_1p0 | 5.6 / 2.4 | 5.7 / 2.5 | 4.9 / 2.5 | 16.2 / 7.3 (0.45x) |
| hb_swleg_1p4 | 5.9 / 2.4 | 5.9 / 2.5 | 6.1 / 2.6 | 17.9 / 7.5 (0.42x) |
| hb_swleg_2p0 | 6.5 / 3.1 | 5.3 / 3.0 | 6.2 / 2.7 | 18.0 / 8.9 (0.49x) |
| hb_swup | 178.9 / 22.2 | 171.7 / 21.2 | 176.8 / 20.2 | 527.4 / 63.5 (0.12x) |
| hb_tinv_2 | 13.6 / 5.5 | 12.2 / 5.8 | 11.7 / 5.2 | 37.5 / 16.4 (0.44x) |
| hb_tinv_4 | 23.6 / 7.1 | 24.6 / 7.2 | 24.5 / 7.3 | 72.7 / 21.7 (0.30x) |
| hb_tinv_8 | 47.1 / 14.4 | 49.5 / 12.9 | 47.0 / 14.1 | 143.6 / 41.4 (0.29x) |
| all 9 cells x 3 corners | | | | 880 / 182 (0.21x) |

Of the after figures, ngspice itself is 0.7-2.3 s (the switch cells but hb_swup),
19.5-21.1 s (hb_swup), 4.4-4.7 / 6.4-6.6 / 12.2-13.5 s (drive 2 / 4 / 8); the rest is
Python (start, reading the Liberty with liberty-parser, the measurements), about 1 s a
command.  Where it went: the step (hb_tinv_2: about 1840 time points at a forced 10 ps
over 18 ns before, about 730 controlled over 45 ns now; its disable copies 1400 points
at a forced 2 ps before, about 590 now), KLU (hb_swup's 14 copies of its R/C netlist: 83 s of analysis
with Sparse, 23 s with KLU, same points), one op circuit more (the static copies,
0.2-2 s).  A command that finds its starts in `build/xcheck/runs` (the tests after the
build) spends only the Python.

## Tolerances

A figure passes if |lib - sim| <= max(rel x |sim|, abs).

| class | rel | abs | why |
| --- | --- | --- | --- |
| delay | 3 % | 2 ps | measured <= 0.17 %; the smallest compared delay is 91.5 ps (hb_tinv_2 fast, disable `cell_fall` at (1, 5)), 45 x 2 ps, so x2, x0.5 and a sign flip fail everywhere; the combinational arc's rise and fall differ by 38-50 % at (1, 5), the enable's by 10-36 % |
| transition | 3 % | 2 ps | measured <= 0.45 %; the smallest compared transition is 21.3 ps (hb_tinv_2 fast, disable `rise_transition` at (1, 5): the cell's current falling 80-20 %), where 2 ps is 9 % |
| arc internal power | 10 % | 0.00002 pJ | measured <= 0.17 % but at the fall figure of a slow input into a light load at fast and typ125 (below), the smallest compared energies (0.00005-0.0004 pJ), 2.3-8.6 % (2.4e-6 to 1.7e-5 pJ) there; the rise figure is the small difference of E(VDD) and C x VDD^2, the fall figure as small as 0.00005 pJ, so the absolute part must stay well under that to see a factor 2 there |
| pin internal power | 10 % | 0.00002 pJ | measured <= 0.13 % on the logic cells (0.0019-0.046 pJ) and on the switch gates above twice the floor (<= 0.06 %); the switch gates' down to 0.00002 pJ (below) |
| capacitance (each of the 7 per pin) | 1 % | - | measured <= 0.12 % on the logic cells, <= 0.48 % on the switch cells (the keeper's PAUSE fall range at slow); the narrowest range wider than the tolerance is a leg's gate, 2.3 % (hb_swleg_1p0 typ125), so 5 % would let a min/max swap pass there (EN's ranges, 2.2-3.2 % wide from a DC start, are now within 0.01 %) |
| leakage | 3 % | - | measured <= 0.2 %; a halved or doubled value is 50-100 % off |

`tests/test_xcheck.py` checks the tolerances against every compared figure of the
committed files: the Liberty value doubled, halved or negated fails, 0.5 % off passes;
and at one compared point at least, every rise table swapped with its fall table fails
(all arcs, all cells, all corners; also the pin energies and every range's min vs max).

One kind of figure is below what the tolerances resolve: a switch cell's gate energy.
An NMOS switch's channel charge goes to pins held at 0 V, so its gate energy is only the
gate's coupling to VDD, rise = -fall: 0.00065 pJ per edge at typ for hb_swup's gates,
0.00002-0.00009 pJ for the base's and the legs' gates, 1e-13 to 8e-12 pJ for the keeper's
NMOS gate PAUSE (nothing but round-off once the leakage is subtracted: the two benches
differ in sign there, both far inside the floor); the keeper's
PMOS gate PAUSE_B couples to the gate nets it holds at VDD, 0.0011-0.0018 pJ. With the
pin-energy floor of 0.00002 pJ (the arc energies' floor; it was 0.0002 pJ before the
switch cells, which left their base and leg gates unresolved) a factor 2 (and a half)
is resolved above 0.00004 pJ: every switch gate but the smallest legs' at slow and the
keeper's PAUSE; below it the bench reads the figure as zero within the floor. The tests
name that set (`resolved`: a switch cell's gate energy at or below twice the floor,
nothing else) and require every other figure to catch a factor of 2.

## Damaged copies (tests/test_xcheck.py)

The bench runs once per test session (module fixture, all cells and corners); each
damaged copy is an edited text of the committed typ Liberty compared with the same
simulated numbers, for every cell:

| damage | caught at |
| --- | --- |
| A->Y `cell_rise` table x 2 | its two compared points |
| `cell_rise` and `cell_fall` values swapped (combinational, enable, disable) | those tables |
| `timing_sense` flipped (combinational, enable, disable) | that arc's sense |
| the widest capacitance range (min, max) -> (max, min); the narrowest range still wider than the tolerance, min replaced by its max (A's two ranges: EN's are within 0.01 % since the preceding edge) | those three figures |
| one `leakage_power` value x 0.5; `cell_leakage_power` x 0.5 | that state; the cell figure |
| A->Y `rise_power` x 2; A's pin `fall_power` x 2 | those tables |
| 1 % on the A->Y delay, transition and rise_power tables, 0.3 % on A's capacitances, 1 % on `cell_leakage_power` | nothing: passes |

And for every switch cell (the same typ Liberty, the same simulated numbers):

| damage | caught at |
| --- | --- |
| each input's `capacitance`, `rise_capacitance`, `fall_capacitance` x 2, one at a time | that figure alone |
| every `leakage_power` x 0.5 and x 2, one at a time; `cell_leakage_power` x 0.5 | that state; the cell figure |
| each input's `fall_power` table x 2 | every compared slew where the doubled figure leaves the tolerance (hb_swup's and the keeper's PMOS gates); at one switch cell at least |
| each input's `rise_power` and `fall_power` tables swapped; its rise and fall capacitances (values and ranges) swapped | wherever rise and fall differ by more than the tolerance (the gate energies above the floor); the energies at one switch cell at least. After a preceding edge no switch input's rise and fall capacitances differ by more than 0.7 % at any corner (the legs' gates were 2.2-2.4 % apart from a DC start, their series node where the operating point left it), so no capacitance swap is caught, and the test then requires every input's rise and fall within the tolerance of each other |
| each range's min replaced by its max | wherever the range is wider than the tolerance (the legs' ranges, 2.3-4.6 % wide: a gate's charge depends on the other gate of its series pair); at one switch cell at least. A gate whose capacitance does not depend on the other inputs (the upper pair, the base, the keeper) has min = max: nothing to swap |
| 1 % on every leakage figure and every `rise_power` table, 0.3 % on the capacitances | nothing: passes |

Only the compared points are checked; a single bad value elsewhere in a table is the
domain of `haburst.libcheck` (regenerated vs committed within 1 %).

## Measured agreement

Against the committed `lib/` at `f91da0c` (the Liberty of `2750418`, written by the
characterizer under the preceding-edge convention, and typ125 regenerated with it), the
bench at `fa37b95`, 2026-12-17, in an empty build folder whose `cells/` links to
`build/cells` (so that every ngspice start ran):

```sh
HB_BUILD=/tmp/xbuild3 PDK_ROOT=/opt/pdk /usr/bin/time -f "%U user %S sys %e wall" \
    taskset -c 2,3 python3 -m haburst.xcheck --summary
```

**1716 figures, 0 failed** (36 senses equal; 1680 numbers), 720 of them on the three
tri-state cells, 996 on the six switch cells, at typ, slow, fast and typ125; 36 ngspice
starts, one per cell and corner (no slot doubled), 605.1 ngspice CPU-seconds, 608.6
core-seconds for the whole command (603.05 user, 5.56 sys; 439 s on 2 cores, one of them
shared for part of the run).  Worst per entry type, as a fraction of its tolerance (1.00
would fail; `--summary` prints these lines):

| entry type | worst, of its tolerance | lib / sim there | where |
| --- | ---: | --- | --- |
| cell_leakage_power | 0.00 | 83.1279 / 83.1298 | hb_swleg_1p4 slow cell_leakage_power |
| combinational:cell_fall | 0.05 | 0.87227 / 0.871085 | hb_tinv_2 typ125 A->Y:combinational:cell_fall@0.0966ns,0.36pF |
| combinational:cell_rise | 0.05 | 1.86186 / 1.85917 | hb_tinv_2 slow A->Y:combinational:cell_rise@0.0966ns,0.36pF |
| combinational:fall_transition | 0.07 | 1.1275 / 1.12497 | hb_tinv_2 typ125 A->Y:combinational:fall_transition@0.0966ns,0.36pF |
| combinational:internal_power:fall_power | 0.44 | 0.000399097 / 0.000382213 | hb_tinv_8 fast A->Y:combinational:internal_power:fall_power@0.6408ns,0.312pF |
| combinational:internal_power:rise_power | 0.00 | 0.0107646 / 0.0107668 | hb_tinv_2 typ A->Y:combinational:internal_power:rise_power@0.0966ns,0.36pF |
| combinational:rise_transition | 0.08 | 1.05409 / 1.05157 | hb_tinv_2 fast A->Y:combinational:rise_transition@0.0966ns,0.36pF |
| leakage_power | 0.07 | 1.42961 / 1.42677 | hb_swleg_2p0 fast leakage_power[!D1&!D2&!C] |
| pin:capacitance | 0.18 | 0.000405353 / 0.000406071 | hb_swkeep typ125 G2:capacitance |
| pin:fall_capacitance | 0.35 | 0.000406006 / 0.000407436 | hb_swkeep typ125 G2:fall_capacitance |
| pin:fall_capacitance_range:max | 0.07 | 0.0353191 / 0.0353426 | hb_tinv_8 fast A:fall_capacitance_range:max |
| pin:fall_capacitance_range:min | 0.48 | 0.00163708 / 0.00164493 | hb_swkeep slow PAUSE:fall_capacitance_range:min |
| pin:internal_power:fall_power | 0.00 | 0.00143559 / 0.00143524 | hb_swkeep typ125 PAUSE_B:internal_power:fall_power@0.6408ns |
| pin:internal_power:rise_power | 0.01 | -0.00393316 / -0.00392832 | hb_tinv_4 slow A:internal_power:rise_power@0.6408ns |
| pin:rise_capacitance | 0.20 | 0.26943 / 0.269978 | hb_swup typ125 OUTN:rise_capacitance |
| pin:rise_capacitance_range:max | 0.13 | 0.00171358 / 0.0017114 | hb_swkeep typ125 PAUSE:rise_capacitance_range:max |
| pin:rise_capacitance_range:min | 0.08 | 0.00583245 / 0.00582773 | hb_swleg_1p4 typ125 C:rise_capacitance_range:min |
| three_state_disable:cell_fall | 0.00 | 0.200243 / 0.200222 | hb_tinv_4 slow EN->Y:three_state_disable:cell_fall@0.0966ns,0.72pF |
| three_state_disable:cell_rise | 0.00 | 0.631526 / 0.631459 | hb_tinv_8 slow EN->Y:three_state_disable:cell_rise@0.0966ns,1.44pF |
| three_state_disable:fall_transition | 0.09 | 0.170132 / 0.169688 | hb_tinv_4 slow EN->Y:three_state_disable:fall_transition@0.6408ns,0.156pF |
| three_state_disable:rise_transition | 0.10 | 0.116517 / 0.116176 | hb_tinv_8 slow EN->Y:three_state_disable:rise_transition@0.6408ns,0.312pF |
| three_state_enable:cell_fall | 0.03 | 1.51961 / 1.51825 | hb_tinv_2 slow EN->Y:three_state_enable:cell_fall@0.0966ns,0.36pF |
| three_state_enable:cell_rise | 0.06 | 2.15196 / 2.14839 | hb_tinv_8 slow EN->Y:three_state_enable:cell_rise@0.0966ns,1.44pF |
| three_state_enable:fall_transition | 0.06 | 1.12754 / 1.12539 | hb_tinv_2 typ125 EN->Y:three_state_enable:fall_transition@0.0966ns,0.36pF |
| three_state_enable:rise_transition | 0.08 | 1.61868 / 1.61477 | hb_tinv_2 typ EN->Y:three_state_enable:rise_transition@0.0966ns,0.36pF |

The two disable benches both hold the output with an ideal source now (the
characterizer's altered to the operating point's level, this bench's a VCVS on its twin)
and agree within 0.01 % on the delays and 0.45 % on the transitions.  The switch cells'
gate energies agree within 0.06 % where resolved; the keeper's PAUSE is round-off inside
the floor (above: the two benches differ in sign there).  `pin:` rows include the
switch terminals' capacitances (hb_swup typ125 OUTN above).

### Where the two differ, and why

* **A->Y `fall_power` of a slow input into a light load at fast and typ125** (0.00005-0.0004
  pJ, the smallest arc energies): at fast the Liberty reads 2.4 / 8.6 / 4.4 % (3.3e-6 /
  8.0e-6 / 1.7e-5 pJ) above this bench for drive 2 / 4 / 8, and 2.9 / 10.4 / 4.6 % above
  this bench's reference (0.00013832 / 0.000091346 / 0.00038162 pJ; the bench 0.00013905 /
  0.000092812 / 0.00038221); at typ125, where the figure is negative, 2.3-4.6 % (2.4e-6 to
  1e-5 pJ) apart: inside the
  characterizer's own step limit (2e-5 pJ) and this bench's floor (2e-5 pJ), so no
  figure fails (0.44 of the tolerance at most); the cause (the slow input's
  short-circuit current, which the characterizer resolves with ramps in 60 ps pieces and
  this bench with its `reltol`) is not settled here.
* **Leakage**: ngspice's `op` on the extracted netlist is reproducible only to about 1 %
  in a state whose current is a few tens of pA (the rails' milliohm resistors next to
  pA currents leave round-off in a source's branch current); measured here <= 0.2 %.

What the preceding edge settled.  Before it, the largest differences were the edges
after a released interval (the pin energies 6.2 % apart, A's fall capacitance with
EN = 0 0.55 %: 0.62 and 0.55 of the tolerance): the characterizer's second edge came one
window (1.7-2.8 ns) after the first, this bench's one slot (22-76 ns), and the released
nodes relax as log t.  At typ125, where they relax within nanoseconds, that made the one
failure of the run at 3b9a7bd (hb_tinv_8 A `fall_capacitance_range` min, 1.08 %,
docs/characterization.md).  The convention now times every edge one window after the one
before it, and this bench does so for its released parts ("The preceding edge"): those
figures agree within 0.13 % (pin energies) and 0.12 % (the logic cells' capacitances;
hb_tinv_8 typ125 A's fall range min 0.019541 / 0.019541 pF).  With its released parts
lasting its slot instead, this bench read A's rise energy with EN = 0 up to 1.76 of the
tolerance away from the new Liberty (hb_tinv_8 slow, -0.00668 against -0.00786 pJ).

## Layout of the runs

`build/xcheck/CELL/CORNER/`: `bench.sp` (the leakage copies and the control block),
`static.cir` (the static copies), `tran.cir` (every transient probe but the disable
ones, one commented line each), `dis.cir` (the disable probes and their twins), `.spiceinit`,
`bench.log` (ngspice's output with the printed op currents), `tran.txt` and `dis.txt`
(wrdata); the reference's in `build/xcheck_ref/CELL/CORNER/`.  Nothing else under
`build/` is touched.  A wrdata file that is missing, empty, without its header or a
column, with a line of the wrong width, a field that is not a finite number, a time
that does not increase, or that stops short of the transient's end fails the run
(`xcheck_run.read_wrdata`; `tests/test_xcheck.py` plants each).  A run holds its
folder's lock (`.lock`, `flock`) from writing the decks to reading the waveforms: a
second run of the same cell and corner (a build step and a test at once) waits for it
instead of writing over its files.

Work done once: a start's outputs (`bench.log`, `tran.txt`, `dis.txt`) are kept under
`build/xcheck/runs/KEY/` once they have been read and their static currents checked,
KEY the sha256 of its deck files, the netlist they include, the `.spiceinit`, the
kit's model and OSDI files (name, size, time) and the ngspice binary.  The same start
again (the test fixture after `make xcheck`, a second `--summary`) copies them instead
of running ngspice, and its ledger line says 0 CPU seconds; the measurements and the
comparison are always redone.  A changed deck, netlist or kit runs again.
