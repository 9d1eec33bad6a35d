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
ACT_B  = 0.21     # Act.b, Activ space
M1_A   = 0.16     # M1.a, Metal1 width
M1_B   = 0.18     # M1.b, Metal1 space
V2_A   = 0.19     # V2.a, Via2 size
V2_C1  = 0.05     # V2.c1, Metal2 endcap enclosure of Via2
LU_A   = 20.0     # LU.a, P+Activ in NWell to an NWell tie
LU_B   = 20.0     # LU.b, N+Activ in PWell to a substrate tie

# ------------------------------------------------------- technology LEF ---

MANUFACTURING_GRID = 0.005    # MANUFACTURINGGRID
METAL1_PITCH       = 0.42     # Metal1 PITCH
METAL2_PITCH       = 0.48     # Metal2 PITCH
METAL2_WIDTH       = 0.20     # Metal2 WIDTH
METAL3_PITCH       = 0.42     # Metal3 PITCH
METAL3_OFFSET      = 0.0      # Metal3 OFFSET
