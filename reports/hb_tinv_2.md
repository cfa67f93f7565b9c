# hb_tinv_2 beside the kit's sg13g2_einvn_2

hb_tinv_2: tri-state inverting pre-driver, drive 2: Y = !A when EN = 1, Hi-Z when EN = 0.

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the kit Liberty (`sg13g2_stdcell_*.lib`, cell `sg13g2_einvn_2`).

* Delays at the mid table point: input slew 0.174 ns (20-80 %), external load 0.1296 pF (index_2[3], the kit peer's external mid load). The kit's load index includes its output's own capacitance, so its table is read at 0.1296 pF + C(out).
* Pins: our A = the kit's A, our EN = the kit's !TE_B, our Y = the kit's Z ('!': the kit pin has the opposite sense).
* Leakage by state; a released output is held at 0 and at 1, so its level is part of the state. Rows marked 'kit: bench' take the kit's figure from the project's own decks run on the kit's sg13g2_einvn_2 CDL: leakage states its Liberty omits, every kit figure at a corner where the kit ships no Liberty (typ 125 C), and the input capacitance in our convention (the same pins deck reads the kit's circuit about 1.28x above the capacitance its Liberty lists; the C rows without 'bench' set our Liberty beside the kit's Liberty). The line under each table checks the leakage bench against the states the kit's Liberty lists (within 10 %).
* Disable arcs: ours follow our convention (docs/characterization.md: the output held where the cell holds it against a 10 kOhm pull to the opposite rail; delay = enable pin 50 % to the current the cell carries into it at half its value before the edge, transition = that current from 80 % to 20 %; neither depends on the load). The kit's Liberty states no convention and lists only some enable/disable tables, so the disable rows of the first table compare loosely; the disable table under it runs our disable deck on the kit's sg13g2_einvn_2 CDL beside the kit's Liberty (its transitions repeat its delays), at the mid point and over the whole table.
* cell_leakage_power: ours is the mean over input states (a released output's two levels averaged); the kit's is the mean of the states it lists.
* Ratio = ours / kit. Targets and the figures not met: reports/GAPS.md.
* After the Liberty corners: the leakage by state at each leakage-only corner (ff 1.32 V 125 C), ours and the kit's from the same leakage deck.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_tinv_2 | sg13g2_einvn_2 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 16.33 | 16.33 | 1.000 |
| A->Y cell_rise | ps | 499.7 | 475.3 | 1.051 |
| A->Y cell_fall | ps | 355.7 | 379 | 0.938 |
| A->Y rise_transition | ps | 593.2 | 538 | 1.103 |
| A->Y fall_transition | ps | 369.7 | 373 | 0.991 |
| EN enable, Y Z->1 | ps | 573.9 | 467.3 | 1.228 |
| EN enable, Y Z->0 | ps | 493.2 | — | — |
| EN disable, Y 0->Z | ps | 211.1 | 100.8 | 2.094 |
| EN disable, Y 1->Z | ps | 145.1 | — | — |
| C(A) mean | fF | 6.812 | 4.082 | 1.669 |
| C(A) rise | fF | 6.811 | 4.171 | 1.633 |
| C(A) fall | fF | 6.813 | 3.993 | 1.706 |
| C(A) mean (kit: bench) | fF | 6.812 | 5.29 | 1.288 |
| C(EN) mean | fF | 1.924 | 4.86 | 0.396 |
| C(EN) rise | fF | 1.924 | 5.563 | 0.346 |
| C(EN) fall | fF | 1.924 | 4.157 | 0.463 |
| C(EN) mean (kit: bench) | fF | 1.924 | 5.04 | 0.382 |
| leakage !A&!EN&!Y (kit: bench) | pW | 90.43 | 138.3 | 0.654 |
| leakage !A&!EN&Y (kit: bench) | pW | 84.69 | 97.63 | 0.867 |
| leakage !A&EN&Y | pW | 209 | 201.6 | 1.037 |
| leakage A&!EN&!Y (kit: bench) | pW | 107.9 | 125.8 | 0.857 |
| leakage A&!EN&Y (kit: bench) | pW | 66.95 | 80.46 | 0.832 |
| leakage A&EN&!Y | pW | 286.7 | 279.3 | 1.027 |
| cell_leakage_power | pW | 167.7 | 240.4 | 0.697 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B&Z` 192.4 pW vs 201.6 pW (0.955, within 10 %); `A&!TE_B&!Z` 271.4 pW vs 279.3 pW (0.972, within 10 %)

Disable arc, our disable deck on the kit's sg13g2_einvn_2 CDL (`charlib.kit_tables`) beside the kit's Liberty and ours; ps, mid point (slew 0.174 ns, load 0.1296 pF) and min .. max over the 7x7 table:

| table | hb_tinv_2 mid | hb_tinv_2 range | sg13g2_einvn_2 bench mid | sg13g2_einvn_2 bench range | sg13g2_einvn_2 Liberty mid | sg13g2_einvn_2 Liberty range | bench / kit Liberty (mid) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| EN disable cell_rise, Y 0->Z | 211.1 | 141.8 .. 689.4 | 70.74 | 29.78 .. 185.6 | 100.8 | 50.31 .. 279.1 | 0.702 |
| EN disable cell_fall, Y 1->Z | 145.1 | 76.45 .. 486 | -25.7 | -513 .. 9.028 | — | — | — |
| EN disable rise_transition, Y 0->Z | 27.5 | 27.43 .. 61.17 | 30.94 | 14.56 .. 169 | 100.8 | 50.31 .. 279.1 | 0.307 |
| EN disable fall_transition, Y 1->Z | 51.82 | 42.53 .. 271 | 84.48 | 15.74 .. 1211 | — | — | — |

Bench figures at or below zero (EN disable cell_fall, Y 1->Z): the kit's cell lets go of its output before its enable pin reaches 50 % (the kit's CDL drives that enable device from the pin itself, with no inverter between). The kit's Liberty lists no such table.

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_tinv_2 | sg13g2_einvn_2 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 16.33 | 16.33 | 1.000 |
| A->Y cell_rise | ps | 745.5 | 704.4 | 1.058 |
| A->Y cell_fall | ps | 542.4 | 563.9 | 0.962 |
| A->Y rise_transition | ps | 910.2 | 830.7 | 1.096 |
| A->Y fall_transition | ps | 604.4 | 603.4 | 1.002 |
| EN enable, Y Z->1 | ps | 861.8 | 702.6 | 1.227 |
| EN enable, Y Z->0 | ps | 765.8 | — | — |
| EN disable, Y 0->Z | ps | 285.4 | 138.8 | 2.056 |
| EN disable, Y 1->Z | ps | 175.9 | — | — |
| C(A) mean | fF | 6.646 | 4.012 | 1.657 |
| C(A) rise | fF | 6.643 | 4.172 | 1.592 |
| C(A) fall | fF | 6.649 | 3.852 | 1.726 |
| C(A) mean (kit: bench) | fF | 6.646 | 5.08 | 1.308 |
| C(EN) mean | fF | 1.859 | 4.525 | 0.411 |
| C(EN) rise | fF | 1.859 | 5.238 | 0.355 |
| C(EN) fall | fF | 1.859 | 3.812 | 0.488 |
| C(EN) mean (kit: bench) | fF | 1.859 | 4.747 | 0.392 |
| leakage !A&!EN&!Y (kit: bench) | pW | 1362 | 1514 | 0.899 |
| leakage !A&!EN&Y (kit: bench) | pW | 221.2 | 344.5 | 0.642 |
| leakage !A&EN&Y | pW | 433.3 | 355 | 1.221 |
| leakage A&!EN&!Y (kit: bench) | pW | 659.3 | 759.6 | 0.868 |
| leakage A&!EN&Y (kit: bench) | pW | 374.2 | 497.6 | 0.752 |
| leakage A&EN&!Y | pW | 1118 | 1040 | 1.075 |
| cell_leakage_power | pW | 715 | 697.5 | 1.025 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B&Z` 347.8 pW vs 355 pW (0.980, within 10 %); `A&!TE_B&!Z` 1033 pW vs 1040 pW (0.993, within 10 %)

Disable arc, our disable deck on the kit's sg13g2_einvn_2 CDL (`charlib.kit_tables`) beside the kit's Liberty and ours; ps, mid point (slew 0.174 ns, load 0.1296 pF) and min .. max over the 7x7 table:

| table | hb_tinv_2 mid | hb_tinv_2 range | sg13g2_einvn_2 bench mid | sg13g2_einvn_2 bench range | sg13g2_einvn_2 Liberty mid | sg13g2_einvn_2 Liberty range | bench / kit Liberty (mid) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| EN disable cell_rise, Y 0->Z | 285.4 | 213.1 .. 956 | 90.71 | 37.91 .. 262.7 | 138.8 | 74.64 .. 416.7 | 0.654 |
| EN disable cell_fall, Y 1->Z | 175.9 | 103.4 .. 641.8 | -35.95 | -702.4 .. 13.91 | — | — | — |
| EN disable rise_transition, Y 0->Z | 39.71 | 39.66 .. 82.04 | 36.85 | 20.55 .. 214.6 | 138.8 | 74.64 .. 416.7 | 0.266 |
| EN disable fall_transition, Y 1->Z | 70.2 | 67.52 .. 360.9 | 85.84 | 18.58 .. 1180 | — | — | — |

Bench figures at or below zero (EN disable cell_fall, Y 1->Z): the kit's cell lets go of its output before its enable pin reaches 50 % (the kit's CDL drives that enable device from the pin itself, with no inverter between). The kit's Liberty lists no such table.

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_tinv_2 | sg13g2_einvn_2 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 16.33 | 16.33 | 1.000 |
| A->Y cell_rise | ps | 338 | 327.1 | 1.033 |
| A->Y cell_fall | ps | 262.9 | 284.8 | 0.923 |
| A->Y rise_transition | ps | 386.6 | 351 | 1.101 |
| A->Y fall_transition | ps | 261.6 | 272.5 | 0.960 |
| EN enable, Y Z->1 | ps | 385.4 | 312.4 | 1.234 |
| EN enable, Y Z->0 | ps | 346.9 | — | — |
| EN disable, Y 0->Z | ps | 162.2 | 75.67 | 2.144 |
| EN disable, Y 1->Z | ps | 118.2 | — | — |
| C(A) mean | fF | 6.869 | 4.272 | 1.608 |
| C(A) rise | fF | 6.87 | 4.355 | 1.577 |
| C(A) fall | fF | 6.868 | 4.189 | 1.640 |
| C(A) mean (kit: bench) | fF | 6.869 | 5.347 | 1.285 |
| C(EN) mean | fF | 1.994 | 5.255 | 0.379 |
| C(EN) rise | fF | 1.994 | 5.891 | 0.339 |
| C(EN) fall | fF | 1.994 | 4.619 | 0.432 |
| C(EN) mean (kit: bench) | fF | 1.994 | 5.371 | 0.371 |
| leakage !A&!EN&!Y (kit: bench) | pW | 82.1 | 127.2 | 0.645 |
| leakage !A&!EN&Y (kit: bench) | pW | 202.1 | 218.1 | 0.927 |
| leakage !A&EN&Y | pW | 603.3 | 581.5 | 1.037 |
| leakage A&!EN&!Y (kit: bench) | pW | 318 | 343.6 | 0.925 |
| leakage A&!EN&Y (kit: bench) | pW | 70.78 | 88.62 | 0.799 |
| leakage A&EN&!Y | pW | 760.9 | 739.2 | 1.029 |
| cell_leakage_power | pW | 425.2 | 660.4 | 0.644 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B&Z` 570.8 pW vs 581.5 pW (0.981, within 10 %); `A&!TE_B&!Z` 733.7 pW vs 739.2 pW (0.993, within 10 %)

Disable arc, our disable deck on the kit's sg13g2_einvn_2 CDL (`charlib.kit_tables`) beside the kit's Liberty and ours; ps, mid point (slew 0.174 ns, load 0.1296 pF) and min .. max over the 7x7 table:

| table | hb_tinv_2 mid | hb_tinv_2 range | sg13g2_einvn_2 bench mid | sg13g2_einvn_2 bench range | sg13g2_einvn_2 Liberty mid | sg13g2_einvn_2 Liberty range | bench / kit Liberty (mid) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| EN disable cell_rise, Y 0->Z | 162.2 | 98.44 .. 490.1 | 56.24 | 25.8 .. 137.5 | 75.67 | 37.94 .. 207.7 | 0.743 |
| EN disable cell_fall, Y 1->Z | 118.2 | 59.06 .. 372.6 | -12.1 | -301.1 .. 8.111 | — | — | — |
| EN disable rise_transition, Y 0->Z | 21.95 | 21.24 .. 45.44 | 27.03 | 9.242 .. 139.5 | 75.67 | 37.94 .. 207.7 | 0.357 |
| EN disable fall_transition, Y 1->Z | 43.77 | 28.69 .. 214.1 | 88.36 | 13.94 .. 1293 | — | — | — |

Bench figures at or below zero (EN disable cell_fall, Y 1->Z): the kit's cell lets go of its output before its enable pin reaches 50 % (the kit's CDL drives that enable device from the pin itself, with no inverter between). The kit's Liberty lists no such table.

## typ125: typ_1p20V_125C (mos_tt, 1.2 V, 125 C)

The kit ships no Liberty at typ_1p20V_125C (none in libs.ref/sg13g2_stdcell/lib): every kit figure at this corner is from the project's decks run on the kit's sg13g2_einvn_2 CDL ('kit: bench': delays, transitions, enable and disable at the mid point by the table decks, input capacitances by the pins deck, every leakage state by the leakage deck; cell_leakage_power by our convention), its area from the kit's LEF. The CDL has no layout parasitics, which the kit's Liberty at its own corners includes.

| figure | unit | hb_tinv_2 | sg13g2_einvn_2 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 16.33 | 16.33 | 1.000 |
| A->Y cell_rise (kit: bench) | ps | 504 | 454.9 | 1.108 |
| A->Y cell_fall (kit: bench) | ps | 375 | 366.3 | 1.024 |
| A->Y rise_transition (kit: bench) | ps | 620.3 | 552.6 | 1.123 |
| A->Y fall_transition (kit: bench) | ps | 412.8 | 401.8 | 1.027 |
| EN enable, Y Z->1 (kit: bench) | ps | 583.6 | 448.2 | 1.302 |
| EN enable, Y Z->0 (kit: bench) | ps | 518.1 | 389.9 | 1.329 |
| EN disable, Y 0->Z (kit: bench) | ps | 209.4 | 68.31 | 3.066 |
| EN disable, Y 1->Z (kit: bench) | ps | 146.2 | -12.95 | — |
| C(A) rise (kit: bench) | fF | 6.949 | 5.385 | 1.290 |
| C(A) fall (kit: bench) | fF | 6.954 | 5.397 | 1.289 |
| C(A) mean (kit: bench) | fF | 6.951 | 5.391 | 1.290 |
| C(EN) rise (kit: bench) | fF | 1.923 | 5.089 | 0.378 |
| C(EN) fall (kit: bench) | fF | 1.923 | 5.088 | 0.378 |
| C(EN) mean (kit: bench) | fF | 1.923 | 5.088 | 0.378 |
| leakage !A&!EN&!Y (kit: bench) | pW | 6262 | 8683 | 0.721 |
| leakage !A&!EN&Y (kit: bench) | pW | 2058 | 2769 | 0.743 |
| leakage !A&EN&Y (kit: bench) | pW | 4219 | 3514 | 1.201 |
| leakage A&!EN&!Y (kit: bench) | pW | 3649 | 4539 | 0.804 |
| leakage A&!EN&Y (kit: bench) | pW | 3729 | 4441 | 0.840 |
| leakage A&EN&!Y (kit: bench) | pW | 8558 | 7855 | 1.089 |
| cell_leakage_power (kit: bench) | pW | 5156 | 5396 | 0.956 |

Leakage bench on the kit's CDL, no kit Liberty here (libcheck.bench_reference): `!A&!EN&!Y (issue 17)` 8683 pW vs 8683 pW (1.0000, within 1 %); `!A&!EN&Y (issue 17)` 2769 pW vs 2769 pW (0.9998, within 1 %); `A&!EN&!Y (issue 17)` 4539 pW vs 4539 pW (0.9999, within 1 %); `A&!EN&Y (issue 17)` 4441 pW vs 4441 pW (0.9999, within 1 %); `!A&EN&Y above the kit's typ_1p20V_25C` 3514 pW above 201.6 pW (yes); `A&EN&!Y above the kit's typ_1p20V_25C` 7855 pW above 279.3 pW (yes); `!A&EN&Y above the kit's slow_1p08V_125C` 3514 pW above 355 pW (yes); `A&EN&!Y above the kit's slow_1p08V_125C` 7855 pW above 1040 pW (yes)

Disable arc, our disable deck on the kit's sg13g2_einvn_2 CDL (`charlib.kit_tables`) beside the kit's Liberty and ours; ps, mid point (slew 0.174 ns, load 0.1296 pF) and min .. max over the 7x7 table (the kit ships no Liberty at this corner: its Liberty columns are empty):

| table | hb_tinv_2 mid | hb_tinv_2 range | sg13g2_einvn_2 bench mid | sg13g2_einvn_2 bench range | sg13g2_einvn_2 Liberty mid | sg13g2_einvn_2 Liberty range | bench / kit Liberty (mid) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| EN disable cell_rise, Y 0->Z | 209.4 | 145.8 .. 620.3 | 68.31 | 31.53 .. 165.9 | — | — | — |
| EN disable cell_fall, Y 1->Z | 146.2 | 82.87 .. 457.8 | -12.95 | -341.9 .. 11.34 | — | — | — |
| EN disable rise_transition, Y 0->Z | 30.14 | 29.97 .. 66.91 | 32.83 | 14.53 .. 183.2 | — | — | — |
| EN disable fall_transition, Y 1->Z | 57.95 | 48.28 .. 281.3 | 93.26 | 14.48 .. 1337 | — | — | — |

Bench figures at or below zero (EN disable cell_fall, Y 1->Z): the kit's cell lets go of its output before its enable pin reaches 50 % (the kit's CDL drives that enable device from the pin itself, with no inverter between). The kit's Liberty lists no such table.

## ff125: ff_1p32V_125C (mos_ff, 1.32 V, 125 C, leakage only)

Not a Liberty corner (tech.LEAK_CORNERS): operating points only, the Liberty's leakage deck (docs/characterization.md) at this corner on our extracted netlist (build/cells/hb_tinv_2.pex.spice) beside the kit's sg13g2_einvn_2 from the same deck on its CDL ('kit: bench'). No kit Liberty looks here.

| leakage state | unit | hb_tinv_2 | sg13g2_einvn_2 (kit: bench) | ratio |
| --- | --- | ---: | ---: | ---: |
| !A&!EN&!Y | pW | 33005 | 52419 | 0.630 |
| !A&!EN&Y | pW | 13312 | 17264 | 0.771 |
| !A&EN&Y | pW | 24650 | 18417 | 1.338 |
| A&!EN&!Y | pW | 21314 | 27814 | 0.766 |
| A&!EN&Y | pW | 21964 | 25922 | 0.847 |
| A&EN&!Y | pW | 55395 | 49181 | 1.126 |
| cell_leakage_power | pW | 31211 | 32327 | 0.965 |

Leakage bench on the kit's CDL, no kit Liberty here (libcheck.bench_reference): `!A&EN&Y above the kit's typ_1p20V_25C` 18417 pW above 201.6 pW (yes); `A&EN&!Y above the kit's typ_1p20V_25C` 49181 pW above 279.3 pW (yes); `!A&EN&Y above the kit's slow_1p08V_125C` 18417 pW above 355 pW (yes); `A&EN&!Y above the kit's slow_1p08V_125C` 49181 pW above 1040 pW (yes); `!A&EN&Y above the kit's fast_1p32V_m40C` 18417 pW above 581.5 pW (yes); `A&EN&!Y above the kit's fast_1p32V_m40C` 49181 pW above 739.2 pW (yes)
