include = "tests/cases/crossed/limits.toml"

[library]
cells = ["sh_follower"]
schematic = "build/xschem/{cell}.spice"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.08
temp = -40
