# Row template and layout rules


class LayoutError(RuntimeError):
    pass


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
NEIGHBOUR_NWELL_OVERHANG = 240

# The NWell band over the ntap overhangs both cell edges to enclose the tap and
# merge with the neighbours. The body over the PMOS keeps NW.b from a
# neighbour's overhang. A body drawn out to the edge would merge with a kit
# cell's well instead, but with a kit cell in the flipped row above, the deck
# then generates nBuLay pieces closer than NBL.b.
NWELL_TOP = NTAP[1] + 240
NWELL_BAND_BOTTOM = NTAP[0] - 240
NWELL_OVERHANG = 240
NWELL_SPACE = 620
NWELL_EDGE_CLEARANCE = NEIGHBOUR_NWELL_OVERHANG + NWELL_SPACE

# Hardening rules of the project
TAP_REACH = 2000
NMOS_TO_NWELL = 600

# Within 0.84 um of either side edge, NMOS diffusion stays at or below 1.14 um,
# 0.6 um (H5) from a neighbour's overhanging well
EDGE_ZONE = NEIGHBOUR_NWELL_OVERHANG + NMOS_TO_NWELL
EDGE_ZONE_CEILING = NEIGHBOUR_NWELL_BOTTOM - NMOS_TO_NWELL

# Kit rules (SG13G2 layout rules, KLayout deck and Magic tech)
GRID = 5
ACTIVE_WIDTH = 150
ACTIVE_SPACE = 210
ACTIVE_EXTENSION = 230
POLY_WIDTH = 130
POLY_SPACE = 180
POLY_ENDCAP = 180
POLY_TO_ACTIVE = 70
CONTACT = 160
CONTACT_IN_ACTIVE = 70
CONTACT_TO_GATE = 110
CONTACT_IN_POLY = 70
POLY_CONTACT_TO_ACTIVE = 140
PSD_TO_NDIFF_CONTACT = 90
METAL1_SPACE = 180
METAL1_ENDCAP = 50
METAL1_AREA = 90000
NWELL_OVER_PDIFF = 310
GATE_TO_TAP = 330
PAD = CONTACT + 2 * CONTACT_IN_POLY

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
