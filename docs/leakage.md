# The tri-state pre-drivers: what sets their leakage

The GAPS target asks for enabled-state leakage at or below 1/3 of sg13g2_einvn_2's at no more
than 1.10x its delay. The figures below show why the kit's thin-oxide devices cannot reach
that target, and which choices the cell makes instead. They are measured with ngspice 45
on `cornerMOSlv.lib`.

## Device facts (mos_tt, 25 C, 1.2 V, per um of width)

| device and bias | L = 0.13 | 0.15 | 0.18 | 0.25 | 0.40 um |
| --- | ---: | ---: | ---: | ---: | ---: |
| sg13_lv_nmos off (Vgs 0, Vds 1.2), pA | 26.4 | 35.9 | 57.6 | 116 | 209 |
| sg13_lv_nmos on, gate current (Vgs 1.2, Vds 0), pA | 29.7 | 45.1 | 68.3 | 118 | 210 |
| sg13_lv_pmos off (Vgs 0, Vds -1.2), pA | 46.3 | 27.4 | 17.2 | 10.0 | 6.1 |
| sg13_lv_pmos on, gate current (Vgs -1.2, Vds 0), pA | 15.8 | 17.3 | 19.4 | 24.5 | 35.5 |

- At 25 C the NMOS off current grows with L, as the on-state gate current does. It is gate
  tunnelling and scales with gate area W x L, not subthreshold conduction. Drive scales with
  W / L, so the minimum L = 0.13 um gives the least leakage for a given drive. A longer L
  lowers only the PMOS subthreshold current, and it costs drive.
- The thick-oxide sg13_hv devices leak only femtoamperes. At 1.2 V, though, they drive 8x
  (NMOS, L = 0.45 um) and 13x (PMOS, L = 0.40 um) less current per um than the lv devices. A
  hv device in the signal path therefore misses the 1.10x delay target by a wide margin.
- At 125 C (mos_ss) subthreshold current and the junction leakage of internal diffusion
  dominate.

In the enabled state a same-drive output stage keeps one on stack and one off stack
biased across the full supply. With only one thin-oxide Vt, leakage at a fixed drive is set
by gate area. One third of the kit's figure would need about one third of its output device
area, which gives about three times its delay.

## Orderings tried (schematic netlists, the project's characterizer, ratio to the kit)

| variant | typ A=0 / A=1 | slow A=0 / A=1 | fast A=0 / A=1 | typ Hi-Z A=0 / A=1 (pW) |
| --- | --- | --- | --- | --- |
| C1: A devices at the rails, enable devices at Y, EN inverter 0.30/0.30 (drawn) | 0.70 / 0.76 | 1.02 / 1.32 | 0.55 / 0.80 | 112 / 94 |
| C2: the kit's order (enable at the rails) | 0.96 / 0.98 | 1.11 / 1.04 | 0.99 / 1.00 | — |
| C3: C1 on the N side, the kit's order on the P side | 0.70 / 0.98 | 1.02 / 1.04 | 0.55 / 1.00 | 82 / 94 |
| C4: C3 with the inverter PMOS at L = 0.18 um | 0.65 / 0.95 | 1.00 / 1.03 | 0.54 / 0.98 | — |

C1 gives the lowest leakage at 25 C and at -40 C. There, putting the enable devices at Y
lowers the gate-to-channel voltage of whichever enable device is on. It gives the highest
leakage at 125 C with A = 1. There the stack node p1 is pulled towards Y = 0, so its
diffusion junction to the N-well is reverse biased. The kit's order keeps that node at VDD.

The next step is the internal stack nodes, which dominate at 125 C. A layout that leaves n1
and p1 uncontacted, shared between the A and enable gates, would have about a third of
today's diffusion there. This does not bring the 25 C figures within the 1/3 target.

## The idle state is the design figure: the redesign of the family

The link idles with its pre-drivers released, so the figure that matters is the Hi-Z
leakage, now judged state by state (A at 0 or 1, the released Y held at 0 or at 1) against
the kit peer's CDL on the same bench. The first drawn cell (C1 above) was worse than the
kit in two of those four states (typ, schematic): Z(A=0,Y=0) 1.18x and Z(1,1) 1.22x; at
fast 1.68x and 3.15x. With A at the rails, the on A device's channel sits at a rail while
its gate is at the other (gate tunnelling), and in the released state the enable device
beside Y sees the whole supply alone.

A schematic study (ngspice, the same decks for every candidate and for the kit's einvn_2,
_4 and _8 CDL, TE_B driven as the inverse of EN) compared orderings, longer enable
devices, the EN inverter size, thick-oxide (sg13_hv) auxiliaries, and gating A off in
the released state (transmission gates A->gN/gP with pull-down/pull-up, so both devices
of each stack are off). Ratios to the kit peer, schematic netlists:

| candidate | Hi-Z, typ, x2 (x8) | Hi-Z, slow, worst | enabled, worst | A->Y rise / fall, x2 (x8) | sites x2 / x4 / x8 |
| --- | --- | --- | --- | --- | --- |
| C1, the first drawn cell | 0.63-1.22 (0.76-1.69) | 0.82 | 1.33 (slow) | 1.04 / 1.04 (1.14 / 1.06) | 8 / 13 / 21 |
| kit order (enable devices at the rails, A at Y) | 0.55-0.74 (0.68-0.85) | 0.92 | 1.13 (slow x2) | 1.00 / 1.00 | 8 / 13 / 21 |
| kit order, P enable L = 0.15 um | 0.45-0.64 (0.53-0.78) | 0.90 | 0.99 | 1.06 / 1.00 (1.03 / 1.00) | 8 / 13 / 21 |
| kit order, P enable L = 0.18 um | 0.31-0.61 (0.35-0.74) | 0.88 | 1.02 | 1.15 / 1.00 (1.08 / 1.00) | 8 / 13 / 21 |
| A gated by transmission gates, stacks kept, hv inverter and pulls | 0.33-0.42 (0.49-0.64) | 1.54 | 1.32 | 1.08 / 1.21 (1.19 / 1.45) | 14 / 18 / 29 |
| A gated, flat output (NMOS 1.0 um, PMOS 2.0 um L = 0.20) | 0.44-0.67 (0.51-0.96) | 2.10 | 1.01 | 1.08 / 1.08 (1.30 / 1.32) | 10 / 12 / 18 |

What the study measured (typ, per um of width): an off thin-oxide NMOS leaks 24 pA/um
drain to source at Vds = 1.2 V, and two off in series about a quarter of that; an on
NMOS with its channel at 0 tunnels 29 pA/um through its gate, an on PMOS with its channel
at VDD 15.8 pA/um; an off PMOS leaks 41-46 pA/um at L = 0.13 um and about 15 pA/um at
0.18 um, while its on current falls from 212 to 173 (0.15 um) and 142 (0.18 um) uA/um. At
125 C the P+ junctions of a pull-up with the kit's drive set the floor: the kit's own
both-off P stack with Y = 0 leaks about 446 pA, against a whole-cell target of 253 pA for
einvn_2's Z(1,0) / 3. Gating A through transmission gates costs 41 ps on gN at x2 even
with 0.74/1.12 um gates, so 1.2x to 1.45x the delay, and 6 to 8 sites more.

The family is therefore drawn in the kit's stack order with the P enable devices at
L = 0.15 um (haburst/cells/tinv.py): the only candidate that meets the enabled-state,
delay and area targets at every drive and corner, and is below the kit in every released
state. The 1/3 target on the released states is not met (reports/GAPS.md); reaching it
needs A gated off when released, at more delay and area than the targets allow, or a
thick-oxide pull-up, which the A->Y delay rules out. The EN inverter stays 0.30/0.30 um
(the study's 0.15 um would need dog-bone diffusions at the contacts for a few pW).

A second inverter was added after the study. With the EN pin on the N enable devices'
gates, those devices let go of Y as EN falls through their threshold, before EN's 50 %
point on a slow edge: the 0->Z disable delay came out negative (to -1.14 ns at slow, slew
2.5 ns), which no Liberty may hold. EN now drives only the inverter that makes ENB (for
the P enable devices), and ENB a second 0.30/0.30 um inverter that makes EN2 for the N
enable devices, so both release Y after EN has passed its 50 % point (the smallest
disable delay is now positive at every corner; schematic, slow: 0.18 ns). Its cost,
schematic, typ: about 10 pW in each enabled state and 22 pW in each released state; at
drive 2 the enabled states end up 3 to 4 % above the kit's (reports/GAPS.md). Narrower
inverters would take that back, but a 0.15 um device with contacted 0.30 um ends
(dog-bone) does not fit the 0.51 um pitch (Gat.d), and the area has no room for more
pitch at drive 4. Longer devices make it worse (schematic, drive 2, the first inverter's
PMOS and the second's NMOS, which are off when enabled): at L = 0.18 um the enabled
states move 208 / 287 -> 207 / 286 pW at typ but 433 / 1118 -> 516 / 1201 pW at slow,
and the released states rise by 16 pW at typ and 65 pW at fast; at 0.25 um all of it is
worse still (the thin-oxide NMOS off current grows with L, as tabled above).

After extraction the cells carry their diffusion areas and wiring, which the kit's CDL
does not, so the extracted figures sit above the schematic ones above, most at slow
(junctions at 125 C) and in C(A) (the extracted junctions of n1, p1 and Y hold the
channel potential of the A devices, and A's wiring adds about 1 fF). The measured figures
of every cell: reports/NAME.md; the unmet ones: reports/GAPS.md.

## The idle state of the first drawn cell (C1) beside the kit's

The kit's Liberty lists no Hi-Z leakage for sg13g2_einvn_2. The project's leakage bench,
run on the kit's CDL, reproduces the two enabled states its Liberty does list within
0.955x to 0.993x (`python3 -m haburst.libcheck --bench`), and gives its Hi-Z figures. The
ratios of the first hb_tinv_2 (extracted) to the kit cell (schematic, no diffusion areas),
from its report before the redesign, as the mean of the two Y levels:

| corner | Hi-Z A=0 | Hi-Z A=1 |
| --- | ---: | ---: |
| typ | 0.959 | 0.911 |
| slow | 0.596 | 0.660 |
| fast | 1.088 | 1.286 |

One variant was tried on a schematic only: A and EN gated by a
NAND/NOR pre-driver (input inverter, EN inverter, NAND and NOR at 0.15 to 0.44 um) in front
of an unstacked 0.74/1.12 um output, so that in the idle state both output devices are off.
Its leakage, pW (enabled A=0 / A=1; Hi-Z A=0 / A=1), against the 1/3 target:

| corner | enabled | Hi-Z | target, enabled |
| --- | --- | --- | --- |
| typ | 114.7 / 130.1 | 66.1 / 81.8 | 67.2 / 93.1 |
| slow | 497.1 / 662.8 | 476.7 / 634.4 | 118.3 / 346.7 |
| fast | 212.5 / 261.6 | 57.1 / 73.9 | 193.8 / 246.4 |

It misses the enabled-state target at every corner too, and its third stage costs delay:
A->Y rise / fall 367 / 300 ps at typ, slew 0.174 ns, load 0.0648 pF (1.28x / 1.25x the
kit's; the drawn hb_tinv_2's schematic gives 281 / 223 ps on the same bench). hb_tinv_2
keeps its stacked form.
