# CI cost ledger

Written by `python3 -m haburst.cost report` from the ledger (build/cost/) of run `ci-20261218T000230Z-22926` (`make test`), started 2026-12-18 00:02 UTC, 1535.8 s from its first start to its last end.

Commit 552347f (tree clean at its first step).  Cores: nproc 2, CPU affinity 2 (len(os.sched_getaffinity(0))), the machine's 8.

## Build steps

Core-seconds: user + system CPU of the step's process and every descendant it waited for (os.wait4).

| step | wall s | core-s | cores used | exit |
| --- | --- | --- | --- | --- |
| setup | 1.03 | 1.00 | 0.97 | 0 |
| cells | 3.40 | 3.54 | 1.04 | 0 |
| lib | 390.7 | 779.6 | 2.00 | 0 |
| verilog | 0.61 | 0.72 | 1.18 | 0 |
| damaged | 16.5 | 16.5 | 1.00 | 0 |
| rowviews | 1.64 | 1.63 | 1.00 | 0 |
| pytest | 1121.0 | 1795.5 | 1.60 | 0 |
| **total** | 1534.9 | 2598.5 |  |  |

## Test groups

Per test file: CPU of the pytest process and its reaped children around each test (tests/conftest.py).

| test file | tests | failed | wall s | core-s |
| --- | --- | --- | --- | --- |
| tests/test_bridge.py | 62 | 0 | 1.63 | 1.63 |
| tests/test_celllist.py | 35 | 0 | 0.06 | 0.06 |
| tests/test_cells.py | 213 | 0 | 409.0 | 611.7 |
| tests/test_consistency.py | 13 | 0 | 21.1 | 21.1 |
| tests/test_cost.py | 31 | 0 | 1.64 | 2.34 |
| tests/test_flow.py | 18 | 0 | 145.2 | 237.4 |
| tests/test_gaps.py | 52 | 0 | 0.79 | 0.78 |
| tests/test_ids.py | 1 | 0 | 1.68 | 1.79 |
| tests/test_liberty.py | 114 | 0 | 75.7 | 75.7 |
| tests/test_nokit.py | 2 | 0 | 0.01 | 0.01 |
| tests/test_row.py | 14 | 0 | 144.2 | 254.1 |
| tests/test_steperr.py | 42 | 0 | 32.5 | 32.5 |
| tests/test_verilog.py | 22 | 0 | 0.69 | 0.71 |
| tests/test_xcheck.py | 109 | 0 | 285.0 | 553.7 |

### Costly tests (20 s or more)

| test | wall s | core-s |
| --- | --- | --- |
| `tests/test_xcheck.py::test_committed_lib_passes[hb_swbase]` | 271.5 | 542.2 |
| `tests/test_cells.py::test_drc_abutment_clean` | 129.3 | 248.9 |
| `tests/test_flow.py::test_block_flow_signoff_clean` | 144.1 | 236.3 |
| `tests/test_row.py::test_sweep_matches_committed_figures[hb_swrow]` | 77.6 | 143.9 |
| `tests/test_row.py::test_row_signoff[hb_swrow]` | 50.0 | 91.0 |
| `tests/test_cells.py::test_drc_m1_space_bound[0.175-True]` | 48.1 | 90.7 |
| `tests/test_cells.py::test_drc_cell_clean[hb_swbase]` | 45.4 | 86.0 |
| `tests/test_liberty.py::test_gaps_reproducible` | 22.3 | 22.4 |

### Tests per cell named in their id (core-s)

| cell | tests/test_celllist.py | tests/test_cells.py | tests/test_consistency.py | tests/test_liberty.py | tests/test_row.py | tests/test_verilog.py | tests/test_xcheck.py | total |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hb_swbase | 0.01 | 106.3 | - | 0.88 | - | 0.05 | 542.8 | 650.0 |
| hb_swkeep | 0.00 | 20.2 | - | 0.69 | - | 0.07 | 0.67 | 21.6 |
| hb_swleg_1p0 | 0.00 | 20.8 | - | 0.69 | - | 0.06 | 1.02 | 22.6 |
| hb_swleg_1p4 | 0.00 | 20.4 | - | 0.68 | - | 0.06 | 1.07 | 22.3 |
| hb_swleg_2p0 | 0.00 | 20.1 | - | 0.67 | - | 0.06 | 1.02 | 21.9 |
| hb_swup | 0.02 | 23.5 | - | 2.40 | - | 0.05 | 0.68 | 26.7 |
| hb_tinv_2 | 0.00 | 19.7 | 3.97 | 9.51 | - | 0.09 | 0.64 | 33.9 |
| hb_tinv_4 | 0.00 | 19.6 | 6.36 | 12.8 | - | 0.09 | 0.64 | 39.5 |
| hb_tinv_8 | 0.00 | 19.6 | 10.4 | 20.4 | - | 0.09 | 0.68 | 51.2 |
| hb_swrow | - | - | - | - | 254.1 | - | - | 254.1 |
| **total** | 0.05 | 270.2 | 20.7 | 48.7 | 254.1 | 0.62 | 549.2 | 1143.6 |

### Tests per corner named in their id (core-s)

| corner | tests/test_cells.py | tests/test_consistency.py | tests/test_liberty.py | total |
| --- | --- | --- | --- | --- |
| typ | 3.45 | 6.70 | 0.36 | 10.5 |
| slow | 3.44 | 6.83 | 0.35 | 10.6 |
| fast | 1.73 | 0.09 | 0.35 | 2.18 |
| typ125 | - | 7.50 | 1.15 | 8.65 |
| **total** | 8.62 | 21.1 | 2.21 | 31.9 |

## Per cell and corner

Job lines (haburst.cost.record_job) of the steps that run per cell and corner, by where they ran.

### charlib in `lib`: 168 jobs (core-s)

| cell | slow | typ | typ125 | fast | total |
| --- | --- | --- | --- | --- | --- |
| hb_swbase | 2.78 | 2.83 | 2.75 | 2.83 | 11.2 |
| hb_swkeep | 0.83 | 0.86 | 0.85 | 0.83 | 3.38 |
| hb_swleg_1p0 | 2.78 | 2.73 | 2.77 | 2.74 | 11.0 |
| hb_swleg_1p4 | 2.87 | 2.89 | 2.90 | 2.92 | 11.6 |
| hb_swleg_2p0 | 2.99 | 3.10 | 3.04 | 3.10 | 12.2 |
| hb_swup | 18.9 | 19.7 | 19.2 | 20.4 | 78.2 |
| hb_tinv_2 | 33.4 | 27.6 | 27.6 | 28.4 | 117.0 |
| hb_tinv_4 | 54.2 | 44.7 | 45.1 | 45.8 | 189.7 |
| hb_tinv_8 | 97.7 | 81.0 | 82.5 | 83.0 | 344.3 |
| **total** | 216.4 | 185.4 | 186.7 | 190.0 | 778.5 |

Characterizer: 21.6 core-s per cell and corner over 36 (issue 16 measured 167 at 6aaea3b on a busier machine; its verdict is the side-by-side run of `python3 -m haburst.costab`, reports/charlib_ab.json, in GAPS).

Longest jobs: hb_tinv_8 slow en_en_y_rise 26.2 core-s, hb_tinv_8 slow c_a_y_rise 20.5 core-s, hb_tinv_8 slow c_a_y_fall 20.2 core-s, hb_tinv_8 typ125 en_en_y_rise 19.3 core-s, hb_swup fast pins 19.0 core-s

### sweep in `tests/test_bridge.py::test_option_temp_takes_effect`: 3 jobs (core-s)

| cell | tt25 | tt125 | total |
| --- | --- | --- | --- |
| hb_swrow | 0.90 | 0.54 | 1.44 |
| **total** | 0.90 | 0.54 | 1.44 |

Longest jobs: hb_swrow tt25 dc 0.56 core-s, hb_swrow tt125 dc 0.54 core-s, hb_swrow tt25 drift 0.34 core-s

### dc in `tests/test_cells.py::test_sim_function_after_extraction[typ-hb_swbase]`: 2 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swbase | 0.27 | 0.27 |
| **total** | 0.27 | 0.27 |

Longest jobs: hb_swbase typ extracted 0.14 core-s, hb_swbase typ extracted 0.13 core-s

### dc in `tests/test_cells.py::test_sim_function_after_extraction[typ-hb_swkeep]`: 2 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swkeep | 0.22 | 0.22 |
| **total** | 0.22 | 0.22 |

Longest jobs: hb_swkeep typ extracted 0.11 core-s, hb_swkeep typ extracted 0.11 core-s

### dc in `tests/test_cells.py::test_sim_function_after_extraction[typ-hb_swleg_1p0]`: 2 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swleg_1p0 | 0.22 | 0.22 |
| **total** | 0.22 | 0.22 |

Longest jobs: hb_swleg_1p0 typ extracted 0.11 core-s, hb_swleg_1p0 typ extracted 0.11 core-s

### dc in `tests/test_cells.py::test_sim_function_after_extraction[typ-hb_swleg_1p4]`: 2 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swleg_1p4 | 0.24 | 0.24 |
| **total** | 0.24 | 0.24 |

Longest jobs: hb_swleg_1p4 typ extracted 0.12 core-s, hb_swleg_1p4 typ extracted 0.12 core-s

### dc in `tests/test_cells.py::test_sim_function_after_extraction[typ-hb_swleg_2p0]`: 2 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swleg_2p0 | 0.24 | 0.24 |
| **total** | 0.24 | 0.24 |

Longest jobs: hb_swleg_2p0 typ extracted 0.12 core-s, hb_swleg_2p0 typ extracted 0.12 core-s

### dc in `tests/test_cells.py::test_sim_function_after_extraction[typ-hb_swup]`: 2 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swup | 1.03 | 1.03 |
| **total** | 1.03 | 1.03 |

Longest jobs: hb_swup typ extracted 0.54 core-s, hb_swup typ extracted 0.49 core-s

### dc in `tests/test_cells.py::test_sim_function_after_extraction[slow-hb_swbase]`: 2 jobs (core-s)

| cell | slow | total |
| --- | --- | --- |
| hb_swbase | 0.27 | 0.27 |
| **total** | 0.27 | 0.27 |

Longest jobs: hb_swbase slow extracted 0.14 core-s, hb_swbase slow extracted 0.13 core-s

### dc in `tests/test_cells.py::test_sim_function_after_extraction[slow-hb_swkeep]`: 2 jobs (core-s)

| cell | slow | total |
| --- | --- | --- |
| hb_swkeep | 0.22 | 0.22 |
| **total** | 0.22 | 0.22 |

Longest jobs: hb_swkeep slow extracted 0.11 core-s, hb_swkeep slow extracted 0.11 core-s

### dc in `tests/test_cells.py::test_sim_function_after_extraction[slow-hb_swleg_1p0]`: 2 jobs (core-s)

| cell | slow | total |
| --- | --- | --- |
| hb_swleg_1p0 | 0.22 | 0.22 |
| **total** | 0.22 | 0.22 |

Longest jobs: hb_swleg_1p0 slow extracted 0.11 core-s, hb_swleg_1p0 slow extracted 0.11 core-s

### dc in `tests/test_cells.py::test_sim_function_after_extraction[slow-hb_swleg_1p4]`: 2 jobs (core-s)

| cell | slow | total |
| --- | --- | --- |
| hb_swleg_1p4 | 0.22 | 0.22 |
| **total** | 0.22 | 0.22 |

Longest jobs: hb_swleg_1p4 slow extracted 0.11 core-s, hb_swleg_1p4 slow extracted 0.11 core-s

### dc in `tests/test_cells.py::test_sim_function_after_extraction[slow-hb_swleg_2p0]`: 2 jobs (core-s)

| cell | slow | total |
| --- | --- | --- |
| hb_swleg_2p0 | 0.22 | 0.22 |
| **total** | 0.22 | 0.22 |

Longest jobs: hb_swleg_2p0 slow extracted 0.11 core-s, hb_swleg_2p0 slow extracted 0.11 core-s

### dc in `tests/test_cells.py::test_sim_function_after_extraction[slow-hb_swup]`: 2 jobs (core-s)

| cell | slow | total |
| --- | --- | --- |
| hb_swup | 1.02 | 1.02 |
| **total** | 1.02 | 1.02 |

Longest jobs: hb_swup slow extracted 0.57 core-s, hb_swup slow extracted 0.45 core-s

### dc in `tests/test_cells.py::test_sim_catches_swapped_inputs[hb_swbase]`: 2 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swbase | 0.27 | 0.27 |
| **total** | 0.27 | 0.27 |

Longest jobs: hb_swbase typ swapped.spice 0.14 core-s, hb_swbase typ swapped.spice 0.13 core-s

### dc in `tests/test_cells.py::test_sim_catches_swapped_inputs[hb_swkeep]`: 2 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swkeep | 0.22 | 0.22 |
| **total** | 0.22 | 0.22 |

Longest jobs: hb_swkeep typ swapped.spice 0.11 core-s, hb_swkeep typ swapped.spice 0.11 core-s

### dc in `tests/test_cells.py::test_sim_catches_swapped_inputs[hb_swleg_1p0]`: 2 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swleg_1p0 | 0.22 | 0.22 |
| **total** | 0.22 | 0.22 |

Longest jobs: hb_swleg_1p0 typ swapped.spice 0.11 core-s, hb_swleg_1p0 typ swapped.spice 0.11 core-s

### dc in `tests/test_cells.py::test_sim_catches_swapped_inputs[hb_swleg_1p4]`: 2 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swleg_1p4 | 0.22 | 0.22 |
| **total** | 0.22 | 0.22 |

Longest jobs: hb_swleg_1p4 typ swapped.spice 0.11 core-s, hb_swleg_1p4 typ swapped.spice 0.11 core-s

### dc in `tests/test_cells.py::test_sim_catches_swapped_inputs[hb_swleg_2p0]`: 2 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swleg_2p0 | 0.22 | 0.22 |
| **total** | 0.22 | 0.22 |

Longest jobs: hb_swleg_2p0 typ swapped.spice 0.11 core-s, hb_swleg_2p0 typ swapped.spice 0.11 core-s

### dc in `tests/test_cells.py::test_sim_catches_swapped_inputs[hb_swup]`: 2 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swup | 0.98 | 0.98 |
| **total** | 0.98 | 0.98 |

Longest jobs: hb_swup typ swapped.spice 0.53 core-s, hb_swup typ swapped.spice 0.45 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[typ-hb_swbase]`: 1 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swbase | 0.10 | 0.10 |
| **total** | 0.10 | 0.10 |

Longest jobs: hb_swbase typ schematic 0.10 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[typ-hb_swkeep]`: 1 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swkeep | 0.11 | 0.11 |
| **total** | 0.11 | 0.11 |

Longest jobs: hb_swkeep typ schematic 0.11 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[typ-hb_swleg_1p0]`: 1 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swleg_1p0 | 0.11 | 0.11 |
| **total** | 0.11 | 0.11 |

Longest jobs: hb_swleg_1p0 typ schematic 0.11 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[typ-hb_swleg_1p4]`: 1 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swleg_1p4 | 0.11 | 0.11 |
| **total** | 0.11 | 0.11 |

Longest jobs: hb_swleg_1p4 typ schematic 0.11 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[typ-hb_swleg_2p0]`: 1 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swleg_2p0 | 0.11 | 0.11 |
| **total** | 0.11 | 0.11 |

Longest jobs: hb_swleg_2p0 typ schematic 0.11 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[typ-hb_swup]`: 1 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swup | 0.10 | 0.10 |
| **total** | 0.10 | 0.10 |

Longest jobs: hb_swup typ schematic 0.10 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[slow-hb_swbase]`: 1 jobs (core-s)

| cell | slow | total |
| --- | --- | --- |
| hb_swbase | 0.10 | 0.10 |
| **total** | 0.10 | 0.10 |

Longest jobs: hb_swbase slow schematic 0.10 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[slow-hb_swkeep]`: 1 jobs (core-s)

| cell | slow | total |
| --- | --- | --- |
| hb_swkeep | 0.11 | 0.11 |
| **total** | 0.11 | 0.11 |

Longest jobs: hb_swkeep slow schematic 0.11 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[slow-hb_swleg_1p0]`: 1 jobs (core-s)

| cell | slow | total |
| --- | --- | --- |
| hb_swleg_1p0 | 0.11 | 0.11 |
| **total** | 0.11 | 0.11 |

Longest jobs: hb_swleg_1p0 slow schematic 0.11 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[slow-hb_swleg_1p4]`: 1 jobs (core-s)

| cell | slow | total |
| --- | --- | --- |
| hb_swleg_1p4 | 0.11 | 0.11 |
| **total** | 0.11 | 0.11 |

Longest jobs: hb_swleg_1p4 slow schematic 0.11 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[slow-hb_swleg_2p0]`: 1 jobs (core-s)

| cell | slow | total |
| --- | --- | --- |
| hb_swleg_2p0 | 0.11 | 0.11 |
| **total** | 0.11 | 0.11 |

Longest jobs: hb_swleg_2p0 slow schematic 0.11 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[slow-hb_swup]`: 1 jobs (core-s)

| cell | slow | total |
| --- | --- | --- |
| hb_swup | 0.10 | 0.10 |
| **total** | 0.10 | 0.10 |

Longest jobs: hb_swup slow schematic 0.10 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[fast-hb_swbase]`: 2 jobs (core-s)

| cell | fast | total |
| --- | --- | --- |
| hb_swbase | 0.23 | 0.23 |
| **total** | 0.23 | 0.23 |

Longest jobs: hb_swbase fast extracted 0.13 core-s, hb_swbase fast schematic 0.10 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[fast-hb_swkeep]`: 2 jobs (core-s)

| cell | fast | total |
| --- | --- | --- |
| hb_swkeep | 0.23 | 0.23 |
| **total** | 0.23 | 0.23 |

Longest jobs: hb_swkeep fast extracted 0.13 core-s, hb_swkeep fast schematic 0.11 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[fast-hb_swleg_1p0]`: 2 jobs (core-s)

| cell | fast | total |
| --- | --- | --- |
| hb_swleg_1p0 | 0.21 | 0.21 |
| **total** | 0.21 | 0.21 |

Longest jobs: hb_swleg_1p0 fast schematic 0.11 core-s, hb_swleg_1p0 fast extracted 0.11 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[fast-hb_swleg_1p4]`: 2 jobs (core-s)

| cell | fast | total |
| --- | --- | --- |
| hb_swleg_1p4 | 0.23 | 0.23 |
| **total** | 0.23 | 0.23 |

Longest jobs: hb_swleg_1p4 fast schematic 0.12 core-s, hb_swleg_1p4 fast extracted 0.11 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[fast-hb_swleg_2p0]`: 2 jobs (core-s)

| cell | fast | total |
| --- | --- | --- |
| hb_swleg_2p0 | 0.21 | 0.21 |
| **total** | 0.21 | 0.21 |

Longest jobs: hb_swleg_2p0 fast extracted 0.11 core-s, hb_swleg_2p0 fast schematic 0.11 core-s

### dc in `tests/test_cells.py::test_dc_after_extraction[fast-hb_swup]`: 2 jobs (core-s)

| cell | fast | total |
| --- | --- | --- |
| hb_swup | 0.56 | 0.56 |
| **total** | 0.56 | 0.56 |

Longest jobs: hb_swup fast extracted 0.46 core-s, hb_swup fast schematic 0.10 core-s

### dc in `tests/test_cells.py::test_dc_catches_cut_code_gate[hb_swleg_1p0]`: 1 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swleg_1p0 | 0.19 | 0.19 |
| **total** | 0.19 | 0.19 |

Longest jobs: hb_swleg_1p0 typ hb_swleg_1p0.pex.spice 0.19 core-s

### dc in `tests/test_cells.py::test_dc_catches_cut_code_gate[hb_swleg_1p4]`: 1 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swleg_1p4 | 0.13 | 0.13 |
| **total** | 0.13 | 0.13 |

Longest jobs: hb_swleg_1p4 typ hb_swleg_1p4.pex.spice 0.13 core-s

### dc in `tests/test_cells.py::test_dc_catches_cut_code_gate[hb_swleg_2p0]`: 1 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swleg_2p0 | 0.20 | 0.20 |
| **total** | 0.20 | 0.20 |

Longest jobs: hb_swleg_2p0 typ hb_swleg_2p0.pex.spice 0.20 core-s

### dc in `tests/test_cells.py::test_dc_within_tolerance_of_reference`: 12 jobs (core-s)

| cell | typ | total |
| --- | --- | --- |
| hb_swbase | 0.29 | 0.29 |
| hb_swkeep | 0.26 | 0.26 |
| hb_swleg_1p0 | 0.25 | 0.25 |
| hb_swleg_1p4 | 0.22 | 0.22 |
| hb_swleg_2p0 | 0.22 | 0.22 |
| hb_swup | 0.56 | 0.56 |
| **total** | 1.80 | 1.80 |

Longest jobs: hb_swup typ extracted_ref 0.46 core-s, hb_swbase typ extracted_ref 0.17 core-s, hb_swkeep typ extracted_ref 0.13 core-s, hb_swleg_1p0 typ extracted_ref 0.13 core-s, hb_swkeep typ schematic_ref 0.13 core-s

### dc in `tests/test_liberty.py::test_report_reproducible[hb_swbase]`: 4 jobs (core-s)

| cell | typ | slow | fast | typ125 | total |
| --- | --- | --- | --- | --- | --- |
| hb_swbase | 0.14 | 0.14 | 0.14 | 0.14 | 0.56 |
| **total** | 0.14 | 0.14 | 0.14 | 0.14 | 0.56 |

Longest jobs: hb_swbase slow extracted 0.14 core-s, hb_swbase typ extracted 0.14 core-s, hb_swbase typ125 extracted 0.14 core-s, hb_swbase fast extracted 0.14 core-s

### dc in `tests/test_liberty.py::test_report_reproducible[hb_swkeep]`: 4 jobs (core-s)

| cell | typ | slow | fast | typ125 | total |
| --- | --- | --- | --- | --- | --- |
| hb_swkeep | 0.11 | 0.11 | 0.11 | 0.11 | 0.44 |
| **total** | 0.11 | 0.11 | 0.11 | 0.11 | 0.44 |

Longest jobs: hb_swkeep slow extracted 0.11 core-s, hb_swkeep fast extracted 0.11 core-s, hb_swkeep typ extracted 0.11 core-s, hb_swkeep typ125 extracted 0.11 core-s

### dc in `tests/test_liberty.py::test_report_reproducible[hb_swleg_1p0]`: 4 jobs (core-s)

| cell | typ | slow | fast | typ125 | total |
| --- | --- | --- | --- | --- | --- |
| hb_swleg_1p0 | 0.11 | 0.11 | 0.11 | 0.11 | 0.43 |
| **total** | 0.11 | 0.11 | 0.11 | 0.11 | 0.43 |

Longest jobs: hb_swleg_1p0 typ125 extracted 0.11 core-s, hb_swleg_1p0 typ extracted 0.11 core-s, hb_swleg_1p0 fast extracted 0.11 core-s, hb_swleg_1p0 slow extracted 0.11 core-s

### dc in `tests/test_liberty.py::test_report_reproducible[hb_swleg_1p4]`: 4 jobs (core-s)

| cell | typ | slow | fast | typ125 | total |
| --- | --- | --- | --- | --- | --- |
| hb_swleg_1p4 | 0.11 | 0.11 | 0.11 | 0.11 | 0.43 |
| **total** | 0.11 | 0.11 | 0.11 | 0.11 | 0.43 |

Longest jobs: hb_swleg_1p4 typ125 extracted 0.11 core-s, hb_swleg_1p4 fast extracted 0.11 core-s, hb_swleg_1p4 slow extracted 0.11 core-s, hb_swleg_1p4 typ extracted 0.11 core-s

### dc in `tests/test_liberty.py::test_report_reproducible[hb_swleg_2p0]`: 4 jobs (core-s)

| cell | typ | slow | fast | typ125 | total |
| --- | --- | --- | --- | --- | --- |
| hb_swleg_2p0 | 0.11 | 0.11 | 0.11 | 0.11 | 0.43 |
| **total** | 0.11 | 0.11 | 0.11 | 0.11 | 0.43 |

Longest jobs: hb_swleg_2p0 typ extracted 0.11 core-s, hb_swleg_2p0 fast extracted 0.11 core-s, hb_swleg_2p0 slow extracted 0.11 core-s, hb_swleg_2p0 typ125 extracted 0.11 core-s

### dc in `tests/test_liberty.py::test_report_reproducible[hb_swup]`: 4 jobs (core-s)

| cell | typ | slow | fast | typ125 | total |
| --- | --- | --- | --- | --- | --- |
| hb_swup | 0.46 | 0.46 | 0.46 | 0.46 | 1.84 |
| **total** | 0.46 | 0.46 | 0.46 | 0.46 | 1.84 |

Longest jobs: hb_swup fast extracted 0.46 core-s, hb_swup slow extracted 0.46 core-s, hb_swup typ extracted 0.46 core-s, hb_swup typ125 extracted 0.46 core-s

### sweep in `tests/test_row.py::test_sweep_matches_committed_figures[hb_swrow]`: 17 jobs (core-s)

| cell | tt25 | ss125 | ff-40 | ss-40 | ff125 | tt125 | total |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hb_swrow | 29.3 | 28.8 | 27.8 | 29.4 | 27.6 | 0.43 | 143.4 |
| **total** | 29.3 | 28.8 | 27.8 | 29.4 | 27.6 | 0.43 | 143.4 |

Longest jobs: hb_swrow ss-40 tran 27.4 core-s, hb_swrow ss125 tran 26.7 core-s, hb_swrow tt25 tran 26.3 core-s, hb_swrow ff-40 tran 25.6 core-s, hb_swrow ff125 tran 25.5 core-s

### sweep in `tests/test_row.py::test_sweep_ops_within_tolerance_of_reference[hb_swrow]`: 8 jobs (core-s)

| cell | tt25 | ss125 | ff-40 | ss-40 | ff125 | tt125 | total |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hb_swrow | 4.25 | 0.43 | 0.43 | 0.49 | 0.43 | 0.43 | 6.46 |
| **total** | 4.25 | 0.43 | 0.43 | 0.49 | 0.43 | 0.43 | 6.46 |

Longest jobs: hb_swrow tt25 dc_ref 2.53 core-s, hb_swrow tt25 drift_ref 1.30 core-s, hb_swrow ss-40 pause_ref 0.49 core-s, hb_swrow ff-40 pause_ref 0.43 core-s, hb_swrow tt125 pause_ref 0.43 core-s

### sweep in `tests/test_row.py::test_damaged_rows_fail_the_sweep_naming_the_code[hb_swrow]`: 2 jobs (core-s)

| cell | tt25 | total |
| --- | --- | --- |
| hb_swrow | 10.8 | 10.8 |
| **total** | 10.8 | 10.8 |

Longest jobs: hb_swrow tt25 dc 7.03 core-s, hb_swrow tt25 dc 3.79 core-s

### xcheck in `tests/test_xcheck.py::test_committed_lib_passes[hb_swbase]`: 36 jobs (core-s)

| cell | slow | typ | typ125 | fast | total |
| --- | --- | --- | --- | --- | --- |
| hb_swup | 22.2 | 22.5 | 21.8 | 24.2 | 90.8 |
| hb_swbase | 2.39 | 2.44 | 2.48 | 2.58 | 9.89 |
| hb_tinv_8 | 55.3 | 55.5 | 53.9 | 59.8 | 224.4 |
| hb_tinv_4 | 28.7 | 29.6 | 28.9 | 30.9 | 118.0 |
| hb_tinv_2 | 16.7 | 18.1 | 16.8 | 18.3 | 69.7 |
| hb_swleg_2p0 | 2.07 | 2.11 | 2.08 | 2.16 | 8.42 |
| hb_swleg_1p4 | 1.98 | 2.05 | 1.98 | 2.04 | 8.05 |
| hb_swleg_1p0 | 1.87 | 1.92 | 1.89 | 1.93 | 7.61 |
| hb_swkeep | 0.76 | 0.77 | 0.77 | 0.77 | 3.07 |
| **total** | 131.9 | 134.9 | 130.5 | 142.6 | 539.9 |

Longest jobs: hb_tinv_8 fast bench 59.8 core-s, hb_tinv_8 typ bench 55.5 core-s, hb_tinv_8 slow bench 55.3 core-s, hb_tinv_8 typ125 bench 53.9 core-s, hb_tinv_4 fast bench 30.9 core-s

## Projection to the mission's library

Mission (haburst.cost.MISSION): cells 25, switch 13, corners 7, row_units 3, sweep_corners 7, blocks 2; kit row cells R = 84 throughout.  Today (this tree): cells 9, switch 6, corners 4, row_units 1, sweep_corners 5, blocks 1.

Each item's projected time on 2 cores is growth x max(wall, core-s / 2): parallel work spread over the 2 cores, never faster than the step ran here (a serial step, core-s <= wall, gets no division).  Each test is projected on its own and summed by file and law (docs/cost.md).

| step or tests | law | factor | why | wall s | core-s | projected min on 2 cores |
| --- | --- | --- | --- | --- | --- | --- |
| `lib` | N K / n k | 4.86 | the characterizer: one pool of jobs over cells x corners | 390.7 | 779.6 | 31.7 |
| `tests/test_xcheck.py` | N K / n k | 4.86 | the bench at every cell and corner | 285.0 | 553.7 | 23.1 |
| `tests/test_flow.py::test_block_flow_signoff_clean` | B N / b n | 5.56 | ORFS, DRC, LVS, STA | 144.1 | 236.3 | 13.3 |
| `tests/test_cells.py` | N/n | 2.78 | DRC, LVS, LEF, XOR, sim per cell and damaged copy | 228.5 | 269.1 | 10.6 |
| `tests/test_cells.py::test_drc_abutment_clean` | (N R + N(N+1)) / (n R + n(n+1)) | 3.25 | the abutment array's DRC | 129.3 | 248.9 | 7.01 |
| `tests/test_liberty.py` | N K / n k | 4.86 | the Liberty of every cell at every corner | 75.0 | 75.0 | 6.07 |
| `tests/test_row.py::test_sweep` | U Q / u q | 4.2 | the sweep on each row at each corner | 81.5 | 150.4 | 5.71 |
| `tests/test_row.py` | U/u | 3 | each row built, signed off, damaged | 62.7 | 103.7 | 3.13 |
| `tests/test_consistency.py` | N/n | 2.78 | one arc per cell re-simulated at typ, slow and typ 125 C | 20.7 | 20.7 | 0.96 |
| `tests/test_cells.py::test_drc_m1_space_bound` | 1 | 1 | two fixed shapes | 48.1 | 90.7 | 0.80 |
| `damaged` | N/n | 2.78 | each damage kind per cell (the kinds held fixed) | 16.5 | 16.5 | 0.76 |
| `tests/test_steperr.py` | 1 | 1 | one cell's spot check at the reference step | 32.5 | 32.5 | 0.54 |
| `cells` | N/n | 2.78 | Magic builds and extracts each cell once | 3.40 | 3.54 | 0.16 |
| `tests/test_cells.py::test_dc_after_extraction` | S/s | 2.17 | switch cells x 3 corners | 3.05 | 3.05 | 0.11 |
| `rowviews` | U/u | 3 | each row built and extracted once | 1.64 | 1.63 | 0.08 |
| `tests/test_verilog.py` | N/n | 2.78 | Icarus per cell | 0.69 | 0.71 | 0.03 |
| `pytest (collection, start-up)` | 1 | 1 | imports and collection | 1.82 | 1.92 | 0.03 |
| `tests/test_consistency.py::test_committed_liberty` | N K / n k | 4.86 | cells x corners | 0.37 | 0.37 | 0.03 |
| `verilog` | N/n | 2.78 | one model and one Icarus run per cell | 0.61 | 0.72 | 0.03 |
| `tests/test_ids.py` | 1 | 1 | one collection of the test IDs | 1.68 | 1.79 | 0.03 |
| `tests/test_cost.py` | 1 | 1 | synthetic ledgers | 1.64 | 2.34 | 0.03 |
| `tests/test_bridge.py` | 1 | 1 | synthetic amplitudes and one short deck | 1.63 | 1.63 | 0.03 |
| `tests/test_liberty.py::test_leakage_bench` | K/k | 1.75 | kit peers at each corner | 0.75 | 0.75 | 0.02 |
| `tests/test_flow.py` | 1 | 1 | parsers and the block's text | 1.11 | 1.11 | 0.02 |
| `setup` | 1 | 1 | pip installs two pinned packages; no cell enters | 1.03 | 1.00 | 0.02 |
| `tests/test_gaps.py` | 1 | 1 | the mission's list and planted cases | 0.79 | 0.78 | 0.01 |
| `tests/test_celllist.py` | N/n | 2.78 | each description | 0.06 | 0.06 | 0.00 |
| `tests/test_nokit.py` | 1 | 1 | make without the kit | 0.01 | 0.01 | 0.00 |

**Projection: 104.28 min on 2 cores, OVER issue 16's limit of 60 min.**  Dominant (half of it): lib (31.7 min), tests/test_xcheck.py (23.1 min).

The verdict is in reports/ci_cost.json for reports/GAPS.md.

