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

# The NWell band over the ntap overhangs both cell edges to enclose the tap and
# merge with the neighbours. The body over the PMOS stays clear of the edges,
# because its lower edge differs from cell to cell and a neighbour's NMOS must
# stay 0.6 um away from it.
NWELL_TOP = NTAP[1] + 240
NWELL_BAND_BOTTOM = NTAP[0] - 240
NWELL_OVERHANG = 240
NWELL_EDGE_CLEARANCE = 500

# Hardening rules of the project
TAP_REACH = 2000
NMOS_TO_NWELL = 600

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
EDGE_ACTIVE = ACTIVE_SPACE // 2 + GRID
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


def cell_width(extent):
    """The narrowest whole number of sites that holds an extent."""
    return check_width(max(1, -(-extent // SITE_WIDTH)) * SITE_WIDTH)
