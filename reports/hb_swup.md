# hb_swup: a switch cell

hb_swup: the bridge's upper switch pair: SW1 Vs -> OUTP (G1), SW2 Vs -> OUTN (G2), 99 um NMOS each.

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the DC test (`haburst.dc.measure` on the extracted netlist `build/cells/hb_swup.pex.spice`). A switch cell has no kit peer.

* Switches: SW1 VS -> OUTP, NMOS 99 um, on when G1 = 1; SW2 VS -> OUTN, NMOS 99 um, on when G2 = 1.
* R_on: the switch's gates at the rail (Vgs = VDD), Vds = 20 mV and 150 mV (magnitudes); off current: every gate off, Vds = the voltage the switch holds in use (the bridge's Vs, or VDD); haburst.dc.
* Gate capacitance and leakage by input state: from the Liberty (docs/characterization.md: leakage with every non-input pin held at its level in use; capacitance with every non-input pin held where no switch carries DC current; a terminal's with every switch open, ramped to its working voltage).
* cell_leakage_power: the mean over the input states.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_swup |
| --- | --- | ---: |
| area | um^2 | 176 |
| SW1 R_on at Vds 20 mV | ohm | 8.153 |
| SW1 R_on at Vds 150 mV | ohm | 9.183 |
| SW1 off current at Vds 0.4 V | nA | 1.337 |
| SW2 R_on at Vds 20 mV | ohm | 8.158 |
| SW2 R_on at Vds 150 mV | ohm | 9.188 |
| SW2 off current at Vds 0.4 V | nA | 1.337 |
| C(G1) mean | fF | 186.1 |
| C(G1) rise | fF | 186.1 |
| C(G1) fall | fF | 186 |
| C(G2) mean | fF | 186.1 |
| C(G2) rise | fF | 186.1 |
| C(G2) fall | fF | 186.1 |
| C(OUTP) terminal, switches open | fF | 268.6 |
| C(OUTN) terminal, switches open | fF | 268.5 |
| leakage !G1&!G2 | pW | 1072 |
| leakage !G1&G2 | pW | 744.3 |
| leakage G1&!G2 | pW | 744.2 |
| leakage G1&G2 | pW | 416.6 |
| cell_leakage_power | pW | 744.3 |

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_swup |
| --- | --- | ---: |
| area | um^2 | 176 |
| SW1 R_on at Vds 20 mV | ohm | 11.63 |
| SW1 R_on at Vds 150 mV | ohm | 13.87 |
| SW1 off current at Vds 0.4 V | nA | 12.11 |
| SW2 R_on at Vds 20 mV | ohm | 11.63 |
| SW2 R_on at Vds 150 mV | ohm | 13.88 |
| SW2 off current at Vds 0.4 V | nA | 12.11 |
| C(G1) mean | fF | 175.8 |
| C(G1) rise | fF | 175.8 |
| C(G1) fall | fF | 175.8 |
| C(G2) mean | fF | 175.8 |
| C(G2) rise | fF | 175.8 |
| C(G2) fall | fF | 175.8 |
| C(OUTP) terminal, switches open | fF | 269.7 |
| C(OUTN) terminal, switches open | fF | 269.5 |
| leakage !G1&!G2 | pW | 9707 |
| leakage !G1&G2 | pW | 4890 |
| leakage G1&!G2 | pW | 4890 |
| leakage G1&G2 | pW | 71.75 |
| cell_leakage_power | pW | 4890 |

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_swup |
| --- | --- | ---: |
| area | um^2 | 176 |
| SW1 R_on at Vds 20 mV | ohm | 6.796 |
| SW1 R_on at Vds 150 mV | ohm | 7.319 |
| SW1 off current at Vds 0.4 V | nA | 0.2594 |
| SW2 R_on at Vds 20 mV | ohm | 6.801 |
| SW2 R_on at Vds 150 mV | ohm | 7.323 |
| SW2 off current at Vds 0.4 V | nA | 0.2594 |
| C(G1) mean | fF | 197.5 |
| C(G1) rise | fF | 197.5 |
| C(G1) fall | fF | 197.5 |
| C(G2) mean | fF | 197.5 |
| C(G2) rise | fF | 197.5 |
| C(G2) fall | fF | 197.5 |
| C(OUTP) terminal, switches open | fF | 268.3 |
| C(OUTN) terminal, switches open | fF | 268.2 |
| leakage !G1&!G2 | pW | 212.7 |
| leakage !G1&G2 | pW | 1662 |
| leakage G1&!G2 | pW | 1662 |
| leakage G1&G2 | pW | 3112 |
| cell_leakage_power | pW | 1662 |

## typ125: typ_1p20V_125C (mos_tt, 1.2 V, 125 C)

| figure | unit | hb_swup |
| --- | --- | ---: |
| area | um^2 | 176 |
| SW1 R_on at Vds 20 mV | ohm | 9.606 |
| SW1 R_on at Vds 150 mV | ohm | 10.7 |
| SW1 off current at Vds 0.4 V | nA | 95.07 |
| SW2 R_on at Vds 20 mV | ohm | 9.611 |
| SW2 R_on at Vds 150 mV | ohm | 10.7 |
| SW2 off current at Vds 0.4 V | nA | 95.07 |
| C(G1) mean | fF | 185.7 |
| C(G1) rise | fF | 185.8 |
| C(G1) fall | fF | 185.7 |
| C(G2) mean | fF | 185.7 |
| C(G2) rise | fF | 185.8 |
| C(G2) fall | fF | 185.7 |
| C(OUTP) terminal, switches open | fF | 269.3 |
| C(OUTN) terminal, switches open | fF | 269.2 |
| leakage !G1&!G2 | pW | 7.608e+04 |
| leakage !G1&G2 | pW | 3.838e+04 |
| leakage G1&!G2 | pW | 3.838e+04 |
| leakage G1&G2 | pW | 676.6 |
| cell_leakage_power | pW | 3.838e+04 |

## ff125: ff_1p32V_125C (mos_ff, 1.32 V, 125 C, leakage only)

Not a Liberty corner (tech.LEAK_CORNERS): operating points only, the Liberty's leakage deck (docs/characterization.md) at this corner on our extracted netlist (build/cells/hb_swup.pex.spice); a switch cell has no kit peer. No kit Liberty looks here.

| leakage state | unit | hb_swup |
| --- | --- | ---: |
| !G1&!G2 | pW | 305949 |
| !G1&G2 | pW | 156750 |
| G1&!G2 | pW | 156750 |
| G1&G2 | pW | 7551 |
| cell_leakage_power | pW | 156750 |
