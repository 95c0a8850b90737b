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
name = "nx1_i1p65"
nx = 1
itail_ma = 1.65
rl_ohm = 188
rl_w = 2.0
rl_l = 1.275
re_ohm = 275
re_w = 2.0
re_l = 2.005

[[cell]]
name = "cml_lat"
drives = ["nx1_i1p65"]
