"""hb_swleg_0p95: a thermometer leg of the bridge, 0.95 um devices."""
from . import switch

W = 0.95
SPEC = switch.leg_spec("hb_swleg_0p95", W)


def build():
    return switch.leg(SPEC.name, W)
