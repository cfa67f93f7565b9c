# The bridge's switch cells

The driver's output stage is an NMOS-only H-bridge (the paper's Fig. 3): SW1 (Vs -> OUTP)
and SW2 (Vs -> OUTN) are fixed; the lower switches SW3 (OUTP -> GR) and SW4 (OUTN -> GR)
are an always-on base plus 16 thermometer legs that the calibration code turns on one
by one.  Vs = 0.40 V gives 200 mV of differential amplitude into 100 ohm (2.0 mA).  In a
pause the pre-drivers are released, SW1/SW2 are held on and the lower switches off, so
both outputs sit at Vs and the termination carries no current.

| cell | what | pins | width |
| --- | --- | --- | --- |
| hb_swup | SW1 and SW2, 99 um each (44 fingers of 2.25 um) | G1 G2 OUTP OUTN VS GR VDD VSS | 97 sites |
| hb_swbase | the base, 7.2 um a side (8 fingers of 0.9 um) | D1 D2 OUTP OUTN VS GR VDD VSS | 21 sites |
| hb_swleg_1p0, _1p4, _2p0 | a leg: per side data (D1/D2) in series with code (C), 1.0 / 1.4 / 2.0 um | D1 D2 C OUTP OUTN VS GR VDD VSS | 8 sites |
| hb_swkeep | the keepers: PMOS G1, G2 -> VDD (PAUSE_B), NMOS D1, D2 -> VSS (PAUSE), 0.30/0.13 um | PAUSE PAUSE_B G1 G2 D1 D2 VDD VSS | 5 sites |

Descriptions: `haburst/cells/hb_sw*.py` over the family functions in
`haburst/cells/switch.py`; hand CDL in `cdl/`; conduction tables in `tests/cases/`.

## The straps

Vs, OUTP, OUTN and the ground return GR run along the row as four bands at fixed
heights (`tech.BANDS`): Vs 0.12-0.825, OUTP 1.065-1.77, OUTN 2.01-2.715, GR 2.955-3.66 um.
Vs is the lowest: only the upper pair has Vs columns, so in the base and the legs no
Metal2 reaches below the contact columns and each gate gets a Metal2 stub down to the
cell's lower edge (see "Gate stubs").
Each band is one net on Metal3, Metal4 and Metal5 stacked and joined by Via3/Via4 arrays,
the full cell width, so abutted cells make the bridge with no routing of high-current
nets.  Metal3 is the lowest, so every band is reached from a Metal2 column straight up,
whatever band lies between (a Metal5-only strap above a Metal3 strap could not be
reached).  Capacity: 3 x 0.705 um x 2 mA/um = 4.2 mA against the 3 mA a strap carries
(2.92 mA at ff -40 C, code 16, schematic with the 99 um pair).  0.12 um from the cell edges keeps M3.e..M5.e (0.24 um) to the
bands of a row flipped above or below.  Vs never touches the Metal1 rails: it meets no
device outside hb_swup and LVS keeps it a net of its own.  The keeper cell carries no
bands: it ends the row.

## Layout of a switch cell

One N diffusion strip, 0.79 um up (Cnt.e above the gate contacts' row), 0.61 um from
the cell edges (NW.d from a kit neighbour's N-well, which reaches up to 0.30 um past its
edge: sg13g2_slgcp_1, sg13g2_dlhq_1).  The N-well is kept to the strip above the devices
that the VDD tie needs (from 3.36 um).  Each gate finger has its own poly contact below
the diffusion, on a Metal1 bus through the track y = 0.48 um (the gate's pin); a leg's
code gates sit between its data gates, their bus under the shared GR column.  Each
contact column has a Metal1 column, Via1s up to a Metal2 column and Via2s into the band
of its net.

## Gate stubs

Each gate bus has a Via1 and a Metal2 stub (0.29 um wide) straight down to 0.105 um above
the cell's lower edge, over the VSS rail: the way out to the switch row's channel
(`docs/switch_row.md`), which joins the data gates of every cell and brings the code
gates to their bits.  The stub sits as near the middle of its bus as M2.b allows from the
Metal2 columns (only Vs columns reach below the buses) and from the other stubs.

## Keepers in a cell of their own

A keeper drives the net of a switch gate in a pause.  Inside the switch cells it would
turn a gate input into a net that is driven from two sides, and the input states that
drive a gate against its keeper would be misuse, not leakage states.  In its own cell at
the end of the row, every input state of every switch cell is a state of use, and the
keeper cell's nets are terminals of its own switches (PMOS K1, K2, NMOS K3, K4).

## Leg family

Equal legs cannot meet both the range (the needed strength spans about 3.5x over
corners) and the step limit.  Graded legs of 16 distinct widths did; three cell widths
combined do as well (a schematic study, ngspice, 15 corners tt/ss/ff/sf/fs at -40, 25,
125 C, Vs 0.40 V, 100 ohm, SW1/SW2 72 um):

| leg | 1-5 | 6-9 | 10-14 | 15 | 16 |
| --- | --- | --- | --- | --- | --- |
| cells | 1.0 | 1.4 | 2.0 | 1.4 + 2.0 | 2 x 2.0 |

18 instances of 3 cells: monotonic at every corner, largest step 3.65 % of 200 mV,
smallest 2.04 %, best code within 1.56 % of 200 mV everywhere (the 16 graded widths: 3.61 %
and 1.70 %).  At ss 125 C the best code is the last one (A(16) = 196.9 mV).

With the fingers drawn here (SW1/SW2 32 x 2.25 um; the base 8 x 0.9 um = 7.2 um a side,
since the narrower base fingers of the EM-rated base are weaker per um: at 6.52 um
the best code at ss 125 C missed 200 mV by 2.79 %, at 7.2 um the ff -40 C code 0 stays
below 200 mV), the same schematic sweep:

| corner | largest step % | smallest step % | best code | its error % | A(0) mV | A(16) mV |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt/-40 | 3.49 | 2.09 | 6 | +0.00 | 163.4 | 255.5 |
| tt/25 | 3.49 | 2.18 | 7 | +0.69 | 158.2 | 252.6 |
| tt/125 | 3.54 | 2.33 | 9 | -1.70 | 143.1 | 239.5 |
| ss/-40 | 3.25 | 2.05 | 16 | -0.67 | 111.3 | 198.7 |
| ss/25 | 3.37 | 2.16 | 16 | +0.78 | 111.0 | 201.6 |
| ss/125 | 3.50 | 2.31 | 16 | -1.68 | 104.1 | 196.6 |
| ff/-40 | 3.37 | 2.01 | 1 | +1.35 | 196.0 | 284.0 |
| ff/25 | 3.38 | 2.11 | 2 | -0.29 | 186.4 | 277.1 |
| ff/125 | 3.46 | 2.27 | 6 | +1.18 | 166.8 | 260.8 |
| sf/-40 | 3.57 | 2.12 | 7 | -0.13 | 156.1 | 249.8 |
| sf/25 | 3.57 | 2.21 | 8 | +0.47 | 151.0 | 247.2 |
| sf/125 | 3.59 | 2.36 | 10 | -0.90 | 136.6 | 234.5 |
| fs/-40 | 3.44 | 2.08 | 5 | -0.26 | 170.0 | 261.0 |
| fs/25 | 3.43 | 2.17 | 6 | +0.15 | 163.9 | 257.2 |
| fs/125 | 3.53 | 2.32 | 9 | +0.31 | 147.7 | 243.2 |

Worst: largest step 3.59 %  smallest step 2.01 %  best-code error 1.70 %.

The switch row sweeps the 16 codes on the extracted row (`docs/switch_row.md`,
`reports/switch_row.md`).  There the cells' contacts and vias and the straps' length
cost 7 to 8 % of amplitude at the slow corners, so the upper pair was widened from 72 um
to 99 um (44 fingers): on the extracted row every corner then has its best code within
1.4 % of 200 mV and its largest step below 3.8 %.

## DC test after extraction (haburst.dc)

A switch cell has no logic, so its check after extraction is a DC test of each switch
(`python3 -m haburst.dc`), on the R/C netlist and on the schematic (the CDL), at typ,
slow and fast:
* on-resistance with the gates on at the rail, Vgs = VDD (source end at 0 V, at VDD for
  a PMOS keeper), |Vds| = 20 mV and 150 mV;
* off current with every input off at the switch's working voltage (Vs for the bridge,
  VDD for a keeper);
* bands: the extracted R_on within 0.98x..1.30x of the schematic's (the extraction adds
  the contacts, vias and straps from the pin labels (at the middle of each net's own
  contact columns) that the schematic leaves out: the most on hb_swup at fast, 1.27x,
  where its 5.3 ohm channel meets about 1.5 ohm of wiring), the off current within
  0.5x..2x;
* in the leg family R_on falls as the width grows, cell by cell, at every corner.
The conduction table `tests/cases/NAME_truth.txt` (each switch 1 = conducts, 0 = off,
for every input state) is checked on the extracted netlist by `haburst.sim`: a
conducting switch within 2x its R_on, an off one above 10^4 x.  A leg whose code gate
finger lost its poly contact, extracted again, fails the DC test.

### Numerics, cost and the accuracy reference

Each (cell, corner, netlist) is one ngspice start with one operating point per figure
(`op` after `alter`; 6 points for a leg, 12 for the keepers), options
`gmin=1e-15 abstol=1e-16 reltol=1e-6` (`dc.OPTS`), ngspice's default solver.

Cost, measured with `taskset -c 4,5 /usr/bin/time python3 -m haburst.dc` (every switch
cell at typ, slow and fast: 36 ngspice starts): 7.0 core-seconds at 6aaea3b at the start
of this work; later, in pairs of runs minutes apart under another load on the machine,
6aaea3b's haburst (`git archive 6aaea3b`) 9.2 and 9.1, 3353b4c with this change 9.5 and
9.5 (the same decks; added: the content key and the ledger line of each start).  Each start is about 0.2 s, mostly loading the
kit's model library and OSDI models (hb_swup's extracted netlist 0.75 s).  The job is
that cheap already: its numerics stay as they were; what this change adds is its
reference and, for the tests, work done once: each run keeps its result keyed by the
content of its deck, netlist, kit and ngspice (`haburst.spicerun`), and the tests read it
back (`reuse=True`) instead of running the same deck again (the legs' width order reads
`test_dc_after_extraction`'s runs, the cut code gate's check its schematic run).  The
build's `make dc` always runs; each ngspice start is a line of the cost ledger
(`haburst.cost.record_job("dc", cell, corner, "extracted" | "schematic", ...)`).

The accuracy reference is the same decks at `gmin=1e-15 abstol=1e-16 reltol=1e-7`
(`dc.REF_OPTS`), every point converged by Newton from its start, without gmin or source
stepping (a reference run that needs stepping is refused).  Tighter does not converge
everywhere: abstol 1e-17 needs source stepping on 4 of the 36 runs, and with abstol 1e-18
a leg's off current came out of source stepping 1.1e-4 away from its own mirror switch's.
Stated tolerances (`dc.TOLERANCE`): R_on within 0.01 % of the reference (the README
prints 4 digits; the band is 0.98x..1.30x), the off current within 0.1 % (band 0.5x..2x).
`dc.accuracy` fails on a figure past its tolerance, a missing or garbled one, and a
reference compared with itself; `tests/test_cells.py` holds each case and checks typ
against its reference on every `make test`.

```sh
python3 -m haburst.dc --reference --json build/dc/reference.json
python3 -m haburst.dc --json build/dc/method.json --accuracy build/dc/reference.json
```

Error table (typ, slow and fast, every switch cell, extracted and schematic: 252 figures;
3353b4c with this change):

| figure | tolerance | largest error | of the tolerance |
| --- | ---: | ---: | ---: |
| R_on, 20 mV | 0.01 % | 0 (every figure equal in the 6 digits ngspice echoes) | 0.00 |
| R_on, 150 mV | 0.01 % | 0 | 0.00 |
| off current | 0.1 % | 0 | 0.00 |

The 6 echoed digits resolve 1e-5 of a figure, 10x finer than the tightest tolerance.

## EM check (haburst.em)

Each switch description names the current its bridge nets carry (`CellSpec.em`): 3 mA
in hb_swup; 2.1 mA in hb_swbase (at code 0 the base carries the whole bridge: 1.96 mA at
ff -40 C, schematic, 1.99 mA with the 99 um pair); 0.5 mA in a leg cell (leg k carries at most 2.94 mA x W_k over the
base and legs 1..k together: 0.39 mA for leg 1).  The check reads the GDS and, per net,
counts contacts (0.3 mA each), Via1 and Via2 (0.4 mA), Via3 and Via4 (2/3 and 1/3 of the
current), and takes each Metal1 column (its share of the contacts, collected by its
Via1s, at 1 mA/um) and each Metal2 column (its share of the Via1s, at 2 mA/um); each
band must carry 3 mA.  The limits are the kit's process specification, section 2.15 (11
years at 105 C).  Margins: hb_swup 1.41x, the legs 1.16x, hb_swbase 1.10x (their Metal2 columns).  Each
kind of element is shown to fail just past its limit in `tests/test_cells.py`.

## Liberty

Pins, input capacitances and their internal power, and leakage for every input state; no
timing arcs (`docs/characterization.md`).  In a leakage state a terminal that an on
switch joins to a bias pin takes that pin's level, one whose switches are all off sits
where they hold their whole voltage in use (OUTP at 0 V against Vs, at Vs against GR).

## In the block

The switch cells reach the routed block inside the switch row (`docs/switch_row.md`).
