# ------------------------------------------------------------------------------
# rows.toml    Placed rows of the tap check cases
# ------------------------------------------------------------------------------
# Each row list gives the site index of every TAP (4 sites wide) in that row.
# Rows start at the core corner and are 0.48 um sites long, so 62 sites are a
# pitch of 29.76 um and 63 sites one of 30.24 um.

[inside]
sites = 190
rows  = [[0, 62, 124, 186], [0, 62, 124, 186]]

[past]
sites = 191
rows  = [[0, 62, 124, 187], [0, 40, 100, 160, 187]]

[no_left]
sites = 190
rows  = [[62, 124, 186], [0, 62, 124, 186]]

[no_right]
sites = 190
rows  = [[0, 62, 124, 186], [0, 62, 124]]

[no_tap]
sites = 190
rows  = [[0, 62, 124, 186], []]

[one_tap]
sites = 190
rows  = [[0], [186]]

[no_rows]
sites = 190
rows  = []

[wide_first]
sites = 146
rows  = [[0, 62, 102, 142], [0, 50, 100, 142]]

[wide_last]
sites = 146
rows  = [[0, 50, 100, 142], [0, 40, 80, 142]]
