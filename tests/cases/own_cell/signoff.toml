name = "my_mirror"
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"

[library]
cells = ["my_mirror"]
layout = "{cell}.mag"
schematic = "{cell}.spice"

[[bench]]
name = "ratio"
deck = "tb_my_mirror.spice"

[[spec]]
name = "ratio"
figure = "ratio.ratio_err_pct"
min = -1
max = 1
unit = "%"
cell = "my_mirror"
