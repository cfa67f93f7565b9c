# The switch row (hb_swrow)

The bridge's switch cells abutted into one row, with a channel below it that joins their
gates, generated from a description like a cell: `haburst/cells/rows/hb_swrow.py` (a list
of instances, their connections and the channel's tracks) over the generator
`haburst/row.py`; hand-written CDL of the whole bridge `cdl/hb_swrow.cdl` (over the cells'
CDL).  Views in `build/rows/`: the GDS (hierarchy of the cells' GDS plus the row's own
wiring), a flat copy, a LEF macro (CLASS BLOCK), Magic's LVS netlist and its R/C netlist.

    python3 -m haburst.row              # build every row (GDS, flat GDS, LEF, netlists)
    python3 -m haburst.row --signoff    # kit DRC, KLayout and netgen LVS, pin lists
    python3 -m haburst.row --damaged    # the damaged copies, extracted again
    make sweep                          # the bridge bench, reports/switch_row.md
    make drift                          # the temperature drift alone

## Floor plan

Two rows of the 3.78 um grid sharing the VSS rail, 125.76 um x 7.56 um:

* the switch row (upper): hb_swup (SW1/SW2, 99 um each), hb_swbase, then the legs of
  codes 1..16 (1.0 um x 5, 1.4 um x 4, 2.0 um x 5, 1.4 + 2.0 um, 2 x 2.0 um: 18 cells);
  their bands make the straps Vs, OUTP, OUTN and GR (Metal3 + Metal4 + Metal5, the full
  length, nothing drawn by the row);
* the channel (lower, flipped): the keepers (hb_swkeep) under the upper pair's left end,
  and the gate nets on Metal3 tracks: D1, D2 (the data gates of the base and of every
  leg), G1, G2 (the upper pair and the keepers), C1..C16 (one track shared by the code
  nets, each a short line under its leg).

Every switch cell brings each gate out as a Metal2 stub from its Metal1 bus straight
down to 0.105 um above its lower edge (over the VSS rail): Vs is the lowest band and only
the upper pair has Vs columns, so below the contact columns Metal2 is free.  The channel
continues each stub on Metal2 down to its net's track (Via2); a keeper pin reaches its
track through a Via1 and, for D2 and G2, a short Metal2 jog.  A Metal1 VDD rail runs under
the channel and a Metal2 link at the left end ties it to the switch row's VDD rail.

The straps' ports (the labels that make the extracted netlist's pins) sit at the row's
middle, where the pads' lines would meet the bands; the LEF pins are the whole bands.

## Sign-off

Kit DRC (full deck, no density) 0; KLayout LVS (run_lvs.py, deep) and Magic + netgen
both match the hand-written CDL; the pin lists of the description, CDL, GDS labels and
LEF are the same; each band is one shape on Metal3..Metal5 over the full length
(`tests/test_row.py`).

## The bridge bench (haburst.bridge)

On the extracted row (Magic, extresist, X-form): 100 ohm between OUTP and OUTN, Vs =
0.40 V ideal, each code 0..16 on C1..Ck, the data both ways (p: G1 and D2 on; n: G2 and
D1 on), at tt 25 C, ss 125 C, ff -40 C, ss -40 C and ff 125 C:

* DC: the amplitude |V(OUTP) - V(OUTN)| per code; judged: every step > 0 and <= 4 % of
  200 mV, the best code within 2 % of 200 mV;
* transient: 500 Mb/s Manchester (1 ns chips) from ideal gate drivers with the kit's
  einvn_8 (G1, G2) and einvn_4 (D1, D2) edges at the nets' loads; the code steps through
  0..16 in one run per corner; the chip-end amplitudes agree with DC within 1 mV;
* pause: keepers on (PAUSE = VDD, PAUSE_B = 0), no source on G1, G2, D1, D2: both outputs
  at Vs within 1 mV, the current through the termination (limit 1 pA), the currents from
  Vs and VDD;
* drift: at tt, the code calibrated at 25 C from -40 to 125 C: amplitude and differential
  output impedance.

Figures: `reports/switch_row.md` (and `.json`, which `make test` compares with a fresh
run within 1 %, or with a kept run of the same decks on the same netlist: "Work done
once" below).  Figures not met are rows of `reports/GAPS.md`.

### Why the upper pair is 99 um

With the 72 um pair of the schematic study the extracted row missed 200 mV at the slow
corners by 7 to 8 % (ss 125 C, code 16: 185.5 mV): the cells' contacts and vias and the
straps' length add about 12 ohm to a bridge of 58 ohm (tt, code 16).  The straps' ports
at the row's middle instead of its left end gave back 2 %; 99 um (44 fingers) the rest:
every corner now has its best code within 1.4 % of 200 mV and its largest step below
3.8 %, and ff -40 C code 0 stays below 200 mV.

### The pause current

In a pause both outputs sit at Vs less the drop of the off lower switches' leakage
through the upper pair and the straps (tens of nV at tt 25 C, a few uV at ff 125 C).  The
termination carries the difference of the two sides' drops: the leakage (I(Vs) / 2 a
side) times the mismatch of the sides' wiring.  Below 1 pA needs the two drops equal to
100 pV, which the layout does not reach at every corner: GAPS lists those corners.

### Numerics, cost and the accuracy reference

The sweep is 17 ngspice jobs: the DC sweep and the transient at each of the five
corners, the pause at six, the drift once.  Their numerics are set in the decks
(`haburst/bridge_bench.py`); each job has an accuracy reference: the same deck (circuit,
stimulus, measurement) at converged numerics, with ngspice's default linear solver
(Sparse 1.3), every operating point converged by Newton from its start (a reference run
that needed gmin or source stepping is refused).

| job | the sweep (method) | its reference |
| --- | --- | --- |
| dc: 34 operating points a corner | `op` after `alter`, reltol 1e-6, abstol 1e-15, gmin 1e-15; KLU | reltol 1e-7 |
| tran: 204 ns of 1 ns chips | ngspice's step control (local truncation error, trtol 7, chgtol 1e-14; reltol 1e-3) under a maximum step of 25 ps; KLU | maximum step 12.5 ps (4x finer than the 50 ps the bench forced before issue 16), chgtol 1e-18, trtol 1, reltol 1e-5 |
| pause: one operating point | as dc, with Sparse 1.3 | reltol 1e-7 |
| drift: 16 operating points | as dc; KLU | reltol 1e-7 |

```sh
python3 -m haburst.bridge --extracted --reference --jobs 2 --json build/bridge/reference.json
python3 -m haburst.bridge --extracted --jobs 2 --accuracy build/bridge/reference.json
```

The second compares every figure of the run with the reference's, each within its
stated tolerance (`bridge_judge.TOLERANCE`), prints the error table and exits 1 on a
figure past its tolerance, a missing or garbled one, a verdict (which figures fail) that
differs, or a reference compared with itself.  The tolerances: amplitudes and the
spread of a code's chip-end samples 0.01 mV (1 % of the 1 mV within which the transient
must meet DC, and the resolution of the report's |tran - DC| column; a step of the
judgement moves by 0.005 % of 200 mV at most); the DC sweep's currents 1e-4 mA (0.01 mV
across 100 ohm); the pause's voltages and currents 1 %, and 10 pV or 10 fA below 1 nV or
1 pA (their round-off floor, below); its gate levels 1 uV; the drift's Zdiff 0.1 % (it
takes the difference of two amplitudes 5 % apart: their error x 20), R static 0.01 ohm,
its percentages 0.01 (amplitude) and 0.1 (Zdiff) points.  `tests/test_bridge.py` holds
each kind of figure 1.01x and 0.99x its tolerance away and the missing and garbled
cases; `tests/test_row.py` compares the sweep's operating points (dc at tt 25 C, the
pause at every corner, the drift) with their reference on every `make test` (6
core-seconds); the transient's reference costs 9 core-minutes a corner, so its table is
here: rerun both commands when the row, the bench or its numerics change.

Error table: 933 figures, the row's extracted netlist at 3353b4c with this change, both
runs on one copy of it (other work rebuilt the row meanwhile, and Magic's extresist names
the nodes differently on each extraction):

    N=build/bridge/frozen/hb_swrow.pex.spice
    python3 -m haburst.bridge --netlist $N --subckt hb_swrow --reference --jobs 2 \
        --json build/bridge/reference.json
    python3 -m haburst.bridge --netlist $N --subckt hb_swrow --jobs 2 --write \
        --json build/bridge/method.json --accuracy build/bridge/reference.json \
        --table build/bridge/accuracy.md

Per job and figure, the one nearest its tolerance:

| job | figure | tolerance | worst at | sweep | reference | error | of the tolerance |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: |
| dc | amp_mv | 0.01 mV | every one | | | 0 | 0.00 |
| dc | i_vs_ma, i_r_ma | 1e-4 mA | every one | | | 0 | 0.00 |
| tran | pos_mv | 0.01 mV | ss-40, code 0 | 110.374 | 110.375 | 0.0016 | 0.15 |
| tran | neg_mv | 0.01 mV | ss-40, code 0 | -110.574 | -110.575 | 0.0017 | 0.17 |
| tran | pos_spread_mv | 0.01 mV | ss-40, code 0 | 0.0602 | 0.0624 | 0.0022 | 0.22 |
| tran | neg_spread_mv | 0.01 mV | ss-40, code 0 | 0.0609 | 0.0632 | 0.0023 | 0.23 |
| pause | i_r_a | 1 % or 1e-14 A | ff-40 | 1.52309e-11 | 1.52305e-11 | 4e-16 | 0.00 |
| pause | i_vdd_a | 1 % or 1e-14 A | ss125 | 6.5113e-11 | 6.51141e-11 | 1.1e-15 | 0.00 |
| pause | i_vs_a, outp/outn_minus_vs_v, gates_v | 1 % or 1e-14 A, 1e-11 V; 1e-6 V | every one | | | 0 | 0.00 |
| drift | amp_mv, zdiff_ohm, r_static_ohm, the four drift % | 0.01 mV, 0.1 %, 0.01 ohm, 0.01 / 0.1 points | every one | | | 0 | 0.00 |

(0: equal in the 6 digits ngspice echoes, which resolve 1e-5 of a figure; the
transient's samples come from its wrdata file, 9 digits.)  The judged figures and the
verdicts are the reference's: every step and best code, and the same five corners whose
pause current is not below 1 pA.

#### Where the time went, and what changed

Core-seconds of the ngspice runs per job (`/usr/bin/time`, and the cost ledger's line
per run), `taskset -c 4,5 python3 -m haburst.bridge --netlist
build/bridge/frozen/hb_swrow.pex.spice --subckt hb_swrow --jobs 2`; "before" is 6aaea3b's
haburst (`git archive 6aaea3b`) on the same netlist, each run in a pair of before/after
runs on the same two cores minutes apart (the machine's other load moves a run by up to
20 %):

| job | before (6aaea3b) | after (3353b4c with this change) |
| --- | ---: | ---: |
| tran, 5 corners | 345 / 348 (59 to 80 a corner) | 165 / 200 (31 to 42 a corner) |
| dc, 5 corners | 14.7 / 17.3 | 11.1 / 11.3 |
| pause, 6 corners | 4.5 / 3.7 | 3.1 / 2.9 |
| drift | 2.1 / 1.5 | 1.0 / 1.0 |
| the whole command (with Python) | 369 / 373 | 184 / 218 |

At the start of this work, under another load on the machine, the same command at
6aaea3b took 459 core-seconds (`--extracted --jobs 2`, 286 s on 2 cores).

* The transient is the sweep (94 % of it at 6aaea3b).  Its cost is its time points, 4 to
  7 ms each: 3 Newton iterations a point, each loading 180 PSP (OSDI) devices (1 to
  1.4 ms) and factoring 1825 equations (0.7 ms with Sparse, 0.24 ms with KLU).  The
  forced 50 ps step gave about 8,700 points a corner.
* KLU instead of Sparse: the same points and figures (within 0.5 uV of Sparse at every
  sample, at a 50 ps step), 1.7x less CPU at tt 25 C in a paired run.  The kit's
  .spiceinit says KLU "still do not work correctly for every simulation": here every
  figure is held against the Sparse reference.
* The characterizer's lever, a charge tolerance far below the circuit's charges under a
  coarse step cap, does not pay here: with chgtol 1e-18, trtol 1 and a 200 ps cap the
  transient takes 39,000 points (180 to 240 s a corner), every one of 204 chip edges
  resolved down to the charges of the row's 1,800 small nodes; with the default
  tolerances a 0.5 ns cap takes 6,500 points but misses the figures at ss -40 C by 19 uV.
* What decides the transient's figures is a slow tail: at ss -40 C, code 0, the outputs'
  common mode is still settling 0.6 ns after a chip edge (8 mV over the 0.3 ns before the
  sample, the legs' inner nodes between data and code gate with it), and about 60 uV of
  it is left in the difference at the chip's end: the spread of a code's samples, 0 at
  tt and ff, 0.06 mV at ss -40 C (a chip after a chip of the same state has settled).  Its
  error against the reference at ss -40 C, KLU: 8.6 uV on the mean and 10.0 uV on the
  spread under a 50 ps cap (Sparse the same), 4.6 uV at 35 ps, 2.3 uV at 25 ps, 0.4 uV at
  12.5 ps; a tighter reltol (1e-5) or chgtol (1e-16, 1e-17) under coarser caps costs more
  and still misses 7 to 10 uV; damping the trapezoidal rule (Gear, xmu 0.3) loses the
  tail (60 to 125 uV).  Under the 25 ps cap the figures no longer depend on reltol (1e-3
  and 1e-4 agree within 0.3 uV), and at 1e-4 it takes 27 % more Newton iterations than
  at 1e-3, ngspice's default: 26,000 to 27,700 a corner, about the 27,400 to 29,400 of
  the 50 ps step before.
* The operating points cost 2 to 3 s (dc) and 0.5 s (pause) a corner, mostly loading
  the netlist and the kit's models; KLU takes a quarter off dc and half off the drift.
  The pause keeps Sparse: its figures (nV, fA) sit at the round-off floor of the solve,
  where KLU and Sparse differ by 1.3 pV and 2.5 fA (3 %) on the 84 fA of ss -40 C, and
  Sparse with other pivot tolerances by 1.7 %; inside the pause's tolerance, and Sparse
  keeps the committed figures where they were.  Two extractions of the row (differently
  named nodes) give the same DC and pause figures in every echoed digit.
* Tighter operating points do not converge everywhere: reltol 1e-8, abstol 1e-17 or
  below, or vntol below 1e-6 need gmin or source stepping at some corner, and one that
  came out of source stepping (the pause at ss -40 C, abstol 1e-17) was a wrong solution
  (I(VS) 0.6 uA instead of 31 pA, the gates 1e-10 V off their rails): hence the reference
  at reltol 1e-7, and its refusal of any run that stepped.
* The reference itself: at ss -40 C, the hardest corner, against a step 2x finer and a
  reltol 10x tighter again (6.25 ps, chgtol 1e-18, trtol 1, reltol 1e-6: 172,000 points,
  18 core-minutes), within 0.41 uV everywhere; an independent step sequence (chgtol
  1e-18, trtol 1, reltol 1e-4 under a 200 ps cap) agrees with it within 1.3 uV at
  ss -40 C and 0.05 uV at tt 25 C.

Figures that moved (reports/switch_row.json and .md written again by the run of the
error table, `--write`): DC, pause and drift not at all (every echoed digit the same);
the transient's at ss -40 C by up to 6.4 uV (amplitudes) and 8.0 uV (spreads), at
ss 125 C by up to 4.2 and 5.3 uV, elsewhere by less than 1 uV; the committed ones had
been up to 8.1 and 10.2 uV from the reference (the ss -40 C spread of code 0: 0.0522 mV
committed, 0.0624 the reference, 0.0602 now: the old figure was past the 0.01 mV
tolerance).  The gate-driver edges moved by up to 0.1 % with the Liberty of 3353b4c (its
pin capacitances).  In reports/switch_row.md the |tran - DC| of ss -40 C reads 0.05 mV
(was 0.04), the G1 fall of the ff corners 0.115 ns (0.114), and three amplitudes change
in their last printed digit.  Every figure stays within the 1 % compare of the committed
figures.

#### Work done once

Each ngspice run keeps its result with the SHA-256 of everything it reads (the deck, the
netlist's content, the kit's .spiceinit, models and OSDI files, ngspice itself;
`haburst/spicerun.py`).  The build's steps (`make dc`, `make sweep`) always run; the
tests ask with `reuse=True` and read a kept result of the same run instead of running it
again.  `tests/test_row.py` reads the row's views that `make rowviews` made (`make test`
runs it first) instead of building and extracting the row again, and its sweep fixture
then reads the runs of any earlier sweep on that netlist (a second session: 0.5 s
instead of 130 s).  `make sweep` and `make test` do not share the sweep: `make test`
extracts the row again, and Magic's extresist names its nodes differently each time, so
the netlist's text, and with it the key, changes (the figures do not).  The damaged
rows' runs used to share the row's run folders (their netlists have the row's file
name); each netlist now has its own (a hash of its path).  No other test repeats a
simulation: `test_option_temp_takes_effect` runs the schematic row, which no other test
or step does; the damaged rows and the references are other inputs.

## Damaged copies

`spec.damage` names the cuts: one leg's data gate (its D1 poly contact removed) and
another leg's code gate.  Each is cut in the flat GDS, extracted again and swept at tt
25 C: the sweep fails with a flat step at that leg's code (the data cut in the direction
that uses D1 only).  The judgement's limits have their cases just past them in
`tests/test_bridge.py` (a step of 4.01 % and of -0.01 %, a best code 2.01 % off).

## In the routed block

`python3 -m haburst.flow all` places every row of the list in hb_block as a hard macro
(its LEF from `haburst.row`, CLASS BLOCK, on the row grid at the top of the core; the
standard-cell rows are cut at its edges and its Metal1 rails meet theirs):

* its code gates C1..C16 and PAUSE come from kit flops, PAUSE_B from a kit inverter on
  PAUSE;
* the nets its keepers hold in a pause (D1, D2, G1, G2) are driven through the strongest
  three-state cell of the list (its enable on PAUSE_B: released when PAUSE = 1), so no
  driver fights a keeper in a pause.  On entering a pause the keepers turn on about
  0.6 ns before the pre-drivers let go (STA arrivals): the sequencing of the two belongs to
  the calibration controller;
* Vs, GR, OUTP and OUTN each leave on a TopMetal1 strap (4.4 um, 15 mA/um) joined to its
  band by four TopVia1 cuts (1.4 mA each: 5.6 mA) to a block pin at the die's upper edge;
  the router leaves them alone.  Vs is a net of its own, never joined to VDD; GR is kept
  apart from VSS (the bridge's return current stays out of the logic's ground).

Kit DRC of the merged GDS 0, kit LVS matched with the block's 47 pins, STA clean
(`reports/block_sta.txt`).
