"""SG13G2 layout rules that the templates use, in nm, from the kit's SG13G2 Layout Rules (Rev. 0.4)."""

RULES = {
    # NWell, section 5.1
    "NW.a": (620, "Min. NWell width"),
    "NW.c": (310, "Min. NWell enclosure of P+Activ not inside ThickGateOx"),
    "NW.e": (240, "Min. NWell enclosure of NWell tie surrounded entirely by NWell in N+Activ"),
    "NBL.a": (1000, "Min. nBuLay width (signoff's deck wants an ntap1 this wide)"),
    # Activ, section 5.5
    "Act.a": (150, "Min. Activ width"),
    "Act.b": (210, "Min. Activ space or notch"),
    "Act.c": (230, "Min. Activ drain/source extension"),
    # GatPoly, section 5.8
    "Gat.a": (130, "Min. GatPoly width"),
    "Gat.a1": (130, "Min. GatPoly width for channel length of 1.2 V NFET"),
    "Gat.a2": (130, "Min. GatPoly width for channel length of 1.2 V PFET"),
    "Gat.b": (180, "Min. GatPoly space or notch"),
    "Gat.c": (180, "Min. GatPoly extension over Activ (end cap)"),
    "Gat.d": (70, "Min. GatPoly space to Activ"),
    # pSD, section 5.10
    "pSD.c": (180, "Min. pSD enclosure of P+Activ in NWell"),
    "pSD.c1": (30, "Min. pSD enclosure of P+Activ in PWell"),
    "pSD.d": (180, "Min. pSD space to unrelated N+Activ in PWell"),
    "pSD.i": (300, "Min. pSD enclosure of PFET gate not inside ThickGateOx"),
    "pSD.j": (300, "Min. pSD space to NFET gate not inside ThickGateOx"),
    # Cont, section 5.14
    "Cnt.a": (160, "Min. and max. Cont width"),
    "Cnt.b": (180, "Min. Cont space"),
    "Cnt.b1": (200, "Min. Cont space in an array of more than 4 rows and 4 columns"),
    "Cnt.c": (70, "Min. Activ enclosure of Cont"),
    "Cnt.d": (70, "Min. GatPoly enclosure of Cont"),
    "Cnt.e": (140, "Min. Cont on GatPoly space to Activ"),
    "Cnt.f": (110, "Min. Cont on Activ space to GatPoly"),
    # Metal1, section 5.16
    "M1.a": (160, "Min. Metal1 width"),
    "M1.b": (180, "Min. Metal1 space or notch"),
    "M1.c1": (50, "Min. Metal1 endcap enclosure of Cont"),
    "M1.d": (90000, "Min. Metal1 area (nm2)"),
    "M1.e": (220, "Min. space of Metal1 lines if one is wider than 0.3 um"),
    # Metal2 to Metal5, section 5.17
    "Mn.a": (200, "Min. Metal(n) width"),
    "Mn.b": (210, "Min. Metal(n) space or notch"),
    "Mn.c1": (50, "Min. Metal(n) endcap enclosure of Via(n-1)"),
    "Mn.d": (144000, "Min. Metal(n) area (nm2)"),
    "Mn.e": (240, "Min. space of Metal(n) lines if one is wider than 0.39 um"),
    # Via1 to Via4, sections 5.18 and 5.19
    "V1.a": (190, "Min. and max. Via1 width"),
    "V1.b": (220, "Min. Via1 space"),
    "V1.b1": (290, "Min. Via1 space in an array of more than 3 rows and 3 columns"),
    "V1.c1": (50, "Min. Metal1 endcap enclosure of Via1"),
    "Vn.a": (190, "Min. and max. Via(n) width"),
    "Vn.b": (220, "Min. Via(n) space"),
    "Vn.b1": (290, "Min. Via(n) space in an array of more than 3 rows and 3 columns"),
    "Vn.c1": (50, "Min. Metal(n) endcap enclosure of Via(n)"),
    # TopVia1, TopMetal1, TopVia2, TopMetal2, sections 5.20 to 5.23
    "TV1.a": (420, "Min. and max. TopVia1 width"),
    "TV1.b": (420, "Min. TopVia1 space"),
    "TV1.c": (100, "Min. Metal5 enclosure of TopVia1"),
    "TV1.d": (420, "Min. TopMetal1 enclosure of TopVia1"),
    "TM1.a": (1640, "Min. TopMetal1 width"),
    "TM1.b": (1640, "Min. TopMetal1 space or notch"),
    "TV2.a": (900, "Min. and max. TopVia2 width"),
    "TV2.b": (1060, "Min. TopVia2 space"),
    "TV2.c": (500, "Min. TopMetal1 enclosure of TopVia2"),
    "TV2.d": (500, "Min. TopMetal2 enclosure of TopVia2"),
    "TM2.a": (2000, "Min. TopMetal2 width"),
    "TM2.b": (2000, "Min. TopMetal2 space or notch"),
}

# device limits of sg13_lv_nmos and sg13_lv_pmos
MIN_LENGTH = {"n": RULES["Gat.a1"][0], "p": RULES["Gat.a2"][0]}
MIN_FINGER_WIDTH = RULES["Act.a"][0]

# Metal1 and Metal2 carry 1 and 2 mA/um (process specification, Maximum Current Densities)
CURRENT_DENSITY_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                             "TopMetal1": 15.0, "TopMetal2": 16.0}
CURRENT_PER_VIA_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4,
                      "TopVia2": 10.0}


def rule(name):
    return RULES[name][0]
