"""What every haburst row cell shares: rails, taps and the N-well, like the kit's cells."""
from __future__ import annotations

import math

from .. import tech as t
from ..geom import Cell


def sites_for(span: float) -> float:
    """Smallest cell width, a whole number of CoreSites, that holds `span`."""
    return round(math.ceil(round(span / t.SITE_W, 6)) * t.SITE_W, 3)


NW_BOT = 1.75     # N-well lower edge, as in the kit's cells
PSD_BAND = (1.76, 3.60)  # P+ implant band over the P half, full width (+0.07), as the kit's


def row_frame(c: Cell, nw_bot: float = NW_BOT, psd_band: bool = True) -> None:
    """Metal1 rails with VDD/VSS pins, substrate and well ties under them, N-well from
    nw_bot up (an NMOS-only cell keeps just the strip its tie needs) and, where the
    cell has P devices, the pSD band of the kit's cells.

    The ties are Activ strips 0.30 high centred on the rails and as wide as the cell,
    contacted at 0.24 + k*0.48, so they join the neighbours' ties on abutment and
    in flipped rows.
    """
    w, h = c.width, c.height
    hr = t.RAIL_W / 2
    ha = t.TAP_ACTIV / 2
    # N-well: encloses the N tie by NW.e on every side of a lone cell.
    c.add("nwell", -t.NW_E, nw_bot, w + t.NW_E, h + ha + t.NW_E)
    # pSD over the P half as one band, so that it merges with the neighbours' band
    # (Magic derives pSD per device; the band is added to its GDS, layer pSD 14/0).
    if psd_band:
        c.add("gds:14/0", -0.07, PSD_BAND[0], w + 0.07, PSD_BAND[1])
    # ties
    c.add("psd", 0.0, -ha, w, ha)
    c.add("nsd", 0.0, h - ha, w, h + ha)
    x = t.TAP_CONT_X0
    while x + t.CNT_A / 2 <= w:
        c.box("psc", x, 0.0, t.CNT_A, t.CNT_A)
        c.box("nsc", x, h, t.CNT_A, t.CNT_A)
        x += t.SITE_W
    # rails
    vss = c.add("m1", 0.0, -hr, w, hr)
    vdd = c.add("m1", 0.0, h - hr, w, h + hr)
    c.pin("VSS", vss)
    c.pin("VDD", vdd)
