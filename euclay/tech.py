"""SG13G2 layout rules used by the generators, in nm on the 5 nm grid, and the kit's device models."""

from . import tables

GRID = 5  # nm: *SG13G2 Layout Rules* §3.1 (off-grid), Magic's internal unit for ihp-sg13g2

RULES = {
    # name: (value nm, citation)
    "act_w": (150, "§5.5 Act.a min. Activ width"),
    "act_s": (210, "§5.5 Act.b min. Activ space"),
    "act_ext_gate": (230, "§5.5/5.8 Activ extension beyond GatPoly (Magic: Act.c overhang of FET)"),
    "gate_l_min": (130, "§5.8 Gat.a1/Gat.a2 min. GatPoly width for 1.2 V FETs"),
    "poly_s": (180, "§5.8 Gat.b min. GatPoly space"),
    "poly_ext": (180, "§5.8 Gat.c min. GatPoly extension over Activ"),
    "poly_act_s": (70, "§5.8 Gat.d min. GatPoly space to Activ"),
    "cont": (160, "§5.14 Cnt.a Cont width (min. and max.)"),
    "cont_s": (180, "§5.14 Cnt.b min. Cont space"),
    "cont_act_enc": (70, "§5.14 Cnt.c min. Activ enclosure of Cont"),
    "cont_poly_enc": (70, "§5.14 Cnt.d min. GatPoly enclosure of Cont"),
    "pcont_act_s": (140, "§5.14 Cnt.e min. Cont on GatPoly space to Activ"),
    "cont_gate_s": (110, "§5.14 Cnt.f min. Cont on Activ space to GatPoly"),
    "m1_w": (160, "§5.16 M1.a min. Metal1 width"),
    "m1_s": (180, "§5.16 M1.b min. Metal1 space"),
    "m1_s_wide": (220, "§5.16 M1.e Metal1 space next to a line wider than 0.3 um"),
    "m1_area": (90000, "§5.16 M1.d min. Metal1 area (nm2)"),
    "m1_endcap": (50, "§5.16 M1.c1 min. Metal1 endcap over Cont"),
    "mx_w": (200, "§5.17 M2.a-M4.a min. Metal2-4 width"),
    "mx_s": (210, "§5.17 M2.b-M4.b min. Metal2-4 space"),
    "mx_s_wide": (240, "§5.17 M2.e-M4.e Metaln space next to a line wider than 0.39 um"),
    "mx_area": (144000, "§5.17 M2.d-M4.d min. Metaln area (nm2)"),
    "via": (190, "§5.19/5.20 V1.a-V3.a Via width (min. and max.)"),
    "via_s": (220, "§5.19/5.20 V1.b-V3.b min. Via space"),
    "via_magic": (200, "Magic draws a via as its cut plus 5 nm of metal each side (V1.a + 2 V1.c)"),
    "nw_w": (620, "§5.1 NW.a min. NWell width"),
    "nw_enc_pact": (310, "§5.1 NW.c min. NWell enclosure of P+Activ"),
    "nw_s_nact": (310, "§5.1 NW.d min. NWell space to N+Activ"),
    "nw_enc_ntap": (240, "§5.1 NW.e min. NWell enclosure of NWell tie"),
    "fet_tap_s": (300, "§5.10 pSD.i/pSD.j FET space to a tap of the other implant"),
    "latchup_tie": (20000, "§7.2 LU.b max. space from N+Activ in PWell to a pSD-PWell tie"),
    "tv1": (420, "§5.21 TV1.a TopVia1 width (min. and max.)"),
    "tv1_s": (420, "§5.21 TV1.b min. TopVia1 space"),
    "tv1_m5_enc": (100, "§5.21 TV1.c min. Metal5 enclosure of TopVia1"),
    "tv1_tm1_enc": (420, "§5.21 TV1.d min. TopMetal1 enclosure of TopVia1"),
    "tm1_w": (1640, "§5.22 TM1.a min. TopMetal1 width"),
    "tm1_s": (1640, "§5.22 TM1.b min. TopMetal1 space or notch"),
    "mim_w": (1140, "§6.11 MIM.a min. MIM width"),
    "mim_s": (600, "§6.11 MIM.b min. MIM space"),
    "mim_m5_enc": (600, "§6.11 MIM.c min. Metal5 enclosure of MIM"),
    "mim_tv1_enc": (360, "§6.11 MIM.d min. MIM enclosure of TopVia1 (Vmim)"),
    "mim_tm1_s": (600, "§6.11 MIM.e min. TopMetal1 space to MIM"),
    "mim_area_min": (1300000, "§6.11 MIM.f min. MIM area (nm2: 1.30 um2)"),
    "mim_area_max": (5625000000, "§6.11 MIM.g max. MIM area (nm2: 5625 um2)"),
    "mim_via": (1, "§6.11 MIM.h TopVia1 (Vmim) must be over MIM: at least 1 over each"),
    "mimcc_w": (1140, "the kit's Magic rules: min. width of mimcc (the Vmim contact to TopMetal1), TV1.a + 2 MIM.d"),
    "mimcc_via5_s": (1117, "the kit's Magic rules: min. space from mimcc to via5 (TopVia1), 1.117 um in its rule deck"),
    "via5_magic": (620, "Magic draws a via5 as its TopVia1 cut plus Metal5 enclosure each side (TV1.a + 2 TV1.c)"),
    "m5_s_wide": (600, "§5.17 M5.f min. Metal5 space where width and run both pass 10 um"),
    "tm2_w": (2000, "§5.25 TM2.a min. TopMetal2 width"),
    "tm2_s": (2000, "§5.25 TM2.b min. TopMetal2 space"),
    "tm2_s_wide": (5000, "§5.25 TM2.bR min. TopMetal2 space beside a line wider than 5 um over a run above 50 um"),
    "via6_magic": (1900, "Magic draws a via6 as its TopVia2 cut plus TopMetal1 enclosure each side (TV2.a + 2 TV2.c)"),
}


# the kit's device models, the one table every netlist writer reads
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "mim": "cap_cmim"}


class RuleError(ValueError):
    """A parameter that is off the grid or under a layout rule."""


def rule(name):
    return RULES[name][0]


def on_grid(nm):
    return nm % GRID == 0


def um_to_nm(value_um, what):
    """A parameter in um as nm on the grid, or a RuleError naming the parameter (also for a value
    that is not a finite number)."""
    tables.finite(value_um, what, RuleError)
    nm = value_um * 1000.0
    rounded = round(nm)
    if abs(nm - rounded) > 1e-6 or rounded % GRID:
        raise RuleError(f"{what} = {value_um} um is off the {GRID} nm grid")
    return rounded


# Magic layer type names (ihp-sg13g2.tech, section types)
NDIFF, PDIFF, POLY = "ndiff", "pdiff", "poly"
NDIFFC, PDIFFC, POLYC = "ndiffc", "pdiffc", "polycont"
PTAP, PTAPC = "psubdiff", "psubdiffcont"
NTAP, NTAPC = "nsubdiff", "nsubdiffcont"
NWELL = "nwell"
M1, M2, M3, M4, M5, M6, M7 = "metal1", "metal2", "metal3", "metal4", "metal5", "metal6", "metal7"
VIA1, VIA2, VIA3, VIA4, VIA5, VIA6 = "via1", "via2", "via3", "via4", "via5", "via6"
METALS = [M1, M2, M3, M4, M5, M6, M7]
VIAS = {(M1, M2): VIA1, (M2, M3): VIA2, (M3, M4): VIA3, (M4, M5): VIA4, (M5, M6): VIA5, (M6, M7): VIA6}
# MIM: Magic paints mimcap on the Metal5 plane (the GDS writes Metal5 under it) and extracts
# cap_cmim (w, l) from *mimcap over metal5; mimcc is the Vmim contact from mimcap to metal6
# (TopMetal1); via5 is TopVia1 from metal5 to metal6; metal7 is TopMetal2 and via6 TopVia2.
MIMCAP, MIMCC = "mimcap", "mimcc"
