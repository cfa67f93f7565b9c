"""hb_tinv_2: tri-state inverting pre-driver, drive 2.  The one description of the cell.

Schematic (cdl/hb_tinv_2.cdl): an EN inverter (0.30/0.30) makes ENB; the output stack
is A at the rails and the enable devices at the output (ng=2 each, N 1.48 um, P 2.24 um).

Floor plan, left to right (x columns at the contacted pitch 0.51):
  xa  EN-inverter source (VSS below, VDD above)    colI  EN-inverter gate
  xb  ENB (inverter drains)
  x0  n1/p1  | col1 EN/ENB |  x1 Y  | col2 EN/ENB |  x2 n1/p1 | col3 A | x3 VSS/VDD | col4 A | x4 n1/p1
The stack nodes n1 (x0, x2, x4) and p1 are joined by Metal1 straps that pass under the Y
contact and over the rail contact (two contact rows per diffusion).  The EN gates of the
N stack are joined by a poly bar over the N diffusion that runs left to the inverter gate;
the ENB gates of the P stack by a poly bar under the P diffusion that runs left to a poly
contact beside xb.  The A gates run through both diffusions and are joined in
the middle band, where the A pin sits.
"""
from __future__ import annotations

from .. import tech as t
from ..geom import Cell
from .common import NW_BOT, row_frame, sites_for

NAME = "hb_tinv_2"
PINS = ("A", "EN", "Y", "VDD", "VSS")
FUNCTION = "!A"
THREE_STATE = "!EN"

# device widths (um); must agree with cdl/hb_tinv_2.cdl
WN_INV, WP_INV = 0.30, 0.30
WN, WP = 0.74, 1.12          # per finger; ng = 2

# vertical plan (um)
N_BOT = 0.48                 # N diffusion bottom: pSD.j (0.30) from the tie pSD, M1.e from the rail
N_TOP = N_BOT + WN           # 1.18
P_BOT = NW_BOT + t.NW_C      # 2.06: NW.c inside the N-well edge
P_TOP = P_BOT + WP           # 3.18


# horizontal plan (um): contact columns at the contacted pitch
p = t.PITCH_C
xa = 0.40
xI = xa + p / 2
xb = xa + p
x0 = xb + 2 * t.CNT_C + t.CNT_A + t.ACT_B     # next diffusion at Act.b
xs = [x0 + k * p for k in range(5)]           # x0..x4
cols = [x0 + p / 2 + k * p for k in range(4)]  # col1..col4
N_LO = N_BOT + t.CNT_C + t.CNT_A / 2          # lower contact row of the N diffusion

# what the damaged copies (haburst.damage) touch
DAMAGE = dict(
    m1_space_pin="Y",                 # Y widened towards the n1/p1 strap
    only_contact_pin="A",             # the A poly contact is A's only contact
    swap=("A", "EN"),
    inner_cut_at=((xs[0] + xs[1]) / 2, N_LO),   # the n1 strap between x0 and x1
    lef_pin="A",
)


def build() -> Cell:
    hc, hg = t.CNT_A / 2, t.GAT_A / 2
    right = xs[4] + hc + t.CNT_C
    width = sites_for(right + 0.15)
    c = Cell(NAME, width, t.ROW_H)
    row_frame(c)

    ext = hc + t.CNT_C                            # diffusion beyond a contact centre
    # contact rows inside each diffusion
    n_lo, n_hi = N_BOT + t.CNT_C + hc, N_TOP - t.CNT_C - hc
    p_lo, p_hi = P_BOT + t.CNT_C + hc, P_TOP - t.CNT_C - hc
    ni_y = N_BOT + WN_INV / 2                     # inverter N contact row
    pi_y = P_BOT + WP_INV / 2                     # inverter P contact row

    # --- diffusions (poly over them makes the transistors) ---------------
    c.add("ndiff", xa - ext, N_BOT, xb + ext, N_BOT + WN_INV)
    c.add("pdiff", xa - ext, P_BOT, xb + ext, P_BOT + WP_INV)
    c.add("ndiff", xs[0] - ext, N_BOT, xs[4] + ext, N_TOP)
    c.add("pdiff", xs[0] - ext, P_BOT, xs[4] + ext, P_TOP)

    # --- poly ----------------------------------------------------------------
    endn = N_BOT - t.GAT_C
    endp = P_TOP + t.GAT_C
    # EN inverter gate, through both diffusions
    c.add("poly", xI - hg, endn, xI + hg, P_BOT + WP_INV + t.GAT_C)
    # A gates col3, col4 through both diffusions
    for x in cols[2:]:
        c.add("poly", x - hg, endn, x + hg, endp)
    # EN gates col1, col2 on the N side, up to the EN bar
    bar_lo = N_TOP + t.GAT_D
    bar_hi = bar_lo + t.GAT_A
    for x in cols[:2]:
        c.add("poly", x - hg, endn, x + hg, bar_hi)
    c.add("poly", xI - hg, bar_lo, cols[1] + hg, bar_hi)
    # ENB gates col1, col2 on the P side, from a bar under the P diffusion to their end cap
    pad = t.CNT_A + 2 * t.CNT_D                   # 0.30 poly contact pad
    enb_hi = P_BOT - t.GAT_D
    enb_lo = enb_hi - t.GAT_A
    for x in cols[:2]:
        c.add("poly", x - hg, enb_lo, x + hg, endp)
    enb_x = xI + hg + t.GAT_B + pad / 2           # ENB contact: Gat.b right of the inverter gate
    enb_cy = P_BOT - t.CNT_E - hc
    c.add("poly", enb_x - pad / 2, enb_lo, cols[1] + hg, enb_hi)
    c.box("poly", enb_x, enb_cy, pad, pad)
    c.box("pc", enb_x, enb_cy, t.CNT_A, t.CNT_A)
    # middle-band contacts: A (between col3 and col4) and EN (left of the inverter gate)
    mid = (N_TOP + P_BOT) / 2
    c.add("poly", cols[2] - hg, mid - pad / 2, cols[3] + hg, mid + pad / 2)
    c.box("pc", xs[3], mid, t.CNT_A, t.CNT_A)
    en_x = xI - 0.20
    en_cy = bar_lo + pad / 2 - t.CNT_D
    c.add("poly", en_x - pad / 2, en_cy - pad / 2, xI + hg, en_cy + pad / 2)
    c.box("pc", en_x, en_cy, t.CNT_A, t.CNT_A)

    # --- diffusion contacts -----------------------------------------------------
    def cont(kind: str, x: float, y: float) -> None:
        c.box(kind, x, y, t.CNT_A, t.CNT_A)

    cont("ndc", xa, ni_y)
    cont("ndc", xb, ni_y)
    cont("pdc", xa, pi_y)
    cont("pdc", xb, pi_y)
    for x, y in ((xs[0], n_lo), (xs[1], n_hi), (xs[2], n_lo), (xs[2], n_hi), (xs[3], n_lo), (xs[4], n_hi)):
        cont("ndc", x, y)
    for x, y in ((xs[0], p_hi), (xs[1], p_lo), (xs[2], p_lo), (xs[2], p_hi), (xs[3], p_hi), (xs[4], p_lo)):
        cont("pdc", x, y)

    # --- Metal1 -----------------------------------------------------------------
    e = t.M1_C1
    hw = hc + e                                   # half of a 0.26 pad
    # inverter: sources to the rails, drains (ENB) up to the ENB poly contact
    c.add("m1", xa - hc, 0.0, xa + hc, ni_y + hc + e)
    c.add("m1", xa - hc, pi_y - hc - e, xa + hc, t.ROW_H)
    c.add("m1", xb - hc, ni_y - hc - e, xb + hc, pi_y + hc + e)
    c.add("m1", xb - hc, enb_cy - hw, enb_x + hw, enb_cy + hw)
    # output stack rail contacts
    c.add("m1", xs[3] - hc, 0.0, xs[3] + hc, n_lo + hc + e)
    c.add("m1", xs[3] - hc, p_hi - hc - e, xs[3] + hc, t.ROW_H)
    # n1 strap: low from x0 to x2 (under Y), high from x2 to x4 (over VSS)
    c.add("m1", xs[0] - hw, n_lo - hw, xs[2] + hw, n_lo + hw)
    c.add("m1", xs[2] - hw, n_lo - hw, xs[2] + hw, n_hi + hw)
    c.add("m1", xs[2] - hw, n_hi - hw, xs[4] + hw, n_hi + hw)
    # p1 strap: high from x0 to x2 (over Y), low from x2 to x4 (under VDD)
    c.add("m1", xs[0] - hw, p_hi - hw, xs[2] + hw, p_hi + hw)
    c.add("m1", xs[2] - hw, p_lo - hw, xs[2] + hw, p_hi + hw)
    c.add("m1", xs[2] - hw, p_lo - hw, xs[4] + hw, p_lo + hw)
    # pins
    y = c.add("m1", xs[1] - hw, n_hi - hw, xs[1] + hw, p_lo + hw)
    a = c.add("m1", xs[3] - 0.40, n_hi + hw + t.M1_B, xs[3] + 0.40, p_lo - hw - t.M1_B)
    en = c.add("m1", 0.14, ni_y + hc + e + t.M1_B, en_x + hw, pi_y - hc - e - t.M1_B)
    c.pin("A", a, "input")
    c.pin("EN", en, "input")
    c.pin("Y", y, "output")
    return c
