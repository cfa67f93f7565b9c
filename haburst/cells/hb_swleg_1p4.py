"""hb_swleg_1p4: a thermometer leg of the bridge, 1.4 um devices (one of the leg family
1.0 / 1.4 / 2.0 um; a leg of the row is one to two of them on one code bit)."""
import dataclasses

from . import switch

W = 1.4
SPEC = dataclasses.replace(switch.leg_spec("hb_swleg_1p4", W), role="thermometer leg")


def build():
    return switch.leg(SPEC.name, W)
