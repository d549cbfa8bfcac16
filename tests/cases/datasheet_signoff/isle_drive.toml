include = "signoff/isle_drive.limits.toml"

[library]
cells = ["isle_drive"]
layout = "build/gds/isle_drive.gds"

[[bench]]
name = "loop"
deck = "bench/loop.sp"

[[spec]]
name = "ugf_mismatch"
figure = "loop.ugf_mhz"
min = 44
unit = "MHz"
samples = 2
about = "loop crossing over 2 mismatch samples"
