"""hb_swbase: the bridge's always-on lower base, OUTP -> GR (gate D1) and OUTN -> GR
(gate D2), 6.5 um each (4 fingers of 1.625 um), driven by data only."""
from .. import tech as t
from ..spec import CellSpec, PinSpec, Switch
from . import switch

FINGERS, W = 4, 1.625
SEQ = switch.base_seq(FINGERS)
SPEC = CellSpec(
    name="hb_swbase",
    what="the bridge's lower base: OUTP -> GR (D1) and OUTN -> GR (D2), 6.5 um NMOS each",
    pins=(PinSpec("D1", "input"),
          PinSpec("D2", "input"),
          PinSpec("OUTP", "inout"),
          PinSpec("OUTN", "inout"),
          PinSpec("VS", "inout", "power", level=t.VS),
          PinSpec("GR", "inout", "ground"),
          PinSpec("VDD", "inout", "power"),
          PinSpec("VSS", "inout", "ground")),
    switches=(Switch("SW3", "OUTP", "GR", ("D1",), FINGERS * W, FINGERS, vds=t.VS),
              Switch("SW4", "OUTN", "GR", ("D2",), FINGERS * W, FINGERS, vds=t.VS)),
    em={"OUTP": 1.0, "OUTN": 1.0, "GR": 1.0},
    damage=switch.damage(SEQ, W, "D1", "D2"),
)


def build():
    return switch.strip(SPEC.name, SEQ, W)
