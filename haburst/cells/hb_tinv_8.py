"""hb_tinv_8: tri-state inverting pre-driver, drive 8 (Y = !A when EN = 1, Hi-Z when EN = 0)."""
from ..spec import CellSpec, PinSpec
from . import tinv

PLAN = tinv.Plan(units=4, wn_inv=0.30, wp_inv=0.30)
SPEC = CellSpec(
    name="hb_tinv_8",
    role="pre-driver x8",
    what="tri-state inverting pre-driver, drive 8: Y = !A when EN = 1, Hi-Z when EN = 0",
    pins=(PinSpec("A", "input"),
          PinSpec("EN", "input"),
          PinSpec("Y", "output", function="!A", three_state="!EN"),
          PinSpec("VDD", "inout", "power"),
          PinSpec("VSS", "inout", "ground")),
    peer=tinv.peer(8),              # sg13g2_einvn_8 (TE_B = !EN, Z = Y)
    targets=tinv.TARGETS,
    loads=tinv.loads(8),          # the kit peer's external load index
    damage=tinv.damage(PLAN),
)


def build():
    return tinv.layout(SPEC.name, PLAN)
