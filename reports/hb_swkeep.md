# hb_swkeep: a switch cell

hb_swkeep: the bridge's keepers: G1, G2 held at VDD when PAUSE_B = 0, D1, D2 held at VSS when PAUSE = 1 (0.30/0.13 um each).

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the DC test (`haburst.dc.measure` on the extracted netlist `build/cells/hb_swkeep.pex.spice`). A switch cell has no kit peer.

* Switches: K1 G1 -> VDD, PMOS 0.3 um, on when PAUSE_B = 0; K2 G2 -> VDD, PMOS 0.3 um, on when PAUSE_B = 0; K3 D1 -> VSS, NMOS 0.3 um, on when PAUSE = 1; K4 D2 -> VSS, NMOS 0.3 um, on when PAUSE = 1.
* R_on: the switch's gates at the rail (Vgs = VDD), Vds = 20 mV and 150 mV (magnitudes); off current: every gate off, Vds = the voltage the switch holds in use (the bridge's Vs, or VDD); haburst.dc.
* Gate capacitance and leakage by input state: from the Liberty (docs/characterization.md: leakage with every non-input pin held at its level in use; capacitance with every non-input pin held where no switch carries DC current; a terminal's with every switch open, ramped to its working voltage).
* cell_leakage_power: the mean over the input states.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_swkeep |
| --- | --- | ---: |
| area | um^2 | 9.072 |
| K1 R_on at Vds 20 mV | ohm | 5817 |
| K1 R_on at Vds 150 mV | ohm | 6539 |
| K1 off current at Vds 1.2 V | nA | 0.01336 |
| K2 R_on at Vds 20 mV | ohm | 5817 |
| K2 R_on at Vds 150 mV | ohm | 6539 |
| K2 off current at Vds 1.2 V | nA | 0.01336 |
| K3 R_on at Vds 20 mV | ohm | 2497 |
| K3 R_on at Vds 150 mV | ohm | 2987 |
| K3 off current at Vds 1.2 V | nA | 0.005137 |
| K4 R_on at Vds 20 mV | ohm | 2497 |
| K4 R_on at Vds 150 mV | ohm | 2987 |
| K4 off current at Vds 1.2 V | nA | 0.005137 |
| C(PAUSE) mean | fF | 1.712 |
| C(PAUSE) rise | fF | 1.712 |
| C(PAUSE) fall | fF | 1.711 |
| C(PAUSE_B) mean | fF | 1.583 |
| C(PAUSE_B) rise | fF | 1.583 |
| C(PAUSE_B) fall | fF | 1.584 |
| C(G1) terminal, switches open | fF | 0.4006 |
| C(G2) terminal, switches open | fF | 0.4006 |
| C(D1) terminal, switches open | fF | 0.4849 |
| C(D2) terminal, switches open | fF | 0.4849 |
| leakage !PAUSE&!PAUSE_B | pW | 20.72 |
| leakage !PAUSE&PAUSE_B | pW | 44.39 |
| leakage PAUSE&!PAUSE_B | pW | 20.99 |
| leakage PAUSE&PAUSE_B | pW | 44.66 |
| cell_leakage_power | pW | 32.69 |

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_swkeep |
| --- | --- | ---: |
| area | um^2 | 9.072 |
| K1 R_on at Vds 20 mV | ohm | 8798 |
| K1 R_on at Vds 150 mV | ohm | 1.025e+04 |
| K1 off current at Vds 1.08 V | nA | 0.09839 |
| K2 R_on at Vds 20 mV | ohm | 8798 |
| K2 R_on at Vds 150 mV | ohm | 1.025e+04 |
| K2 off current at Vds 1.08 V | nA | 0.09839 |
| K3 R_on at Vds 20 mV | ohm | 4001 |
| K3 R_on at Vds 150 mV | ohm | 5038 |
| K3 off current at Vds 1.08 V | nA | 0.03452 |
| K4 R_on at Vds 20 mV | ohm | 4001 |
| K4 R_on at Vds 150 mV | ohm | 5038 |
| K4 off current at Vds 1.08 V | nA | 0.03452 |
| C(PAUSE) mean | fF | 1.643 |
| C(PAUSE) rise | fF | 1.644 |
| C(PAUSE) fall | fF | 1.641 |
| C(PAUSE_B) mean | fF | 1.532 |
| C(PAUSE_B) rise | fF | 1.532 |
| C(PAUSE_B) fall | fF | 1.532 |
| C(G1) terminal, switches open | fF | 0.4175 |
| C(G2) terminal, switches open | fF | 0.4175 |
| C(D1) terminal, switches open | fF | 0.5032 |
| C(D2) terminal, switches open | fF | 0.5032 |
| leakage !PAUSE&!PAUSE_B | pW | 77.09 |
| leakage !PAUSE&PAUSE_B | pW | 287.1 |
| leakage PAUSE&!PAUSE_B | pW | 4.765 |
| leakage PAUSE&PAUSE_B | pW | 214.8 |
| cell_leakage_power | pW | 145.9 |

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_swkeep |
| --- | --- | ---: |
| area | um^2 | 9.072 |
| K1 R_on at Vds 20 mV | ohm | 3824 |
| K1 R_on at Vds 150 mV | ohm | 4197 |
| K1 off current at Vds 1.32 V | nA | 0.01094 |
| K2 R_on at Vds 20 mV | ohm | 3824 |
| K2 R_on at Vds 150 mV | ohm | 4197 |
| K2 off current at Vds 1.32 V | nA | 0.01094 |
| K3 R_on at Vds 20 mV | ohm | 1892 |
| K3 R_on at Vds 150 mV | ohm | 2142 |
| K3 off current at Vds 1.32 V | nA | 0.002289 |
| K4 R_on at Vds 20 mV | ohm | 1892 |
| K4 R_on at Vds 150 mV | ohm | 2142 |
| K4 off current at Vds 1.32 V | nA | 0.002289 |
| C(PAUSE) mean | fF | 1.787 |
| C(PAUSE) rise | fF | 1.787 |
| C(PAUSE) fall | fF | 1.787 |
| C(PAUSE_B) mean | fF | 1.641 |
| C(PAUSE_B) rise | fF | 1.641 |
| C(PAUSE_B) fall | fF | 1.64 |
| C(G1) terminal, switches open | fF | 0.3876 |
| C(G2) terminal, switches open | fF | 0.3876 |
| C(D1) terminal, switches open | fF | 0.4714 |
| C(D2) terminal, switches open | fF | 0.4714 |
| leakage !PAUSE&!PAUSE_B | pW | 31.83 |
| leakage !PAUSE&PAUSE_B | pW | 34.93 |
| leakage PAUSE&!PAUSE_B | pW | 82.84 |
| leakage PAUSE&PAUSE_B | pW | 85.95 |
| cell_leakage_power | pW | 58.89 |

## typ125: typ_1p20V_125C (mos_tt, 1.2 V, 125 C)

| figure | unit | hb_swkeep |
| --- | --- | ---: |
| area | um^2 | 9.072 |
| K1 R_on at Vds 20 mV | ohm | 6378 |
| K1 R_on at Vds 150 mV | ohm | 7085 |
| K1 off current at Vds 1.2 V | nA | 0.7541 |
| K2 R_on at Vds 20 mV | ohm | 6378 |
| K2 R_on at Vds 150 mV | ohm | 7085 |
| K2 off current at Vds 1.2 V | nA | 0.7541 |
| K3 R_on at Vds 20 mV | ohm | 3041 |
| K3 R_on at Vds 150 mV | ohm | 3538 |
| K3 off current at Vds 1.2 V | nA | 0.378 |
| K4 R_on at Vds 20 mV | ohm | 3041 |
| K4 R_on at Vds 150 mV | ohm | 3538 |
| K4 off current at Vds 1.2 V | nA | 0.378 |
| C(PAUSE) mean | fF | 1.71 |
| C(PAUSE) rise | fF | 1.712 |
| C(PAUSE) fall | fF | 1.708 |
| C(PAUSE_B) mean | fF | 1.586 |
| C(PAUSE_B) rise | fF | 1.586 |
| C(PAUSE_B) fall | fF | 1.586 |
| C(G1) terminal, switches open | fF | 0.4054 |
| C(G2) terminal, switches open | fF | 0.4054 |
| C(D1) terminal, switches open | fF | 0.4912 |
| C(D2) terminal, switches open | fF | 0.4912 |
| leakage !PAUSE&!PAUSE_B | pW | 921.1 |
| leakage !PAUSE&PAUSE_B | pW | 2717 |
| leakage PAUSE&!PAUSE_B | pW | 35.13 |
| leakage PAUSE&PAUSE_B | pW | 1831 |
| cell_leakage_power | pW | 1376 |

## ff125: ff_1p32V_125C (mos_ff, 1.32 V, 125 C, leakage only)

Not a Liberty corner (tech.LEAK_CORNERS): operating points only, the Liberty's leakage deck (docs/characterization.md) at this corner on our extracted netlist (build/cells/hb_swkeep.pex.spice); a switch cell has no kit peer. No kit Liberty looks here.

| leakage state | unit | hb_swkeep |
| --- | --- | ---: |
| !PAUSE&!PAUSE_B | pW | 5499 |
| !PAUSE&PAUSE_B | pW | 19656 |
| PAUSE&!PAUSE_B | pW | 239.1 |
| PAUSE&PAUSE_B | pW | 14396 |
| cell_leakage_power | pW | 9948 |
