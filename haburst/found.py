"""What a helper found in a file it could not touch and nobody has mended yet: each entry
is a row of reports/GAPS.md ("Found in files a helper could not touch") until the file is
mended and the entry removed.  file: the file; found: what is wrong or missing; by: who
found it and when."""
from __future__ import annotations

FOUND: tuple[dict, ...] = (
    dict(file="haburst/bridge_bench.py",
         found="the tt125 sweep corner (the pause) takes the gate drivers' edges from the kit's "
               "typ 25 C Liberty (the kit ships none at typ 125 C) and the row's gate loads from "
               "our typ 25 C Liberty, although lib/hb_typ_1p20V_125C.lib now exists",
         by="the typ 125 C corner's helper, 2026-12-17"),
    dict(file="haburst/report.py (_fmt)",
         found="leakage figures of 10^4 pW and more print with an exponent in the typ125 tables "
               "and in GAPS",
         by="the typ 125 C corner's helper, 2026-12-17"),
    dict(file="haburst/report.py, haburst/gaps.py",
         found="the kit peer's cell_leakage_power at typ125 is our convention's (the mean over "
               "the input states, from the bench), the kit's Liberty elsewhere the mean of the "
               "states it lists: the typ125 ratio is not the same quantity as at the other corners",
         by="the typ 125 C corner's helper, 2026-12-17"),
)
