# two crossings and two rows, for tests/test_crossings.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "cold"
process = "ss"
vdd = 3.63
temp = -40
res = "wcs"

[[corner]]
name = "hot"
process = "ff"
vdd = 2.97
temp = 125

[[spec]]
name = "pm_core"
figure = "stab_core.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "refp_settle"
figure = "settle.refp_ns"
max = 500
unit = "ns"
at = {rng = [0, 1]}
