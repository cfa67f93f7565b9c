# hb_tinv_2 beside the kit's sg13g2_einvn_2

hb_tinv_2: tri-state inverting pre-driver, drive 2: Y = !A when EN = 1, Hi-Z when EN = 0.

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the kit Liberty (`sg13g2_stdcell_*.lib`, cell `sg13g2_einvn_2`).

* Delays at the mid table point: input slew 0.174 ns (20-80 %), external load 0.0648 pF. The kit's load index includes its output's own capacitance, so its table is read at 0.0648 pF + C(out).
* Pins: our A = the kit's A, our EN = the kit's !TE_B, our Y = the kit's Z ('!': the kit pin has the opposite sense).
* Leakage by state; a released output is held at 0 and at 1, so its level is part of the state. Rows marked 'kit: bench' take the kit's figure from the project's own decks run on the kit's sg13g2_einvn_2 CDL: leakage states its Liberty omits, and the input capacitance in our convention (the same pins deck reads the kit's circuit about 1.28x above the capacitance its Liberty lists; the C rows without 'bench' set our Liberty beside the kit's Liberty). The line under each table checks the leakage bench against the states the kit's Liberty lists (within 10 %).
* The kit Liberty gives only some enable/disable arcs and states no disable convention; ours uses a 10 kOhm pull (docs/characterization.md), so those rows compare loosely.
* cell_leakage_power: ours is the mean over input states (a released output's two levels averaged); the kit's is the mean of the states it lists.
* Ratio = ours / kit. Targets and the figures not met: reports/GAPS.md.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_tinv_2 | sg13g2_einvn_2 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 14.52 | 16.33 | 0.889 |
| A->Y cell_rise | ps | 291.9 | 286.8 | 1.017 |
| A->Y cell_fall | ps | 221.1 | 240.6 | 0.919 |
| A->Y rise_transition | ps | 305.5 | 284.6 | 1.074 |
| A->Y fall_transition | ps | 190.3 | 205.7 | 0.925 |
| EN enable, Y Z->1 | ps | 356.8 | 279.6 | 1.276 |
| EN enable, Y Z->0 | ps | 217 | — | — |
| EN disable, Y 0->Z | ps | 50.84 | 100.8 | 0.504 |
| EN disable, Y 1->Z | ps | 232.1 | — | — |
| C(A) mean | fF | 6.765 | 4.082 | 1.657 |
| C(A) rise | fF | 6.709 | 4.171 | 1.609 |
| C(A) fall | fF | 6.821 | 3.993 | 1.708 |
| C(A) mean (kit: bench) | fF | 6.765 | 5.241 | 1.291 |
| C(EN) mean | fF | 4.751 | 4.86 | 0.978 |
| C(EN) rise | fF | 4.896 | 5.563 | 0.880 |
| C(EN) fall | fF | 4.606 | 4.157 | 1.108 |
| C(EN) mean (kit: bench) | fF | 4.751 | 5.1 | 0.932 |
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
| A->Y cell_rise | ps | 422.8 | 409.7 | 1.032 |
| A->Y cell_fall | ps | 320.7 | 341.6 | 0.939 |
| A->Y rise_transition | ps | 467.8 | 428 | 1.093 |
| A->Y fall_transition | ps | 309.6 | 315.3 | 0.982 |
| EN enable, Y Z->1 | ps | 524.8 | 408.6 | 1.284 |
| EN enable, Y Z->0 | ps | 319.7 | — | — |
| EN disable, Y 0->Z | ps | 45.56 | 138.8 | 0.328 |
| EN disable, Y 1->Z | ps | 276.1 | — | — |
| C(A) mean | fF | 6.601 | 4.012 | 1.645 |
| C(A) rise | fF | 6.545 | 4.172 | 1.569 |
| C(A) fall | fF | 6.656 | 3.852 | 1.728 |
| C(A) mean (kit: bench) | fF | 6.601 | 5.036 | 1.311 |
| C(EN) mean | fF | 4.6 | 4.525 | 1.017 |
| C(EN) rise | fF | 4.812 | 5.238 | 0.919 |
| C(EN) fall | fF | 4.388 | 3.812 | 1.151 |
| C(EN) mean (kit: bench) | fF | 4.6 | 4.779 | 0.963 |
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
| A->Y cell_fall | ps | 170 | 183.9 | 0.925 |
| A->Y rise_transition | ps | 202.3 | 195.7 | 1.034 |
| A->Y fall_transition | ps | 140.7 | 157.3 | 0.894 |
| EN enable, Y Z->1 | ps | 243.8 | 191.3 | 1.275 |
| EN enable, Y Z->0 | ps | 161.8 | — | — |
| EN disable, Y 0->Z | ps | 65.56 | 75.66 | 0.866 |
| EN disable, Y 1->Z | ps | 199.1 | — | — |
| C(A) mean | fF | 6.844 | 4.272 | 1.602 |
| C(A) rise | fF | 6.813 | 4.355 | 1.564 |
| C(A) fall | fF | 6.875 | 4.189 | 1.641 |
| C(A) mean (kit: bench) | fF | 6.844 | 5.306 | 1.290 |
| C(EN) mean | fF | 5.029 | 5.255 | 0.957 |
| C(EN) rise | fF | 5.207 | 5.891 | 0.884 |
| C(EN) fall | fF | 4.852 | 4.619 | 1.050 |
| C(EN) mean (kit: bench) | fF | 5.029 | 5.498 | 0.915 |
| leakage !A&!EN&!Y (kit: bench) | pW | 39.59 | 127.2 | 0.311 |
| leakage !A&!EN&Y (kit: bench) | pW | 159.6 | 218.1 | 0.732 |
| leakage !A&EN&Y | pW | 587.8 | 581.5 | 1.011 |
| leakage A&!EN&!Y (kit: bench) | pW | 275.5 | 343.6 | 0.802 |
| leakage A&!EN&Y (kit: bench) | pW | 28.28 | 88.62 | 0.319 |
| leakage A&EN&!Y | pW | 745.5 | 739.2 | 1.009 |
| cell_leakage_power | pW | 396.2 | 660.4 | 0.600 |

Leakage bench on the kit's CDL against its Liberty: `!A&!TE_B&Z` 570.8 pW vs 581.5 pW (0.981, within 10 %); `A&!TE_B&!Z` 733.7 pW vs 739.2 pW (0.993, within 10 %)
