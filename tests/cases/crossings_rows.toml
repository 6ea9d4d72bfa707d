include = "tests/cases/crossings_rows.limits.toml"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "sp"
deck = "benches/sp.sp"

[[bench]]
name = "idle"
deck = "benches/idle.sp"

[[spec]]
name    = "s11"
figure  = "sp.s11_db"   # trailing comment
max     = -10
stretch = true
about   = "input reflection, \"S11\", at 2.4 GHz"

[[corner]]
name    = "ff_highcap"
process = "ff"
vdd     = 1.98
temp    = -40
params  = {vddio = 3.0}
