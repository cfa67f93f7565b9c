"""hb_swkeep: the bridge's keepers, at the end of the switch row.  In a pause the
pre-drivers are released and the keepers hold the switch gates: a PMOS from each upper
gate net (G1, G2) to VDD with gate PAUSE_B, an NMOS from each lower data net (D1, D2)
to VSS with gate PAUSE, 0.30/0.13 um each."""
from ..spec import CellSpec, PinSpec, Switch
from . import switch

SPEC = CellSpec(
    name="hb_swkeep",
    role="keeper",
    what="the bridge's keepers: G1, G2 held at VDD when PAUSE_B = 0, D1, D2 held at VSS "
         "when PAUSE = 1 (0.30/0.13 um each)",
    pins=(PinSpec("PAUSE", "input"),
          PinSpec("PAUSE_B", "input"),
          PinSpec("G1", "inout"),
          PinSpec("G2", "inout"),
          PinSpec("D1", "inout"),
          PinSpec("D2", "inout"),
          PinSpec("VDD", "inout", "power"),
          PinSpec("VSS", "inout", "ground")),
    switches=(Switch("K1", "G1", "VDD", ("PAUSE_B",), switch.K_W, kind="pmos"),
              Switch("K2", "G2", "VDD", ("PAUSE_B",), switch.K_W, kind="pmos"),
              Switch("K3", "D1", "VSS", ("PAUSE",), switch.K_W),
              Switch("K4", "D2", "VSS", ("PAUSE",), switch.K_W)),
    damage=switch.keeper_damage(),
)


def build():
    return switch.keeper(SPEC.name)
