"""One tech module: the kit's numbers (IHP SG13G2, ihp-sg13g2 0.3.0) and paths.

Every rule value here is quoted from the kit's DRC rule table
(libs.tech/klayout/tech/drc/docs/main_rules.md); lengths in micrometres.
"""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("HB_BUILD", ROOT / "build"))


class NoKit(SystemExit):
    """Raised when PDK_ROOT holds no ihp-sg13g2: the only allowed skip."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit() -> Path:
    k = pdk_root() / "ihp-sg13g2"
    if not (k / "libs.tech").is_dir():
        print("nokit")
        raise NoKit(0)
    return k


def have_kit() -> bool:
    return (pdk_root() / "ihp-sg13g2" / "libs.tech").is_dir()


def stdcell() -> Path:
    return kit() / "libs.ref" / "sg13g2_stdcell"


def magicrc() -> Path:
    return kit() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def netgen_setup() -> Path:
    return kit() / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"


def klayout_tech() -> Path:
    return kit() / "libs.tech" / "klayout" / "tech"


def kit_python() -> str:
    """Python with the klayout module, for the kit's run_drc.py / run_lvs.py."""
    return os.environ.get("PYTHON_EXE") or shutil.which("python3") or sys.executable


# --- rows (sg13g2_stdcell) ------------------------------------------------
ROW_H = 3.78          # row height
SITE_W = 0.48         # CoreSite width
RAIL_W = 0.44         # Metal1 rails centred on y=0 (VSS) and y=ROW_H (VDD)
M1_PITCH = 0.48       # Metal1 tracks (ORFS make_tracks: offset 0, pitch 0.48)
TAP_ACTIV = 0.30      # tap Activ strip under each rail, centred on the rail
TAP_CONT_X0 = 0.24    # tap contacts centred at 0.24 + k * 0.48

# --- rules (main_rules.md) -------------------------------------------------
ACT_A = 0.15   # Act.a  min Activ width
ACT_B = 0.21   # Act.b  min Activ space
GAT_A = 0.13   # Gat.a  min GatPoly width (= L of sg13_lv_*)
GAT_B = 0.18   # Gat.b  min GatPoly space
GAT_C = 0.18   # Gat.c  GatPoly end cap over Activ
GAT_D = 0.07   # Gat.d  GatPoly space to Activ
CNT_A = 0.16   # Cnt.a  Cont size
CNT_B = 0.18   # Cnt.b  Cont space
CNT_C = 0.07   # Cnt.c  Activ enclosure of Cont
CNT_D = 0.07   # Cnt.d  GatPoly enclosure of Cont
CNT_E = 0.14   # Cnt.e  Cont on GatPoly space to Activ
CNT_F = 0.11   # Cnt.f  Cont on Activ space to GatPoly
M1_A = 0.16    # M1.a   min Metal1 width
M1_B = 0.18    # M1.b   min Metal1 space
M1_C1 = 0.05   # M1.c1  Metal1 end-cap enclosure of Cont
M1_D = 0.09    # M1.d   min Metal1 area
M1_E = 0.22    # M1.e   space to a line wider than 0.3 um over a run > 1 um
NW_C = 0.31    # NW.c   NWell enclosure of P+Activ
NW_D = 0.31    # NW.d   NWell space to N+Activ
NW_E = 0.24    # NW.e   NWell enclosure of an NWell tie

# contacted gate pitch: Cont + 2 * Cnt.f + L
PITCH_C = CNT_A + 2 * CNT_F + GAT_A      # 0.51

# --- corners: Liberty names, model sections of cornerMOSlv.lib -------------
# kit: the kit ships sg13g2_stdcell_LIB.lib at this corner (libs.ref/sg13g2_stdcell/lib).
# It ships none at typ 125 C (the mission adds it): there every kit peer figure (delays,
# leakage, input capacitance) comes from the project's decks run on the kit peer's CDL,
# and reading a kit Liberty there is an error (haburst.libread.kit_lib).
CORNERS = {
    "typ": dict(lib="typ_1p20V_25C", mos="mos_tt", vdd=1.20, temp=25.0, kit=True),
    "slow": dict(lib="slow_1p08V_125C", mos="mos_ss", vdd=1.08, temp=125.0, kit=True),
    "fast": dict(lib="fast_1p32V_m40C", mos="mos_ff", vdd=1.32, temp=-40.0, kit=True),
    "typ125": dict(lib="typ_1p20V_125C", mos="mos_tt", vdd=1.20, temp=125.0, kit=False),
}

# Leakage-only corners: operating points only (the leakage deck on our extracted netlists
# and on the kit peers' CDL), given by state in each cell's report; no Liberty, no table.
# ff 1.32 V 125 C: hot and fast, where leakage is worst and no kit corner looks (issue 17).
LEAK_CORNERS = {
    "ff125": dict(lib="ff_1p32V_125C", mos="mos_ff", vdd=1.32, temp=125.0, kit=False),
}


def corner(name: str) -> dict:
    """A Liberty corner (CORNERS) or a leakage-only corner (LEAK_CORNERS)."""
    if name in CORNERS:
        return CORNERS[name]
    if name in LEAK_CORNERS:
        return LEAK_CORNERS[name]
    raise KeyError(f"corner {name!r} is in neither tech.CORNERS nor tech.LEAK_CORNERS")


# Table indices taken from the kit's sg13g2_einvn_2 (ns, pF).
SLEW_INDEX = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOAD_INDEX = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# --- upper metals and vias (main_rules.md) ------------------------------------
MN_B = 0.21     # M2.b .. M5.b  min space
MN_E = 0.24     # M2.e .. M5.e  space to a line wider than 0.39 um over a run > 1 um
VIA_A = 0.19    # V1.a .. V4.a  via size
VIA_B = 0.22    # V1.b .. V4.b  via space
VIA_ENC = 0.05  # metal around a via on every side (above V1.c / Vn.c and their end caps)
MN_D = 0.144    # M2.d .. M5.d  min area (um^2; docs/extra_rules.md)

# --- the bridge (switch cells) -------------------------------------------------
VS = 0.40            # the bridge supply Vs (V), from an ideal source in the benches
I_STRAP = 3.0        # mA: what each bridge strap carries (2.92 mA at ff -40 C, code 16, schematic)
# current density limits, the kit's process specification section 2.15 (11 years at
# 105 C): per um of wire width, per contact, per via
J_WIRE = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
          "TopMetal1": 15.0}
I_CUT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
# The four bridge nets run along the row as bands, each one net on Metal3, Metal4 and
# Metal5 stacked (joined by Via3/Via4 arrays): 3 x 0.705 um x 2 mA/um = 4.2 mA.  Metal3
# is the lowest, so every band is reached from Metal2 straight up; 0.12 um from the cell
# edges keeps M3.e..M5.e (0.24 um) to the bands of a row flipped above or below.  Vs is
# the lowest band: only the upper pair has Vs columns, so below the contact columns of
# the base and the legs Metal2 is free for the gates' stubs to the channel below the row
# (haburst.cells.switch.stubs).
STRAP_LAYERS = ("m3", "m4", "m5")
BANDS = {"VS": (0.12, 0.825), "OUTP": (1.065, 1.77), "OUTN": (2.01, 2.715), "GR": (2.955, 3.66)}
STUB_END = 0.105      # a gate stub (Metal2) ends this far above the cell's lower edge: half
                      # of M2.b to whatever a row below brings to its edge
