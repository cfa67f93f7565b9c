# hb_swbase: a switch cell

hb_swbase: the bridge's lower base: OUTP -> GR (D1) and OUTN -> GR (D2), 7.2 um NMOS each.

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the DC test (`haburst.dc.measure` on the extracted netlist `build/cells/hb_swbase.pex.spice`). A switch cell has no kit peer.

* Switches: SW3 OUTP -> GR, NMOS 7.2 um, on when D1 = 1; SW4 OUTN -> GR, NMOS 7.2 um, on when D2 = 1.
* R_on: the switch's gates at the rail (Vgs = VDD), Vds = 20 mV and 150 mV (magnitudes); off current: every gate off, Vds = the voltage the switch holds in use (the bridge's Vs, or VDD); haburst.dc.
* Gate capacitance and leakage by input state: from the Liberty (docs/characterization.md: leakage with every non-input pin held at its level in use; capacitance with every non-input pin held where no switch carries DC current; a terminal's with every switch open, ramped to its working voltage).
* cell_leakage_power: the mean over the input states.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_swbase |
| --- | --- | ---: |
| area | um^2 | 38.1 |
| SW3 R_on at Vds 20 mV | ohm | 106.6 |
| SW3 R_on at Vds 150 mV | ohm | 124.2 |
| SW3 off current at Vds 0.4 V | nA | 0.07537 |
| SW4 R_on at Vds 20 mV | ohm | 106.6 |
| SW4 R_on at Vds 150 mV | ohm | 124.2 |
| SW4 off current at Vds 0.4 V | nA | 0.07537 |
| C(D1) mean | fF | 15.19 |
| C(D1) rise | fF | 15.2 |
| C(D1) fall | fF | 15.19 |
| C(D2) mean | fF | 15.19 |
| C(D2) rise | fF | 15.19 |
| C(D2) fall | fF | 15.19 |
| C(OUTP) terminal, switches open | fF | 44.17 |
| C(OUTN) terminal, switches open | fF | 44.15 |
| leakage !D1&!D2 | pW | 60.3 |
| leakage !D1&D2 | pW | 278.2 |
| leakage D1&!D2 | pW | 278.2 |
| leakage D1&D2 | pW | 496.1 |
| cell_leakage_power | pW | 278.2 |

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_swbase |
| --- | --- | ---: |
| area | um^2 | 38.1 |
| SW3 R_on at Vds 20 mV | ohm | 160.8 |
| SW3 R_on at Vds 150 mV | ohm | 198 |
| SW3 off current at Vds 0.4 V | nA | 0.6587 |
| SW4 R_on at Vds 20 mV | ohm | 160.8 |
| SW4 R_on at Vds 150 mV | ohm | 198 |
| SW4 off current at Vds 0.4 V | nA | 0.6586 |
| C(D1) mean | fF | 14.43 |
| C(D1) rise | fF | 14.43 |
| C(D1) fall | fF | 14.43 |
| C(D2) mean | fF | 14.43 |
| C(D2) rise | fF | 14.43 |
| C(D2) fall | fF | 14.43 |
| C(OUTP) terminal, switches open | fF | 44.25 |
| C(OUTN) terminal, switches open | fF | 44.25 |
| leakage !D1&!D2 | pW | 526.9 |
| leakage !D1&D2 | pW | 306 |
| leakage D1&!D2 | pW | 306 |
| leakage D1&D2 | pW | 85.03 |
| cell_leakage_power | pW | 306 |

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_swbase |
| --- | --- | ---: |
| area | um^2 | 38.1 |
| SW3 R_on at Vds 20 mV | ohm | 84.98 |
| SW3 R_on at Vds 150 mV | ohm | 93.99 |
| SW3 off current at Vds 0.4 V | nA | 0.016 |
| SW4 R_on at Vds 20 mV | ohm | 84.99 |
| SW4 R_on at Vds 150 mV | ohm | 94 |
| SW4 off current at Vds 0.4 V | nA | 0.01598 |
| C(D1) mean | fF | 16.04 |
| C(D1) rise | fF | 16.03 |
| C(D1) fall | fF | 16.04 |
| C(D2) mean | fF | 16.04 |
| C(D2) rise | fF | 16.03 |
| C(D2) fall | fF | 16.04 |
| C(OUTP) terminal, switches open | fF | 44.14 |
| C(OUTN) terminal, switches open | fF | 44.13 |
| leakage !D1&!D2 | pW | 12.79 |
| leakage !D1&D2 | pW | 1264 |
| leakage D1&!D2 | pW | 1264 |
| leakage D1&D2 | pW | 2514 |
| cell_leakage_power | pW | 1264 |

## typ125: typ_1p20V_125C (mos_tt, 1.2 V, 125 C)

| figure | unit | hb_swbase |
| --- | --- | ---: |
| area | um^2 | 38.1 |
| SW3 R_on at Vds 20 mV | ohm | 127.8 |
| SW3 R_on at Vds 150 mV | ohm | 145.9 |
| SW3 off current at Vds 0.4 V | nA | 5.598 |
| SW4 R_on at Vds 20 mV | ohm | 127.8 |
| SW4 R_on at Vds 150 mV | ohm | 145.9 |
| SW4 off current at Vds 0.4 V | nA | 5.598 |
| C(D1) mean | fF | 15.17 |
| C(D1) rise | fF | 15.17 |
| C(D1) fall | fF | 15.17 |
| C(D2) mean | fF | 15.18 |
| C(D2) rise | fF | 15.19 |
| C(D2) fall | fF | 15.18 |
| C(OUTP) terminal, switches open | fF | 44.22 |
| C(OUTN) terminal, switches open | fF | 44.2 |
| leakage !D1&!D2 | pW | 4478 |
| leakage !D1&D2 | pW | 2646 |
| leakage D1&!D2 | pW | 2645 |
| leakage D1&D2 | pW | 812.7 |
| cell_leakage_power | pW | 2646 |

## ff125: ff_1p32V_125C (mos_ff, 1.32 V, 125 C, leakage only)

Not a Liberty corner (tech.LEAK_CORNERS): operating points only, the Liberty's leakage deck (docs/characterization.md) at this corner on our extracted netlist (build/cells/hb_swbase.pex.spice); a switch cell has no kit peer. No kit Liberty looks here.

| leakage state | unit | hb_swbase |
| --- | --- | ---: |
| !D1&!D2 | pW | 19170 |
| !D1&D2 | pW | 12942 |
| D1&!D2 | pW | 12942 |
| D1&D2 | pW | 6714 |
| cell_leakage_power | pW | 12942 |
