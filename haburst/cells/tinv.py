"""The tri-state inverting pre-driver family (hb_tinv_N): one layout function.

Schematic (cdl/hb_tinv_N.cdl), ordered for low idle leakage: an EN inverter makes ENB
for the P enable devices and a second inverter makes EN2 from it for the N enable
devices, so that both enable devices release Y after EN has passed its 50 % point (an
N enable device on EN itself lets go of Y before that on a slow EN edge: a negative
disable delay); the output stack has the enable devices at the rails and the A devices at the output,
each of 2k fingers (N 0.74 um, P 1.12 um per finger) for drive 2k, and the P enable
devices at L = 0.15 um.  Released (EN = 0), both devices of the stack on Y's far side
are off, or the on A device's channel sits at Y's level so its gate does not tunnel,
and the longer P enable device cuts the subthreshold current of the one off P device
that sees the whole supply (the schematic study behind this: docs/leakage.md).

Floor plan, left to right (columns at the contacted pitch: 0.51 um, 0.53 um where a
gate is 0.15 um long):
  xb  ENB (first inverter's drains)   | EN gate |  xa  both inverters' sources (VSS, VDD)
  | ENB gate |  xc  EN2 (second inverter's drains)
  then 4k+1 diffusion columns x0 .. x4k with a gate between each two:
  EN region  x0 n1/p1 | EN | VSS/VDD | EN | n1/p1 | EN | VSS/VDD | ... x2k n1/p1
  A region   x2k n1/p1 | A | Y | A | n1/p1 | A | Y | A | ... x4k n1/p1
The stack node n1 is strapped on the upper contact row of the N diffusion in the EN
region (over the rail contacts) and on the lower row in the A region (under the Y
contacts), joined at x2k; p1 likewise mirrored on the P side.  The EN2 gates of the N
stack hang from a poly bar over the N diffusion that runs left to a poly contact beside
xc; the ENB gates from a bar under the P diffusion that runs left into the second
inverter's gate, which ENB reaches from xb over a Metal1 line to a poly contact.  The EN
pin sits in the middle band on the first inverter's gate.  The A gates run through both diffusions and are joined by a poly bar above the P
diffusion, clear of Metal1; they are contacted in the middle band on an n1/p1 column of
the A region, where the A pin sits between two Y columns.  The Y columns
are joined along the inner contact rows.
"""
from __future__ import annotations

import math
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

def loads(drive: int) -> tuple[float, ...]:
    """The load index of drive N: the kit peer's external loads (its index less its
    output's own capacitance), tech.LOAD_INDEX times N beyond the first point, so the
    mid point and max_capacitance grow with the drive as in the kit."""
    return (t.LOAD_INDEX[0],) + tuple(round(drive * x, 6) for x in t.LOAD_INDEX[1:])


WN, WP = 0.74, 1.12          # output stack, per finger (um)
N_BOT = 0.48                 # N diffusion bottom: pSD.j (0.30) from the tie pSD, M1.e from the rail
N_TOP = N_BOT + WN
P_BOT = NW_BOT + t.NW_C      # NW.c inside the N-well edge
P_TOP = P_BOT + WP


@dataclass(frozen=True)
class Plan:
    units: int                 # k: 2k fingers per stack device
    wn_inv: float = 0.30       # the two enable inverters
    wp_inv: float = 0.30
    lp_en: float = 0.15        # L of the P enable devices (ENB gates)

    @property
    def p(self) -> float:
        return t.PITCH_C

    @property
    def p_en(self) -> float:
        """Column pitch across the enable gates: Cnt.f on both sides of the longer gate."""
        return t.CNT_A + 2 * t.CNT_F + max(t.GAT_A, self.lp_en)

    @property
    def xb(self) -> float:
        """ENB column: its diffusion 0.11 um from the cell edge (as close as the kit's
        cells come, so two abutting cells keep Act.b)."""
        return 0.11 + t.CNT_C + t.CNT_A / 2

    @property
    def xI(self) -> float:
        return self.xb + self.p / 2

    @property
    def xa(self) -> float:
        return self.xb + self.p

    @property
    def xI2(self) -> float:
        return self.xa + self.p / 2

    @property
    def xc(self) -> float:
        return self.xa + self.p

    @property
    def xs(self) -> list[float]:
        x = self.xc + 2 * t.CNT_C + t.CNT_A + t.ACT_B       # next diffusion at Act.b
        out = [x]
        for j in range(4 * self.units):
            x += self.p_en if j < 2 * self.units else self.p
            out.append(x)
        return out

    @property
    def cols(self) -> list[float]:
        xs = self.xs
        return [(a + b) / 2 for a, b in zip(xs, xs[1:])]

    @property
    def a_pin(self) -> tuple[float, float]:
        """(centre, half width) of the A pin: on the first n1/p1 column of the A region,
        right of a Y column, whose span (M1.b from the Y columns on either side) holds a
        Metal1 track (0.48 um grid)."""
        hw = t.CNT_A / 2 + t.M1_C1
        half = t.PITCH_C - hw - t.M1_B
        for x in self.xs[2 * self.units + 2::2]:
            if math.floor((x + half) / t.M1_PITCH) * t.M1_PITCH >= x - half:
                return x, half
        raise ValueError(f"no A pin column on a track for {self}")

    @property
    def n_hi(self) -> float:
        return N_TOP - t.CNT_C - t.CNT_A / 2


def damage(plan: Plan) -> dict:
    """What the damaged copies (haburst.damage) touch."""
    xs = plan.xs
    return dict(
        m1_space_pin="Y",                 # Y widened towards its right neighbour
        only_contact_pin="A",             # the A poly contact is A's only contact
        swap=("A", "EN"),
        inner_cut_at=((xs[0] + xs[1]) / 2, plan.n_hi),   # the n1 strap between x0 and x1
        lef_pin="A",
    )


def layout(name: str, plan: Plan) -> Cell:
    k = plan.units
    xb, xI, xa, xI2, xc = plan.xb, plan.xI, plan.xa, plan.xI2, plan.xc
    xs, cols = plan.xs, plan.cols
    hc, hg, hgp = t.CNT_A / 2, t.GAT_A / 2, plan.lp_en / 2
    right = xs[-1] + hc + t.CNT_C
    c = Cell(name, sites_for(right + 0.11), t.ROW_H)
    row_frame(c)

    en_cols, a_cols = cols[:2 * k], cols[2 * k:]
    j_mid = 2 * k                                  # the column where n1/p1 change rows
    ext = hc + t.CNT_C                             # diffusion beyond a contact centre
    n_lo, n_hi = N_BOT + t.CNT_C + hc, N_TOP - t.CNT_C - hc
    p_lo, p_hi = P_BOT + t.CNT_C + hc, P_TOP - t.CNT_C - hc
    ni_y = N_BOT + plan.wn_inv / 2                 # inverter N contact row
    pi_y = P_BOT + plan.wp_inv / 2                 # inverter P contact row

    # --- diffusions (poly over them makes the transistors) ---------------
    c.add("ndiff", xb - ext, N_BOT, xc + ext, N_BOT + plan.wn_inv)
    c.add("pdiff", xb - ext, P_BOT, xc + ext, P_BOT + plan.wp_inv)
    c.add("ndiff", xs[0] - ext, N_BOT, xs[-1] + ext, N_TOP)
    c.add("pdiff", xs[0] - ext, P_BOT, xs[-1] + ext, P_TOP)

    # --- poly ----------------------------------------------------------------
    endn = N_BOT - t.GAT_C
    endp = P_TOP + t.GAT_C
    # the inverters' gates (EN, ENB), through both diffusions
    for x in (xI, xI2):
        c.add("poly", x - hg, endn, x + hg, P_BOT + plan.wp_inv + t.GAT_C)
    # A gates through both diffusions
    for x in a_cols:
        c.add("poly", x - hg, endn, x + hg, endp)
    # EN gates on the N side, up to the EN bar
    bar_lo = N_TOP + t.GAT_D
    bar_hi = bar_lo + t.GAT_A
    pad = t.CNT_A + 2 * t.CNT_D                   # 0.30 poly contact pad
    for x in en_cols:
        c.add("poly", x - hg, endn, x + hg, bar_hi)
    # EN2 contact: Gat.b right of the second inverter's gate, its pad reaching down
    # into the EN bar; raised so that its Metal1 keeps M1.b from the n1 strap
    en2_x = xI2 + hg + t.GAT_B + pad / 2
    en2_cy = bar_lo + pad / 2 - t.CNT_D + 0.10
    c.box("poly", en2_x, en2_cy, pad, pad)
    c.box("pc", en2_x, en2_cy, t.CNT_A, t.CNT_A)
    c.add("poly", en2_x - pad / 2, bar_lo, en_cols[-1] + hg, bar_hi)
    # ENB gates (L = lp_en) on the P side, from a bar under the P diffusion to their end cap
    enb_hi = P_BOT - t.GAT_D
    enb_lo = enb_hi - t.GAT_A
    for x in en_cols:
        c.add("poly", x - hgp, enb_lo, x + hgp, endp)
    # the ENB bar runs left into the second inverter's gate; ENB reaches that gate from
    # xb by a poly contact Gat.b right of the first inverter's gate, under the P row
    c.add("poly", xI2 - hg, enb_lo, en_cols[-1] + hgp, enb_hi)
    enb_x = xI + hg + t.GAT_B + pad / 2
    enb_cy = pi_y - 2 * (hc + t.M1_C1) - t.M1_B   # its pad M1.b below the VDD strap at xa
    c.add("poly", enb_x - pad / 2, enb_cy - pad / 2, xI2 + hg, enb_cy + pad / 2)
    c.box("pc", enb_x, enb_cy, t.CNT_A, t.CNT_A)
    # middle-band contacts: A (on the n1/p1 column after the first Y) and EN (left of
    # the inverter gate)
    mid = (N_TOP + P_BOT) / 2
    xa_pin, a_hw = plan.a_pin
    # the A gates are joined by a bar above the P diffusion, where no Metal1 runs over it
    # (a bar in the middle band would pass under the Y columns: Miller charge on A);
    # the contact pad joins only the gates either side of the pin column
    c.add("poly", a_cols[0] - hg, P_TOP + t.GAT_D, a_cols[-1] + hg, P_TOP + t.GAT_D + t.GAT_A)
    left = max(x for x in a_cols if x < xa_pin)
    right = min((x for x in a_cols if x > xa_pin), default=xa_pin + pad / 2 - hg)
    c.add("poly", left - hg, mid - pad / 2, right + hg, mid + pad / 2)
    c.box("pc", xa_pin, mid, t.CNT_A, t.CNT_A)
    # EN: a poly contact on the first inverter's gate, its Metal1 a vertical line with
    # M1.b from the ENB column on its left
    en_x = xb + hc + t.M1_B + hc
    en_cy = N_BOT + plan.wn_inv + t.CNT_E + hc + 0.10
    c.box("poly", en_x, en_cy, pad, pad)
    c.box("pc", en_x, en_cy, t.CNT_A, t.CNT_A)

    # --- diffusion contacts -----------------------------------------------------
    def cont(kind: str, x: float, y: float) -> None:
        c.box(kind, x, y, t.CNT_A, t.CNT_A)

    for x in (xb, xa, xc):
        cont("ndc", x, ni_y)
        cont("pdc", x, pi_y)
    # EN region: the rails on the outer rows, n1/p1 on the inner rows; A region: the
    # reverse, n1/p1 on the outer rows, Y on the inner rows; both at the middle column
    for j, x in enumerate(xs):
        if j == j_mid:
            rows_n, rows_p = (n_lo, n_hi), (p_lo, p_hi)
        elif (j < j_mid) == (j % 2 == 1):          # rail in EN region, n1/p1 in A region
            rows_n, rows_p = (n_lo,), (p_hi,)
        else:                                      # n1/p1 in EN region, Y in A region
            rows_n, rows_p = (n_hi,), (p_lo,)
        for y in rows_n:
            cont("ndc", x, y)
        for y in rows_p:
            cont("pdc", x, y)

    # --- Metal1 -----------------------------------------------------------------
    e = t.M1_C1
    hw = hc + e                                   # half of a 0.26 pad
    # inverters: sources to the rails, drains joined (ENB at xb, EN2 at xc)
    c.add("m1", xa - hc, 0.0, xa + hc, ni_y + hc + e)
    c.add("m1", xa - hc, pi_y - hc - e, xa + hc, t.ROW_H)
    for x in (xb, xc):
        c.add("m1", x - hc, ni_y - hc - e, x + hc, pi_y + hc + e)
    # ENB to its poly contact: a line 0.16 high (M1.c: no side enclosure needed) with a
    # vertical end pad (M1.c1 above and below the contact), M1.b from the EN2 column
    c.add("m1", xb - hc, enb_cy - hc, enb_x + hc, enb_cy + hc)
    c.add("m1", enb_x - hc, enb_cy - hw, enb_x + hc, enb_cy + hw)
    # EN2 to its poly contact: a 0.16 line, end cap M1.c1
    c.add("m1", xc - hc, en2_cy - hc, en2_x + hw, en2_cy + hc)
    # output stack rail contacts (odd columns of the EN region)
    for x in xs[1:j_mid:2]:
        c.add("m1", x - hc, 0.0, x + hc, n_lo + hc + e)
        c.add("m1", x - hc, p_hi - hc - e, x + hc, t.ROW_H)
    xm = xs[j_mid]
    # n1 strap: high over the EN region (over VSS), low over the A region (under Y)
    c.add("m1", xs[0] - hw, n_hi - hw, xm + hw, n_hi + hw)
    c.add("m1", xm - hw, n_lo - hw, xm + hw, n_hi + hw)
    c.add("m1", xm - hw, n_lo - hw, xs[-1] + hw, n_lo + hw)
    # p1 strap: low over the EN region (under VDD), high over the A region (over Y)
    c.add("m1", xs[0] - hw, p_lo - hw, xm + hw, p_lo + hw)
    c.add("m1", xm - hw, p_lo - hw, xm + hw, p_hi + hw)
    c.add("m1", xm - hw, p_hi - hw, xs[-1] + hw, p_hi + hw)
    # Y: a column per Y contact pair (odd columns of the A region), joined along the
    # inner contact rows
    y_x = xs[j_mid + 1::2]
    ys = [c.add("m1", x - hw, n_hi - hw, x + hw, p_lo + hw) for x in y_x]
    if k > 1:
        c.add("m1", y_x[0], n_hi - hw, y_x[-1], n_hi + hw)
        c.add("m1", y_x[0], p_lo - hw, y_x[-1], p_lo + hw)
    # A pin between two Y columns: M1.b from each
    a = c.add("m1", xa_pin - a_hw, n_hi + hw + t.M1_B, xa_pin + a_hw, p_lo - hw - t.M1_B)
    en = c.add("m1", en_x - hc, ni_y + hc + e + t.M1_B, xc - hc - t.M1_B,
               enb_cy - hw - t.M1_B)
    c.pin("A", a)
    c.pin("EN", en)
    c.pin("Y", ys[0])
    return c
