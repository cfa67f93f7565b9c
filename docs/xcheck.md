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
starts and slot, and the worst ratio per entry type. `--step-error` runs the bench and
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
| runs | one ngspice start per table (a cell, an arc, an edge), one DUT, `alter` loop over points | one ngspice start per cell and corner: one copy of the cell per measurement (a probe), each with its own VDD source, inputs, load or pull and hold; every probe in ONE transient, but the disable probes in a short one of their own (below) |
| edges | one table edge per transient, from the DC state | a probe's pin rises, then falls one slot later: both output edges from one pulse |
| window | a formula (1.2 x ramp + 1.5 ns + 40 ns/pF x load / the cell's load scale), doubled per point until the driven outputs are within 0.1 mV of their rails | its own slot, one for all probes: 0.2 ns + the longest ramp + 3 ns + 50 ns/pF x the largest load, the same for every cell (no load scale); checked on the waveforms (every driven output within 20 uV of its rail and every energy probe's supplies within 0.1 nA of their static current at each slot's end), doubled for the whole run if not ("Window and settling") |
| measuring | ngspice `meas` (`trig/targ`, `integ`, `find`) | `wrdata` of the simulator's own time points; crossings, delays, slews, charges and energies measured in Python (crossings on the monotone cubic through the points, integrals by trapezoid between points) |
| time step | ngspice's under its own charge control, caps and ramp pieces (docs/characterization.md, "Time step and window") | ngspice's, chgtol 1e-18, trtol 1, reltol 1e-3 (disable copies 1e-4), max slot/100 (disable window/400), a breakpoint 20 ps before every ramp, KLU for every transient; its reference at a forced 2.5 ps (disable 0.4 ps) with Sparse ("Time step and its reference") |
| static currents (energies) | an `op` per state on its one DUT (`alter` of the pin, `_static_ops`) | a copy of the cell per input state an energy probe passes through, all in one `op` in a circuit of their own (`static.cir`, the transient's gmin); checked against each transient probe's own operating point at t = 0 |
| enable crossings | `meas ... rise=LAST` (ngspice) | searched backwards from the end of the waveform (Python) |
| disable hold | an `op` with the 10 kOhm pull, then an ideal source `alter`ed to that level behind the pin's 0 V meter, oriented so the current is positive; thresholds computed in ngspice | the 10 kOhm pull and a 10 nF load of its own (the transient's operating point sets the level, the load holds it: 0.5 mA for 2 ns moves it 0.1 mV) behind the meter; the meter current read as the means of neighbouring points (the 10 nF keeps any disturbance ringing from point to point under the trapezoidal rule: the reference's read up to 8x its first value at the end) and normalised in Python by its value 0.18 ns into the slot, before the pin moves |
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
| combinational `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | pin 50 % -> output 50 %; output 20-80 %; linear ramp lasting slew/0.6, external C on the output |
| `three_state_enable` (same four tables) | output starts at the opposite rail (`.ic`), the enable pin moves, the function's inputs set for the level (`level_inputs`); delay and transition on the driven edge: the output's last crossings of 50, 20 and 80 % |
| `three_state_disable` (same four) | the output held where the cell holds it against 10 kOhm to the opposite rail; the current into the cell's output pin (a 0 V meter): delay = enable pin 50 % -> that current at half its value before the edge, transition = it from 80 % to 20 %; the load is not in the circuit, so the Liberty's value is the same at every load |
| output `internal_power` `rise_power` / `fall_power` | E(VDD) over the slot less its static part (VDD's DC current in the state before the edge from the slot's start to the ramp's start, in the state after it for the rest of the slot: the static copies' `op`), and for a rising output less the charge that went into the load x VDD (C_load x its swing over the slot) |
| input pin `capacitance`, `rise_/fall_capacitance`, `rise_/fall_capacitance_range` (min and max each) | charge from the pin's source over each slot / VDD (after an edge that releases every output: over the convention's window, below), in every state of the other inputs, slew 0.174 ns, load 0.0648 pF; mean, min, max; capacitance = mean of rise and fall |
| input pin `internal_power` `rise_power` / `fall_power` at slew index 1 and 4 | E(VDD) per edge, less its static part as for the arcs (the state before the edge until its ramp starts, the state after it thereafter), each edge over its slot (after an edge that releases every output: over the convention's window), load 0.001 pF, in the states where the pin toggles without the output moving between 0 and 1, starting where the output is driven; mean over states |
| every `leakage_power` (`when`) and `cell_leakage_power` | power delivered by all sources in DC (`gmin=1e-15 abstol=1e-16 reltol=1e-6`), a released output held at 0 and at 1; cell = mean over input states, a Hi-Z state the mean of its two levels |

Per tri-state inverter and corner: 60 figures (3 senses; 3 arcs x 4 tables x 2 points;
2 x 2 arc energies; 2 pins x 7 capacitance figures; 2 pins x 2 edges x 2 slews of pin
energy; 6 leakage states and the cell's), 540 for three cells at three corners.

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
terminal on one copy).

## Window and settling

The slot is this bench's own, one for all the transient probes of a cell and corner:
`T_EV` (0.2 ns) + the longest ramp + `T_SET` (3 ns) + `K_SET` (50 ns/pF) x the largest
load of a probe with an output (a switch cell has none: 4.27 ns), the same formula for
every cell, without the characterizer's load scale: 22.3 / 40.3 / 76.3 ns for drive
2 / 4 / 8.  A stronger cell's slot is longer than it needs; with the step controlled
that costs at most 100 steps a slot (the maximum step is slot / 100).  After each run
the waveforms are checked (`xcheck_measure.check_settled`); at the end of each slot:

* every output the cell drives in the state after the slot's edge is within
  `V_SETTLE` = 20 uV of its rail (the characterizer: 0.1 mV);
* every energy probe's supplies drew, over the slot's last tenth, a mean current within
  `I_SETTLE` = 0.1 nA of their static current (10 ns more at that current: 1.3e-6 pJ,
  a fifteenth of the energy floor); the window's ends are the simulator's points, so
  the trapezoidal rule's step-to-step ringing of a held pin's current does not count;
* a disable probe's pin current is under 2 % of its first value (the convention).

If any is not met the slot doubles and the run starts again, at most `SETTLE_TRIES` = 3
starts; then the run fails, naming the probes, the slot and by how much.  No cell needs
a second start: the driven outputs were within 20 uV after 6.1-9.2 ns (fast, typ) and
12.9-13.1 ns (slow) from the slot's start, and within 1.4 uV at its end; the worst tail
current was 2.5e-12 A (hb_tinv_2 slow, A->Y at (1, 5)) and 4.4e-12 A (hb_swkeep fast,
PAUSE_B) against 1e-10 A.  `tests/test_xcheck.py` plants an output 33 mV and 1 mV off its rail and a 1 nA tail on synthetic waveforms
(each caught, naming the slot) and runs the doubling on a fake ngspice.

**An edge that releases every output does not settle.** After A rises with EN = 0 (or
EN falls), the released stack's internal node relaxes by subthreshold current that falls
as 1/t: on hb_tinv_2 slow VDD's current times the time since the edge stays at 1.1e-16 C
from 1 to 9 ns, so the energy grows as the log of the window (8 % of the pin energy
between 2 and 9 ns, 12 % more to 100 ns), and the input charge likewise (A's rise with
EN = 0: -0.4 % from 2 to 4.5 ns at typ, -0.7 % more to 26 ns).  There is no settled
value to check; those figures are the convention's window's: the energy and the charge
over `REL_K` x ramp + `REL_T` + `REL_KL` x load = 1.2 x ramp + 1.5 ns + 40 ns/pF x load
after the ramp starts (load 0.001 pF for the pin energy, 0.0648 pF for the capacitance:
the characterizer's pins deck, whose window stays at its formula when no output is
driven), and the settling check skips them.  What the convention does not fix is the
time the output stays released before the next edge (the characterizer: its window,
1.7-2.8 ns; this bench: its slot): the second edge's figure depends on it (below).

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
the disable copies `reltol=1e-4`, maximum step their window / 400 (their pin current falls
in 20-130 ps while the held output hardly moves).  Every transient is solved with KLU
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
pin energies 0.12 of it (0.02), for 1.5 % more CPU.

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

Made by `PDK_ROOT=/opt/pdk taskset -c 2,3 python3 -m haburst.xcheck --step-error --jobs 2`
on 2026-12-17, the tree at `0459df6` with this bench's files (`haburst/xcheck*.py`, not
yet committed at the time; the ngspice starts of the reference ran from 19:14 on
`b1ac93c`..`ee2d848` with the same decks, kept under `build/xcheck*/runs` by their keys):
every figure of all 9 cells at typ, slow and fast, 1110 figures, **0 beyond `STEP_TOL`**.
Worst per class:

| class | `STEP_TOL` (rel, abs) | `TOL` (rel, abs) | worst error, of `STEP_TOL` | its rel. error | its abs. error | where |
| --- | --- | --- | ---: | ---: | ---: | --- |
| delay | 0.3 %, 0.2 ps | 3 %, 2 ps | 0.08 | 0.023 % | 0.085 ps | hb_tinv_2 fast, enable `cell_rise` at (4, 2) |
| transition | 0.3 %, 0.2 ps | 3 %, 2 ps | 0.32 | 0.14 % | 0.063 ps | hb_tinv_4 fast, disable `rise_transition` at (4, 2) |
| arc energy | 1 %, 2e-6 pJ | 10 %, 2e-5 pJ | 0.65 | 0.65 % | 2.5e-6 pJ | hb_tinv_8 fast, A->Y `fall_power` at (4, 2) (0.00038 pJ: a slow input's short-circuit current) |
| pin energy | 1 %, 2e-6 pJ | 10 %, 2e-5 pJ | 0.05 | 0.053 % | 1.2e-6 pJ | hb_tinv_2 slow, A `rise_power` at 0.6408 ns |
| capacitance | 0.1 % | 1 % | 0.31 | 0.031 % | 4.6e-6 pF | hb_swbase typ, D1 rise with D2 = 1 |
| leakage | equal | 3 % | 0 | 0 | 0 | the same `op` in both |

The reference costs 5-35 core-seconds per switch-cell start but hb_swup's 645-678, and
100-110 (hb_tinv_2), about 300 (hb_tinv_4) and 735-813 (hb_tinv_8) per start of a
pre-driver: about 5000 core-seconds for all (Sparse, 2.5 ps over slots of up to 76 ns);
it is not part of CI.  On a uniform forced step the reference reads the disable
current's crossings on the means of neighbouring points: its 10 nF hold rang from point
to point after a femtosecond step (up to 8x the first current, on hb_tinv_4 slow and fast
and hb_tinv_8 fast), which the pairs' mean cancels; where nothing rings the two readings
agree within 0.01 ps.  The bench reads the points (the pairs would read its larger steps
0.3 ps late) and refuses a current whose crossings on the points and on the pairs differ
by more than 2 ps (`DIS_RING`; they differ by 0.4 ps at most).

Options tried on hb_tinv_2 typ against the reference (worst error as a fraction of
`STEP_TOL`; CPU seconds of the whole run; linear crossings except the last three rows):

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

Core-seconds (user + system of the whole command, ngspice included) per cell and
corner, each run alone on one core (`taskset -c 2` or `-c 3`, the two in parallel, other
work on the other cores), 2026-12-17:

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
| delay | 3 % | 2 ps | measured <= 0.1 %; the smallest compared delay is 91.5 ps (hb_tinv_2 fast, disable `cell_fall` at (1, 5)), 45 x 2 ps, so x2, x0.5 and a sign flip fail everywhere; rise and fall differ by 30-50 % at (1, 5) |
| transition | 3 % | 2 ps | measured <= 0.3 %; the smallest compared transition is 21.3 ps (hb_tinv_2 fast, disable `rise_transition` at (1, 5): the cell's current falling 80-20 %), where 2 ps is 9 % |
| arc internal power | 10 % | 0.00002 pJ | measured <= 0.3 % at the typ and slow points and the rise figures, 2.4-9 % (3.3e-6 to 1.4e-5 pJ) at the fall figure of a slow input into a light load at fast (below), the smallest compared energy (0.00009-0.0004 pJ); the rise figure is the small difference of E(VDD) and C x VDD^2, the fall figure as small as 0.00009 pJ, so the absolute part must stay well under that to see a factor 2 there |
| pin internal power | 10 % | 0.00002 pJ | measured <= 6.2 % (the released interval, below); the logic cells' figures are 0.002-0.028 pJ, the switch gates' down to 0.00002 pJ (below) |
| capacitance (each of the 7 per pin) | 1 % | - | measured <= 0.55 % (the released interval, below), elsewhere <= 0.2 %; EN's fall range is only 2.2-3.2 % wide (min and max nearly equal), so 5 % would let a min/max swap pass there |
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
| A's `rise_capacitance_range` (min, max) -> (max, min); EN's `fall_capacitance_range` min replaced by its max (the narrowest range) | those three figures |
| one `leakage_power` value x 0.5; `cell_leakage_power` x 0.5 | that state; the cell figure |
| A->Y `rise_power` x 2; A's pin `fall_power` x 2 | those tables |
| 1 % on the A->Y delay, transition and rise_power tables, 0.3 % on A's capacitances, 1 % on `cell_leakage_power` | nothing: passes |

And for every switch cell (the same typ Liberty, the same simulated numbers):

| damage | caught at |
| --- | --- |
| each input's `capacitance`, `rise_capacitance`, `fall_capacitance` x 2, one at a time | that figure alone |
| every `leakage_power` x 0.5 and x 2, one at a time; `cell_leakage_power` x 0.5 | that state; the cell figure |
| each input's `fall_power` table x 2 | every compared slew where the doubled figure leaves the tolerance (hb_swup's and the keeper's PMOS gates); at one switch cell at least |
| each input's `rise_power` and `fall_power` tables swapped; its rise and fall capacitances (values and ranges) swapped | wherever rise and fall differ by more than the tolerance (the gate energies above the floor; the legs' gates, whose rise and fall capacitances are 2.2-2.4 % apart; elsewhere they are 0.1 % apart); at one switch cell at least, each |
| each range's min replaced by its max | wherever the range is wider than the tolerance (the legs' fall ranges, 4.4-4.8 % wide: a gate's fall charge depends on the other gate of its series pair); at one switch cell at least. A gate whose capacitance does not depend on the other inputs (the upper pair, the base, the keeper) has min = max: nothing to swap |
| 1 % on every leakage figure and every `rise_power` table, 0.3 % on the capacitances | nothing: passes |

Only the compared points are checked; a single bad value elsewhere in a table is the
domain of `haburst.libcheck` (regenerated vs committed within 1 %).

## Measured agreement

Against the characterizer as it stands (`PDK_ROOT=/opt/pdk taskset -c 2,3 python3 -m
haburst.charlib --out /tmp/xlib --jobs 2` at `94cac71`: the new energy convention, every
window settled; `python3 -m haburst.libcheck lib /tmp/xlib`: consistent with the
committed `lib/`), then `python3 -m haburst.xcheck --lib-dir /tmp/xlib --summary`:
**1287 figures, 0 failed** (27 senses equal; 1260 numbers), 540 of them on the three
tri-state cells, 747 on the six switch cells.  Worst per entry type, as a fraction of
its tolerance (1.00 would fail):

| entry type | worst, of its tolerance | lib / sim there | where |
| --- | ---: | --- | --- |
| cell_leakage_power | 0.00 | 83.1279 / 83.1298 | hb_swleg_1p4 slow cell_leakage_power |
| combinational:cell_fall | 0.01 | 0.332192 / 0.33231 | hb_tinv_4 fast A->Y:combinational:cell_fall@0.6408ns,0.156pF |
| combinational:cell_rise | 0.01 | 0.783804 / 0.783673 | hb_tinv_2 fast A->Y:combinational:cell_rise@0.0966ns,0.36pF |
| combinational:fall_transition | 0.02 | 0.722577 / 0.722061 | hb_tinv_4 fast A->Y:combinational:fall_transition@0.0966ns,0.72pF |
| combinational:internal_power:fall_power | 0.41 | 0.000100447 / 9.21495e-05 | hb_tinv_4 fast A->Y:combinational:internal_power:fall_power@0.6408ns,0.156pF |
| combinational:internal_power:rise_power | 0.01 | 0.01664 / 0.0166225 | hb_tinv_2 fast A->Y:combinational:internal_power:rise_power@0.6408ns,0.078pF |
| combinational:rise_transition | 0.06 | 0.418073 / 0.417312 | hb_tinv_2 typ A->Y:combinational:rise_transition@0.6408ns,0.078pF |
| leakage_power | 0.07 | 1.42961 / 1.42677 | hb_swleg_2p0 fast leakage_power[!D1&!D2&!C] |
| pin:capacitance | 0.11 | 0.0133478 / 0.0133622 | hb_tinv_4 slow A:capacitance |
| pin:fall_capacitance | 0.21 | 0.013434 / 0.0134626 | hb_tinv_4 slow A:fall_capacitance |
| pin:fall_capacitance_range:max | 0.07 | 0.035319 / 0.0353423 | hb_tinv_8 fast A:fall_capacitance_range:max |
| pin:fall_capacitance_range:min | 0.55 | 0.0102013 / 0.0102576 | hb_tinv_4 slow A:fall_capacitance_range:min |
| pin:internal_power:fall_power | 0.62 | 0.00771245 / 0.00725963 | hb_tinv_8 slow A:internal_power:fall_power@0.0966ns |
| pin:internal_power:rise_power | 0.48 | 0.0263615 / 0.0276896 | hb_tinv_8 slow EN:internal_power:rise_power@0.0966ns |
| pin:rise_capacitance | 0.08 | 0.0262095 / 0.02623 | hb_tinv_8 fast A:rise_capacitance |
| pin:rise_capacitance_range:max | 0.12 | 0.0353202 / 0.0353613 | hb_tinv_8 fast A:rise_capacitance_range:max |
| pin:rise_capacitance_range:min | 0.06 | 0.00199425 / 0.00199544 | hb_tinv_8 fast EN:rise_capacitance_range:min |
| three_state_disable:cell_fall | 0.00 | 0.200245 / 0.200223 | hb_tinv_4 slow EN->Y:three_state_disable:cell_fall@0.0966ns,0.72pF |
| three_state_disable:cell_rise | 0.00 | 0.311205 / 0.31118 | hb_tinv_8 fast EN->Y:three_state_disable:cell_rise@0.0966ns,1.44pF |
| three_state_disable:fall_transition | 0.07 | 0.140253 / 0.139953 | hb_tinv_4 typ EN->Y:three_state_disable:fall_transition@0.6408ns,0.156pF |
| three_state_disable:rise_transition | 0.10 | 0.116527 / 0.116176 | hb_tinv_8 slow EN->Y:three_state_disable:rise_transition@0.6408ns,0.312pF |
| three_state_enable:cell_fall | 0.02 | 0.654559 / 0.654257 | hb_tinv_2 fast EN->Y:three_state_enable:cell_fall@0.0966ns,0.36pF |
| three_state_enable:cell_rise | 0.02 | 0.8641 / 0.863585 | hb_tinv_4 fast EN->Y:three_state_enable:cell_rise@0.0966ns,0.72pF |
| three_state_enable:fall_transition | 0.07 | 0.714196 / 0.712603 | hb_tinv_2 fast EN->Y:three_state_enable:fall_transition@0.0966ns,0.36pF |
| three_state_enable:rise_transition | 0.04 | 2.47745 / 2.47438 | hb_tinv_2 slow EN->Y:three_state_enable:rise_transition@0.0966ns,0.36pF |

The two disable benches hold the output differently (charlib: an ideal source at the
operating point's level; this bench: the pull and 10 nF) and agree within 0.02 % on the
delays and 0.3 % on the transitions.  The switch cells' gate energies agree within
0.03 % where resolved; the keeper's PAUSE is round-off inside the floor (above).

### Where the two differ, and why

* **The edge after a released interval** (pin energy; the fall capacitance of A with
  EN = 0).  A rising with EN = 0 releases Y's stack, whose internal node then relaxes
  (log t, "Window and settling"); the next edge (A falling, or EN rising to drive Y
  again) finds it where the interval left it.  The convention fixes the window of the
  releasing edge but not how long the output stays released before the next edge:
  the characterizer's second edge comes at the end of its first window (1.7-2.8 ns after
  the first), this bench's one slot later (22-76 ns).  On hb_tinv_8 slow at 0.0966 ns,
  A's `fall_power` is 0.00771 pJ in the Liberty and 0.00726 here (+6.2 %); EN's
  `rise_power` 0.02636 and 0.02769 (-4.8 %).  The same bench with its slot cut to
  1.73 ns (so the second edge comes when the characterizer's does) reads 0.00765 and
  0.02636: the interval, not either bench.  A's fall capacitance with EN = 0 (the
  `fall_capacitance_range` min) differs by the same cause, -0.5 % at slow.  These are
  the largest differences of the comparison (0.62, 0.55 of the tolerance).
* **A->Y `fall_power` of a slow input into a light load at fast** (0.00009-0.0004 pJ,
  the smallest arc energies): the Liberty reads 2.4 / 9.0 / 3.6 % (3.3e-6 / 8.3e-6 /
  1.4e-5 pJ) above this bench for drive 2 / 4 / 8, and 2.8 / 10 / 4.3 % above this
  bench's reference (0.00013832 / 0.000091332 / 0.00038163 pJ): inside the
  characterizer's own step limit (2e-5 pJ) and this bench's floor (2e-5 pJ), so no
  figure fails; the cause (the characterizer's slow-input short-circuit current, which
  it now resolves with ramps in 60 ps pieces) is not settled here.
* **Leakage**: ngspice's `op` on the extracted netlist is reproducible only to about 1 %
  in a state whose current is a few tens of pA (the rails' milliohm resistors next to
  pA currents leave round-off in a source's branch current); measured here <= 0.2 %.

## Layout of the runs

`build/xcheck/CELL/CORNER/`: `bench.sp` (the leakage copies and the control block),
`static.cir` (the static copies), `tran.cir` (every transient probe but the disable
ones, one commented line each), `dis.cir` (the disable probes), `.spiceinit`,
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
