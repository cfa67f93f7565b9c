# hb_tinv_8 beside the kit's sg13g2_einvn_8

hb_tinv_8: tri-state inverting pre-driver, drive 8: Y = !A when EN = 1, Hi-Z when EN = 0.

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the kit Liberty (`sg13g2_stdcell_*.lib`, cell `sg13g2_einvn_8`).

* Delays at the mid table point: input slew 0.174 ns (20-80 %), external load 0.5184 pF (index_2[3], the kit peer's external mid load). The kit's load index includes its output's own capacitance, so its table is read at 0.5184 pF + C(out).
* Pins: our A = the kit's A, our EN = the kit's !TE_B, our Y = the kit's Z ('!': the kit pin has the opposite sense).
* Leakage by state; a released output is held at 0 and at 1, so its level is part of the state. Rows marked 'kit: bench' take the kit's figure from the project's own decks run on the kit's sg13g2_einvn_8 CDL: leakage states its Liberty omits, every kit figure at a corner where the kit ships no Liberty (typ 125 C), and the input capacitance in our convention (the same pins deck reads the kit's circuit about 1.28x above the capacitance its Liberty lists; the C rows without 'bench' set our Liberty beside the kit's Liberty). The line under each table checks the leakage bench against the states the kit's Liberty lists (within 10 %).
* Disable arcs: ours follow our convention (docs/characterization.md: the output held where the cell holds it against a 10 kOhm pull to the opposite rail; delay = enable pin 50 % to the current the cell carries into it at half its value before the edge, transition = that current from 80 % to 20 %; neither depends on the load). The kit's Liberty states no convention and lists only some enable/disable tables, so the disable rows of the first table compare loosely; the disable table under it runs our disable deck on the kit's sg13g2_einvn_8 CDL beside the kit's Liberty (its transitions repeat its delays), at the mid point and over the whole table.
* cell_leakage_power: ours is the mean over input states (a released output's two levels averaged); the kit's is the mean of the states it lists.
* Ratio = ours / kit. Targets and the figures not met: reports/GAPS.md.
* After the Liberty corners: the leakage by state at each leakage-only corner (ff 1.32 V 125 C), ours and the kit's from the same leakage deck.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_tinv_8 | sg13g2_einvn_8 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 39.92 | 39.92 | 1.000 |
| A->Y cell_rise | ps | 502.9 | 477.5 | 1.053 |
| A->Y cell_fall | ps | 358.2 | 380.2 | 0.942 |
| A->Y rise_transition | ps | 601 | 540.9 | 1.111 |
| A->Y fall_transition | ps | 375.5 | 375.4 | 1.000 |
| EN enable, Y Z->1 | ps | 681.2 | 470.5 | 1.448 |
| EN enable, Y Z->0 | ps | 750.9 | — | — |
| EN disable, Y 0->Z | ps | 468.4 | 131.4 | 3.565 |
| EN disable, Y 1->Z | ps | 285.1 | — | — |
| C(A) mean | fF | 26.14 | 15.75 | 1.660 |
| C(A) rise | fF | 26.15 | 16.1 | 1.624 |
| C(A) fall | fF | 26.13 | 15.4 | 1.697 |
| C(A) mean (kit: bench) | fF | 26.14 | 18.92 | 1.381 |
| C(EN) mean | fF | 1.924 | 15.55 | 0.124 |
| C(EN) rise | fF | 1.924 | 17.64 | 0.109 |
| C(EN) fall | fF | 1.924 | 13.46 | 0.143 |
| C(EN) mean (kit: bench) | fF | 1.924 | 14.69 | 0.131 |
| leakage !A&!EN&!Y (kit: bench) | pW | 263.6 | 448 | 0.589 |
| leakage !A&!EN&Y (kit: bench) | pW | 240.7 | 283.5 | 0.849 |
| leakage !A&EN&Y | pW | 737.9 | 755.5 | 0.977 |
| leakage A&!EN&!Y (kit: bench) | pW | 333.4 | 400 | 0.833 |
| leakage A&!EN&Y (kit: bench) | pW | 169.7 | 216.5 | 0.784 |
| leakage A&EN&!Y | pW | 1049 | 1066 | 0.983 |
| cell_leakage_power | pW | 572.6 | 911 | 0.629 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B` 726.2 pW vs 755.5 pW (0.961, within 10 %); `A&!TE_B` 1046 pW vs 1066 pW (0.981, within 10 %)

Disable arc, our disable deck on the kit's sg13g2_einvn_8 CDL (`charlib.kit_tables`) beside the kit's Liberty and ours; ps, mid point (slew 0.174 ns, load 0.5184 pF) and min .. max over the 7x7 table:

| table | hb_tinv_8 mid | hb_tinv_8 range | sg13g2_einvn_8 bench mid | sg13g2_einvn_8 bench range | sg13g2_einvn_8 Liberty mid | sg13g2_einvn_8 Liberty range | bench / kit Liberty (mid) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| EN disable cell_rise, Y 0->Z | 468.4 | 398.6 .. 1276 | 109 | 53.1 .. 277.4 | 131.4 | 64.41 .. 396.6 | 0.830 |
| EN disable cell_fall, Y 1->Z | 285.1 | 215.2 .. 949.1 | 1.998 | -328.6 .. 18.43 | — | — | — |
| EN disable rise_transition, Y 0->Z | 94.21 | 94.2 .. 121.8 | 42.59 | 19.07 .. 207.1 | 131.4 | 64.41 .. 396.6 | 0.324 |
| EN disable fall_transition, Y 1->Z | 129.3 | 129.3 .. 416.6 | 88.85 | 4.207 .. 1303 | — | — | — |

Bench figures at or below zero (EN disable cell_fall, Y 1->Z): the kit's cell lets go of its output before its enable pin reaches 50 % (the kit's CDL drives that enable device from the pin itself, with no inverter between). The kit's Liberty lists no such table.

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_tinv_8 | sg13g2_einvn_8 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 39.92 | 39.92 | 1.000 |
| A->Y cell_rise | ps | 748.1 | 706.6 | 1.059 |
| A->Y cell_fall | ps | 543.2 | 564.7 | 0.962 |
| A->Y rise_transition | ps | 917.3 | 833.5 | 1.101 |
| A->Y fall_transition | ps | 610.3 | 606.2 | 1.007 |
| EN enable, Y Z->1 | ps | 1036 | 705.5 | 1.469 |
| EN enable, Y Z->0 | ps | 1175 | — | — |
| EN disable, Y 0->Z | ps | 668.1 | 173.3 | 3.855 |
| EN disable, Y 1->Z | ps | 362.3 | — | — |
| C(A) mean | fF | 25.49 | 15.43 | 1.652 |
| C(A) rise | fF | 25.49 | 16.05 | 1.588 |
| C(A) fall | fF | 25.49 | 14.81 | 1.721 |
| C(A) mean (kit: bench) | fF | 25.49 | 18.11 | 1.407 |
| C(EN) mean | fF | 1.859 | 14.51 | 0.128 |
| C(EN) rise | fF | 1.859 | 16.63 | 0.112 |
| C(EN) fall | fF | 1.859 | 12.39 | 0.150 |
| C(EN) mean (kit: bench) | fF | 1.859 | 13.77 | 0.135 |
| leakage !A&!EN&!Y (kit: bench) | pW | 5009 | 5456 | 0.918 |
| leakage !A&!EN&Y (kit: bench) | pW | 447.2 | 775.5 | 0.577 |
| leakage !A&EN&Y | pW | 1296 | 1300 | 0.997 |
| leakage A&!EN&!Y (kit: bench) | pW | 2200 | 2437 | 0.903 |
| leakage A&!EN&Y (kit: bench) | pW | 1059 | 1388 | 0.763 |
| leakage A&EN&!Y | pW | 4036 | 4040 | 0.999 |
| cell_leakage_power | pW | 2422 | 2670 | 0.907 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B` 1277 pW vs 1300 pW (0.983, within 10 %); `A&!TE_B` 4019 pW vs 4040 pW (0.995, within 10 %)

Disable arc, our disable deck on the kit's sg13g2_einvn_8 CDL (`charlib.kit_tables`) beside the kit's Liberty and ours; ps, mid point (slew 0.174 ns, load 0.5184 pF) and min .. max over the 7x7 table:

| table | hb_tinv_8 mid | hb_tinv_8 range | sg13g2_einvn_8 bench mid | sg13g2_einvn_8 bench range | sg13g2_einvn_8 Liberty mid | sg13g2_einvn_8 Liberty range | bench / kit Liberty (mid) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| EN disable cell_rise, Y 0->Z | 668.1 | 594.8 .. 1676 | 126.1 | 61.52 .. 362.2 | 173.3 | 94.63 .. 559.4 | 0.728 |
| EN disable cell_fall, Y 1->Z | 362.3 | 289 .. 1207 | -8.362 | -485.2 .. 19.97 | — | — | — |
| EN disable rise_transition, Y 0->Z | 116.4 | 116.4 .. 142.7 | 57.16 | 37.76 .. 261.6 | 173.3 | 94.63 .. 559.4 | 0.330 |
| EN disable fall_transition, Y 1->Z | 200.9 | 200.6 .. 517.6 | 92.65 | 6.472 .. 1290 | — | — | — |

Bench figures at or below zero (EN disable cell_fall, Y 1->Z): the kit's cell lets go of its output before its enable pin reaches 50 % (the kit's CDL drives that enable device from the pin itself, with no inverter between). The kit's Liberty lists no such table.

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_tinv_8 | sg13g2_einvn_8 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 39.92 | 39.92 | 1.000 |
| A->Y cell_rise | ps | 341.4 | 329 | 1.038 |
| A->Y cell_fall | ps | 266.2 | 286.2 | 0.930 |
| A->Y rise_transition | ps | 392.9 | 354 | 1.110 |
| A->Y fall_transition | ps | 267.1 | 274.6 | 0.973 |
| EN enable, Y Z->1 | ps | 466.4 | 315.5 | 1.478 |
| EN enable, Y Z->0 | ps | 522.6 | — | — |
| EN disable, Y 0->Z | ps | 343.9 | 105.3 | 3.267 |
| EN disable, Y 1->Z | ps | 231 | — | — |
| C(A) mean | fF | 26.39 | 16.5 | 1.599 |
| C(A) rise | fF | 26.4 | 16.83 | 1.569 |
| C(A) fall | fF | 26.38 | 16.18 | 1.630 |
| C(A) mean (kit: bench) | fF | 26.39 | 19.21 | 1.374 |
| C(EN) mean | fF | 1.994 | 16.76 | 0.119 |
| C(EN) rise | fF | 1.994 | 18.59 | 0.107 |
| C(EN) fall | fF | 1.994 | 14.93 | 0.134 |
| C(EN) mean (kit: bench) | fF | 1.994 | 15.75 | 0.127 |
| leakage !A&!EN&!Y (kit: bench) | pW | 151.7 | 356.5 | 0.426 |
| leakage !A&!EN&Y (kit: bench) | pW | 631.9 | 714.3 | 0.885 |
| leakage !A&EN&Y | pW | 2236 | 2231 | 1.002 |
| leakage A&!EN&!Y (kit: bench) | pW | 1095 | 1232 | 0.889 |
| leakage A&!EN&Y (kit: bench) | pW | 106.5 | 201.9 | 0.527 |
| leakage A&EN&!Y | pW | 2867 | 2862 | 1.002 |
| cell_leakage_power | pW | 1524 | 2546 | 0.599 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B` 2197 pW vs 2231 pW (0.985, within 10 %); `A&!TE_B` 2865 pW vs 2862 pW (1.001, within 10 %)

Disable arc, our disable deck on the kit's sg13g2_einvn_8 CDL (`charlib.kit_tables`) beside the kit's Liberty and ours; ps, mid point (slew 0.174 ns, load 0.5184 pF) and min .. max over the 7x7 table:

| table | hb_tinv_8 mid | hb_tinv_8 range | sg13g2_einvn_8 bench mid | sg13g2_einvn_8 bench range | sg13g2_einvn_8 Liberty mid | sg13g2_einvn_8 Liberty range | bench / kit Liberty (mid) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| EN disable cell_rise, Y 0->Z | 343.9 | 278.7 .. 932.4 | 95.23 | 43.51 .. 222.8 | 105.3 | 49.89 .. 306.4 | 0.905 |
| EN disable cell_fall, Y 1->Z | 231 | 165.8 .. 725.2 | 14.8 | -159.2 .. 20.93 | — | — | — |
| EN disable rise_transition, Y 0->Z | 61.04 | 61.01 .. 104 | 29.47 | 10.87 .. 167.6 | 105.3 | 49.89 .. 306.4 | 0.280 |
| EN disable fall_transition, Y 1->Z | 88.39 | 88.35 .. 328.2 | 90.48 | 2.744 .. 1366 | — | — | — |

Bench figures at or below zero (EN disable cell_fall, Y 1->Z): the kit's cell lets go of its output before its enable pin reaches 50 % (the kit's CDL drives that enable device from the pin itself, with no inverter between). The kit's Liberty lists no such table.

## typ125: typ_1p20V_125C (mos_tt, 1.2 V, 125 C)

The kit ships no Liberty at typ_1p20V_125C (none in libs.ref/sg13g2_stdcell/lib): every kit figure at this corner is from the project's decks run on the kit's sg13g2_einvn_8 CDL ('kit: bench': delays, transitions, enable and disable at the mid point by the table decks, input capacitances by the pins deck, every leakage state by the leakage deck; cell_leakage_power by our convention), its area from the kit's LEF. The CDL has no layout parasitics, which the kit's Liberty at its own corners includes.

| figure | unit | hb_tinv_8 | sg13g2_einvn_8 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 39.92 | 39.92 | 1.000 |
| A->Y cell_rise (kit: bench) | ps | 506.5 | 453 | 1.118 |
| A->Y cell_fall (kit: bench) | ps | 377 | 364.6 | 1.034 |
| A->Y rise_transition (kit: bench) | ps | 628.2 | 551 | 1.140 |
| A->Y fall_transition (kit: bench) | ps | 418.4 | 401.2 | 1.043 |
| EN enable, Y Z->1 (kit: bench) | ps | 699.1 | 445.3 | 1.570 |
| EN enable, Y Z->0 (kit: bench) | ps | 785.8 | 417.4 | 1.883 |
| EN disable, Y 0->Z (kit: bench) | ps | 477.2 | 105.9 | 4.507 |
| EN disable, Y 1->Z (kit: bench) | ps | 300.6 | 16.8 | 17.892 |
| C(A) rise (kit: bench) | fF | 26.62 | 19.27 | 1.381 |
| C(A) fall (kit: bench) | fF | 26.59 | 19.25 | 1.381 |
| C(A) mean (kit: bench) | fF | 26.61 | 19.26 | 1.381 |
| C(EN) rise (kit: bench) | fF | 1.923 | 14.89 | 0.129 |
| C(EN) fall (kit: bench) | fF | 1.923 | 14.89 | 0.129 |
| C(EN) mean (kit: bench) | fF | 1.923 | 14.89 | 0.129 |
| leakage !A&!EN&!Y (kit: bench) | pW | 2.092e+04 | 2.99e+04 | 0.700 |
| leakage !A&!EN&Y (kit: bench) | pW | 4103 | 6236 | 0.658 |
| leakage !A&EN&Y (kit: bench) | pW | 1.275e+04 | 1.269e+04 | 1.005 |
| leakage A&!EN&!Y (kit: bench) | pW | 1.047e+04 | 1.332e+04 | 0.786 |
| leakage A&!EN&Y (kit: bench) | pW | 1.079e+04 | 1.293e+04 | 0.835 |
| leakage A&EN&!Y (kit: bench) | pW | 3.01e+04 | 3.006e+04 | 1.001 |
| cell_leakage_power (kit: bench) | pW | 1.65e+04 | 1.848e+04 | 0.892 |

Leakage bench on the kit's CDL, no kit Liberty here (libcheck.bench_reference): `!A&EN&Y above the kit's typ_1p20V_25C` 12689 pW above 755.5 pW (yes); `A&EN&!Y above the kit's typ_1p20V_25C` 30058 pW above 1066 pW (yes); `!A&EN&Y above the kit's slow_1p08V_125C` 12689 pW above 1300 pW (yes); `A&EN&!Y above the kit's slow_1p08V_125C` 30058 pW above 4040 pW (yes)

Disable arc, our disable deck on the kit's sg13g2_einvn_8 CDL (`charlib.kit_tables`) beside the kit's Liberty and ours; ps, mid point (slew 0.174 ns, load 0.5184 pF) and min .. max over the 7x7 table (the kit ships no Liberty at this corner: its Liberty columns are empty):

| table | hb_tinv_8 mid | hb_tinv_8 range | sg13g2_einvn_8 bench mid | sg13g2_einvn_8 bench range | sg13g2_einvn_8 Liberty mid | sg13g2_einvn_8 Liberty range | bench / kit Liberty (mid) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| EN disable cell_rise, Y 0->Z | 477.2 | 413.2 .. 1180 | 105.9 | 53.83 .. 251.4 | — | — | — |
| EN disable cell_fall, Y 1->Z | 300.6 | 236.6 .. 903.7 | 16.8 | -139.5 .. 22.38 | — | — | — |
| EN disable rise_transition, Y 0->Z | 92.7 | 92.68 .. 129.9 | 42.61 | 20.89 .. 218.1 | — | — | — |
| EN disable fall_transition, Y 1->Z | 147.6 | 147.6 .. 433.5 | 98.8 | 4.648 .. 1436 | — | — | — |

Bench figures at or below zero (EN disable cell_fall, Y 1->Z): the kit's cell lets go of its output before its enable pin reaches 50 % (the kit's CDL drives that enable device from the pin itself, with no inverter between). The kit's Liberty lists no such table.

## ff125: ff_1p32V_125C (mos_ff, 1.32 V, 125 C, leakage only)

Not a Liberty corner (tech.LEAK_CORNERS): operating points only, the Liberty's leakage deck (docs/characterization.md) at this corner on our extracted netlist (build/cells/hb_tinv_8.pex.spice) beside the kit's sg13g2_einvn_8 from the same deck on its CDL ('kit: bench'). No kit Liberty looks here.

| leakage state | unit | hb_tinv_8 | sg13g2_einvn_8 (kit: bench) | ratio |
| --- | --- | ---: | ---: | ---: |
| !A&!EN&!Y | pW | 102172 | 176280 | 0.580 |
| !A&!EN&Y | pW | 23399 | 35647 | 0.656 |
| !A&EN&Y | pW | 68754 | 65527 | 1.049 |
| A&!EN&!Y | pW | 55411 | 77887 | 0.711 |
| A&!EN&Y | pW | 58009 | 70288 | 0.825 |
| A&EN&!Y | pW | 191732 | 188622 | 1.016 |
| cell_leakage_power | pW | 94995 | 108550 | 0.875 |

Leakage bench on the kit's CDL, no kit Liberty here (libcheck.bench_reference): `!A&EN&Y above the kit's typ_1p20V_25C` 65527 pW above 755.5 pW (yes); `A&EN&!Y above the kit's typ_1p20V_25C` 188622 pW above 1066 pW (yes); `!A&EN&Y above the kit's slow_1p08V_125C` 65527 pW above 1300 pW (yes); `A&EN&!Y above the kit's slow_1p08V_125C` 188622 pW above 4040 pW (yes); `!A&EN&Y above the kit's fast_1p32V_m40C` 65527 pW above 2231 pW (yes); `A&EN&!Y above the kit's fast_1p32V_m40C` 188622 pW above 2862 pW (yes)
