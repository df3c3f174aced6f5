include = "base.toml"

[[corner]]
name = "hot"
process = "ss"
vdd = 1.14
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "cold"
process = "ff"
vdd = 1.26
temp = 0
