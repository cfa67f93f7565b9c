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
