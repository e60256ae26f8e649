"""The uvtspcslice slice: every number a cell or a tool needs about the row.

Design-rule values are read from the PDKMaster technology of c4m-pdk-ihpsg13g2
(`ihp.tech`), so that a rule is written once, in the kit's description. The
slice's own choices (heights, band edges) are derived from those rules and
stated here; docs/slice.md explains them.

All lengths are in micrometres; `nm()` converts to the 1 nm database unit.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache


def nm(v: float) -> int:
    """um -> integer nm, snapped to the kit's 5 nm manufacturing grid."""
    return int(round(v * 1000 / 5.0)) * 5


TECH_IMPORT_TRIES = 3


@lru_cache(maxsize=1)
def _tech():
    """The PDKMaster technology of the kit (c4m-pdk-ihpsg13g2). Importing it lays out
    the package's own IO cells with flexcell, whose solver gives up after 1 s of wall
    time (measured: 'Timeout reached' on sg13g2_io_nand4_x0 with a load of 12 on 8
    cores); the layout it would have made does not depend on the time, so the import
    is tried again, a fixed number of times."""
    import importlib
    import sys
    for attempt in range(TECH_IMPORT_TRIES):
        try:
            return importlib.import_module("c4m.pdk.ihpsg13g2")
        except RuntimeError as e:
            if "Timeout reached" not in str(e):
                raise
            for m in [m for m in sys.modules if m.startswith("c4m.pdk.ihpsg13g2")]:
                del sys.modules[m]
    raise RuntimeError(f"c4m.pdk.ihpsg13g2 could not be imported: its IO-cell layout timed out "
                       f"{TECH_IMPORT_TRIES} times (flexcell's 1 s solver limit); the machine is "
                       f"overloaded: run with fewer parallel jobs (taskset or --jobs)")


@dataclass(frozen=True)
class Rules:
    """Design rules used by the cell generator (um), taken from PDKMaster."""
    act_w: float
    act_s: float
    poly_w: float          # minimum gate length (lv)
    poly_s: float
    poly_act_s: float      # Gat.d
    poly_endcap: float     # Gat.c, not in PDKMaster's MOSFET object: kit rule deck
    cont_w: float
    cont_s: float
    cont_act_enc: float
    cont_poly_enc: float
    cont_gate_s: float     # Cnt.f: contact on Activ to GatPoly
    pcont_act_s: float     # Cnt.e: contact on GatPoly to Activ
    m1_w: float
    m1_s: float
    m1_s_wide: float       # M1.e: wider than 0.3 um, parallel run > 1 um
    m1_cont_endcap: float
    m1_area: float
    nwell_act_enc: float   # NW.c  P+Activ in NWell
    nwell_act_s: float     # NW.d  N+Activ outside NWell
    psd_gate_enc: float    # pSD.i
    psd_ngate_s: float     # pSD.j
    psd_nact_s: float      # pSD.d
    psd_pact_enc_nw: float  # pSD.c (in NWell)
    psd_pact_enc_pw: float  # pSD.c1 (in PWell)
    poly_area: float
    act_area: float


@lru_cache(maxsize=1)
def rules() -> Rules:
    t = _tech().tech
    p = t.primitives
    cont = p["Cont"]
    m1 = p["Metal1"]
    act = p["Activ"]
    poly = p["GatPoly"]
    pmos = p["sg13g2_lv_pmos"]

    def spacing(a: str, b: str) -> float:
        for s in p:
            if type(s).__name__ == "Spacing":
                p1 = {x.name for x in s.primitives1}
                p2 = {x.name for x in s.primitives2}
                if (p1, p2) in (({a}, {b}), ({b}, {a})):
                    return float(s.min_space)
        raise KeyError((a, b))

    return Rules(
        act_w=act.min_width, act_s=act.min_space,
        poly_w=poly.min_width, poly_s=poly.min_space,
        poly_act_s=spacing("Activ", "GatPoly"),
        poly_endcap=0.18,
        cont_w=cont.width, cont_s=cont.min_space,
        cont_act_enc=cont.min_bottom_enclosure[0].max(),
        cont_poly_enc=cont.min_bottom_enclosure[1].max(),
        cont_gate_s=spacing("Cont", "GatPoly"),
        pcont_act_s=spacing("Cont", "Activ"),
        m1_w=m1.min_width, m1_s=m1.min_space, m1_s_wide=0.22,
        m1_cont_endcap=cont.min_top_enclosure[0].max(),
        m1_area=m1.min_area,
        nwell_act_enc=act.min_well_enclosure[0].max(),
        nwell_act_s=act.min_substrate_enclosure.max(),
        psd_gate_enc=pmos.min_gateimplant_enclosure[0].max(),
        psd_ngate_s=0.30,
        psd_nact_s=spacing("Activ", "pSD"),
        psd_pact_enc_nw=0.18, psd_pact_enc_pw=0.03,
        poly_area=poly.min_area, act_area=act.min_area,
    )


# --- The slice -------------------------------------------------------------
HEIGHT = 3.78          # row height, equals sg13g2_stdcell CoreSite
SITE = 0.48            # site width and Metal1 track pitch (ORFS make_tracks)
SITE_NAME = "CoreSite"  # the kit's site, so our cells share rows with sg13g2_stdcell

# Metal1 rails: same y extents as sg13g2_stdcell so rows of both abut.
RAIL_W = 0.44
VSS_RAIL = (-0.22, 0.22)
VDD_RAIL = (HEIGHT - 0.22, HEIGHT + 0.22)

# Tie (tap) diffusion under the rails, continuous by abutment.
TIE_VSS = (-0.15, 0.15)            # p+ substrate tie (Activ inside pSD)
TIE_VDD = (HEIGHT - 0.15, HEIGHT + 0.15)   # n+ well tie (Activ inside NWell, no pSD)
TIE_CONT_PITCH = SITE               # one tie contact per site, at x = 0.24 + k*0.48

# Wells and implant.
NWELL_Y0 = 1.75                    # NWell bottom edge
NWELL_Y1 = HEIGHT + 0.39           # NWell top edge (shared with the flipped row above)
NWELL_X_EXT = 0.24                 # NWell overhang past the cell's left/right edges
PSD_BOT = (-0.18, 0.18)            # pSD over the substrate tie
PSD_TOP = (1.76, HEIGHT - 0.18)    # pSD over the PMOS band; stops 0.03 below the n+ tie
PSD_X_EXT = 0.07                   # pSD overhang past left/right edges

# Transistor bands (gate = Activ under GatPoly must lie inside these).
NMOS_BAND = (0.48, 1.44)   # pSD.j 0.30 above the tie pSD; NW.d 0.31 below NWell
PMOS_BAND = (2.06, 3.30)   # NW.c 0.31 above NWell edge; pSD.i 0.30 below pSD top
# Gate contacts (poly pad with Cont) in the middle band: Cnt.e 0.14 to Activ.
MID_CONT_Y = (1.66, 1.84)  # allowed y of a gate-contact centre next to full-width devices

PIN_W = 0.24               # Metal1 signal pins: vertical bars centred on x = k*0.48

PRBOUNDARY = (189, 4)      # the kit's prBoundary purpose (kit cells use 189/4)
M1_TEXT = (8, 25)          # Metal1 text purpose read by the kit LVS deck


def width(sites: int) -> float:
    return round(sites * SITE, 3)


def check_slice() -> list[str]:
    """Derive the band edges from the rules; return a list of inconsistencies."""
    r = rules()
    bad = []
    if abs(NMOS_BAND[1] - (NWELL_Y0 - r.nwell_act_s)) > 1e-9:
        bad.append("NMOS band top != NWell edge - NW.d")
    if abs(PMOS_BAND[0] - (NWELL_Y0 + r.nwell_act_enc)) > 1e-9:
        bad.append("PMOS band bottom != NWell edge + NW.c")
    if PMOS_BAND[1] + r.psd_gate_enc > PSD_TOP[1] + 1e-9:
        bad.append("PMOS band top violates pSD.i")
    if NMOS_BAND[0] - r.psd_ngate_s < PSD_BOT[1] - 1e-9:
        bad.append("NMOS band bottom violates pSD.j")
    if PSD_TOP[0] > PMOS_BAND[0] - r.psd_gate_enc + 1e-9:
        bad.append("pSD bottom edge violates pSD.i")
    return bad

# Keep-out from the left/right cell edges, so any two cells abut cleanly (ours or
# sg13g2_stdcell, whose closest shapes are Activ 0.11, GatPoly 0.105, Metal1 0.105
# from their edges): Act.b 0.21, Gat.b 0.18, M1.b 0.18.
EDGE_ACT = 0.11
EDGE_POLY = 0.10
EDGE_M1 = 0.09
