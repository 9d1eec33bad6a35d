# ------------------------------------------------------------------------------
# rules.py    Device and sizing rules at 3.3 V
# ------------------------------------------------------------------------------
# Lengths in um. Schematics, layout recipes and tests read this table.

NMOS_MODEL = "sg13_hv_nmos"
PMOS_MODEL = "sg13_hv_pmos"

# --------------------------------------------------------------- devices ---

NMOS_L        = 0.45     # Gat.a3
PMOS_L        = 0.40     # kit minimum
WIDTH_STEP    = 0.005    # PCell grid
WIDTH_MIN     = 0.30
NMOS_W_MAX    = 0.80     # NMOS band per finger
PMOS_W_MAX    = 1.36     # PMOS band per finger
PASS_W_MIN    = 0.60
PASS_W_MAX    = 0.80

# The keeper must lose against one or two series pass NMOS at sf, 3.0 V,
# -40 C, so it is narrow and long.
KEEPER_W      = 0.30
KEEPER_L_MIN  = 0.80
KEEPER_L_MAX  = 1.20

# ----------------------------------------------------------- DRC values ---

TGO_A  = 0.27
TGO_C  = 0.34
NW_C1  = 0.62
NW_D1  = 0.62
NW_E1  = 0.62
PSD_I1 = 0.40
PSD_J1 = 0.40
