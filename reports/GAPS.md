# GAPS: targets not met

Written by `python3 -m haburst.gaps` from the committed `lib/hb_*.lib`, the kit's Liberty and, for the states the kit's Liberty omits (Hi-Z), the same leakage bench run on the kit peer's CDL. Targets (haburst/cells/tinv.py, ratios to the kit peer, at every corner): Hi-Z leakage in each (A, Y) state <= 1/3, enabled-state leakage <= 1.0x, A->Y delay at slew 0.174 ns / load 0.0648 pF <= 1.10x, area <= 1.0x, C(A) <= 1.25x. 28 of 56 figures unmet.

| what | target | measured |
| --- | --- | --- |
| hb_tinv_2 typ leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (46.11 pW) | 68.48 pW (0.495x kit 138.3 pW, bench) |
| hb_tinv_2 typ leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (32.54 pW) | 62.75 pW (0.643x kit 97.63 pW, bench) |
| hb_tinv_2 typ leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (41.95 pW) | 85.93 pW (0.683x kit 125.8 pW, bench) |
| hb_tinv_2 typ leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (26.82 pW) | 45.01 pW (0.559x kit 80.47 pW, bench) |
| hb_tinv_2 typ C(A) mean | <= 5/4 of sg13g2_einvn_2 (5.102 fF) | 6.759 fF (1.656x kit 4.082 fF) |
| hb_tinv_2 slow leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (504.8 pW) | 1255 pW (0.828x kit 1514 pW, bench) |
| hb_tinv_2 slow leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (253.2 pW) | 552.3 pW (0.727x kit 759.6 pW, bench) |
| hb_tinv_2 slow leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (165.9 pW) | 267.2 pW (0.537x kit 497.6 pW, bench) |
| hb_tinv_2 slow leakage !A&EN&Y | <= 1.00x of sg13g2_einvn_2 (355 pW) | 395.1 pW (1.113x kit 355 pW) |
| hb_tinv_2 slow leakage A&EN&!Y | <= 1.00x of sg13g2_einvn_2 (1040 pW) | 1080 pW (1.039x kit 1040 pW) |
| hb_tinv_2 slow C(A) mean | <= 5/4 of sg13g2_einvn_2 (5.015 fF) | 6.595 fF (1.644x kit 4.012 fF) |
| hb_tinv_2 fast leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (72.7 pW) | 159.6 pW (0.732x kit 218.1 pW, bench) |
| hb_tinv_2 fast leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (114.5 pW) | 275.5 pW (0.802x kit 343.6 pW, bench) |
| hb_tinv_2 fast leakage !A&EN&Y | <= 1.00x of sg13g2_einvn_2 (581.5 pW) | 587.8 pW (1.011x kit 581.5 pW) |
| hb_tinv_2 fast leakage A&EN&!Y | <= 1.00x of sg13g2_einvn_2 (739.2 pW) | 745.5 pW (1.009x kit 739.2 pW) |
| hb_tinv_2 fast C(A) mean | <= 5/4 of sg13g2_einvn_2 (5.34 fF) | 6.838 fF (1.601x kit 4.272 fF) |
| hb_tinv_4 typ leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (87.91 pW) | 125.2 pW (0.475x kit 263.7 pW, bench) |
| hb_tinv_4 typ leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (60.6 pW) | 113.7 pW (0.626x kit 181.8 pW, bench) |
| hb_tinv_4 typ leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (49.35 pW) | 78.25 pW (0.529x kit 148 pW, bench) |
| hb_tinv_4 typ C(A) mean | <= 5/4 of sg13g2_einvn_4 (9.952 fF) | 13.07 fF (1.642x kit 7.962 fF) |
| hb_tinv_4 slow leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (988.5 pW) | 2470 pW (0.833x kit 2965 pW, bench) |
| hb_tinv_4 slow leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (485.3 pW) | 1065 pW (0.731x kit 1456 pW, bench) |
| hb_tinv_4 slow leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (310.6 pW) | 494.4 pW (0.531x kit 931.8 pW, bench) |
| hb_tinv_4 slow C(A) mean | <= 5/4 of sg13g2_einvn_4 (9.753 fF) | 12.76 fF (1.635x kit 7.802 fF) |
| hb_tinv_4 fast leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (145.1 pW) | 301.6 pW (0.693x kit 435.3 pW, bench) |
| hb_tinv_4 fast leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (230.5 pW) | 533.3 pW (0.771x kit 691.5 pW, bench) |
| hb_tinv_4 fast A->Y cell_rise | <= 11/10 of sg13g2_einvn_4 (139 ps) | 139.3 ps (1.102x kit 126.3 ps) |
| hb_tinv_4 fast C(A) mean | <= 5/4 of sg13g2_einvn_4 (10.43 fF) | 13.22 fF (1.585x kit 8.342 fF) |
