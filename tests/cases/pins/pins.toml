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

# Metal2 and Metal3 obstructions added to a cell's own OBS, each set leaving
# one pin no way in. Pin B of XOR2_X1 is walled in as pin A of INV_RA_X1,
# 0.96 um further right, and its Metal3 roof keeps 0.235 um clear of the Via2
# pads on pin A. The walls of XOR2_X1 pin A reach 0.39 um lower than those of
# INV_RA_X1 pin A, as the pin does.
[blocked.INV_RA_X1.A]
Metal3 = [[0.0, 1.20, 1.50, 3.00]]
Metal2 = [[0.20, 0.90, 1.24, 1.35], [0.20, 2.85, 1.24, 3.30],
          [0.20, 1.35, 0.41, 2.85], [1.03, 1.35, 1.24, 2.85]]

[blocked.XOR2_X1.A]
Metal3 = [[0.0, 0.81, 1.00, 3.00]]
Metal2 = [[0.20, 0.51, 1.24, 0.96], [0.20, 2.85, 1.24, 3.30],
          [0.20, 0.96, 0.41, 2.85], [1.03, 0.96, 1.24, 2.85]]

[blocked.XOR2_X1.B]
Metal3 = [[1.10, 1.20, 2.46, 3.00]]
Metal2 = [[1.16, 0.90, 2.20, 1.35], [1.16, 2.85, 2.20, 3.30],
          [1.16, 1.35, 1.37, 2.85], [1.99, 1.35, 2.20, 2.85]]
