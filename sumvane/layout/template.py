# Row template and layout rules


class LayoutError(RuntimeError):
    pass


# Kit rules in nm, by their codes in the SG13G2 layout rules
RULES = {
    "Act.a": 150,   # Activ width
    "Act.b": 210,   # Activ space or notch
    "Act.c": 230,   # Activ extension past a gate (source and drain)
    "Gat.a": 130,   # GatPoly width
    "Gat.b": 180,   # GatPoly space or notch
    "Gat.c": 180,   # GatPoly end cap over Activ
    "Gat.d": 70,    # GatPoly space to Activ
    "Cnt.a": 160,   # Cont width
    "Cnt.b": 180,   # Cont space
    "Cnt.c": 70,    # Activ enclosure of Cont
    "Cnt.d": 70,    # GatPoly enclosure of Cont
    "Cnt.e": 140,   # Cont on GatPoly space to Activ
    "Cnt.f": 110,   # Cont on Activ space to GatPoly
    "Cnt.g1": 90,   # pSD space to Cont on nSD-Activ
    "Cnt.g2": 90,   # pSD overlap of Cont on pSD-Activ
    "M1.b": 180,    # Metal1 space or notch
    "M1.c1": 50,    # Metal1 end cap over Cont
    "M1.d": 90000,  # Metal1 area in nm2
    "NW.b": 620,    # NWell space or notch
    "NW.c": 310,    # NWell enclosure of P+Activ
    "NW.e": 240,    # NWell enclosure of N+Activ
    "pSD.i": 300,   # pSD enclosure of a PFET gate
    "pSD.j": 300,   # pSD space to an NFET gate
    "pSD.d1": 30,   # pSD space to N+Activ in NWell
    "V1.a": 190,    # Via1 width
    "V1.c": 10,     # Metal1 enclosure of Via1
    "V1.c1": 50,    # Metal1 end cap over Via1
    "M2.a": 200,    # Metal2 width
    "M2.b": 210,    # Metal2 space or notch
    "M2.c": 5,      # Metal2 enclosure of Via1
    "M2.c1": 50,    # Metal2 end cap over Via1
    "M2.d": 144000,  # Metal2 area in nm2
    "Rppd.a": 500,  # rppd GatPoly width
    "Rppd.b": 180,  # pSD enclosure of rppd GatPoly
    "Rppd.c": 200,  # SalBlock space to Cont, least and most
    "Rsil.e": 180,  # EXTBlock enclosure of resistor GatPoly
    "EXT.c": 310,   # EXTBlock space to pSD
    "Sal.c": 200,   # SalBlock extension over GatPoly
    "Sal.d": 200,   # SalBlock space to unrelated GatPoly or Activ
}

GRID = 5
ACTIVE_WIDTH = RULES["Act.a"]
ACTIVE_SPACE = RULES["Act.b"]
ACTIVE_EXTENSION = RULES["Act.c"]
POLY_WIDTH = RULES["Gat.a"]
POLY_SPACE = RULES["Gat.b"]
POLY_ENDCAP = RULES["Gat.c"]
POLY_TO_ACTIVE = RULES["Gat.d"]
CONTACT = RULES["Cnt.a"]
CONTACT_IN_ACTIVE = RULES["Cnt.c"]
CONTACT_TO_GATE = RULES["Cnt.f"]
CONTACT_IN_POLY = RULES["Cnt.d"]
POLY_CONTACT_TO_ACTIVE = RULES["Cnt.e"]
PSD_TO_NDIFF_CONTACT = RULES["Cnt.g1"]
PSD_OVER_PTAP_CONTACT = RULES["Cnt.g2"]
METAL1_SPACE = RULES["M1.b"]
METAL1_ENDCAP = RULES["M1.c1"]
METAL1_AREA = RULES["M1.d"]
NWELL_OVER_PDIFF = RULES["NW.c"]
PAD = CONTACT + 2 * CONTACT_IN_POLY

# Magic grows pSD 30 nm past a ptap, so an NFET gate keeps pSD.j from that
# grown edge; a PFET gate keeps pSD.i (0.30 um, enclosure) plus pSD.d1 from an
# ntap, which comes to the same 0.33 um
PSD_GROWTH = 30
GATE_TO_TAP = RULES["pSD.j"] + PSD_GROWTH

# Via1 as Magic draws it: the via1 box is the cut plus M2.c on every side, and
# Metal1 and Metal2 cover the box by 5 nm, or by 45 nm on the end-cap sides
VIA1 = RULES["V1.a"] + 2 * RULES["M2.c"]
VIA1_IN_METAL = RULES["V1.c"] - RULES["M2.c"]
VIA1_ENDCAP = RULES["V1.c1"] - RULES["M2.c"]
METAL2_WIDTH = RULES["M2.a"]
METAL2_AREA = RULES["M2.d"]

# Row template. Every coordinate of the layout package is a whole number of
# nanometres on the kit's 5 nm grid, from the cell's lower left corner.
ROW_HEIGHT = 3780
SITE_WIDTH = 480
SITE_NAME = "PfsclSite"
TRACK_PITCH = 420
RAIL_WIDTH = 440
VBN_CENTRE = 840
VBN_WIDTH = 300

VSS_RAIL = (-RAIL_WIDTH // 2, RAIL_WIDTH // 2)
VDD_RAIL = (ROW_HEIGHT - RAIL_WIDTH // 2, ROW_HEIGHT + RAIL_WIDTH // 2)
VBN_RAIL = (VBN_CENTRE - VBN_WIDTH // 2, VBN_CENTRE + VBN_WIDTH // 2)

# Tap strips under the rails, with one contact in the middle of every site
PTAP = (-150, 150)
NTAP = (ROW_HEIGHT - 150, ROW_HEIGHT + 150)
TAP_CONTACT_X = 160

# A neighbour's NWell, of a kit cell (sg13g2_stdcell starts it at 1.74 um) or
# of a PFSCL cell, may overhang the shared edge by 0.24 um
NEIGHBOUR_NWELL_BOTTOM = 1740
NEIGHBOUR_NWELL_OVERHANG = RULES["NW.e"]

# The NWell band over the ntap overhangs both cell edges to enclose the tap and
# merge with the neighbours. The body over the PMOS keeps NW.b from a
# neighbour's overhang. A body drawn out to the edge would merge with a kit
# cell's well instead, but with a kit cell in the flipped row above, the deck
# then generates nBuLay pieces closer than NBL.b.
NWELL_OVERHANG = RULES["NW.e"]
NWELL_TOP = NTAP[1] + NWELL_OVERHANG
NWELL_BAND_BOTTOM = NTAP[0] - NWELL_OVERHANG
NWELL_SPACE = RULES["NW.b"]
NWELL_EDGE_CLEARANCE = NEIGHBOUR_NWELL_OVERHANG + NWELL_SPACE

# Hardening rules of the project
TAP_REACH = 2000
NMOS_TO_NWELL = 600

# Within 0.84 um of either side edge, NMOS diffusion stays at or below 1.14 um,
# 0.6 um (H5) from a neighbour's overhanging well
EDGE_ZONE = NEIGHBOUR_NWELL_OVERHANG + NMOS_TO_NWELL
EDGE_ZONE_CEILING = NEIGHBOUR_NWELL_BOTTOM - NMOS_TO_NWELL

# Half of each spacing rule, kept from the cell edges so that any neighbour fits
EDGE_POLY = POLY_SPACE // 2
EDGE_METAL1 = METAL1_SPACE // 2


def snap_up(value, step=GRID):
    return -(-value // step) * step


def snap_down(value, step=GRID):
    return value // step * step


def um(value):
    """Nanometres as a micron string for Magic and LEF."""
    return f"{value / 1000:.3f}"


def to_nm(value_um):
    """Microns to nanometres, refusing a value off the 5 nm grid."""
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % GRID:
        raise LayoutError(f"{value_um} um is not on the {GRID} nm grid")
    return nm


def check_width(width):
    """Refuse a cell width that is not a whole number of sites."""
    if width <= 0 or width % SITE_WIDTH:
        raise LayoutError(f"cell width {um(width)} um is not a positive multiple of the "
                          f"{SITE_NAME} width {um(SITE_WIDTH)} um")
    return width


def check_edge_zones(boxes, width):
    """Refuse NMOS diffusion above the ceiling of either edge zone."""
    for box in boxes:
        if box.layer in ("ndiff", "ndc") and box.y1 > EDGE_ZONE_CEILING \
                and (box.x0 < EDGE_ZONE or box.x1 > width - EDGE_ZONE):
            raise LayoutError(f"{box.layer} from ({um(box.x0)}, {um(box.y0)}) to ({um(box.x1)}, "
                              f"{um(box.y1)}) um rises above {um(EDGE_ZONE_CEILING)} um within "
                              f"{um(EDGE_ZONE)} um of a side edge of the {um(width)} um cell")


def cell_width(extent):
    """The narrowest whole number of sites that holds an extent."""
    return check_width(max(1, -(-extent // SITE_WIDTH)) * SITE_WIDTH)
