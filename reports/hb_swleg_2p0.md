# hb_swleg_2p0: a switch cell

hb_swleg_2p0: a thermometer leg of the bridge's lower switches: OUTP -> GR through D1 and C, OUTN -> GR through D2 and C, 2.0 um NMOS each (1 x 2.0 um).

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the DC test (`haburst.dc.measure` on the extracted netlist `build/cells/hb_swleg_2p0.pex.spice`). A switch cell has no kit peer.

* Switches: SWP OUTP -> GR, NMOS 2 um, on when D1 = 1 and C = 1; SWN OUTN -> GR, NMOS 2 um, on when D2 = 1 and C = 1.
* R_on: the switch's gates at the rail (Vgs = VDD), Vds = 20 mV and 150 mV (magnitudes); off current: every gate off, Vds = the voltage the switch holds in use (the bridge's Vs, or VDD); haburst.dc.
* Gate capacitance and leakage by input state: from the Liberty (docs/characterization.md: leakage with every non-input pin held at its level in use; capacitance with every non-input pin held where no switch carries DC current; a terminal's with every switch open, ramped to its working voltage).
* cell_leakage_power: the mean over the input states.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_swleg_2p0 |
| --- | --- | ---: |
| area | um^2 | 14.52 |
| SWP R_on at Vds 20 mV | ohm | 688.1 |
| SWP R_on at Vds 150 mV | ohm | 774.7 |
| SWP off current at Vds 0.4 V | nA | 0.008868 |
| SWN R_on at Vds 20 mV | ohm | 688.1 |
| SWN R_on at Vds 150 mV | ohm | 774.8 |
| SWN off current at Vds 0.4 V | nA | 0.008868 |
| C(D1) mean | fF | 4.025 |
| C(D1) rise | fF | 4.025 |
| C(D1) fall | fF | 4.025 |
| C(D2) mean | fF | 4.037 |
| C(D2) rise | fF | 4.037 |
| C(D2) fall | fF | 4.037 |
| C(C) mean | fF | 7.879 |
| C(C) rise | fF | 7.88 |
| C(C) fall | fF | 7.879 |
| C(OUTP) terminal, switches open | fF | 12.53 |
| C(OUTN) terminal, switches open | fF | 12.5 |
| leakage !D1&!D2&!C | pW | 7.094 |
| leakage !D1&!D2&C | pW | 176.9 |
| leakage !D1&D2&!C | pW | 18.1 |
| leakage !D1&D2&C | pW | 244.5 |
| leakage D1&!D2&!C | pW | 18.1 |
| leakage D1&!D2&C | pW | 244.5 |
| leakage D1&D2&!C | pW | 29.11 |
| leakage D1&D2&C | pW | 312.1 |
| cell_leakage_power | pW | 131.3 |

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_swleg_2p0 |
| --- | --- | ---: |
| area | um^2 | 14.52 |
| SWP R_on at Vds 20 mV | ohm | 1036 |
| SWP R_on at Vds 150 mV | ohm | 1215 |
| SWP off current at Vds 0.4 V | nA | 0.08451 |
| SWN R_on at Vds 20 mV | ohm | 1036 |
| SWN R_on at Vds 150 mV | ohm | 1215 |
| SWN off current at Vds 0.4 V | nA | 0.0845 |
| C(D1) mean | fF | 3.825 |
| C(D1) rise | fF | 3.825 |
| C(D1) fall | fF | 3.825 |
| C(D2) mean | fF | 3.837 |
| C(D2) rise | fF | 3.837 |
| C(D2) fall | fF | 3.837 |
| C(C) mean | fF | 7.48 |
| C(C) rise | fF | 7.48 |
| C(C) fall | fF | 7.48 |
| C(OUTP) terminal, switches open | fF | 12.61 |
| C(OUTN) terminal, switches open | fF | 12.58 |
| leakage !D1&!D2&!C | pW | 67.6 |
| leakage !D1&!D2&C | pW | 215.4 |
| leakage !D1&D2&!C | pW | 128.8 |
| leakage !D1&D2&C | pW | 134.5 |
| leakage D1&!D2&!C | pW | 128.8 |
| leakage D1&!D2&C | pW | 134.5 |
| leakage D1&D2&!C | pW | 190 |
| leakage D1&D2&C | pW | 53.62 |
| cell_leakage_power | pW | 131.7 |

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_swleg_2p0 |
| --- | --- | ---: |
| area | um^2 | 14.52 |
| SWP R_on at Vds 20 mV | ohm | 551.8 |
| SWP R_on at Vds 150 mV | ohm | 598.3 |
| SWP off current at Vds 0.4 V | nA | 0.001791 |
| SWN R_on at Vds 20 mV | ohm | 551.8 |
| SWN R_on at Vds 150 mV | ohm | 598.3 |
| SWN off current at Vds 0.4 V | nA | 0.001783 |
| C(D1) mean | fF | 4.258 |
| C(D1) rise | fF | 4.258 |
| C(D1) fall | fF | 4.257 |
| C(D2) mean | fF | 4.27 |
| C(D2) rise | fF | 4.27 |
| C(D2) fall | fF | 4.269 |
| C(C) mean | fF | 8.345 |
| C(C) rise | fF | 8.346 |
| C(C) fall | fF | 8.344 |
| C(OUTP) terminal, switches open | fF | 12.49 |
| C(OUTN) terminal, switches open | fF | 12.46 |
| leakage !D1&!D2&!C | pW | 1.43 |
| leakage !D1&!D2&C | pW | 805.3 |
| leakage !D1&D2&!C | pW | 33.69 |
| leakage !D1&D2&C | pW | 1204 |
| leakage D1&!D2&!C | pW | 33.69 |
| leakage D1&!D2&C | pW | 1204 |
| leakage D1&D2&!C | pW | 65.95 |
| leakage D1&D2&C | pW | 1602 |
| cell_leakage_power | pW | 618.7 |

## typ125: typ_1p20V_125C (mos_tt, 1.2 V, 125 C)

| figure | unit | hb_swleg_2p0 |
| --- | --- | ---: |
| area | um^2 | 14.52 |
| SWP R_on at Vds 20 mV | ohm | 832.6 |
| SWP R_on at Vds 150 mV | ohm | 923.1 |
| SWP off current at Vds 0.4 V | nA | 0.6654 |
| SWN R_on at Vds 20 mV | ohm | 832.6 |
| SWN R_on at Vds 150 mV | ohm | 923.2 |
| SWN off current at Vds 0.4 V | nA | 0.6654 |
| C(D1) mean | fF | 4.058 |
| C(D1) rise | fF | 4.058 |
| C(D1) fall | fF | 4.057 |
| C(D2) mean | fF | 4.07 |
| C(D2) rise | fF | 4.07 |
| C(D2) fall | fF | 4.069 |
| C(C) mean | fF | 7.945 |
| C(C) rise | fF | 7.945 |
| C(C) fall | fF | 7.945 |
| C(OUTP) terminal, switches open | fF | 12.57 |
| C(OUTN) terminal, switches open | fF | 12.54 |
| leakage !D1&!D2&!C | pW | 532.3 |
| leakage !D1&!D2&C | pW | 1745 |
| leakage !D1&D2&!C | pW | 1018 |
| leakage !D1&D2&C | pW | 1128 |
| leakage D1&!D2&!C | pW | 1018 |
| leakage D1&!D2&C | pW | 1128 |
| leakage D1&D2&!C | pW | 1503 |
| leakage D1&D2&C | pW | 510.7 |
| cell_leakage_power | pW | 1073 |

## ff125: ff_1p32V_125C (mos_ff, 1.32 V, 125 C, leakage only)

Not a Liberty corner (tech.LEAK_CORNERS): operating points only, the Liberty's leakage deck (docs/characterization.md) at this corner on our extracted netlist (build/cells/hb_swleg_2p0.pex.spice); a switch cell has no kit peer. No kit Liberty looks here.

| leakage state | unit | hb_swleg_2p0 |
| --- | --- | ---: |
| !D1&!D2&!C | pW | 2166 |
| !D1&!D2&C | pW | 8143 |
| !D1&D2&!C | pW | 4170 |
| !D1&D2&C | pW | 6192 |
| D1&!D2&!C | pW | 4170 |
| D1&!D2&C | pW | 6192 |
| D1&D2&!C | pW | 6173 |
| D1&D2&C | pW | 4241 |
| cell_leakage_power | pW | 5181 |
