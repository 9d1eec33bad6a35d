# ------------------------------------------------------------------------------
# levels.toml    Pin levels of FA_X1 with a reduced carry swing
# ------------------------------------------------------------------------------

include = ["tests/cases/corners/levels_library.toml"]

[[cell]]
name   = "FA_X1"
levels = {CO = [0, "vdd - 0.8"], CI = [0, "vdd - 0.8"]}
