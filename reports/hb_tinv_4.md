# hb_tinv_4 beside the kit's sg13g2_einvn_4

hb_tinv_4: tri-state inverting pre-driver, drive 4: Y = !A when EN = 1, Hi-Z when EN = 0.

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the kit Liberty (`sg13g2_stdcell_*.lib`, cell `sg13g2_einvn_4`).

* Delays at the mid table point: input slew 0.174 ns (20-80 %), external load 0.0648 pF. The kit's load index includes its output's own capacitance, so its table is read at 0.0648 pF + C(out).
* Pins: our A = the kit's A, our EN = the kit's !TE_B, our Y = the kit's Z ('!': the kit pin has the opposite sense).
* Leakage by state; a released output is held at 0 and at 1, so its level is part of the state. Rows marked 'kit: bench' take the kit's figure from the project's own decks run on the kit's sg13g2_einvn_4 CDL: leakage states its Liberty omits, and the input capacitance in our convention (the same pins deck reads the kit's circuit about 1.28x above the capacitance its Liberty lists; the C rows without 'bench' set our Liberty beside the kit's Liberty). The line under each table checks the leakage bench against the states the kit's Liberty lists (within 10 %).
* The kit Liberty gives only some enable/disable arcs and states no disable convention; ours uses a 10 kOhm pull (docs/characterization.md), so those rows compare loosely.
* cell_leakage_power: ours is the mean over input states (a released output's two levels averaged); the kit's is the mean of the states it lists.
* Ratio = ours / kit. Targets and the figures not met: reports/GAPS.md.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_tinv_4 | sg13g2_einvn_4 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 23.59 | 23.59 | 1.000 |
| A->Y cell_rise | ps | 187.7 | 176.8 | 1.062 |
| A->Y cell_fall | ps | 153.8 | 152.6 | 1.007 |
| A->Y rise_transition | ps | 166.4 | 161.8 | 1.029 |
| A->Y fall_transition | ps | 109.6 | 121.2 | 0.904 |
| EN enable, Y Z->1 | ps | 292.7 | 177 | 1.654 |
| EN enable, Y Z->0 | ps | 149.8 | — | — |
| EN disable, Y 0->Z | ps | 69.82 | 102.2 | 0.683 |
| EN disable, Y 1->Z | ps | 284.5 | — | — |
| C(A) mean | fF | 13.05 | 7.962 | 1.639 |
| C(A) rise | fF | 12.96 | 8.135 | 1.593 |
| C(A) fall | fF | 13.14 | 7.788 | 1.687 |
| C(A) mean (kit: bench) | fF | 13.05 | 9.814 | 1.330 |
| C(EN) mean | fF | 7.528 | 9.063 | 0.831 |
| C(EN) rise | fF | 7.821 | 10.4 | 0.752 |
| C(EN) fall | fF | 7.235 | 7.73 | 0.936 |
| C(EN) mean (kit: bench) | fF | 7.528 | 9.453 | 0.796 |
| leakage !A&!EN&!Y (kit: bench) | pW | 125.2 | 263.7 | 0.475 |
| leakage !A&!EN&Y (kit: bench) | pW | 113.7 | 181.8 | 0.626 |
| leakage !A&EN&Y | pW | 374.3 | 399.5 | 0.937 |
| leakage A&!EN&!Y (kit: bench) | pW | 160.1 | -823.2 | -0.194 |
| leakage A&!EN&Y (kit: bench) | pW | 78.25 | 148 | 0.529 |
| leakage A&EN&!Y | pW | 529.8 | 555 | 0.955 |
| cell_leakage_power | pW | 285.7 | 477.3 | 0.599 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B` 383.7 pW vs 399.5 pW (0.960, within 10 %); `A&!TE_B` 542.9 pW vs 555 pW (0.978, within 10 %)

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_tinv_4 | sg13g2_einvn_4 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 23.59 | 23.59 | 1.000 |
| A->Y cell_rise | ps | 259.9 | 248.1 | 1.048 |
| A->Y cell_fall | ps | 209.1 | 213.3 | 0.980 |
| A->Y rise_transition | ps | 247.4 | 235.6 | 1.050 |
| A->Y fall_transition | ps | 164.8 | 177.2 | 0.930 |
| EN enable, Y Z->1 | ps | 422.8 | 255.2 | 1.657 |
| EN enable, Y Z->0 | ps | 208.9 | — | — |
| EN disable, Y 0->Z | ps | 59.27 | 139 | 0.426 |
| EN disable, Y 1->Z | ps | 330.3 | — | — |
| C(A) mean | fF | 12.73 | 7.802 | 1.632 |
| C(A) rise | fF | 12.65 | 8.112 | 1.559 |
| C(A) fall | fF | 12.82 | 7.492 | 1.711 |
| C(A) mean (kit: bench) | fF | 12.73 | 9.408 | 1.354 |
| C(EN) mean | fF | 7.292 | 8.432 | 0.865 |
| C(EN) rise | fF | 7.719 | 9.786 | 0.789 |
| C(EN) fall | fF | 6.866 | 7.079 | 0.970 |
| C(EN) mean (kit: bench) | fF | 7.292 | 8.844 | 0.825 |
| leakage !A&!EN&!Y (kit: bench) | pW | 2470 | 2965 | 0.833 |
| leakage !A&!EN&Y (kit: bench) | pW | 188.7 | 625.5 | 0.302 |
| leakage !A&EN&Y | pW | 681.7 | 717.4 | 0.950 |
| leakage A&!EN&!Y (kit: bench) | pW | 1065 | 1456 | 0.731 |
| leakage A&!EN&Y (kit: bench) | pW | 494.4 | 931.8 | 0.531 |
| leakage A&EN&!Y | pW | 2052 | 2088 | 0.983 |
| cell_leakage_power | pW | 1211 | 1402 | 0.863 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B` 705.2 pW vs 717.4 pW (0.983, within 10 %); `A&!TE_B` 2076 pW vs 2088 pW (0.995, within 10 %)

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_tinv_4 | sg13g2_einvn_4 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 23.59 | 23.59 | 1.000 |
| A->Y cell_rise | ps | 139.1 | 126.3 | 1.101 |
| A->Y cell_fall | ps | 121.6 | 116.5 | 1.044 |
| A->Y rise_transition | ps | 120.4 | 116.6 | 1.033 |
| A->Y fall_transition | ps | 89.86 | 95.7 | 0.939 |
| EN enable, Y Z->1 | ps | 209.9 | 119.7 | 1.754 |
| EN enable, Y Z->0 | ps | 112.9 | — | — |
| EN disable, Y 0->Z | ps | 86.52 | 79.22 | 1.092 |
| EN disable, Y 1->Z | ps | 249.9 | — | — |
| C(A) mean | fF | 13.2 | 8.342 | 1.582 |
| C(A) rise | fF | 13.14 | 8.504 | 1.546 |
| C(A) fall | fF | 13.25 | 8.18 | 1.620 |
| C(A) mean (kit: bench) | fF | 13.2 | 9.949 | 1.327 |
| C(EN) mean | fF | 8.015 | 9.805 | 0.817 |
| C(EN) rise | fF | 8.373 | 11 | 0.761 |
| C(EN) fall | fF | 7.658 | 8.608 | 0.890 |
| C(EN) mean (kit: bench) | fF | 8.015 | 10.21 | 0.785 |
| leakage !A&!EN&!Y (kit: bench) | pW | 61.58 | 255.4 | 0.241 |
| leakage !A&!EN&Y (kit: bench) | pW | 301.6 | 435.3 | 0.693 |
| leakage !A&EN&Y | pW | 1131 | 1155 | 0.979 |
| leakage A&!EN&!Y (kit: bench) | pW | 533.3 | 691.5 | 0.771 |
| leakage A&!EN&Y (kit: bench) | pW | 38.94 | 178.2 | 0.219 |
| leakage A&EN&!Y | pW | 1446 | 1470 | 0.984 |
| cell_leakage_power | pW | 761.2 | 1313 | 0.580 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B` 1137 pW vs 1155 pW (0.984, within 10 %); `A&!TE_B` 1468 pW vs 1470 pW (0.998, within 10 %)
