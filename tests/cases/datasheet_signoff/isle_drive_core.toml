kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[library]
cells = ["isle_drive"]
layout = "build/gds/isle_drive.gds"

[[bench]]
name = "rules"
command = "python3 layout/rules.py"
no_corners = "it measures drawn shapes"

[[spec]]
name = "lu_b_margin"
figure = "rules.lu_b_margin_um"
min = 0
unit = "um"
about = "LU.b margin"
