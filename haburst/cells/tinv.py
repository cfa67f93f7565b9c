"""The tri-state inverting pre-driver family (hb_tinv_N): one layout function.

Schematic (cdl/hb_tinv_N.cdl): an EN inverter makes ENB; the output stack has the A
devices at the rails and the enable devices at the output, each of 2k fingers
(N 0.74 um, P 1.12 um per finger) for drive 2k.

Floor plan, left to right (columns at the contacted pitch 0.51 um):
  xa  EN-inverter source (VSS below, VDD above)    colI  EN-inverter gate
  xb  ENB (inverter drains)
  then 4k+1 diffusion columns x0 .. x4k with a gate between each two:
  EN region  x0 n1/p1 | EN | Y | EN | n1/p1 | EN | Y | EN | ... x2k n1/p1
  A region   x2k n1/p1 | A | VSS/VDD | A | n1/p1 | A | ... x4k n1/p1
The stack node n1 is strapped on the lower contact row of the N diffusion in the EN
region (under the Y contacts) and on the upper row in the A region (over the rail
contacts), joined at x2k; p1 likewise mirrored on the P side.  The EN gates of the N
stack hang from a poly bar over the N diffusion that runs left to the inverter gate;
the ENB gates from a bar under the P diffusion that runs left to a poly contact beside
xb.  The A gates run through both diffusions and are joined by a poly bar in the middle
band, where the A pin sits.  The Y columns are joined by a Metal1 bar in the middle band.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import tech as t
from ..geom import Cell
from ..spec import KitPeer
from .common import NW_BOT, row_frame, sites_for


def peer(drive: int) -> KitPeer:
    """sg13g2_einvn_N: TE_B is active low (our EN = 1 is its TE_B = 0), Z is our Y."""
    return KitPeer(f"sg13g2_einvn_{drive}", {"A": "A", "EN": "!TE_B", "Y": "Z"})


# Targets against the kit peer at each corner (haburst.gaps).
TARGETS = dict(
    hiz_leakage=1 / 3,      # each Hi-Z state (A, Y held at 0 and 1) <= 1/3 of the kit's
    enabled_leakage=1.0,    # each enabled state <= the kit's
    delay=1.10,             # A->Y cell_rise / cell_fall at the mid table point
    area=1.0,
    input_cap=1.25,         # C(A)
)

WN, WP = 0.74, 1.12          # output stack, per finger (um)
N_BOT = 0.48                 # N diffusion bottom: pSD.j (0.30) from the tie pSD, M1.e from the rail
N_TOP = N_BOT + WN
P_BOT = NW_BOT + t.NW_C      # NW.c inside the N-well edge
P_TOP = P_BOT + WP


@dataclass(frozen=True)
class Plan:
    units: int                 # k: 2k fingers per stack device
    wn_inv: float = 0.30       # EN inverter
    wp_inv: float = 0.30

    @property
    def p(self) -> float:
        return t.PITCH_C

    @property
    def xa(self) -> float:
        return 0.40

    @property
    def xI(self) -> float:
        return self.xa + self.p / 2

    @property
    def xb(self) -> float:
        return self.xa + self.p

    @property
    def xs(self) -> list[float]:
        x0 = self.xb + 2 * t.CNT_C + t.CNT_A + t.ACT_B      # next diffusion at Act.b
        return [x0 + j * self.p for j in range(4 * self.units + 1)]

    @property
    def cols(self) -> list[float]:
        return [x + self.p / 2 for x in self.xs[:-1]]

    @property
    def n_lo(self) -> float:
        return N_BOT + t.CNT_C + t.CNT_A / 2


def damage(plan: Plan) -> dict:
    """What the damaged copies (haburst.damage) touch."""
    xs = plan.xs
    return dict(
        m1_space_pin="Y",                 # Y widened towards its right neighbour
        only_contact_pin="A",             # the A poly contact is A's only contact
        swap=("A", "EN"),
        inner_cut_at=((xs[0] + xs[1]) / 2, plan.n_lo),   # the n1 strap between x0 and x1
        lef_pin="A",
    )


def layout(name: str, plan: Plan) -> Cell:
    k = plan.units
    xa, xI, xb, xs, cols = plan.xa, plan.xI, plan.xb, plan.xs, plan.cols
    hc, hg = t.CNT_A / 2, t.GAT_A / 2
    right = xs[-1] + hc + t.CNT_C
    c = Cell(name, sites_for(right + 0.15), t.ROW_H)
    row_frame(c)

    en_cols, a_cols = cols[:2 * k], cols[2 * k:]
    j_mid = 2 * k                                  # the column where n1/p1 change rows
    ext = hc + t.CNT_C                             # diffusion beyond a contact centre
    n_lo, n_hi = N_BOT + t.CNT_C + hc, N_TOP - t.CNT_C - hc
    p_lo, p_hi = P_BOT + t.CNT_C + hc, P_TOP - t.CNT_C - hc
    ni_y = N_BOT + plan.wn_inv / 2                 # inverter N contact row
    pi_y = P_BOT + plan.wp_inv / 2                 # inverter P contact row

    # --- diffusions (poly over them makes the transistors) ---------------
    c.add("ndiff", xa - ext, N_BOT, xb + ext, N_BOT + plan.wn_inv)
    c.add("pdiff", xa - ext, P_BOT, xb + ext, P_BOT + plan.wp_inv)
    c.add("ndiff", xs[0] - ext, N_BOT, xs[-1] + ext, N_TOP)
    c.add("pdiff", xs[0] - ext, P_BOT, xs[-1] + ext, P_TOP)

    # --- poly ----------------------------------------------------------------
    endn = N_BOT - t.GAT_C
    endp = P_TOP + t.GAT_C
    # EN inverter gate, through both diffusions
    c.add("poly", xI - hg, endn, xI + hg, P_BOT + plan.wp_inv + t.GAT_C)
    # A gates through both diffusions
    for x in a_cols:
        c.add("poly", x - hg, endn, x + hg, endp)
    # EN gates on the N side, up to the EN bar
    bar_lo = N_TOP + t.GAT_D
    bar_hi = bar_lo + t.GAT_A
    for x in en_cols:
        c.add("poly", x - hg, endn, x + hg, bar_hi)
    c.add("poly", xI - hg, bar_lo, en_cols[-1] + hg, bar_hi)
    # ENB gates on the P side, from a bar under the P diffusion to their end cap
    pad = t.CNT_A + 2 * t.CNT_D                   # 0.30 poly contact pad
    enb_hi = P_BOT - t.GAT_D
    enb_lo = enb_hi - t.GAT_A
    for x in en_cols:
        c.add("poly", x - hg, enb_lo, x + hg, endp)
    enb_x = xI + hg + t.GAT_B + pad / 2           # ENB contact: Gat.b right of the inverter gate
    enb_cy = P_BOT - t.CNT_E - hc
    c.add("poly", enb_x - pad / 2, enb_lo, en_cols[-1] + hg, enb_hi)
    c.box("poly", enb_x, enb_cy, pad, pad)
    c.box("pc", enb_x, enb_cy, t.CNT_A, t.CNT_A)
    # middle-band contacts: A (on the first rail column) and EN (left of the inverter gate)
    mid = (N_TOP + P_BOT) / 2
    xa_pin = xs[j_mid + 1]
    c.add("poly", a_cols[0] - hg, mid - pad / 2, a_cols[-1] + hg, mid + pad / 2)
    c.box("pc", xa_pin, mid, t.CNT_A, t.CNT_A)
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
    # EN region: n1/p1 on the outer rows, Y on the inner rows; A region: the reverse,
    # n1/p1 on the inner rows, the rails on the outer rows; both at the middle column
    for j, x in enumerate(xs):
        if j == j_mid:
            rows_n, rows_p = (n_lo, n_hi), (p_lo, p_hi)
        elif (j < j_mid) == (j % 2 == 0):          # n1/p1 in EN region, rail in A region
            rows_n, rows_p = (n_lo,), (p_hi,)
        else:                                      # Y in EN region, n1/p1 in A region
            rows_n, rows_p = (n_hi,), (p_lo,)
        for y in rows_n:
            cont("ndc", x, y)
        for y in rows_p:
            cont("pdc", x, y)

    # --- Metal1 -----------------------------------------------------------------
    e = t.M1_C1
    hw = hc + e                                   # half of a 0.26 pad
    # inverter: sources to the rails, drains (ENB) up to the ENB poly contact
    c.add("m1", xa - hc, 0.0, xa + hc, ni_y + hc + e)
    c.add("m1", xa - hc, pi_y - hc - e, xa + hc, t.ROW_H)
    c.add("m1", xb - hc, ni_y - hc - e, xb + hc, pi_y + hc + e)
    c.add("m1", xb - hc, enb_cy - hw, enb_x + hw, enb_cy + hw)
    # output stack rail contacts (odd columns of the A region)
    for x in xs[j_mid + 1::2]:
        c.add("m1", x - hc, 0.0, x + hc, n_lo + hc + e)
        c.add("m1", x - hc, p_hi - hc - e, x + hc, t.ROW_H)
    xm = xs[j_mid]
    # n1 strap: low over the EN region (under Y), high over the A region (over VSS)
    c.add("m1", xs[0] - hw, n_lo - hw, xm + hw, n_lo + hw)
    c.add("m1", xm - hw, n_lo - hw, xm + hw, n_hi + hw)
    c.add("m1", xm - hw, n_hi - hw, xs[-1] + hw, n_hi + hw)
    # p1 strap: high over the EN region (over Y), low over the A region (under VDD)
    c.add("m1", xs[0] - hw, p_hi - hw, xm + hw, p_hi + hw)
    c.add("m1", xm - hw, p_lo - hw, xm + hw, p_hi + hw)
    c.add("m1", xm - hw, p_lo - hw, xs[-1] + hw, p_lo + hw)
    # Y: a column per Y contact pair, joined by a bar in the middle band
    ys = [c.add("m1", x - hw, n_hi - hw, x + hw, p_lo + hw) for x in xs[1:j_mid:2]]
    if k > 1:
        c.add("m1", xs[1], mid - t.M1_A / 2 - 0.02, xs[j_mid - 1], mid + t.M1_A / 2 + 0.02)
    a = c.add("m1", xa_pin - 0.40, n_hi + hw + t.M1_B, xa_pin + 0.40, p_lo - hw - t.M1_B)
    en = c.add("m1", 0.14, ni_y + hc + e + t.M1_B, en_x + hw, pi_y - hc - e - t.M1_B)
    c.pin("A", a)
    c.pin("EN", en)
    c.pin("Y", ys[0])
    return c
