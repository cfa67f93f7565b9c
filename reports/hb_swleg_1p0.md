# hb_swleg_1p0: a switch cell

hb_swleg_1p0: a thermometer leg of the bridge's lower switches: OUTP -> GR through D1 and C, OUTN -> GR through D2 and C, 1.0 um NMOS each (1 x 1.0 um).

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the DC test (`haburst.dc.measure` on the extracted netlist `build/cells/hb_swleg_1p0.pex.spice`). A switch cell has no kit peer.

* Switches: SWP OUTP -> GR, NMOS 1 um, on when D1 = 1 and C = 1; SWN OUTN -> GR, NMOS 1 um, on when D2 = 1 and C = 1.
* R_on: the switch's gates at the rail (Vgs = VDD), Vds = 20 mV and 150 mV (magnitudes); off current: every gate off, Vds = the voltage the switch holds in use (the bridge's Vs, or VDD); haburst.dc.
* Gate capacitance and leakage by input state: from the Liberty (docs/characterization.md: leakage with every non-input pin held at its level in use; capacitance with every non-input pin held where no switch carries DC current; a terminal's with every switch open, ramped to its working voltage).
* cell_leakage_power: the mean over the input states.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_swleg_1p0 |
| --- | --- | ---: |
| area | um^2 | 14.52 |
| SWP R_on at Vds 20 mV | ohm | 1446 |
| SWP R_on at Vds 150 mV | ohm | 1639 |
| SWP off current at Vds 0.4 V | nA | 0.003719 |
| SWN R_on at Vds 20 mV | ohm | 1446 |
| SWN R_on at Vds 150 mV | ohm | 1639 |
| SWN off current at Vds 0.4 V | nA | 0.003719 |
| C(D1) mean | fF | 2.342 |
| C(D1) rise | fF | 2.342 |
| C(D1) fall | fF | 2.342 |
| C(D2) mean | fF | 2.354 |
| C(D2) rise | fF | 2.354 |
| C(D2) fall | fF | 2.354 |
| C(C) mean | fF | 4.513 |
| C(C) rise | fF | 4.512 |
| C(C) fall | fF | 4.513 |
| C(OUTP) terminal, switches open | fF | 11.55 |
| C(OUTN) terminal, switches open | fF | 11.51 |
| leakage !D1&!D2&!C | pW | 2.975 |
| leakage !D1&!D2&C | pW | 79.07 |
| leakage !D1&D2&!C | pW | 7.567 |
| leakage !D1&D2&C | pW | 110 |
| leakage D1&!D2&!C | pW | 7.567 |
| leakage D1&!D2&C | pW | 110 |
| leakage D1&D2&!C | pW | 12.16 |
| leakage D1&D2&C | pW | 140.9 |
| cell_leakage_power | pW | 58.79 |

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_swleg_1p0 |
| --- | --- | ---: |
| area | um^2 | 14.52 |
| SWP R_on at Vds 20 mV | ohm | 2212 |
| SWP R_on at Vds 150 mV | ohm | 2612 |
| SWP off current at Vds 0.4 V | nA | 0.03447 |
| SWN R_on at Vds 20 mV | ohm | 2212 |
| SWN R_on at Vds 150 mV | ohm | 2612 |
| SWN off current at Vds 0.4 V | nA | 0.03447 |
| C(D1) mean | fF | 2.24 |
| C(D1) rise | fF | 2.24 |
| C(D1) fall | fF | 2.24 |
| C(D2) mean | fF | 2.252 |
| C(D2) rise | fF | 2.252 |
| C(D2) fall | fF | 2.252 |
| C(C) mean | fF | 4.309 |
| C(C) rise | fF | 4.309 |
| C(C) fall | fF | 4.309 |
| C(OUTP) terminal, switches open | fF | 11.59 |
| C(OUTN) terminal, switches open | fF | 11.55 |
| leakage !D1&!D2&!C | pW | 27.57 |
| leakage !D1&!D2&C | pW | 87.76 |
| leakage !D1&D2&!C | pW | 51.96 |
| leakage !D1&D2&C | pW | 55.96 |
| leakage D1&!D2&!C | pW | 51.96 |
| leakage D1&!D2&C | pW | 55.96 |
| leakage D1&D2&!C | pW | 76.36 |
| leakage D1&D2&C | pW | 24.16 |
| cell_leakage_power | pW | 53.96 |

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_swleg_1p0 |
| --- | --- | ---: |
| area | um^2 | 14.52 |
| SWP R_on at Vds 20 mV | ohm | 1142 |
| SWP R_on at Vds 150 mV | ohm | 1245 |
| SWP off current at Vds 0.4 V | nA | 0.0007946 |
| SWN R_on at Vds 20 mV | ohm | 1142 |
| SWN R_on at Vds 150 mV | ohm | 1245 |
| SWN off current at Vds 0.4 V | nA | 0.0007946 |
| C(D1) mean | fF | 2.46 |
| C(D1) rise | fF | 2.46 |
| C(D1) fall | fF | 2.46 |
| C(D2) mean | fF | 2.472 |
| C(D2) rise | fF | 2.472 |
| C(D2) fall | fF | 2.472 |
| C(C) mean | fF | 4.749 |
| C(C) rise | fF | 4.75 |
| C(C) fall | fF | 4.749 |
| C(OUTP) terminal, switches open | fF | 11.53 |
| C(OUTN) terminal, switches open | fF | 11.49 |
| leakage !D1&!D2&!C | pW | 0.6357 |
| leakage !D1&!D2&C | pW | 360 |
| leakage !D1&D2&!C | pW | 14.51 |
| leakage !D1&D2&C | pW | 538.2 |
| leakage D1&!D2&!C | pW | 14.51 |
| leakage D1&!D2&C | pW | 538.2 |
| leakage D1&D2&!C | pW | 28.38 |
| leakage D1&D2&C | pW | 716.4 |
| cell_leakage_power | pW | 276.4 |

## typ125: typ_1p20V_125C (mos_tt, 1.2 V, 125 C)

| figure | unit | hb_swleg_1p0 |
| --- | --- | ---: |
| area | um^2 | 14.52 |
| SWP R_on at Vds 20 mV | ohm | 1749 |
| SWP R_on at Vds 150 mV | ohm | 1948 |
| SWP off current at Vds 0.4 V | nA | 0.288 |
| SWN R_on at Vds 20 mV | ohm | 1749 |
| SWN R_on at Vds 150 mV | ohm | 1948 |
| SWN off current at Vds 0.4 V | nA | 0.288 |
| C(D1) mean | fF | 2.358 |
| C(D1) rise | fF | 2.359 |
| C(D1) fall | fF | 2.358 |
| C(D2) mean | fF | 2.37 |
| C(D2) rise | fF | 2.37 |
| C(D2) fall | fF | 2.37 |
| C(C) mean | fF | 4.546 |
| C(C) rise | fF | 4.546 |
| C(C) fall | fF | 4.546 |
| C(OUTP) terminal, switches open | fF | 11.57 |
| C(OUTN) terminal, switches open | fF | 11.53 |
| leakage !D1&!D2&!C | pW | 230.4 |
| leakage !D1&!D2&C | pW | 750.4 |
| leakage !D1&D2&!C | pW | 435.7 |
| leakage !D1&D2&C | pW | 490.6 |
| leakage D1&!D2&!C | pW | 435.7 |
| leakage D1&!D2&C | pW | 490.6 |
| leakage D1&D2&!C | pW | 641 |
| leakage D1&D2&C | pW | 230.8 |
| cell_leakage_power | pW | 463.1 |

## ff125: ff_1p32V_125C (mos_ff, 1.32 V, 125 C, leakage only)

Not a Liberty corner (tech.LEAK_CORNERS): operating points only, the Liberty's leakage deck (docs/characterization.md) at this corner on our extracted netlist (build/cells/hb_swleg_1p0.pex.spice); a switch cell has no kit peer. No kit Liberty looks here.

| leakage state | unit | hb_swleg_1p0 |
| --- | --- | ---: |
| !D1&!D2&!C | pW | 982 |
| !D1&!D2&C | pW | 3646 |
| !D1&D2&!C | pW | 1870 |
| !D1&D2&C | pW | 2777 |
| D1&!D2&!C | pW | 1870 |
| D1&!D2&C | pW | 2777 |
| D1&D2&!C | pW | 2757 |
| D1&D2&C | pW | 1909 |
| cell_leakage_power | pW | 2323 |
