# hb_tinv_2 beside the kit's sg13g2_einvn_2

Written by `python3 -m haburst.report` from the committed Liberty (`lib/hb_*.lib`) and the kit Liberty (`sg13g2_stdcell_*.lib`, cell `sg13g2_einvn_2`).

* Delays at the mid table point: input slew 0.174 ns (20-80 %), external load 0.0648 pF. The kit's load index includes Z's own capacitance, so its table is read at 0.0648 pF + C(Z).
* sg13g2_einvn_2's TE_B is active low: 'enabled' = our EN=1 / its TE_B=0; 'Hi-Z' = our EN=0 / its TE_B=1. The kit lists leakage only for the two enabled states; our Hi-Z leakage is the mean of Y held at VSS and at VDD.
* The kit Liberty gives only the rise forms of its enable/disable arcs; its disable convention is not stated (its table is flat in load), ours uses a 10 kOhm pull (docs/characterization.md), so those rows compare loosely.
* Ratio = ours / kit.

## typ: typ_1p20V_25C (mos_tt, 1.2 V, 25 C)

| figure | unit | hb_tinv_2 | sg13g2_einvn_2 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 14.52 | 16.33 | 0.889 |
| A->Y rise | ps | 280.8 | 286.8 | 0.979 |
| A->Y fall | ps | 222.5 | 240.6 | 0.925 |
| A->Y rise_transition | ps | 283 | 284.6 | 0.995 |
| A->Y fall_transition | ps | 191.3 | 205.7 | 0.930 |
| enable, Y rise | ps | 295.3 | 279.6 | 1.056 |
| enable, Y fall | ps | 207.1 | — | — |
| disable, Y 0->Z | ps | 38.79 | 100.8 | 0.385 |
| disable, Y 1->Z | ps | 191.9 | — | — |
| C(A) rise | fF | 5.742 | 4.171 | 1.377 |
| C(A) fall | fF | 5.622 | 3.993 | 1.408 |
| C(EN) rise | fF | 3.048 | 5.563 | 0.548 |
| C(EN) fall | fF | 2.986 | 4.157 | 0.718 |
| leakage A=0, enabled (Y=1) | pW | 140.2 | 201.6 | 0.695 |
| leakage A=1, enabled (Y=0) | pW | 212.9 | 279.3 | 0.762 |
| leakage A=0, Hi-Z | pW | 112.2 | — | — |
| leakage A=1, Hi-Z | pW | 94.26 | — | — |
| cell_leakage_power | pW | 139.9 | 240.4 | 0.582 |

## slow: slow_1p08V_125C (mos_ss, 1.08 V, 125 C)

| figure | unit | hb_tinv_2 | sg13g2_einvn_2 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 14.52 | 16.33 | 0.889 |
| A->Y rise | ps | 414.9 | 409.7 | 1.013 |
| A->Y fall | ps | 330.5 | 341.6 | 0.968 |
| A->Y rise_transition | ps | 438.1 | 428 | 1.024 |
| A->Y fall_transition | ps | 313.5 | 315.3 | 0.994 |
| enable, Y rise | ps | 442 | 408.6 | 1.082 |
| enable, Y fall | ps | 300.4 | — | — |
| disable, Y 0->Z | ps | 30.65 | 138.8 | 0.221 |
| disable, Y 1->Z | ps | 219.6 | — | — |
| C(A) rise | fF | 5.382 | 4.172 | 1.290 |
| C(A) fall | fF | 5.269 | 3.852 | 1.368 |
| C(EN) rise | fF | 2.99 | 5.238 | 0.571 |
| C(EN) fall | fF | 2.832 | 3.812 | 0.743 |
| leakage A=0, enabled (Y=1) | pW | 360.3 | 355 | 1.015 |
| leakage A=1, enabled (Y=0) | pW | 1369 | 1040 | 1.317 |
| leakage A=0, Hi-Z | pW | 553.4 | — | — |
| leakage A=1, Hi-Z | pW | 414.5 | — | — |
| cell_leakage_power | pW | 674.4 | 697.5 | 0.967 |

## fast: fast_1p32V_m40C (mos_ff, 1.32 V, -40 C)

| figure | unit | hb_tinv_2 | sg13g2_einvn_2 | ratio |
| --- | --- | ---: | ---: | ---: |
| area | um^2 | 14.52 | 16.33 | 0.889 |
| A->Y rise | ps | 190.6 | 204.2 | 0.933 |
| A->Y fall | ps | 165.2 | 183.9 | 0.899 |
| A->Y rise_transition | ps | 184.9 | 195.7 | 0.945 |
| A->Y fall_transition | ps | 139.2 | 157.3 | 0.885 |
| enable, Y rise | ps | 195.8 | 191.3 | 1.023 |
| enable, Y fall | ps | 158.9 | — | — |
| disable, Y 0->Z | ps | 51.99 | 75.66 | 0.687 |
| disable, Y 1->Z | ps | 168.2 | — | — |
| C(A) rise | fF | 6.149 | 4.355 | 1.412 |
| C(A) fall | fF | 6.037 | 4.189 | 1.441 |
| C(EN) rise | fF | 3.284 | 5.891 | 0.558 |
| C(EN) fall | fF | 3.151 | 4.619 | 0.682 |
| leakage A=0, enabled (Y=1) | pW | 322.3 | 581.5 | 0.554 |
| leakage A=1, enabled (Y=0) | pW | 589 | 739.2 | 0.797 |
| leakage A=0, Hi-Z | pW | 185.6 | — | — |
| leakage A=1, Hi-Z | pW | 281 | — | — |
| cell_leakage_power | pW | 344.5 | 660.4 | 0.522 |
