# hb_swup: a switch cell

hb_swup: the bridge's upper switch pair: SW1 Vs -> OUTP (G1), SW2 Vs -> OUTN (G2), 72 um NMOS each.

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the DC test (`haburst.dc.measure` on the extracted netlist `build/cells/hb_swup.pex.spice`). A switch cell has no kit peer.

* Switches: SW1 VS -> OUTP, NMOS 72 um, on when G1 = 1; SW2 VS -> OUTN, NMOS 72 um, on when G2 = 1.
* R_on: the switch's gates at the rail (Vgs = VDD), Vds = 20 mV and 150 mV (magnitudes); off current: every gate off, Vds = the voltage the switch holds in use (the bridge's Vs, or VDD); haburst.dc.
* Gate capacitance and leakage by input state: from the Liberty (docs/characterization.md: leakage with every non-input pin held at its level in use; capacitance with every non-input pin held where no switch carries DC current; a terminal's with every switch open, ramped to its working voltage).
* cell_leakage_power: the mean over the input states.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_swup |
| --- | --- | ---: |
| area | um^2 | 130.6 |
| SW1 R_on at Vds 20 mV | ohm | 11.09 |
| SW1 R_on at Vds 150 mV | ohm | 12.56 |
| SW1 off current at Vds 0.4 V | nA | 0.9723 |
| SW2 R_on at Vds 20 mV | ohm | 11.06 |
| SW2 R_on at Vds 150 mV | ohm | 12.52 |
| SW2 off current at Vds 0.4 V | nA | 0.9723 |
| C(G1) mean | fF | 134.4 |
| C(G1) rise | fF | 134.4 |
| C(G1) fall | fF | 134.3 |
| C(G2) mean | fF | 134.4 |
| C(G2) rise | fF | 134.4 |
| C(G2) fall | fF | 134.3 |
| C(OUTP) terminal, switches open | fF | 197.1 |
| C(OUTN) terminal, switches open | fF | 197.1 |
| leakage !G1&!G2 | pW | 779.6 |
| leakage !G1&G2 | pW | 541.3 |
| leakage G1&!G2 | pW | 541.2 |
| leakage G1&G2 | pW | 302.9 |
| cell_leakage_power | pW | 541.2 |

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_swup |
| --- | --- | ---: |
| area | um^2 | 130.6 |
| SW1 R_on at Vds 20 mV | ohm | 15.87 |
| SW1 R_on at Vds 150 mV | ohm | 19.03 |
| SW1 off current at Vds 0.4 V | nA | 8.811 |
| SW2 R_on at Vds 20 mV | ohm | 15.84 |
| SW2 R_on at Vds 150 mV | ohm | 18.99 |
| SW2 off current at Vds 0.4 V | nA | 8.811 |
| C(G1) mean | fF | 126.9 |
| C(G1) rise | fF | 126.9 |
| C(G1) fall | fF | 126.8 |
| C(G2) mean | fF | 126.9 |
| C(G2) rise | fF | 126.9 |
| C(G2) fall | fF | 126.8 |
| C(OUTP) terminal, switches open | fF | 197.9 |
| C(OUTN) terminal, switches open | fF | 197.9 |
| leakage !G1&!G2 | pW | 7060 |
| leakage !G1&G2 | pW | 3556 |
| leakage G1&!G2 | pW | 3556 |
| leakage G1&G2 | pW | 52.15 |
| cell_leakage_power | pW | 3556 |

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_swup |
| --- | --- | ---: |
| area | um^2 | 130.6 |
| SW1 R_on at Vds 20 mV | ohm | 9.224 |
| SW1 R_on at Vds 150 mV | ohm | 9.972 |
| SW1 off current at Vds 0.4 V | nA | 0.1886 |
| SW2 R_on at Vds 20 mV | ohm | 9.188 |
| SW2 R_on at Vds 150 mV | ohm | 9.938 |
| SW2 off current at Vds 0.4 V | nA | 0.1886 |
| C(G1) mean | fF | 142.7 |
| C(G1) rise | fF | 142.7 |
| C(G1) fall | fF | 142.6 |
| C(G2) mean | fF | 142.7 |
| C(G2) rise | fF | 142.7 |
| C(G2) fall | fF | 142.6 |
| C(OUTP) terminal, switches open | fF | 196.9 |
| C(OUTN) terminal, switches open | fF | 196.9 |
| leakage !G1&!G2 | pW | 154.7 |
| leakage !G1&G2 | pW | 1209 |
| leakage G1&!G2 | pW | 1209 |
| leakage G1&G2 | pW | 2263 |
| cell_leakage_power | pW | 1209 |
