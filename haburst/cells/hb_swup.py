"""hb_swup: the bridge's upper switch pair, SW1 (Vs -> OUTP, gate G1) and SW2 (Vs -> OUTN,
gate G2), 99 um each (44 fingers of 2.25 um), with the Vs, OUTP, OUTN and GR straps."""
from .. import tech as t
from ..spec import CellSpec, Switch
from . import switch

FINGERS, W = 44, 2.25
SEQ = switch.upper_seq(FINGERS)
SPEC = CellSpec(
    name="hb_swup",
    role="SW1/SW2 pair",
    what="the bridge's upper switch pair: SW1 Vs -> OUTP (G1), SW2 Vs -> OUTN (G2), "
         "99 um NMOS each",
    pins=switch.bridge_pins("G1", "G2"),
    switches=(Switch("SW1", "VS", "OUTP", ("G1",), FINGERS * W, FINGERS, vds=t.VS),
              Switch("SW2", "VS", "OUTN", ("G2",), FINGERS * W, FINGERS, vds=t.VS)),
    em={"VS": t.I_STRAP, "OUTP": t.I_STRAP, "OUTN": t.I_STRAP},
    damage=switch.damage(SEQ, W, "G1", "G2"),
)


def build():
    return switch.strip(SPEC.name, SEQ, W)
