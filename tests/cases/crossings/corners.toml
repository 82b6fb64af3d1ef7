include = "limits.toml"

[[corner]]
name    = "hot"
process = "ff"
vdd     = 1.08
temp    = 85
res     = "bcs"

[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.32
temp    = -20
