# hb_tinv_2: what sets its leakage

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

## The idle state beside the kit's

The kit's Liberty lists no Hi-Z leakage for sg13g2_einvn_2. The project's leakage bench,
run on the kit's CDL, reproduces the two enabled states its Liberty does list within
0.955x to 0.993x (`python3 -m haburst.libcheck --bench`), and gives its Hi-Z figures. The
ratios of hb_tinv_2 (extracted) to the kit cell (schematic, no diffusion areas), from
`reports/hb_tinv_2.md`:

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
