# ------------------------------------------------------------------------------
# template.py    Row template numbers of spl13hv
# ------------------------------------------------------------------------------
# All lengths in um. Layouts, LEF, the block flow and the tests read these.

LIBRARY    = "spl13hv"
SITE_NAME  = "spl13hv_site"

# ---------------------------------------------------------------- grid ---

TRACK      = 0.42     # Metal1 and Metal3 pitch, horizontal tracks y = TRACK * k
SITE       = 0.48     # Metal2 pitch, vertical pin tracks on site centres
TRACKS     = 10
HEIGHT     = TRACKS * TRACK
GRID       = 0.005    # manufacturing grid

PIN_OFFSET = SITE / 2                # first Metal2 pin track
M3_OFFSET  = 0.0                     # Metal3 tracks on y = TRACK * k

# ---------------------------------------------------------------- rails ---

RAIL       = 0.44     # Metal1 VDD and VSS, centred on the top and bottom edges
WIRE_FIRST = 2        # first Metal1 track for internal wiring
WIRE_LAST  = 8        # last Metal1 track for internal wiring

# ----------------------------------------------------------------- pins ---

PIN_WIDTH      = 0.20   # Metal2, centred on a pin track
VIA2_PAD       = 0.29   # Via2 cut 0.19 with the 0.05 Metal2 end enclosure
PIN_MIN_LENGTH = round(2 * TRACK + VIA2_PAD, 3)   # two Via2 pads wherever the pin sits
PIN_MIN_ACCESS = 2      # on-grid Metal2 to Metal3 access points a pin
VDDL_FIRST     = 1      # VDDL pin spans tracks 1 to 9 on the last pin track
VDDL_LAST      = 9

# ---------------------------------------------------------------- bands ---

NMOS_BOTTOM   = 0.40             # rail half-width plus M1.b
NMOS_TOP      = 1.20             # NW.d1 to the NWell edge
NWELL_BOTTOM  = 1.82
NWELL_TOP     = HEIGHT + 0.31    # a lone row keeps NW.c1
PMOS_BOTTOM   = 2.44             # NW.c1 inside the NWell
PMOS_TOP      = HEIGHT - 0.40    # pSD.i1 to the top edge
PSD_BOTTOM    = NWELL_BOTTOM
PSD_TOP       = HEIGHT
ACTIV_SIDE    = 0.135            # device Activ to the cell side, TGO.a from the neighbour

# ------------------------------------------------------------------ taps ---

TAP_PITCH_MAX = 30.0    # TAP at most every 30 um in a row
LATCHUP       = 20.0    # LU.a and LU.b, from each side of a TAP


def track_y(k):
    return round(k * TRACK, 3)


def pin_x(k):
    return round(PIN_OFFSET + k * SITE, 3)


def width(sites):
    return round(sites * SITE, 3)


def on_grid(value, pitch, offset=0.0, tolerance=1e-4):
    steps = (value - offset) / pitch
    return abs(steps - round(steps)) * pitch < tolerance
