# GAPS: targets not met

Written by `python3 -m haburst.gaps` from the committed `lib/hb_*.lib` and each kit peer's Liberty; for the Hi-Z leakage states (which the kit's Liberty omits) and the input capacitance (which our convention reads differently) the kit's figure comes from the same decks run on the kit peer's CDL. Targets (each cell's description, ratios to its kit peer, at every corner; area at typ): hb_tinv_2, hb_tinv_4, hb_tinv_8: hiz_leakage <= 1/3, enabled_leakage <= 1.00x, delay <= 1.10x, area <= 1.00x, input_cap <= 1.25x. 47 of 84 figures unmet.

| what | target | measured |
| --- | --- | --- |
| hb_tinv_2 typ leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (46.11 pW) | 68.48 pW (0.495x kit 138.3 pW, bench) |
| hb_tinv_2 typ leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (32.54 pW) | 62.75 pW (0.643x kit 97.63 pW, bench) |
| hb_tinv_2 typ leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (41.95 pW) | 85.93 pW (0.683x kit 125.8 pW, bench) |
| hb_tinv_2 typ leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (26.82 pW) | 45.01 pW (0.559x kit 80.47 pW, bench) |
| hb_tinv_2 typ C(A) mean | <= 1.25x of sg13g2_einvn_2 (6.551 fF) | 6.765 fF (1.291x kit 5.241 fF, bench) |
| hb_tinv_2 slow leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (504.8 pW) | 1255 pW (0.828x kit 1514 pW, bench) |
| hb_tinv_2 slow leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (253.2 pW) | 552.3 pW (0.727x kit 759.6 pW, bench) |
| hb_tinv_2 slow leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (165.9 pW) | 267.2 pW (0.537x kit 497.6 pW, bench) |
| hb_tinv_2 slow leakage !A&EN&Y | <= 1.00x of sg13g2_einvn_2 (355 pW) | 395.1 pW (1.113x kit 355 pW) |
| hb_tinv_2 slow leakage A&EN&!Y | <= 1.00x of sg13g2_einvn_2 (1040 pW) | 1080 pW (1.039x kit 1040 pW) |
| hb_tinv_2 slow C(A) mean | <= 1.25x of sg13g2_einvn_2 (6.294 fF) | 6.601 fF (1.311x kit 5.036 fF, bench) |
| hb_tinv_2 fast leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (72.7 pW) | 159.6 pW (0.732x kit 218.1 pW, bench) |
| hb_tinv_2 fast leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (114.5 pW) | 275.5 pW (0.802x kit 343.6 pW, bench) |
| hb_tinv_2 fast leakage !A&EN&Y | <= 1.00x of sg13g2_einvn_2 (581.5 pW) | 587.8 pW (1.011x kit 581.5 pW) |
| hb_tinv_2 fast leakage A&EN&!Y | <= 1.00x of sg13g2_einvn_2 (739.2 pW) | 745.5 pW (1.009x kit 739.2 pW) |
| hb_tinv_2 fast C(A) mean | <= 1.25x of sg13g2_einvn_2 (6.633 fF) | 6.844 fF (1.290x kit 5.306 fF, bench) |
| hb_tinv_4 typ leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (87.91 pW) | 125.2 pW (0.475x kit 263.7 pW, bench) |
| hb_tinv_4 typ leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (60.6 pW) | 113.7 pW (0.626x kit 181.8 pW, bench) |
| hb_tinv_4 typ leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (49.35 pW) | 78.25 pW (0.529x kit 148 pW, bench) |
| hb_tinv_4 typ C(A) mean | <= 1.25x of sg13g2_einvn_4 (12.27 fF) | 13.05 fF (1.330x kit 9.814 fF, bench) |
| hb_tinv_4 slow leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (988.5 pW) | 2470 pW (0.833x kit 2965 pW, bench) |
| hb_tinv_4 slow leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (485.3 pW) | 1065 pW (0.731x kit 1456 pW, bench) |
| hb_tinv_4 slow leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (310.6 pW) | 494.4 pW (0.531x kit 931.8 pW, bench) |
| hb_tinv_4 slow C(A) mean | <= 1.25x of sg13g2_einvn_4 (11.76 fF) | 12.73 fF (1.354x kit 9.408 fF, bench) |
| hb_tinv_4 fast leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (145.1 pW) | 301.6 pW (0.693x kit 435.3 pW, bench) |
| hb_tinv_4 fast leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (230.5 pW) | 533.3 pW (0.771x kit 691.5 pW, bench) |
| hb_tinv_4 fast A->Y cell_rise | <= 1.10x of sg13g2_einvn_4 (139 ps) | 139.1 ps (1.101x kit 126.3 ps) |
| hb_tinv_4 fast C(A) mean | <= 1.25x of sg13g2_einvn_4 (12.44 fF) | 13.2 fF (1.327x kit 9.949 fF, bench) |
| hb_tinv_8 typ leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_8 (149.3 pW) | 239.5 pW (0.535x kit 448 pW, bench) |
| hb_tinv_8 typ leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_8 (94.5 pW) | 216.6 pW (0.764x kit 283.5 pW, bench) |
| hb_tinv_8 typ leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_8 (133.3 pW) | 309.3 pW (0.773x kit 400 pW, bench) |
| hb_tinv_8 typ leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_8 (72.18 pW) | 145.6 pW (0.673x kit 216.5 pW, bench) |
| hb_tinv_8 typ A->Y cell_rise | <= 1.10x of sg13g2_einvn_8 (123.1 ps) | 135.8 ps (1.214x kit 111.9 ps) |
| hb_tinv_8 typ A->Y cell_fall | <= 1.10x of sg13g2_einvn_8 (108.9 ps) | 116.2 ps (1.174x kit 99.04 ps) |
| hb_tinv_8 typ C(A) mean | <= 1.25x of sg13g2_einvn_8 (23.53 fF) | 26.02 fF (1.383x kit 18.82 fF, bench) |
| hb_tinv_8 slow leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_8 (1819 pW) | 4900 pW (0.898x kit 5456 pW, bench) |
| hb_tinv_8 slow leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_8 (258.5 pW) | 338.3 pW (0.436x kit 775.5 pW, bench) |
| hb_tinv_8 slow leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_8 (812.3 pW) | 2091 pW (0.858x kit 2437 pW, bench) |
| hb_tinv_8 slow leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_8 (462.7 pW) | 949.7 pW (0.684x kit 1388 pW, bench) |
| hb_tinv_8 slow A->Y cell_rise | <= 1.10x of sg13g2_einvn_8 (173.8 ps) | 178.9 ps (1.132x kit 158 ps) |
| hb_tinv_8 slow A->Y cell_fall | <= 1.10x of sg13g2_einvn_8 (152.7 ps) | 153.3 ps (1.104x kit 138.9 ps) |
| hb_tinv_8 slow C(A) mean | <= 1.25x of sg13g2_einvn_8 (22.53 fF) | 25.4 fF (1.409x kit 18.02 fF, bench) |
| hb_tinv_8 fast leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_8 (238.1 pW) | 586.8 pW (0.821x kit 714.3 pW, bench) |
| hb_tinv_8 fast leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_8 (410.7 pW) | 1050 pW (0.852x kit 1232 pW, bench) |
| hb_tinv_8 fast A->Y cell_rise | <= 1.10x of sg13g2_einvn_8 (87.19 ps) | 99.86 ps (1.260x kit 79.26 ps) |
| hb_tinv_8 fast A->Y cell_fall | <= 1.10x of sg13g2_einvn_8 (82.4 ps) | 89.82 ps (1.199x kit 74.91 ps) |
| hb_tinv_8 fast C(A) mean | <= 1.25x of sg13g2_einvn_8 (23.88 fF) | 26.3 fF (1.376x kit 19.11 fF, bench) |
