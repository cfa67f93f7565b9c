# hb_tinv_4 beside the kit's sg13g2_einvn_4

hb_tinv_4: tri-state inverting pre-driver, drive 4: Y = !A when EN = 1, Hi-Z when EN = 0.

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the kit Liberty (`sg13g2_stdcell_*.lib`, cell `sg13g2_einvn_4`).

* Delays at the mid table point: input slew 0.174 ns (20-80 %), external load 0.2592 pF (index_2[3], the kit peer's external mid load). The kit's load index includes its output's own capacitance, so its table is read at 0.2592 pF + C(out).
* Pins: our A = the kit's A, our EN = the kit's !TE_B, our Y = the kit's Z ('!': the kit pin has the opposite sense).
* Leakage by state; a released output is held at 0 and at 1, so its level is part of the state. Rows marked 'kit: bench' take the kit's figure from the project's own decks run on the kit's sg13g2_einvn_4 CDL: leakage states its Liberty omits, every kit figure at a corner where the kit ships no Liberty (typ 125 C), and the input capacitance in our convention (the same pins deck reads the kit's circuit about 1.28x above the capacitance its Liberty lists; the C rows without 'bench' set our Liberty beside the kit's Liberty). The line under each table checks the leakage bench against the states the kit's Liberty lists (within 10 %).
* Disable arcs: ours follow our convention (docs/characterization.md: the output held where the cell holds it against a 10 kOhm pull to the opposite rail; delay = enable pin 50 % to the current the cell carries into it at half its value before the edge, transition = that current from 80 % to 20 %; neither depends on the load). The kit's Liberty states no convention and lists only some enable/disable tables, so the disable rows of the first table compare loosely; the disable table under it runs our disable deck on the kit's sg13g2_einvn_4 CDL beside the kit's Liberty (its transitions repeat its delays), at the mid point and over the whole table.
* cell_leakage_power: ours is the mean over input states (a released output's two levels averaged); the kit's is the mean of the states it lists.
* Ratio = ours / kit. Targets and the figures not met: reports/GAPS.md.
* After the Liberty corners: the leakage by state at each leakage-only corner (ff 1.32 V 125 C), ours and the kit's from the same leakage deck.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_tinv_4 | sg13g2_einvn_4 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 23.59 | 23.59 | 1.000 |
| A->Y cell_rise | ps | 502.9 | 476.1 | 1.056 |
| A->Y cell_fall | ps | 358.3 | 378.7 | 0.946 |
| A->Y rise_transition | ps | 598.6 | 538.7 | 1.111 |
| A->Y fall_transition | ps | 373.8 | 372.7 | 1.003 |
| EN enable, Y Z->1 | ps | 612.1 | 467.6 | 1.309 |
| EN enable, Y Z->0 | ps | 581.8 | — | — |
| EN disable, Y 0->Z | ps | 296.9 | 102.2 | 2.906 |
| EN disable, Y 1->Z | ps | 192.3 | — | — |
| C(A) mean | fF | 13.76 | 7.962 | 1.728 |
| C(A) rise | fF | 13.76 | 8.135 | 1.691 |
| C(A) fall | fF | 13.76 | 7.788 | 1.766 |
| C(A) mean (kit: bench) | fF | 13.76 | 9.891 | 1.391 |
| C(EN) mean | fF | 1.924 | 9.063 | 0.212 |
| C(EN) rise | fF | 1.924 | 10.4 | 0.185 |
| C(EN) fall | fF | 1.924 | 7.73 | 0.249 |
| C(EN) mean (kit: bench) | fF | 1.924 | 9.338 | 0.206 |
| leakage !A&!EN&!Y (kit: bench) | pW | 148.2 | 263.7 | 0.562 |
| leakage !A&!EN&Y (kit: bench) | pW | 136.7 | 181.8 | 0.752 |
| leakage !A&EN&Y | pW | 385.3 | 399.5 | 0.964 |
| leakage A&!EN&!Y (kit: bench) | pW | 183 | 239.5 | 0.764 |
| leakage A&!EN&Y (kit: bench) | pW | 101.2 | 148 | 0.684 |
| leakage A&EN&!Y | pW | 540.8 | 555 | 0.974 |
| cell_leakage_power | pW | 302.7 | 477.3 | 0.634 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B` 383.7 pW vs 399.5 pW (0.960, within 10 %); `A&!TE_B` 542.9 pW vs 555 pW (0.978, within 10 %)

Disable arc, our disable deck on the kit's sg13g2_einvn_4 CDL (`charlib.kit_tables`) beside the kit's Liberty and ours; ps, mid point (slew 0.174 ns, load 0.2592 pF) and min .. max over the 7x7 table:

| table | hb_tinv_4 mid | hb_tinv_4 range | sg13g2_einvn_4 bench mid | sg13g2_einvn_4 bench range | sg13g2_einvn_4 Liberty mid | sg13g2_einvn_4 Liberty range | bench / kit Liberty (mid) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| EN disable cell_rise, Y 0->Z | 296.9 | 227.4 .. 921.6 | 76.72 | 35.81 .. 189.4 | 102.2 | 51.36 .. 286.2 | 0.751 |
| EN disable cell_fall, Y 1->Z | 192.3 | 122.7 .. 675.2 | -13.41 | -401.2 .. 16.69 | — | — | — |
| EN disable rise_transition, Y 0->Z | 50.93 | 50.86 .. 79.8 | 40.07 | 12.85 .. 172.5 | 102.2 | 51.36 .. 286.2 | 0.392 |
| EN disable fall_transition, Y 1->Z | 70.54 | 70.53 .. 332 | 86.23 | 10.6 .. 1263 | — | — | — |

Bench figures at or below zero (EN disable cell_fall, Y 1->Z): the kit's cell lets go of its output before its enable pin reaches 50 % (the kit's CDL drives that enable device from the pin itself, with no inverter between). The kit's Liberty lists no such table.

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_tinv_4 | sg13g2_einvn_4 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 23.59 | 23.59 | 1.000 |
| A->Y cell_rise | ps | 749.6 | 704.9 | 1.063 |
| A->Y cell_fall | ps | 545.1 | 563.4 | 0.967 |
| A->Y rise_transition | ps | 914.2 | 831.3 | 1.100 |
| A->Y fall_transition | ps | 608.9 | 601 | 1.013 |
| EN enable, Y Z->1 | ps | 922 | 702.5 | 1.312 |
| EN enable, Y Z->0 | ps | 904.2 | — | — |
| EN disable, Y 0->Z | ps | 412.8 | 139 | 2.970 |
| EN disable, Y 1->Z | ps | 236.8 | — | — |
| C(A) mean | fF | 13.43 | 7.802 | 1.721 |
| C(A) rise | fF | 13.43 | 8.112 | 1.655 |
| C(A) fall | fF | 13.43 | 7.492 | 1.793 |
| C(A) mean (kit: bench) | fF | 13.43 | 9.487 | 1.416 |
| C(EN) mean | fF | 1.859 | 8.432 | 0.220 |
| C(EN) rise | fF | 1.859 | 9.786 | 0.190 |
| C(EN) fall | fF | 1.859 | 7.079 | 0.263 |
| C(EN) mean (kit: bench) | fF | 1.859 | 8.78 | 0.212 |
| leakage !A&!EN&!Y (kit: bench) | pW | 2577 | 2965 | 0.869 |
| leakage !A&!EN&Y (kit: bench) | pW | 296.6 | 625.5 | 0.474 |
| leakage !A&EN&Y | pW | 720.7 | 717.4 | 1.005 |
| leakage A&!EN&!Y (kit: bench) | pW | 1173 | 1456 | 0.805 |
| leakage A&!EN&Y (kit: bench) | pW | 602.3 | 931.8 | 0.646 |
| leakage A&EN&!Y | pW | 2091 | 2088 | 1.002 |
| cell_leakage_power | pW | 1284 | 1402 | 0.916 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B` 705.2 pW vs 717.4 pW (0.983, within 10 %); `A&!TE_B` 2076 pW vs 2088 pW (0.995, within 10 %)

Disable arc, our disable deck on the kit's sg13g2_einvn_4 CDL (`charlib.kit_tables`) beside the kit's Liberty and ours; ps, mid point (slew 0.174 ns, load 0.2592 pF) and min .. max over the 7x7 table:

| table | hb_tinv_4 mid | hb_tinv_4 range | sg13g2_einvn_4 bench mid | sg13g2_einvn_4 bench range | sg13g2_einvn_4 Liberty mid | sg13g2_einvn_4 Liberty range | bench / kit Liberty (mid) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| EN disable cell_rise, Y 0->Z | 412.8 | 340.1 .. 1248 | 94.37 | 42.21 .. 251.4 | 139 | 75.59 .. 399.7 | 0.679 |
| EN disable cell_fall, Y 1->Z | 236.8 | 163.9 .. 878 | -24.19 | -576.7 .. 17.61 | — | — | — |
| EN disable rise_transition, Y 0->Z | 64.61 | 64.51 .. 102.9 | 49.16 | 23.78 .. 217.5 | 139 | 75.59 .. 399.7 | 0.354 |
| EN disable fall_transition, Y 1->Z | 109.1 | 109.1 .. 424.5 | 87.47 | 11.91 .. 1236 | — | — | — |

Bench figures at or below zero (EN disable cell_fall, Y 1->Z): the kit's cell lets go of its output before its enable pin reaches 50 % (the kit's CDL drives that enable device from the pin itself, with no inverter between). The kit's Liberty lists no such table.

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_tinv_4 | sg13g2_einvn_4 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 23.59 | 23.59 | 1.000 |
| A->Y cell_rise | ps | 340.8 | 327.4 | 1.041 |
| A->Y cell_fall | ps | 265.5 | 284.7 | 0.933 |
| A->Y rise_transition | ps | 390.7 | 351.6 | 1.111 |
| A->Y fall_transition | ps | 265 | 272.2 | 0.974 |
| EN enable, Y Z->1 | ps | 416.6 | 312.8 | 1.332 |
| EN enable, Y Z->0 | ps | 409.8 | — | — |
| EN disable, Y 0->Z | ps | 223.6 | 79.23 | 2.822 |
| EN disable, Y 1->Z | ps | 160.1 | — | — |
| C(A) mean | fF | 13.87 | 8.342 | 1.663 |
| C(A) rise | fF | 13.87 | 8.504 | 1.631 |
| C(A) fall | fF | 13.87 | 8.18 | 1.695 |
| C(A) mean (kit: bench) | fF | 13.87 | 10.02 | 1.384 |
| C(EN) mean | fF | 1.994 | 9.805 | 0.203 |
| C(EN) rise | fF | 1.994 | 11 | 0.181 |
| C(EN) fall | fF | 1.994 | 8.608 | 0.232 |
| C(EN) mean (kit: bench) | fF | 1.994 | 9.968 | 0.200 |
| leakage !A&!EN&!Y (kit: bench) | pW | 105.3 | 255.4 | 0.412 |
| leakage !A&!EN&Y (kit: bench) | pW | 345.4 | 435.3 | 0.793 |
| leakage !A&EN&Y | pW | 1148 | 1155 | 0.994 |
| leakage A&!EN&!Y (kit: bench) | pW | 577 | 691.5 | 0.834 |
| leakage A&!EN&Y (kit: bench) | pW | 82.68 | 178.2 | 0.464 |
| leakage A&EN&!Y | pW | 1463 | 1470 | 0.995 |
| cell_leakage_power | pW | 791.4 | 1313 | 0.603 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B` 1137 pW vs 1155 pW (0.984, within 10 %); `A&!TE_B` 1468 pW vs 1470 pW (0.998, within 10 %)

Disable arc, our disable deck on the kit's sg13g2_einvn_4 CDL (`charlib.kit_tables`) beside the kit's Liberty and ours; ps, mid point (slew 0.174 ns, load 0.2592 pF) and min .. max over the 7x7 table:

| table | hb_tinv_4 mid | hb_tinv_4 range | sg13g2_einvn_4 bench mid | sg13g2_einvn_4 bench range | sg13g2_einvn_4 Liberty mid | sg13g2_einvn_4 Liberty range | bench / kit Liberty (mid) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| EN disable cell_rise, Y 0->Z | 223.6 | 158.5 .. 659.6 | 64.19 | 29.9 .. 152 | 79.23 | 39.22 .. 220.5 | 0.810 |
| EN disable cell_fall, Y 1->Z | 160.1 | 94.8 .. 512.8 | -0.6015 | -214.4 .. 16.26 | — | — | — |
| EN disable rise_transition, Y 0->Z | 34.95 | 34.89 .. 62.99 | 30.01 | 7.472 .. 141.6 | 79.23 | 39.22 .. 220.5 | 0.379 |
| EN disable fall_transition, Y 1->Z | 51.76 | 48.05 .. 259.3 | 89.66 | 8.97 .. 1339 | — | — | — |

Bench figures at or below zero (EN disable cell_fall, Y 1->Z): the kit's cell lets go of its output before its enable pin reaches 50 % (the kit's CDL drives that enable device from the pin itself, with no inverter between). The kit's Liberty lists no such table.

## typ125: typ_1p20V_125C (mos_tt, 1.2 V, 125 C)

The kit ships no Liberty at typ_1p20V_125C (none in libs.ref/sg13g2_stdcell/lib): every kit figure at this corner is from the project's decks run on the kit's sg13g2_einvn_4 CDL ('kit: bench': delays, transitions, enable and disable at the mid point by the table decks, input capacitances by the pins deck, every leakage state by the leakage deck; cell_leakage_power by our convention), its area from the kit's LEF. The CDL has no layout parasitics, which the kit's Liberty at its own corners includes.

| figure | unit | hb_tinv_4 | sg13g2_einvn_4 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 23.59 | 23.59 | 1.000 |
| A->Y cell_rise (kit: bench) | ps | 507 | 454 | 1.117 |
| A->Y cell_fall (kit: bench) | ps | 377.4 | 365.5 | 1.033 |
| A->Y rise_transition (kit: bench) | ps | 625.7 | 552 | 1.134 |
| A->Y fall_transition (kit: bench) | ps | 416.8 | 401.3 | 1.038 |
| EN enable, Y Z->1 (kit: bench) | ps | 624.8 | 446.4 | 1.400 |
| EN enable, Y Z->0 (kit: bench) | ps | 610.1 | 390.4 | 1.563 |
| EN disable, Y 0->Z (kit: bench) | ps | 298.7 | 74.31 | 4.020 |
| EN disable, Y 1->Z (kit: bench) | ps | 198 | 0.3275 | 604.524 |
| C(A) rise (kit: bench) | fF | 14.02 | 10.07 | 1.392 |
| C(A) fall (kit: bench) | fF | 14.03 | 10.09 | 1.391 |
| C(A) mean (kit: bench) | fF | 14.03 | 10.08 | 1.391 |
| C(EN) rise (kit: bench) | fF | 1.923 | 9.434 | 0.204 |
| C(EN) fall (kit: bench) | fF | 1.923 | 9.434 | 0.204 |
| C(EN) mean (kit: bench) | fF | 1.923 | 9.434 | 0.204 |
| leakage !A&!EN&!Y (kit: bench) | pW | 1.115e+04 | 1.671e+04 | 0.667 |
| leakage !A&!EN&Y (kit: bench) | pW | 2740 | 4876 | 0.562 |
| leakage !A&EN&Y (kit: bench) | pW | 7062 | 7017 | 1.006 |
| leakage A&!EN&!Y (kit: bench) | pW | 5921 | 8418 | 0.703 |
| leakage A&!EN&Y (kit: bench) | pW | 6082 | 8221 | 0.740 |
| leakage A&EN&!Y (kit: bench) | pW | 1.574e+04 | 1.57e+04 | 1.002 |
| cell_leakage_power (kit: bench) | pW | 8937 | 1.046e+04 | 0.855 |

Leakage bench on the kit's CDL, no kit Liberty here (libcheck.bench_reference): `!A&EN&Y above the kit's typ_1p20V_25C` 7017 pW above 399.5 pW (yes); `A&EN&!Y above the kit's typ_1p20V_25C` 15701 pW above 555 pW (yes); `!A&EN&Y above the kit's slow_1p08V_125C` 7017 pW above 717.4 pW (yes); `A&EN&!Y above the kit's slow_1p08V_125C` 15701 pW above 2088 pW (yes)

Disable arc, our disable deck on the kit's sg13g2_einvn_4 CDL (`charlib.kit_tables`) beside the kit's Liberty and ours; ps, mid point (slew 0.174 ns, load 0.2592 pF) and min .. max over the 7x7 table (the kit ships no Liberty at this corner: its Liberty columns are empty):

| table | hb_tinv_4 mid | hb_tinv_4 range | sg13g2_einvn_4 bench mid | sg13g2_einvn_4 bench range | sg13g2_einvn_4 Liberty mid | sg13g2_einvn_4 Liberty range | bench / kit Liberty (mid) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| EN disable cell_rise, Y 0->Z | 298.7 | 234.9 .. 835.9 | 74.31 | 36.38 .. 168.8 | — | — | — |
| EN disable cell_fall, Y 1->Z | 198 | 134.1 .. 636.8 | 0.3275 | -219.3 .. 16.9 | — | — | — |
| EN disable rise_transition, Y 0->Z | 50.42 | 50.38 .. 89.21 | 38.34 | 13.7 .. 186.1 | — | — | — |
| EN disable fall_transition, Y 1->Z | 80.49 | 80.49 .. 340.8 | 95.45 | 8.96 .. 1394 | — | — | — |

Bench figures at or below zero (EN disable cell_fall, Y 1->Z): the kit's cell lets go of its output before its enable pin reaches 50 % (the kit's CDL drives that enable device from the pin itself, with no inverter between). The kit's Liberty lists no such table.

## ff125: ff_1p32V_125C (mos_ff, 1.32 V, 125 C, leakage only)

Not a Liberty corner (tech.LEAK_CORNERS): operating points only, the Liberty's leakage deck (docs/characterization.md) at this corner on our extracted netlist (build/cells/hb_tinv_4.pex.spice) beside the kit's sg13g2_einvn_4 from the same deck on its CDL ('kit: bench'). No kit Liberty looks here.

| leakage state | unit | hb_tinv_4 | sg13g2_einvn_4 (kit: bench) | ratio |
| --- | --- | ---: | ---: | ---: |
| !A&!EN&!Y | pW | 56061 | 99252 | 0.565 |
| !A&!EN&Y | pW | 16674 | 28938 | 0.576 |
| !A&EN&Y | pW | 39351 | 36182 | 1.088 |
| A&!EN&!Y | pW | 32680 | 50051 | 0.653 |
| A&!EN&Y | pW | 33979 | 46256 | 0.735 |
| A&EN&!Y | pW | 100841 | 97723 | 1.032 |
| cell_leakage_power | pW | 52472 | 61538 | 0.853 |

Leakage bench on the kit's CDL, no kit Liberty here (libcheck.bench_reference): `!A&EN&Y above the kit's typ_1p20V_25C` 36182 pW above 399.5 pW (yes); `A&EN&!Y above the kit's typ_1p20V_25C` 97723 pW above 555 pW (yes); `!A&EN&Y above the kit's slow_1p08V_125C` 36182 pW above 717.4 pW (yes); `A&EN&!Y above the kit's slow_1p08V_125C` 97723 pW above 2088 pW (yes); `!A&EN&Y above the kit's fast_1p32V_m40C` 36182 pW above 1155 pW (yes); `A&EN&!Y above the kit's fast_1p32V_m40C` 97723 pW above 1470 pW (yes)
