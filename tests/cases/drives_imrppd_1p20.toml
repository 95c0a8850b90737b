# Single-drive copy of drives.toml for one refusal test of gleam-gen.

[template]
tile_tracks = 64
metal1_pitch = 0.42
metal2_pitch = 0.48
rail_width = 1.5
ring_width = 0.5
hbt_rows = 2
vbt_track = 14

[bias]
vbt = 1.345
swing = 0.30

[[drive]]
name = "nx1_i0p6"
nx = 1
itail_ma = 0.6
rl_ohm = 600
rl_w = 0.5
rl_l = 2.065
re_ohm = 1000
re_w = 1.0
re_l = 3.62

[[cell]]
name = "cml_lat"
drives = ["nx1_i0p6"]
