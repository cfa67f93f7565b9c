# hb_tinv_2 beside the kit's sg13g2_einvn_2

hb_tinv_2: tri-state inverting pre-driver, drive 2: Y = !A when EN = 1, Hi-Z when EN = 0.

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the kit Liberty (`sg13g2_stdcell_*.lib`, cell `sg13g2_einvn_2`).

* Delays at the mid table point: input slew 0.174 ns (20-80 %), external load 0.0648 pF. The kit's load index includes its output's own capacitance, so its table is read at 0.0648 pF + C(out).
* Pins: our A = the kit's A, our EN = the kit's !TE_B, our Y = the kit's Z ('!': the kit pin has the opposite sense).
* Leakage by state; a released output is held at 0 and at 1, so its level is part of the state. Rows marked 'kit: bench' take the kit's figure from the project's leakage bench on the kit's sg13g2_einvn_2 CDL (its Liberty omits that state); the line under each table checks that bench against the states the kit's Liberty lists (within 10 %).
* The kit Liberty gives only some enable/disable arcs and states no disable convention; ours uses a 10 kOhm pull (docs/characterization.md), so those rows compare loosely.
* cell_leakage_power: ours is the mean over input states (a released output's two levels averaged); the kit's is the mean of the states it lists.
* Ratio = ours / kit. Targets and the figures not met: GAPS.md.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_tinv_2 | sg13g2_einvn_2 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 14.52 | 16.33 | 0.889 |
| A->Y cell_rise | ps | 291.9 | 286.8 | 1.018 |
| A->Y cell_fall | ps | 221.2 | 240.6 | 0.919 |
| A->Y rise_transition | ps | 305.6 | 284.6 | 1.074 |
| A->Y fall_transition | ps | 190.3 | 205.7 | 0.925 |
| EN enable, Y Z->1 | ps | 356.9 | 279.6 | 1.276 |
| EN enable, Y Z->0 | ps | 217.1 | — | — |
| EN disable, Y 0->Z | ps | 50.86 | 100.8 | 0.505 |
| EN disable, Y 1->Z | ps | 232.1 | — | — |
| C(A) mean | fF | 6.759 | 4.082 | 1.656 |
| C(A) rise | fF | 6.703 | 4.171 | 1.607 |
| C(A) fall | fF | 6.815 | 3.993 | 1.707 |
| C(EN) mean | fF | 4.751 | 4.86 | 0.978 |
| C(EN) rise | fF | 4.896 | 5.563 | 0.880 |
| C(EN) fall | fF | 4.606 | 4.157 | 1.108 |
| leakage !A&!EN&!Y (kit: bench) | pW | 68.48 | 138.3 | 0.495 |
| leakage !A&!EN&Y (kit: bench) | pW | 62.75 | 97.63 | 0.643 |
| leakage !A&EN&Y | pW | 199 | 201.6 | 0.987 |
| leakage A&!EN&!Y (kit: bench) | pW | 85.93 | 125.8 | 0.683 |
| leakage A&!EN&Y (kit: bench) | pW | 45.01 | 80.47 | 0.559 |
| leakage A&EN&!Y | pW | 276.8 | 279.3 | 0.991 |
| cell_leakage_power | pW | 151.7 | 240.4 | 0.631 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B&Z` 192.4 pW vs 201.6 pW (0.955, within 10 %); `A&!TE_B&!Z` 271.4 pW vs 279.3 pW (0.972, within 10 %)

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_tinv_2 | sg13g2_einvn_2 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 14.52 | 16.33 | 0.889 |
| A->Y cell_rise | ps | 422.9 | 409.7 | 1.032 |
| A->Y cell_fall | ps | 320.8 | 341.6 | 0.939 |
| A->Y rise_transition | ps | 467.9 | 428 | 1.093 |
| A->Y fall_transition | ps | 309.6 | 315.3 | 0.982 |
| EN enable, Y Z->1 | ps | 524.8 | 408.6 | 1.284 |
| EN enable, Y Z->0 | ps | 319.7 | — | — |
| EN disable, Y 0->Z | ps | 45.58 | 138.8 | 0.328 |
| EN disable, Y 1->Z | ps | 276.1 | — | — |
| C(A) mean | fF | 6.595 | 4.012 | 1.644 |
| C(A) rise | fF | 6.539 | 4.172 | 1.567 |
| C(A) fall | fF | 6.65 | 3.852 | 1.727 |
| C(EN) mean | fF | 4.6 | 4.525 | 1.017 |
| C(EN) rise | fF | 4.812 | 5.238 | 0.919 |
| C(EN) fall | fF | 4.388 | 3.812 | 1.151 |
| leakage !A&!EN&!Y (kit: bench) | pW | 1255 | 1514 | 0.828 |
| leakage !A&!EN&Y (kit: bench) | pW | 114.2 | 344.5 | 0.331 |
| leakage !A&EN&Y | pW | 395.1 | 355 | 1.113 |
| leakage A&!EN&!Y (kit: bench) | pW | 552.3 | 759.6 | 0.727 |
| leakage A&!EN&Y (kit: bench) | pW | 267.2 | 497.6 | 0.537 |
| leakage A&EN&!Y | pW | 1080 | 1040 | 1.039 |
| cell_leakage_power | pW | 642.3 | 697.5 | 0.921 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B&Z` 347.8 pW vs 355 pW (0.980, within 10 %); `A&!TE_B&!Z` 1033 pW vs 1040 pW (0.993, within 10 %)

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_tinv_2 | sg13g2_einvn_2 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 14.52 | 16.33 | 0.889 |
| A->Y cell_rise | ps | 205.2 | 204.2 | 1.005 |
| A->Y cell_fall | ps | 170.1 | 183.9 | 0.925 |
| A->Y rise_transition | ps | 202.3 | 195.7 | 1.034 |
| A->Y fall_transition | ps | 140.7 | 157.3 | 0.894 |
| EN enable, Y Z->1 | ps | 243.9 | 191.3 | 1.275 |
| EN enable, Y Z->0 | ps | 161.8 | — | — |
| EN disable, Y 0->Z | ps | 65.58 | 75.66 | 0.867 |
| EN disable, Y 1->Z | ps | 199.1 | — | — |
| C(A) mean | fF | 6.838 | 4.272 | 1.601 |
| C(A) rise | fF | 6.807 | 4.355 | 1.563 |
| C(A) fall | fF | 6.868 | 4.189 | 1.640 |
| C(EN) mean | fF | 5.029 | 5.255 | 0.957 |
| C(EN) rise | fF | 5.207 | 5.891 | 0.884 |
| C(EN) fall | fF | 4.852 | 4.619 | 1.050 |
| leakage !A&!EN&!Y (kit: bench) | pW | 39.59 | 127.2 | 0.311 |
| leakage !A&!EN&Y (kit: bench) | pW | 159.6 | 218.1 | 0.732 |
| leakage !A&EN&Y | pW | 587.8 | 581.5 | 1.011 |
| leakage A&!EN&!Y (kit: bench) | pW | 275.5 | 343.6 | 0.802 |
| leakage A&!EN&Y (kit: bench) | pW | 28.28 | 88.62 | 0.319 |
| leakage A&EN&!Y | pW | 745.5 | 739.2 | 1.009 |
| cell_leakage_power | pW | 396.2 | 660.4 | 0.600 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B&Z` 570.8 pW vs 581.5 pW (0.981, within 10 %); `A&!TE_B&!Z` 733.7 pW vs 739.2 pW (0.993, within 10 %)
