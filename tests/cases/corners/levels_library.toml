# ------------------------------------------------------------------------------
# levels_library.toml    Library-wide pin levels, included by levels.toml
# ------------------------------------------------------------------------------

[library]
levels = {Y = ["0.1 * vdd", "0.9 * vdd"]}
