"""hb_swleg_2p0: a thermometer leg of the bridge, 2.0 um devices (one of the leg family
1.0 / 1.4 / 2.0 um; a leg of the row is one to two of them on one code bit)."""
import dataclasses

from . import switch

W = 2.0
SPEC = dataclasses.replace(switch.leg_spec("hb_swleg_2p0", W), role="thermometer leg")


def build():
    return switch.leg(SPEC.name, W)
