# GAPS: targets not met

| what | target | measured |
| --- | --- | --- |
| hb_fake_cmp typ area | <= 1.00x | 1.2x |

## Parts the mission names, not built

Planted for tests/test_gaps.py against planted_world.json and planted_mission.json.

| what | target | measured |
| --- | --- | --- |
| cell: oracle | a cell of the list declaring role 'oracle' | none |
| row: row with an oracle | a row | none |
| block: scheduler | a module | none |
| corner: typ_1p20V_125C | in tech.CORNERS | none |
| damage kind: ports | a copy | none |
