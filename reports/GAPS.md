# GAPS: targets not met

Written by `python3 -m haburst.gaps` from the committed `lib/hb_*.lib` and each kit peer's Liberty; for the Hi-Z leakage states (which the kit's Liberty omits) and the input capacitance (which our convention reads differently) the kit's figure comes from the same decks run on the kit peer's CDL. At typ_1p20V_125C, where the kit ships no Liberty, every kit figure (delay, leakage, input capacitance) comes from those decks on the kit peer's CDL ("bench" in the measured column; libcheck.bench_reference checks the leakage bench there) and no kit Liberty is read. Targets (each cell's description, ratios to its kit peer, at every corner; area at typ): hb_tinv_2, hb_tinv_4, hb_tinv_8: hiz_leakage <= 1/3, enabled_leakage <= 1.00x, delay <= 1.10x, area <= 1.00x, input_cap <= 1.25x. 86 of 118 figures unmet.

| what | target | measured |
| --- | --- | --- |
| hb_tinv_2 typ leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (46.11 pW) | 90.43 pW (0.654x kit 138.3 pW, bench) |
| hb_tinv_2 typ leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (32.54 pW) | 84.69 pW (0.867x kit 97.63 pW, bench) |
| hb_tinv_2 typ leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (41.95 pW) | 107.9 pW (0.857x kit 125.8 pW, bench) |
| hb_tinv_2 typ leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (26.82 pW) | 66.95 pW (0.832x kit 80.46 pW, bench) |
| hb_tinv_2 typ leakage !A&EN&Y | <= 1.00x of sg13g2_einvn_2 (201.6 pW) | 209 pW (1.037x kit 201.6 pW) |
| hb_tinv_2 typ leakage A&EN&!Y | <= 1.00x of sg13g2_einvn_2 (279.3 pW) | 286.7 pW (1.027x kit 279.3 pW) |
| hb_tinv_2 typ C(A) mean | <= 1.25x of sg13g2_einvn_2 (6.612 fF) | 6.812 fF (1.288x kit 5.29 fF, bench) |
| hb_tinv_2 slow leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (504.8 pW) | 1362 pW (0.899x kit 1514 pW, bench) |
| hb_tinv_2 slow leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (114.8 pW) | 221.2 pW (0.642x kit 344.5 pW, bench) |
| hb_tinv_2 slow leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (253.2 pW) | 659.3 pW (0.868x kit 759.6 pW, bench) |
| hb_tinv_2 slow leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (165.9 pW) | 374.2 pW (0.752x kit 497.6 pW, bench) |
| hb_tinv_2 slow leakage !A&EN&Y | <= 1.00x of sg13g2_einvn_2 (355 pW) | 433.3 pW (1.221x kit 355 pW) |
| hb_tinv_2 slow leakage A&EN&!Y | <= 1.00x of sg13g2_einvn_2 (1040 pW) | 1118 pW (1.075x kit 1040 pW) |
| hb_tinv_2 slow C(A) mean | <= 1.25x of sg13g2_einvn_2 (6.35 fF) | 6.646 fF (1.308x kit 5.08 fF, bench) |
| hb_tinv_2 fast leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (42.42 pW) | 82.1 pW (0.645x kit 127.2 pW, bench) |
| hb_tinv_2 fast leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (72.7 pW) | 202.1 pW (0.927x kit 218.1 pW, bench) |
| hb_tinv_2 fast leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (114.5 pW) | 318 pW (0.925x kit 343.6 pW, bench) |
| hb_tinv_2 fast leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (29.54 pW) | 70.78 pW (0.799x kit 88.62 pW, bench) |
| hb_tinv_2 fast leakage !A&EN&Y | <= 1.00x of sg13g2_einvn_2 (581.5 pW) | 603.3 pW (1.037x kit 581.5 pW) |
| hb_tinv_2 fast leakage A&EN&!Y | <= 1.00x of sg13g2_einvn_2 (739.2 pW) | 760.9 pW (1.029x kit 739.2 pW) |
| hb_tinv_2 fast C(A) mean | <= 1.25x of sg13g2_einvn_2 (6.684 fF) | 6.869 fF (1.285x kit 5.347 fF, bench) |
| hb_tinv_2 typ125 leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (2894 pW) | 6262 pW (0.721x kit 8683 pW, bench) |
| hb_tinv_2 typ125 leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (922.9 pW) | 2058 pW (0.743x kit 2769 pW, bench) |
| hb_tinv_2 typ125 leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_2 (1513 pW) | 3649 pW (0.804x kit 4539 pW, bench) |
| hb_tinv_2 typ125 leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_2 (1480 pW) | 3729 pW (0.840x kit 4441 pW, bench) |
| hb_tinv_2 typ125 leakage !A&EN&Y | <= 1.00x of sg13g2_einvn_2 (3514 pW) | 4219 pW (1.201x kit 3514 pW, bench) |
| hb_tinv_2 typ125 leakage A&EN&!Y | <= 1.00x of sg13g2_einvn_2 (7855 pW) | 8558 pW (1.089x kit 7855 pW, bench) |
| hb_tinv_2 typ125 A->Y cell_rise | <= 1.10x of sg13g2_einvn_2 (500.4 ps) | 504 ps (1.108x kit 454.9 ps, bench) |
| hb_tinv_2 typ125 C(A) mean | <= 1.25x of sg13g2_einvn_2 (6.738 fF) | 6.951 fF (1.290x kit 5.391 fF, bench) |
| hb_tinv_4 typ leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (87.91 pW) | 148.2 pW (0.562x kit 263.7 pW, bench) |
| hb_tinv_4 typ leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (60.6 pW) | 136.7 pW (0.752x kit 181.8 pW, bench) |
| hb_tinv_4 typ leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (79.82 pW) | 183 pW (0.764x kit 239.5 pW, bench) |
| hb_tinv_4 typ leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (49.35 pW) | 101.2 pW (0.684x kit 148 pW, bench) |
| hb_tinv_4 typ C(A) mean | <= 1.25x of sg13g2_einvn_4 (12.36 fF) | 13.76 fF (1.391x kit 9.891 fF, bench) |
| hb_tinv_4 slow leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (988.5 pW) | 2577 pW (0.869x kit 2965 pW, bench) |
| hb_tinv_4 slow leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (208.5 pW) | 296.6 pW (0.474x kit 625.5 pW, bench) |
| hb_tinv_4 slow leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (485.3 pW) | 1173 pW (0.805x kit 1456 pW, bench) |
| hb_tinv_4 slow leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (310.6 pW) | 602.3 pW (0.646x kit 931.8 pW, bench) |
| hb_tinv_4 slow leakage !A&EN&Y | <= 1.00x of sg13g2_einvn_4 (717.4 pW) | 720.7 pW (1.005x kit 717.4 pW) |
| hb_tinv_4 slow leakage A&EN&!Y | <= 1.00x of sg13g2_einvn_4 (2088 pW) | 2091 pW (1.002x kit 2088 pW) |
| hb_tinv_4 slow C(A) mean | <= 1.25x of sg13g2_einvn_4 (11.86 fF) | 13.43 fF (1.416x kit 9.487 fF, bench) |
| hb_tinv_4 fast leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (85.14 pW) | 105.3 pW (0.412x kit 255.4 pW, bench) |
| hb_tinv_4 fast leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (145.1 pW) | 345.4 pW (0.793x kit 435.3 pW, bench) |
| hb_tinv_4 fast leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (230.5 pW) | 577 pW (0.834x kit 691.5 pW, bench) |
| hb_tinv_4 fast leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (59.39 pW) | 82.68 pW (0.464x kit 178.2 pW, bench) |
| hb_tinv_4 fast C(A) mean | <= 1.25x of sg13g2_einvn_4 (12.52 fF) | 13.87 fF (1.384x kit 10.02 fF, bench) |
| hb_tinv_4 typ125 leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (5568 pW) | 1.115e+04 pW (0.667x kit 1.671e+04 pW, bench) |
| hb_tinv_4 typ125 leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (1625 pW) | 2740 pW (0.562x kit 4876 pW, bench) |
| hb_tinv_4 typ125 leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_4 (2806 pW) | 5921 pW (0.703x kit 8418 pW, bench) |
| hb_tinv_4 typ125 leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_4 (2740 pW) | 6082 pW (0.740x kit 8221 pW, bench) |
| hb_tinv_4 typ125 leakage !A&EN&Y | <= 1.00x of sg13g2_einvn_4 (7017 pW) | 7062 pW (1.006x kit 7017 pW, bench) |
| hb_tinv_4 typ125 leakage A&EN&!Y | <= 1.00x of sg13g2_einvn_4 (1.57e+04 pW) | 1.574e+04 pW (1.002x kit 1.57e+04 pW, bench) |
| hb_tinv_4 typ125 A->Y cell_rise | <= 1.10x of sg13g2_einvn_4 (499.4 ps) | 507 ps (1.117x kit 454 ps, bench) |
| hb_tinv_4 typ125 C(A) mean | <= 1.25x of sg13g2_einvn_4 (12.6 fF) | 14.03 fF (1.391x kit 10.08 fF, bench) |
| hb_tinv_8 typ leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_8 (149.3 pW) | 263.6 pW (0.589x kit 448 pW, bench) |
| hb_tinv_8 typ leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_8 (94.5 pW) | 240.7 pW (0.849x kit 283.5 pW, bench) |
| hb_tinv_8 typ leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_8 (133.3 pW) | 333.4 pW (0.833x kit 400 pW, bench) |
| hb_tinv_8 typ leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_8 (72.18 pW) | 169.7 pW (0.784x kit 216.5 pW, bench) |
| hb_tinv_8 typ C(A) mean | <= 1.25x of sg13g2_einvn_8 (23.66 fF) | 26.14 fF (1.381x kit 18.92 fF, bench) |
| hb_tinv_8 slow leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_8 (1819 pW) | 5009 pW (0.918x kit 5456 pW, bench) |
| hb_tinv_8 slow leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_8 (258.5 pW) | 447.2 pW (0.577x kit 775.5 pW, bench) |
| hb_tinv_8 slow leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_8 (812.3 pW) | 2200 pW (0.903x kit 2437 pW, bench) |
| hb_tinv_8 slow leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_8 (462.7 pW) | 1059 pW (0.763x kit 1388 pW, bench) |
| hb_tinv_8 slow C(A) mean | <= 1.25x of sg13g2_einvn_8 (22.64 fF) | 25.49 fF (1.407x kit 18.11 fF, bench) |
| hb_tinv_8 fast leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_8 (118.8 pW) | 151.7 pW (0.426x kit 356.5 pW, bench) |
| hb_tinv_8 fast leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_8 (238.1 pW) | 631.9 pW (0.885x kit 714.3 pW, bench) |
| hb_tinv_8 fast leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_8 (410.7 pW) | 1095 pW (0.889x kit 1232 pW, bench) |
| hb_tinv_8 fast leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_8 (67.32 pW) | 106.5 pW (0.527x kit 201.9 pW, bench) |
| hb_tinv_8 fast leakage !A&EN&Y | <= 1.00x of sg13g2_einvn_8 (2231 pW) | 2236 pW (1.002x kit 2231 pW) |
| hb_tinv_8 fast leakage A&EN&!Y | <= 1.00x of sg13g2_einvn_8 (2862 pW) | 2867 pW (1.002x kit 2862 pW) |
| hb_tinv_8 fast C(A) mean | <= 1.25x of sg13g2_einvn_8 (24.02 fF) | 26.39 fF (1.374x kit 19.21 fF, bench) |
| hb_tinv_8 typ125 leakage !A&!EN&!Y | <= 1/3 of sg13g2_einvn_8 (9965 pW) | 2.092e+04 pW (0.700x kit 2.99e+04 pW, bench) |
| hb_tinv_8 typ125 leakage !A&!EN&Y | <= 1/3 of sg13g2_einvn_8 (2079 pW) | 4103 pW (0.658x kit 6236 pW, bench) |
| hb_tinv_8 typ125 leakage A&!EN&!Y | <= 1/3 of sg13g2_einvn_8 (4441 pW) | 1.047e+04 pW (0.786x kit 1.332e+04 pW, bench) |
| hb_tinv_8 typ125 leakage A&!EN&Y | <= 1/3 of sg13g2_einvn_8 (4309 pW) | 1.079e+04 pW (0.835x kit 1.293e+04 pW, bench) |
| hb_tinv_8 typ125 leakage !A&EN&Y | <= 1.00x of sg13g2_einvn_8 (1.269e+04 pW) | 1.275e+04 pW (1.005x kit 1.269e+04 pW, bench) |
| hb_tinv_8 typ125 leakage A&EN&!Y | <= 1.00x of sg13g2_einvn_8 (3.006e+04 pW) | 3.01e+04 pW (1.001x kit 3.006e+04 pW, bench) |
| hb_tinv_8 typ125 A->Y cell_rise | <= 1.10x of sg13g2_einvn_8 (498.3 ps) | 506.5 ps (1.118x kit 453 ps, bench) |
| hb_tinv_8 typ125 C(A) mean | <= 1.25x of sg13g2_einvn_8 (24.08 fF) | 26.61 fF (1.381x kit 19.26 fF, bench) |
| hb_swrow extracted, pause ff-40 | below 1e-12 A | current through 100 ohm +1.52e-11 A is not below 1e-12 A |
| hb_swrow extracted, pause ff125 | below 1e-12 A | current through 100 ohm -2.38e-09 A is not below 1e-12 A |
| hb_swrow extracted, pause ss125 | below 1e-12 A | current through 100 ohm -4.94e-11 A is not below 1e-12 A |
| hb_swrow extracted, pause tt125 | below 1e-12 A | current through 100 ohm -5.31e-10 A is not below 1e-12 A |
| hb_swrow extracted, pause tt25 | below 1e-12 A | current through 100 ohm -5.07e-12 A is not below 1e-12 A |
| CI cost: projection to the mission's library on 2 cores | <= 60 min | 104.3 min; dominant: lib, tests/test_xcheck.py |
| characterizer: core-seconds per cell and corner, against 6aaea3b's | <= 1/6 (issue 16; python3 -m haburst.costab) | 13.0 core-s at d9464f5 against 70.1 at 6aaea3b: 1/5.37 |

## Parts the mission names, not built

From the one list `haburst/mission.py`: each cell, row, block, view, corner and damage kind the mission names, judged built by its rule (the target column; docs/gaps.md). 17 of 35 parts not built.

| what | target | measured |
| --- | --- | --- |
| cell: bidirectional shift-register bit | a cell of the list declaring role 'bidirectional shift-register bit' | no cell declares role 'bidirectional shift-register bit' |
| cell: break-before-make pair | a cell of the list declaring role 'break-before-make pair' | no cell declares role 'break-before-make pair' |
| cell: comparator | a cell of the list declaring role 'comparator' | no cell declares role 'comparator' |
| cell: receiver | a cell of the list declaring role 'receiver' | no cell declares role 'receiver' |
| cell: pre-emphasis leg | a cell of the list declaring role 'pre-emphasis leg' | no cell declares role 'pre-emphasis leg' |
| cell: replica leg | a cell of the list declaring role 'replica leg' | no cell declares role 'replica leg' |
| cell: tie cell | a cell of the list declaring role 'tie cell' | no cell declares role 'tie cell' |
| cell: enable cell | a cell of the list declaring role 'enable cell' | no cell declares role 'enable cell' |
| cell: spare cell | a cell of the list declaring role 'spare cell' | no cell declares role 'spare cell' |
| row: slice | a row holding a cell of each role (SW1/SW2 pair, thermometer leg, pre-driver x2, pre-driver x4, pre-driver x8, bidirectional shift-register bit, break-before-make pair, keeper), swept over codes 0..16 after extraction | no row holds every role; hb_swrow lacks pre-driver x2, pre-driver x4, pre-driver x8, bidirectional shift-register bit, break-before-make pair |
| block: calibration controller | a module of rtl/*.v declaring `// role: calibration controller`, in the routed block | no rtl/*.v module declares role 'calibration controller' |
| view: datasheet | every cell: docs/datasheets/{cell}.md matching `^# {cell}\b` and `{lib}` ({lib}: each corner's Liberty name) | lacking for every cell of the list (9) |
| corner: typ_1p50V_25C | in tech.CORNERS, lib/hb_typ_1p50V_25C.lib holding every cell | not in tech.CORNERS |
| corner: slow_1p35V_125C | in tech.CORNERS, lib/hb_slow_1p35V_125C.lib holding every cell | not in tech.CORNERS |
| corner: fast_1p65V_m40C | in tech.CORNERS, lib/hb_fast_1p65V_m40C.lib holding every cell | not in tech.CORNERS |
| damage kind: LVS: a device's W or L just past the deck's tolerance | haburst.damage writes `size_past_tolerance` copies and a test applies them | haburst.damage.make_all writes no such copy |
| damage kind: LVS: two ports swapped in the .SUBCKT line | haburst.damage writes `subckt_ports_swapped` copies and a test applies them | haburst.damage.make_all writes no such copy |

## Found in files a helper could not touch, not yet mended

From `haburst/found.py`: 3 entries.

| file | found | by |
| --- | --- | --- |
| haburst/bridge_bench.py | the tt125 sweep corner (the pause) takes the gate drivers' edges from the kit's typ 25 C Liberty (the kit ships none at typ 125 C) and the row's gate loads from our typ 25 C Liberty, although lib/hb_typ_1p20V_125C.lib now exists | the typ 125 C corner's helper, 2026-12-17 |
| haburst/report.py (_fmt) | leakage figures of 10^4 pW and more print with an exponent in the typ125 tables and in GAPS | the typ 125 C corner's helper, 2026-12-17 |
| haburst/report.py, haburst/gaps.py | the kit peer's cell_leakage_power at typ125 is our convention's (the mean over the input states, from the bench), the kit's Liberty elsewhere the mean of the states it lists: the typ125 ratio is not the same quantity as at the other corners | the typ 125 C corner's helper, 2026-12-17 |
