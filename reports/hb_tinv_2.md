# hb_tinv_2 beside the kit's sg13g2_einvn_2

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the kit Liberty (`sg13g2_stdcell_*.lib`, cell `sg13g2_einvn_2`).

* Delays at the mid table point: input slew 0.174 ns (20-80 %), external load 0.0648 pF. The kit's load index includes Z's own capacitance, so its table is read at 0.0648 pF + C(Z).
* sg13g2_einvn_2's TE_B is active low: 'enabled' = our EN=1 / its TE_B=0; 'Hi-Z' = our EN=0 / its TE_B=1. The kit lists leakage only for the two enabled states; our Hi-Z leakage is the mean of Y held at VSS and at VDD.
* The kit Liberty gives only the rise forms of its enable/disable arcs; its disable convention is not stated (its table is flat in load), ours uses a 10 kOhm pull (docs/characterization.md), so those rows compare loosely.
* The kit's Hi-Z leakage (rows marked 'kit: bench') is simulated: the project's leakage bench (docs/characterization.md) on the kit's sg13g2_einvn_2 CDL, which carries no diffusion areas. The line under each table checks that bench against the two states the kit's Liberty lists (within 10 %).
* The kit's cell_leakage_power is the mean of its two enabled states; ours is the mean of all four.
* Ratio = ours / kit.
* What limits the enabled-state leakage, and the orderings tried: docs/leakage.md.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_tinv_2 | sg13g2_einvn_2 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 14.52 | 16.33 | 0.889 |
| A->Y rise | ps | 292 | 286.8 | 1.018 |
| A->Y fall | ps | 231.4 | 240.6 | 0.962 |
| A->Y rise_transition | ps | 292.7 | 284.6 | 1.029 |
| A->Y fall_transition | ps | 199 | 205.7 | 0.968 |
| enable, Y rise | ps | 312.8 | 279.6 | 1.119 |
| enable, Y fall | ps | 212.4 | — | — |
| disable, Y 0->Z | ps | 41.57 | 100.8 | 0.412 |
| disable, Y 1->Z | ps | 202.3 | — | — |
| C(A) rise | fF | 7.325 | 4.171 | 1.756 |
| C(A) fall | fF | 7.181 | 3.993 | 1.798 |
| C(EN) rise | fF | 4.289 | 5.563 | 0.771 |
| C(EN) fall | fF | 4.22 | 4.157 | 1.015 |
| leakage A=0, enabled (Y=1) | pW | 141.7 | 201.6 | 0.703 |
| leakage A=1, enabled (Y=0) | pW | 211.9 | 279.3 | 0.759 |
| leakage A=0, Hi-Z (kit: bench) | pW | 113.2 | 118 | 0.959 |
| leakage A=1, Hi-Z (kit: bench) | pW | 93.96 | 103.2 | 0.911 |
| cell_leakage_power | pW | 140.2 | 240.4 | 0.583 |

Leakage bench on the kit's CDL against its Liberty, enabled states: `!A&!TE_B&Z` 192.4 pW vs 201.6 pW (0.955, within 10 %); `A&!TE_B&!Z` 271.4 pW vs 279.3 pW (0.972, within 10 %)

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_tinv_2 | sg13g2_einvn_2 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 14.52 | 16.33 | 0.889 |
| A->Y rise | ps | 431 | 409.7 | 1.052 |
| A->Y fall | ps | 343 | 341.6 | 1.004 |
| A->Y rise_transition | ps | 450.6 | 428 | 1.053 |
| A->Y fall_transition | ps | 323.7 | 315.3 | 1.027 |
| enable, Y rise | ps | 464.3 | 408.6 | 1.136 |
| enable, Y fall | ps | 307.6 | — | — |
| disable, Y 0->Z | ps | 33.47 | 138.8 | 0.241 |
| disable, Y 1->Z | ps | 230.8 | — | — |
| C(A) rise | fF | 6.963 | 4.172 | 1.669 |
| C(A) fall | fF | 6.823 | 3.852 | 1.771 |
| C(EN) rise | fF | 4.257 | 5.238 | 0.813 |
| C(EN) fall | fF | 4.065 | 3.812 | 1.066 |
| leakage A=0, enabled (Y=1) | pW | 360.8 | 355 | 1.016 |
| leakage A=1, enabled (Y=0) | pW | 1369 | 1040 | 1.317 |
| leakage A=0, Hi-Z (kit: bench) | pW | 553.9 | 929.4 | 0.596 |
| leakage A=1, Hi-Z (kit: bench) | pW | 414.7 | 628.6 | 0.660 |
| cell_leakage_power | pW | 674.7 | 697.5 | 0.967 |

Leakage bench on the kit's CDL against its Liberty, enabled states: `!A&!TE_B&Z` 347.8 pW vs 355 pW (0.980, within 10 %); `A&!TE_B&!Z` 1033 pW vs 1040 pW (0.993, within 10 %)

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_tinv_2 | sg13g2_einvn_2 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 14.52 | 16.33 | 0.889 |
| A->Y rise | ps | 198.6 | 204.2 | 0.972 |
| A->Y fall | ps | 172 | 183.9 | 0.935 |
| A->Y rise_transition | ps | 192.3 | 195.7 | 0.983 |
| A->Y fall_transition | ps | 145.5 | 157.3 | 0.925 |
| enable, Y rise | ps | 210 | 191.3 | 1.098 |
| enable, Y fall | ps | 163.2 | — | — |
| disable, Y 0->Z | ps | 54.93 | 75.66 | 0.726 |
| disable, Y 1->Z | ps | 177.7 | — | — |
| C(A) rise | fF | 7.736 | 4.355 | 1.776 |
| C(A) fall | fF | 7.601 | 4.189 | 1.815 |
| C(EN) rise | fF | 4.54 | 5.891 | 0.771 |
| C(EN) fall | fF | 4.387 | 4.619 | 0.950 |
| leakage A=0, enabled (Y=1) | pW | 326.4 | 581.5 | 0.561 |
| leakage A=1, enabled (Y=0) | pW | 582.6 | 739.2 | 0.788 |
| leakage A=0, Hi-Z (kit: bench) | pW | 187.9 | 172.7 | 1.088 |
| leakage A=1, Hi-Z (kit: bench) | pW | 278 | 216.1 | 1.286 |
| cell_leakage_power | pW | 343.8 | 660.4 | 0.521 |

Leakage bench on the kit's CDL against its Liberty, enabled states: `!A&!TE_B&Z` 570.8 pW vs 581.5 pW (0.981, within 10 %); `A&!TE_B&!Z` 733.7 pW vs 739.2 pW (0.993, within 10 %)
