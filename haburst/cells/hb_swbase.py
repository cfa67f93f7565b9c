"""hb_swbase: the bridge's always-on lower base, OUTP -> GR (gate D1) and OUTN -> GR
(gate D2), 7.2 um each (8 fingers of 0.9 um), driven by data only.  At code 0 the base
carries the whole bridge current: 1.99 mA at ff -40 C (schematic, Vs 0.40 V, 100 ohm),
so its paths are rated 2.1 mA: 4 OUTx columns a side (docs/switches.md)."""
from .. import tech as t
from ..spec import CellSpec, Switch
from . import switch

FINGERS, W = 8, 0.9
SEQ = switch.base_seq(FINGERS)
SPEC = CellSpec(
    name="hb_swbase",
    role="base switch",
    what="the bridge's lower base: OUTP -> GR (D1) and OUTN -> GR (D2), 7.2 um NMOS each",
    pins=switch.bridge_pins("D1", "D2"),
    switches=(Switch("SW3", "OUTP", "GR", ("D1",), FINGERS * W, FINGERS, vds=t.VS),
              Switch("SW4", "OUTN", "GR", ("D2",), FINGERS * W, FINGERS, vds=t.VS)),
    em={"OUTP": 2.1, "OUTN": 2.1, "GR": 2.1},
    damage=switch.damage(SEQ, W, "D1", "D2"),
)


def build():
    return switch.strip(SPEC.name, SEQ, W)
