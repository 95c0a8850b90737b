# Drives and tile template of the library. gleam-gen and the CDL template step
# read this file. Resistor sizes are the rppd body (w, l) in um.

[template]
tile_tracks = 64
metal1_pitch = 0.42
metal2_pitch = 0.48
rail_width = 1.0
ring_width = 0.5
hbt_rows = 2
vbt_track = 14

[bias]
# VBT above VEE, set by the reference cml_bias (0.5 mA)
vbt = 1.345
swing = 0.30

[[drive]]
name = "nx2_i7p1"
nx = 2
itail_ma = 7.1
rl_ohm = 600
rl_w = 1.0
rl_l = 2.065
re_ohm = 1000
re_w = 1.0
re_l = 3.62

[[cell]]
name = "cml_lat"
drives = ["nx2_i7p1"]
