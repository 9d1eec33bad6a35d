# ------------------------------------------------------------------------------
# pins.toml    Pin shapes of the pin access cases
# ------------------------------------------------------------------------------
# Metal2 rectangles (x1, y1, x2, y2 in um) put in place of INV_RA_X1's pins in
# a copy of the committed LEF. Pin A is on track 1 (x = 0.72) and Y on track 9
# (x = 4.56). The Via2 Metal2 pad reaches 0.145 um above and below a Metal3
# track, so a pin from 1.535 to 2.60 holds the tracks at 1.68 and 2.10 and
# just misses 2.52.

[at_limit]
A = [0.62, 1.535, 0.82, 2.60]
Y = [4.46, 1.535, 4.66, 2.60]

[one_short]
A = [0.62, 1.535, 0.82, 2.18]
Y = [4.46, 1.535, 4.66, 2.60]

[grid_short]
A = [0.62, 1.54, 0.82, 2.60]
Y = [4.46, 1.535, 4.66, 2.60]

[off_track]
A = [0.625, 1.535, 0.825, 2.60]
Y = [4.46, 1.535, 4.66, 2.60]

[unequal]
A = [0.62, 1.535, 0.82, 2.665]
Y = [4.46, 1.535, 4.66, 2.60]

# Metal2 and Metal3 obstructions that leave pin A of INV_RA_X1 no way in,
# added to the cell's own OBS
[blocked]
Metal3 = [[0.0, 1.20, 1.50, 3.00]]
Metal2 = [[0.20, 0.90, 1.24, 1.35], [0.20, 2.85, 1.24, 3.30],
          [0.20, 1.35, 0.41, 2.85], [1.03, 1.35, 1.24, 2.85]]
