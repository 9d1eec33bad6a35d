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

# Gap cases: the TAP column pitch is 36 sites, a TAP and FA_X1 (32 sites).
# Row edges and TAP edges bound each gap.

[gap_short]
sites = 76
rows  = [[0, 35, 72], [0, 36, 72]]

[gap_exact]
sites = 76
rows  = [[0, 36, 72], [0, 36, 72]]

[gap_narrow_first]
sites = 78
rows  = [[0, 36, 74], [0, 36, 74]]

[gap_narrow_last]
sites = 78
rows  = [[0, 38, 74], [0, 38, 74]]

[gap_edge]
sites = 81
rows  = [[5, 41, 77], [0, 36, 77]]
