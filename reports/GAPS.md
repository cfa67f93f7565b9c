# GAPS: hb_tinv_2 targets not met

Written by `python3 -m haburst.gaps` from the committed `lib/hb_*.lib` and the kit's `sg13g2_einvn_2`. Targets: leakage in each enabled state <= 1/3 of the kit's, A->Y delay at slew 0.174 ns / load 0.0648 pF <= 1.10x, area <= 1.0x; at each corner. 6 of 13 figures unmet.

| file | what | target | measured |
| --- | --- | --- | --- |
| lib/hb_typ_1p20V_25C.lib | typ leakage A=0, enabled (Y=1) | <= 1/3 of kit (67.18 pW) | 141.7 pW (0.703x kit 201.6 pW) |
| lib/hb_typ_1p20V_25C.lib | typ leakage A=1, enabled (Y=0) | <= 1/3 of kit (93.1 pW) | 211.9 pW (0.759x kit 279.3 pW) |
| lib/hb_slow_1p08V_125C.lib | slow leakage A=0, enabled (Y=1) | <= 1/3 of kit (118.3 pW) | 360.8 pW (1.016x kit 355 pW) |
| lib/hb_slow_1p08V_125C.lib | slow leakage A=1, enabled (Y=0) | <= 1/3 of kit (346.7 pW) | 1369 pW (1.317x kit 1040 pW) |
| lib/hb_fast_1p32V_m40C.lib | fast leakage A=0, enabled (Y=1) | <= 1/3 of kit (193.8 pW) | 326.4 pW (0.561x kit 581.5 pW) |
| lib/hb_fast_1p32V_m40C.lib | fast leakage A=1, enabled (Y=0) | <= 1/3 of kit (246.4 pW) | 582.6 pW (0.788x kit 739.2 pW) |
