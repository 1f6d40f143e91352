# A third corner and a mismatch row on top of limits.toml
include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 125
res = "low"
cap = "low"
params = {vcm = 0.6, cload = 5e-12}

[[spec]]
name = "supply_mismatch"
figure = "supply.idd_ua"
max = 400
unit = "uA"
samples = 40
statistic = "3sigma"
corners = ["ss_cold"]
