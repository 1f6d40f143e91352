# Just past reach on speed: the locked rows with the UGF row at 55 MHz at the 5 pF load, where the least supply that the UGF and phase-margin rows allow passes the 400 uA row.
# Specification of the two-stage Miller op-amp with tracking nulling resistor.
# Supply 1.8 V, load 5 pF, input common mode 0.6 V, -40 to 125 C.
kind = "analog"
kit = "sky130"

# Corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vcm = 0.6, cload = 5e-12}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 125
res = "high"
cap = "high"
params = {vcm = 0.6, cload = 5e-12}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
cap = "high"
params = {vcm = 0.6, cload = 5e-12}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 125
res = "low"
cap = "low"
params = {vcm = 0.6, cload = 5e-12}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.8
temp = -40
res = "low"
cap = "low"
params = {vcm = 0.6, cload = 5e-12}

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.8
temp = 125
params = {vcm = 0.6, cload = 5e-12}

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.8
temp = -40
params = {vcm = 0.6, cload = 5e-12}

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.8
temp = 125
params = {vcm = 0.6, cload = 5e-12}

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.8
temp = -40
params = {vcm = 0.6, cload = 5e-12}

# Binding rows
[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 70
unit = "dB"
about = "DC open-loop gain"

[[spec]]
name = "ugf"
figure = "loop.ugf_mhz"
min = 55
unit = "MHz"
about = "Unity-gain frequency of the loop gain in unity feedback"

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "Phase margin in unity feedback"

[[spec]]
name = "noise_100k"
figure = "noise.en_100k_nv"
max = 25
unit = "nV/rtHz"
about = "Input-referred noise density at 100 kHz"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -6
max = 6
samples = 40
statistic = "3sigma"
unit = "mV"
about = "Input offset, mean and 3 sigma over 40 mismatch samples"

[[spec]]
name = "supply"
figure = "supply.idd_ua"
max = 400
unit = "uA"
about = "Total supply current including bias"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 20
unit = "us"
about = "Output within 1% of the input after the supply ramp ends"

# Stretch rows
[[spec]]
name = "noise_1k"
figure = "noise.en_1k_nv"
max = 100
unit = "nV/rtHz"
stretch = true
about = "Input-referred noise density at 1 kHz"

[[spec]]
name = "psrr"
figure = "psrr.psrr_1m_db"
min = 40
unit = "dB"
stretch = true
about = "Supply rejection at 1 MHz"

[[spec]]
name = "area"
figure = "$top.area_um2"
max = 30000
unit = "um2"
stretch = true
about = "Layout area"

[[spec]]
name = "slew"
figure = "step.slew_v_us"
stretch = true
unit = "V/us"
about = "Slew rate of a 0.4 V step in unity feedback"

[[spec]]
name = "settle"
figure = "step.settle_ns"
stretch = true
unit = "ns"
about = "Settling to 0.1% after a 0.1 V step in unity feedback"
