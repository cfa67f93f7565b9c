# hb_swleg_1p4: a switch cell

hb_swleg_1p4: a thermometer leg of the bridge's lower switches: OUTP -> GR through D1 and C, OUTN -> GR through D2 and C, 1.4 um NMOS each (1 x 1.4 um).

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the DC test (`haburst.dc.measure` on the extracted netlist `build/cells/hb_swleg_1p4.pex.spice`). A switch cell has no kit peer.

* Switches: SWP OUTP -> GR, NMOS 1.4 um, on when D1 = 1 and C = 1; SWN OUTN -> GR, NMOS 1.4 um, on when D2 = 1 and C = 1.
* R_on: the switch's gates at the rail (Vgs = VDD), Vds = 20 mV and 150 mV (magnitudes); off current: every gate off, Vds = the voltage the switch holds in use (the bridge's Vs, or VDD); haburst.dc.
* Gate capacitance and leakage by input state: from the Liberty (docs/characterization.md: leakage with every non-input pin held at its level in use; capacitance with every non-input pin held where no switch carries DC current; a terminal's with every switch open, ramped to its working voltage).
* cell_leakage_power: the mean over the input states.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_swleg_1p4 |
| --- | --- | ---: |
| area | um^2 | 14.52 |
| SWP R_on at Vds 20 mV | ohm | 1004 |
| SWP R_on at Vds 150 mV | ohm | 1135 |
| SWP off current at Vds 0.4 V | nA | 0.005627 |
| SWN R_on at Vds 20 mV | ohm | 1004 |
| SWN R_on at Vds 150 mV | ohm | 1135 |
| SWN off current at Vds 0.4 V | nA | 0.005625 |
| C(D1) mean | fF | 3.014 |
| C(D1) rise | fF | 3.014 |
| C(D1) fall | fF | 3.014 |
| C(D2) mean | fF | 3.026 |
| C(D2) rise | fF | 3.026 |
| C(D2) fall | fF | 3.026 |
| C(C) mean | fF | 5.856 |
| C(C) rise | fF | 5.857 |
| C(C) fall | fF | 5.856 |
| C(OUTP) terminal, switches open | fF | 11.95 |
| C(OUTN) terminal, switches open | fF | 11.91 |
| leakage !D1&!D2&!C | pW | 4.501 |
| leakage !D1&!D2&C | pW | 117.7 |
| leakage !D1&D2&!C | pW | 11.53 |
| leakage !D1&D2&C | pW | 163.4 |
| leakage D1&!D2&!C | pW | 11.53 |
| leakage D1&!D2&C | pW | 163.3 |
| leakage D1&D2&!C | pW | 18.56 |
| leakage D1&D2&C | pW | 209 |
| cell_leakage_power | pW | 87.44 |

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_swleg_1p4 |
| --- | --- | ---: |
| area | um^2 | 14.52 |
| SWP R_on at Vds 20 mV | ohm | 1524 |
| SWP R_on at Vds 150 mV | ohm | 1794 |
| SWP off current at Vds 0.4 V | nA | 0.05306 |
| SWN R_on at Vds 20 mV | ohm | 1524 |
| SWN R_on at Vds 150 mV | ohm | 1794 |
| SWN off current at Vds 0.4 V | nA | 0.05305 |
| C(D1) mean | fF | 2.873 |
| C(D1) rise | fF | 2.873 |
| C(D1) fall | fF | 2.873 |
| C(D2) mean | fF | 2.885 |
| C(D2) rise | fF | 2.885 |
| C(D2) fall | fF | 2.885 |
| C(C) mean | fF | 5.574 |
| C(C) rise | fF | 5.574 |
| C(C) fall | fF | 5.574 |
| C(OUTP) terminal, switches open | fF | 12 |
| C(OUTN) terminal, switches open | fF | 11.96 |
| leakage !D1&!D2&!C | pW | 42.44 |
| leakage !D1&!D2&C | pW | 135.6 |
| leakage !D1&D2&!C | pW | 80.54 |
| leakage !D1&D2&C | pW | 85.72 |
| leakage D1&!D2&!C | pW | 80.54 |
| leakage D1&!D2&C | pW | 85.72 |
| leakage D1&D2&!C | pW | 118.6 |
| leakage D1&D2&C | pW | 35.85 |
| cell_leakage_power | pW | 83.13 |

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_swleg_1p4 |
| --- | --- | ---: |
| area | um^2 | 14.52 |
| SWP R_on at Vds 20 mV | ohm | 798.4 |
| SWP R_on at Vds 150 mV | ohm | 868.4 |
| SWP off current at Vds 0.4 V | nA | 0.001165 |
| SWN R_on at Vds 20 mV | ohm | 798.4 |
| SWN R_on at Vds 150 mV | ohm | 868.4 |
| SWN off current at Vds 0.4 V | nA | 0.001163 |
| C(D1) mean | fF | 3.178 |
| C(D1) rise | fF | 3.178 |
| C(D1) fall | fF | 3.178 |
| C(D2) mean | fF | 3.19 |
| C(D2) rise | fF | 3.19 |
| C(D2) fall | fF | 3.19 |
| C(C) mean | fF | 6.185 |
| C(C) rise | fF | 6.186 |
| C(C) fall | fF | 6.184 |
| C(OUTP) terminal, switches open | fF | 11.91 |
| C(OUTN) terminal, switches open | fF | 11.88 |
| leakage !D1&!D2&!C | pW | 0.9312 |
| leakage !D1&!D2&C | pW | 537.3 |
| leakage !D1&D2&!C | pW | 22.08 |
| leakage !D1&D2&C | pW | 803.3 |
| leakage D1&!D2&!C | pW | 22.08 |
| leakage D1&!D2&C | pW | 803.3 |
| leakage D1&D2&!C | pW | 43.23 |
| leakage D1&D2&C | pW | 1069 |
| cell_leakage_power | pW | 412.7 |

## typ125: typ_1p20V_125C (mos_tt, 1.2 V, 125 C)

| figure | unit | hb_swleg_1p4 |
| --- | --- | ---: |
| area | um^2 | 14.52 |
| SWP R_on at Vds 20 mV | ohm | 1215 |
| SWP R_on at Vds 150 mV | ohm | 1350 |
| SWP off current at Vds 0.4 V | nA | 0.4293 |
| SWN R_on at Vds 20 mV | ohm | 1215 |
| SWN R_on at Vds 150 mV | ohm | 1350 |
| SWN off current at Vds 0.4 V | nA | 0.4293 |
| C(D1) mean | fF | 3.037 |
| C(D1) rise | fF | 3.037 |
| C(D1) fall | fF | 3.037 |
| C(D2) mean | fF | 3.049 |
| C(D2) rise | fF | 3.049 |
| C(D2) fall | fF | 3.049 |
| C(C) mean | fF | 5.903 |
| C(C) rise | fF | 5.903 |
| C(C) fall | fF | 5.902 |
| C(OUTP) terminal, switches open | fF | 11.97 |
| C(OUTN) terminal, switches open | fF | 11.94 |
| leakage !D1&!D2&!C | pW | 343.4 |
| leakage !D1&!D2&C | pW | 1126 |
| leakage !D1&D2&!C | pW | 653.9 |
| leakage !D1&D2&C | pW | 734.2 |
| leakage D1&!D2&!C | pW | 653.9 |
| leakage D1&!D2&C | pW | 734.2 |
| leakage D1&D2&!C | pW | 964.4 |
| leakage D1&D2&C | pW | 342 |
| cell_leakage_power | pW | 694.1 |

## ff125: ff_1p32V_125C (mos_ff, 1.32 V, 125 C, leakage only)

Not a Liberty corner (tech.LEAK_CORNERS): operating points only, the Liberty's leakage deck (docs/characterization.md) at this corner on our extracted netlist (build/cells/hb_swleg_1p4.pex.spice); a switch cell has no kit peer. No kit Liberty looks here.

| leakage state | unit | hb_swleg_1p4 |
| --- | --- | ---: |
| !D1&!D2&!C | pW | 1426 |
| !D1&!D2&C | pW | 5363 |
| !D1&D2&!C | pW | 2735 |
| !D1&D2&C | pW | 4100 |
| D1&!D2&!C | pW | 2735 |
| D1&!D2&C | pW | 4100 |
| D1&D2&!C | pW | 4044 |
| D1&D2&C | pW | 2836 |
| cell_leakage_power | pW | 3417 |
