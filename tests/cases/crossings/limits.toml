# Two corners and three rows for tests/crossings.rs
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vcm = 0.6, cload = 5e-12}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
cap = "high"
params = {vcm = 0.6, cload = 5e-12}

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 70
unit = "dB"

[[spec]]
name = "supply"
figure = "supply.idd_ua"
max = 400
unit = "uA"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -6
max = 6
unit = "mV"
