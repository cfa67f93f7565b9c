# hb_tinv_8 beside the kit's sg13g2_einvn_8

hb_tinv_8: tri-state inverting pre-driver, drive 8: Y = !A when EN = 1, Hi-Z when EN = 0.

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the kit Liberty (`sg13g2_stdcell_*.lib`, cell `sg13g2_einvn_8`).

* Delays at the mid table point: input slew 0.174 ns (20-80 %), external load 0.0648 pF. The kit's load index includes its output's own capacitance, so its table is read at 0.0648 pF + C(out).
* Pins: our A = the kit's A, our EN = the kit's !TE_B, our Y = the kit's Z ('!': the kit pin has the opposite sense).
* Leakage by state; a released output is held at 0 and at 1, so its level is part of the state. Rows marked 'kit: bench' take the kit's figure from the project's own decks run on the kit's sg13g2_einvn_8 CDL: leakage states its Liberty omits, and the input capacitance in our convention (the same pins deck reads the kit's circuit about 1.28x above the capacitance its Liberty lists; the C rows without 'bench' set our Liberty beside the kit's Liberty). The line under each table checks the leakage bench against the states the kit's Liberty lists (within 10 %).
* The kit Liberty gives only some enable/disable arcs and states no disable convention; ours uses a 10 kOhm pull (docs/characterization.md), so those rows compare loosely.
* cell_leakage_power: ours is the mean over input states (a released output's two levels averaged); the kit's is the mean of the states it lists.
* Ratio = ours / kit. Targets and the figures not met: reports/GAPS.md.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_tinv_8 | sg13g2_einvn_8 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 38.1 | 39.92 | 0.955 |
| A->Y cell_rise | ps | 135.8 | 111.9 | 1.214 |
| A->Y cell_fall | ps | 116.2 | 99.04 | 1.174 |
| A->Y rise_transition | ps | 105.1 | 100.2 | 1.050 |
| A->Y fall_transition | ps | 76.35 | 76.67 | 0.996 |
| EN enable, Y Z->1 | ps | 306 | 121.9 | 2.510 |
| EN enable, Y Z->0 | ps | 113.2 | — | — |
| EN disable, Y 0->Z | ps | 105.6 | 131.4 | 0.803 |
| EN disable, Y 1->Z | ps | 399.4 | — | — |
| C(A) mean | fF | 26.02 | 15.75 | 1.652 |
| C(A) rise | fF | 25.91 | 16.1 | 1.609 |
| C(A) fall | fF | 26.13 | 15.4 | 1.697 |
| C(A) mean (kit: bench) | fF | 26.02 | 18.82 | 1.383 |
| C(EN) mean | fF | 13.08 | 15.55 | 0.841 |
| C(EN) rise | fF | 13.67 | 17.64 | 0.775 |
| C(EN) fall | fF | 12.48 | 13.46 | 0.927 |
| C(EN) mean (kit: bench) | fF | 13.08 | 14.92 | 0.876 |
| leakage !A&!EN&!Y (kit: bench) | pW | 239.5 | 448 | 0.535 |
| leakage !A&!EN&Y (kit: bench) | pW | 216.6 | 283.5 | 0.764 |
| leakage !A&EN&Y | pW | 725.8 | 755.5 | 0.961 |
| leakage A&!EN&!Y (kit: bench) | pW | 309.3 | 400 | 0.773 |
| leakage A&!EN&Y (kit: bench) | pW | 145.6 | 216.5 | 0.673 |
| leakage A&EN&!Y | pW | 1037 | 1066 | 0.972 |
| cell_leakage_power | pW | 554.5 | 911 | 0.609 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B` 726.2 pW vs 755.5 pW (0.961, within 10 %); `A&!TE_B` 1046 pW vs 1066 pW (0.981, within 10 %)

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_tinv_8 | sg13g2_einvn_8 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 38.1 | 39.92 | 0.955 |
| A->Y cell_rise | ps | 178.9 | 158 | 1.132 |
| A->Y cell_fall | ps | 153.3 | 138.9 | 1.104 |
| A->Y rise_transition | ps | 141.1 | 142.7 | 0.989 |
| A->Y fall_transition | ps | 99.73 | 108.9 | 0.915 |
| EN enable, Y Z->1 | ps | 448.3 | 176 | 2.547 |
| EN enable, Y Z->0 | ps | 153.7 | — | — |
| EN disable, Y 0->Z | ps | 93.2 | 173.3 | 0.538 |
| EN disable, Y 1->Z | ps | 480.4 | — | — |
| C(A) mean | fF | 25.4 | 15.43 | 1.646 |
| C(A) rise | fF | 25.32 | 16.05 | 1.578 |
| C(A) fall | fF | 25.49 | 14.81 | 1.721 |
| C(A) mean (kit: bench) | fF | 25.4 | 18.02 | 1.409 |
| C(EN) mean | fF | 12.67 | 14.51 | 0.873 |
| C(EN) rise | fF | 13.53 | 16.63 | 0.813 |
| C(EN) fall | fF | 11.81 | 12.39 | 0.953 |
| C(EN) mean (kit: bench) | fF | 12.67 | 13.9 | 0.911 |
| leakage !A&!EN&!Y (kit: bench) | pW | 4900 | 5456 | 0.898 |
| leakage !A&!EN&Y (kit: bench) | pW | 338.3 | 775.5 | 0.436 |
| leakage !A&EN&Y | pW | 1256 | 1300 | 0.966 |
| leakage A&!EN&!Y (kit: bench) | pW | 2091 | 2437 | 0.858 |
| leakage A&!EN&Y (kit: bench) | pW | 949.7 | 1388 | 0.684 |
| leakage A&EN&!Y | pW | 3996 | 4040 | 0.989 |
| cell_leakage_power | pW | 2348 | 2670 | 0.879 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B` 1277 pW vs 1300 pW (0.983, within 10 %); `A&!TE_B` 4019 pW vs 4040 pW (0.995, within 10 %)

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_tinv_8 | sg13g2_einvn_8 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 38.1 | 39.92 | 0.955 |
| A->Y cell_rise | ps | 99.86 | 79.26 | 1.260 |
| A->Y cell_fall | ps | 89.82 | 74.91 | 1.199 |
| A->Y rise_transition | ps | 84.85 | 74 | 1.147 |
| A->Y fall_transition | ps | 66.48 | 62.1 | 1.071 |
| EN enable, Y Z->1 | ps | 221.9 | 79.68 | 2.785 |
| EN enable, Y Z->0 | ps | 83.07 | — | — |
| EN disable, Y 0->Z | ps | 123.2 | 105.3 | 1.170 |
| EN disable, Y 1->Z | ps | 344.4 | — | — |
| C(A) mean | fF | 26.3 | 16.5 | 1.594 |
| C(A) rise | fF | 26.22 | 16.83 | 1.558 |
| C(A) fall | fF | 26.38 | 16.18 | 1.630 |
| C(A) mean (kit: bench) | fF | 26.3 | 19.11 | 1.376 |
| C(EN) mean | fF | 13.98 | 16.76 | 0.834 |
| C(EN) rise | fF | 14.7 | 18.59 | 0.791 |
| C(EN) fall | fF | 13.26 | 14.93 | 0.888 |
| C(EN) mean (kit: bench) | fF | 13.98 | 16.22 | 0.862 |
| leakage !A&!EN&!Y (kit: bench) | pW | 106.6 | 356.5 | 0.299 |
| leakage !A&!EN&Y (kit: bench) | pW | 586.8 | 714.3 | 0.821 |
| leakage !A&EN&Y | pW | 2218 | 2231 | 0.994 |
| leakage A&!EN&!Y (kit: bench) | pW | 1050 | 1232 | 0.852 |
| leakage A&!EN&Y (kit: bench) | pW | 61.37 | 201.9 | 0.304 |
| leakage A&EN&!Y | pW | 2849 | 2862 | 0.996 |
| cell_leakage_power | pW | 1492 | 2546 | 0.586 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B` 2197 pW vs 2231 pW (0.985, within 10 %); `A&!TE_B` 2865 pW vs 2862 pW (1.001, within 10 %)
