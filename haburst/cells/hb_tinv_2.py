"""hb_tinv_2: tri-state inverting pre-driver, drive 2 (Y = !A when EN = 1, Hi-Z when EN = 0)."""
from ..spec import CellSpec, PinSpec
from . import tinv

PLAN = tinv.Plan(units=1, wn_inv=0.30, wp_inv=0.30)
SPEC = CellSpec(
    name="hb_tinv_2",
    role="pre-driver x2",
    what="tri-state inverting pre-driver, drive 2: Y = !A when EN = 1, Hi-Z when EN = 0",
    pins=(PinSpec("A", "input"),
          PinSpec("EN", "input"),
          PinSpec("Y", "output", function="!A", three_state="!EN"),
          PinSpec("VDD", "inout", "power"),
          PinSpec("VSS", "inout", "ground")),
    peer=tinv.peer(2),              # sg13g2_einvn_2 (TE_B = !EN, Z = Y)
    targets=tinv.TARGETS,
    loads=tinv.loads(2),          # the kit peer's external load index
    damage=tinv.damage(PLAN),
)


def build():
    return tinv.layout(SPEC.name, PLAN)
